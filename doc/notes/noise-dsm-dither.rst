Noise budget: the modulator's dither walks the divider phase
============================================================

The first noise budget took the divider's phase error as the running sum of the MMD ratio less
15.625, with its mean removed. In the first ``noise`` bench run at tt the modulator term then rose
steeply below 20 kHz to -82 dBc/Hz at 10 kHz, and the estimate read 0.628 ps, against 0.585 ps once
this was mended.

The cause is the LSB dither of ``rtl/dsm.sv``. It adds one LSB on half the cycles, so the mean ratio is
15.625 + 2^-21, and the running sum grows by about 40 ps over 2^17 cycles. That is a frequency offset of
0.03 ppm, which the loop takes up, not phase noise. We now remove the straight line through the phase
errors instead of their mean alone.

What is left below 20 kHz is the dither's own walk, which is real. The dither passes to the ratio
unshaped, so its running sum is a random walk whose steps have a spread of half an LSB of a 640 ps
period. That is about -114 dBc/Hz at 10 kHz at the output, falling 20 dB a decade. The ``noise`` bench
at tt reads -113.7 dBc/Hz there for the modulator (schematic, 2^17 cycles), where the pump reads
-105.3 dBc/Hz.
