VCO: supply current over the 4 mA budget
========================================

The ``vco`` bench reads 7.0 to 7.9 mA from the oscillator supply at tt,
3.9 to 5.4 mA at ss_hot and 8.9 to 9.5 mA at ff_cold, against a budget of
about 4 mA at tt. Without a tail device the pair's large-signal negative
conductance is at most a factor of 2 below its small-signal value, so any
start-up margin shows up as drive that the clamp burns. The small-signal
loop gain runs from 1.38 (ss_hot, band 31) to 3.59 (ff_cold, band 0), and
the current follows it.

This is open. A tail source in the emitters (about 0.15 V of headroom,
which the plan avoids), a peak detector that trims the replica bias, or a
pair current switched with the top band bit would each bring tt near 4 mA.
