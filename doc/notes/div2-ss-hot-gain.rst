div2: loop gain at ss_hot
=========================

In the first ``mmd`` bench run at ss_hot (1.14 V, 125 C, wcs passives, real
``bias`` cell) the div2 outputs toggled for about 2 ns after the start-up
kick and then decayed to 1 mV of differential swing by 15 ns. The warm-up
saw no MMD edge and the bench stopped with "warm-up did not settle". The
latch gain, set by the swing over the overdrive of the 16 um pairs, fell
below one with the lower mobility at 125 C and the lower tail current.

We raised the loads from 500 to 650 ohm (0.39 V nominal single-ended swing,
a little above the usual 0.3 V). A stand-alone div2 transient at ss_hot then
held 0.27 V of differential output after 15 ns, against 0.13 V before, and
the div2 output in the ss_hot ``mmd`` warm-up toggled at 640 ps throughout.
