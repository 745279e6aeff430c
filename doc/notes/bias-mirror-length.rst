Bias: mirror output resistance
==============================

With the PMOS mirror at l = 1 um, the ``bias`` testbench at tt gave
48.3 uA in a consumer unit device against 50 uA in the diode, and
25.6 uA of ``iref_cp``. The mirror outputs sit 0.1 to 0.4 V away from the
drain voltage of the reference device, and channel-length modulation at
1 um cost up to 3.5%.

We doubled the length and the width of every mirror device (32 um by 2 um,
so the saturation voltage is unchanged for the oscillator replica) and set
``xr_ref`` to 93 um. The tt run then read 25.10 uA and 49.1 uA.
