Behavioural loop: first MMD cycle at the reset ratio
====================================================

After the reference phase was corrected, a 1 us run by hand showed the MMD periods one cycle behind
the modulator sequence, with a first cycle of 30 VCO periods from the reset ratio of 15. A
``d_osc`` output always starts low, so the reference falling edge near 4.9 ns did not exist and the
DSM was first clocked near 14.9 ns. Losing 0.625 of a ratio in that cycle added about 400 ps to the
starting phase error.

The reference oscillator now runs inverted, so the edge near 4.9 ns is a real falling edge. The first
MMD edge at 9.76 ns then loads the first DSM word, and the periods match the modulator sequence
from the start.
