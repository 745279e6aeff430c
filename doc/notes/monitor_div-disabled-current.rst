Monitor divider: supply current while disabled
==============================================

A trial with two inverters between the amplifier and the first TSPC stage parked the first stage
clock high while en was low. The ``monitor_div`` bench at ss_hot then read 30 uA with en low,
because the reset device on q fought the output PMOS of that stage whenever its internal node b
had been left low.

A single inverter is kept, so the hold PMOS on amp_out parks the clock low. Every stage then sits
in precharge with q held low, and the disabled current is below 0.3 uA at every corner (leakage
at ff and 125 C).
