div2: clock pair bias
=====================

With the AC-coupled clock gates biased at 0.65 vdd, the operating point at
tt put the latch tail at 0.10 V. The tail device (12 units of
2 um / 0.5 um) was in triode and each latch drew 0.7 mA instead of its
mirrored value. The lv NMOS needs about 0.6 V of gate drive at the clock
pair current density, more than we had assumed.

We raised the divider to 0.72 vdd (5.7 kohm over 14.6 kohm), which leaves
the tail at 0.23 V at tt. The same divider biases the input buffer of
``div23_cml``.
