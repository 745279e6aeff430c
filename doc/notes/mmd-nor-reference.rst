MMD: NOR stages of the first cell
=================================

The master latches of ``div23_cml`` compute NOR(a, b) with two input
devices against one device on ``vref``, the mid level of the cell output.
With all three devices equal, the chain transient at tt divided by 14 for
R = 15: the swallow flip-flop never set, because two inputs sitting 0.1 V
below ``vref`` still carried as much current as the reference side.

The reference device is now twice as wide as each input, and the cell
runs 0.4 V of internal swing (2.6 kohm loads), which gives 0.2 V of margin
on each side of ``vref``. The same run then divided by 15.
