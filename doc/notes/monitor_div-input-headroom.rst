Monitor divider: tail headroom and Miller load with a DC-coupled input
======================================================================

Coupled straight to div2 (common mode vdd - 0.15 V), the first amplifier had a 4 um pair, a
4 um enable switch and no cascode. The ``monitor_div`` bench at ss_hot showed the tail node at
0.17 to 0.22 V with 58 mV across the switch, so the tail ran in triode, and the input loaded div2
with 17.5 fF (22 fF at ff_cold), mostly Miller capacitance from the swing on amp_out.

We widened the enable switch to 16 um (13 mV drop), narrowed the pair to 3 um and added a cascode
with its gate on vdd on the output side. The load is now 11 fF with the wire at every corner, and
the divider still counts exactly 16 at ss_hot with half the nominal input swing.
