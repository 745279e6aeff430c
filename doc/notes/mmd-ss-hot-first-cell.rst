MMD: first cell at ss_hot
=========================

With div2 fixed for ss_hot (see ``div2-ss-hot-gain``), the ss_hot warm-up of
the ``mmd`` bench showed the first cell toggling at 1278 ps (divide by 2) but
never swallowing, and the bench stopped with "warm-up did not settle". The
cell output swing was 0.11 V instead of 0.4 V, so the NOR stages had only
0.07 V against ``vref`` and barely decided. The ``cml2cmos`` output then
reached only 0.76 V and the TSPC cells ran at mid levels.

Latch tails of 200 uA on 2 kohm loads made it worse (the first cell stuck).
What helped was gain: the data, hold and NOR input pairs went from 4 to
8 um (9 uA/um) and the reference device from 8 to 16 um. The ss_hot
warm-up then showed 0.23 V of differential output swing, a rail-to-rail
``cml2cmos`` output and periods of exactly 16 input periods.
