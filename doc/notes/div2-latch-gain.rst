div2: latch gain at 3.125 GHz
=============================

The first div2 had 6 um data and hold pairs at 1 mA a latch. In the div2
transient at tt (tank stand-in, 0.3 V peak) the outputs toggled for about
1 ns after the start-up kick and then settled to the balanced point, so the
latch loop gain at 3.125 GHz was below one. The pairs ran at 75 uA/um, and
their overdrive left a small-signal gain near 1.5.

We set 600 uA a latch on 500 ohm loads and made the data and hold pairs
16 um (19 uA/um). The same run then divided with 0.22 V single-ended swing
at the output, and the div2 bench reads 1.5625 GHz at tt.
