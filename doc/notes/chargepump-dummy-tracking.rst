Charge pump: dummy tracking
===========================

The single-stage folded-cascode replica amplifier held the dummy node 5.6 mV
from out at tt and 19 mV at ss_hot in the ``chargepump`` testbench (idle copy).
The up/down mismatch current flows into the dummy node, so the error is that
current over the amplifier transconductance, about 3 mV per uA. Every switch
change then shares (C_np + C_nd) times this error onto out, which reads as a
static phase offset of tens of picoseconds.

A common-source second stage was added. A PMOS second stage left 3.5 to 5 mV of
systematic offset at ss_hot, because its gate rests far from the mirror node o1.
An NMOS stage at the same current density as the mirror load rests at o1, and
the error fell to 0.21 mV at tt and 1.16 mV at ss_hot.

The step response of the idle pump (50 mV on out) rang for six cycles with a
1.1 kohm nulling resistor and 3.75 pF. With 3.2 kohm and 5.4 pF it settles in
about three.
