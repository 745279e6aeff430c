Charge pump: fast-hot crossing at low supply
============================================

The ``chargepump`` testbench deck run outside CI at ff, 125 C and 1.14 V (rppd and
MIM at bcs) read -3.6% worst up/down mismatch over the window (up 114.8 uA,
down 117.8 uA at vmid) and 3.6 mV of dummy tracking error. At ss, -40 C and
1.14 V the same deck read -0.77% and 0.02 mV, so the input range of the replica
amplifier is not the cause. We expect subthreshold leakage of the fast 125 C
devices on the sink side and have not yet traced it to a device. This case is
open and is not mended.
