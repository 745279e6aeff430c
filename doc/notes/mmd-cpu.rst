MMD bench: CPU time
===================

In the last CI run the ``mmd`` bench took 24.2, 24.0 and 23.0 CPU-minutes at tt,
ss_hot and ff_cold. Most of it went to the high end's main run, which carries every
static ratio and the random words through about 1 us of div2, the MMD and the
monitor at a fixed 20 ps step (50,175 time points at ff_cold). We made two changes
to the bench that leave every check as it was:

- the chain runs use a 30 ps step;
- the warm-up and the main run of each end are one ngspice run.

While looking at the tank runs we also found the stand-in's swing too large at the
ss_hot low end, and changed how it is taken (last section).

Time step
---------

We ran the high end's main deck from the last CI run by hand with only the step
changed, and compared its div and monitor rising edges with those of the CI's 20 ps
wave file, edge by edge. The period check allows a quarter of an input period,
142.5 ps at ff_cold, where the tank is fastest (3.509 GHz), and 153.2 ps at ss_hot.
The runs went two at a time on a machine with a load of 7 to 8, so the iteration
counts compare better than the CPU times.

.. list-table:: High end's main run, ff_cold, schematic
   :header-rows: 1

   * - Step
     - Time points
     - Newton iterations
     - CPU
     - Largest div edge shift
     - Largest monitor edge shift
     - Largest period change
     - Periods right
   * - 20 ps
     - 50,175
     - 216,533
     - 16.5 min
     - reference
     - reference
     - reference
     - 196 of 196
   * - 25 ps
     - 40,202
     - 187,223
     - 13.4 min
     - 2.6 ps
     - 7.0 ps
     - 3.7 ps
     - 196 of 196
   * - 30 ps
     - 33,561
     - 170,614
     - 12.6 min
     - 4.6 ps
     - 14.4 ps
     - 6.6 ps
     - 196 of 196

The 20 ps run by hand gave the CI's edges to the last digit. The 196 periods are the
90 div periods of the warm-up, static and random cases and 106 monitor periods. The
largest period change is on the monitor, and on div it is under 1.3 ps.

At ss_hot, the high end's main deck at 30 ps took 35,738 time points against the CI's
53,444, 152,149 iterations and 12.0 CPU-minutes. Its div edges moved by up to 2.7 ps
and its monitor edges by up to 6.2 ps, and all 195 periods stayed right.

A larger step takes more Newton iterations a time point, 4.3 at 20 ps and 5.1 at
30 ps, so a third fewer time points saves a fifth of the iterations. We took 30 ps.
Its largest shift is a tenth of the tolerance, and the worst deviation of any case
in the runs by hand is 0.013 input periods (the monitor at ff_cold, 0.004 at
20 ps). A 25 ps step would halve the shift for 10% more iterations.

One run for the warm-up and the words
-------------------------------------

Each end used to run a 36 ns warm-up at R = 16 to find the anchor edge, and then a
main run that repeated the warm-up from time zero. Now the chain runs once, in pipe
mode. It stops at 20 ns and then half an input period after each expected warm-up
edge until two periods in a row are right, takes the last edge as the anchor, sets
the five word sources with ``alter`` and runs on to the end. The first word is due
at least 3.6 ns after the anchor, and the run stops at most 0.4 ns after it. At
ff_cold the anchor came one MMD period earlier at the high end (26.0 ns against
35.1 ns). At the other end, and at both ends at ss_hot, it is the same edge as
before, and only the separate warm-up run is saved.

Two ngspice behaviours matter here:

- ``alter`` refuses a vector of about 1,000 values or more with ``alter: too many
  args.`` and no error, so the bench fails on that message. Our longest word vector
  has 126 values.
- The corners of an altered PWL are not breakpoints, so a 50 ps word edge is sampled
  at one or two time points. The words change half a period or more away from the
  edges that read them.

Against the CI's two runs, aligned at the anchor, the one-run bench at 30 ps moved
the div edges by at most 0.55 ps at the low end and 0.62 ps at the high end at
ff_cold, and 0.43 ps at the high end at ss_hot. The monitor edges moved by at most
11.4 ps, as the step alone does.

What stays
----------

- The monitor stays in every chain run, because it loads div2 as in the top. Its 56
  MOS devices, of about 420 in the deck, are evaluated whether or not its periods
  are counted, so counting them over the whole run costs nothing.
- The static sweep holds each ratio for the step and two settled periods, 1,404
  input periods, and each end keeps its 16 random words.
- The tank runs stay at 8 ns and 5 ps, about 0.4 CPU-minutes each, because the
  swing at the ss_hot low end is still falling at 8 ns.

Results
-------

All figures below are from ``signoff sim signoff/wurtx.toml mmd --corner C`` on the
schematic, against the last CI run, and were taken on a machine with a load of 7
to 8.

.. list-table:: ``mmd`` bench, schematic
   :header-rows: 1

   * - Corner
     - Run
     - Time points before
     - Time points after
     - CPU before
     - CPU after
   * - tt
     - low end chain
     - 1,820 + 11,763
     - 7,807
     -
     - 2.88 min
   * - tt
     - high end chain
     - 1,820 + 51,597
     - 34,261
     -
     - 13.40 min
   * - tt
     - both tanks
     - 1,715 + 2,106
     - the same
     -
     - 1.00 min
   * - tt
     - bench
     -
     -
     - 24.17 min
     - 17.29 min
   * - ff_cold
     - low end chain
     - 1,820 + 11,284
     - 7,484
     -
     - 3.15 min
   * - ff_cold
     - high end chain
     - 1,820 + 50,175
     - 33,018
     -
     - 13.94 min
   * - ff_cold
     - both tanks
     - 1,835 + 2,151
     - the same
     -
     - 0.84 min
   * - ff_cold
     - bench
     -
     -
     - 23.00 min
     - 17.93 min
   * - ss_hot
     - low end chain
     - 1,820 + 12,225
     - 8,116
     -
     - 2.50 min
   * - ss_hot
     - high end chain
     - 1,820 + 53,444
     - 35,504
     -
     - 12.42 min
   * - ss_hot
     - both tanks
     - 1,633 + 1,799
     - the same
     -
     - 0.83 min
   * - ss_hot
     - bench
     -
     -
     - 24.01 min
     - 15.75 min

The CI run printed only the bench's total. The high end's chain took 160,781
iterations at tt, 168,114 at ff_cold and 151,347 at ss_hot, against 216,533 for the
old main run alone at ff_cold. period_errors was 0 at all three corners, with every
case checked in full: 90 div periods at the high end, 18 at the low end, and 18 and
105 monitor periods.

Tank swing at ss_hot
--------------------

The bench took the stand-in's swing from the peaks of ``tank_p`` over 3 to 8 ns. At
the ss_hot low end the tank is still decaying there: a cycle's swing reads 0.231 V at
3.1 ns, 0.216 V at 4.6 ns and 0.203 V at 7.4 ns in the CI's tank run, so div2 got
0.231 V where the oscillator gives at most 0.203 V. The swing and level now come from
the last four tank cycles. That gives 0.2065 V at the ss_hot low end, still a little
above the last cycle's swing, and within 1.5% of the old figures at the other ends.

With 0.2065 V the ss_hot bench above checked every period of the low end, with the
worst random period 0.012 input periods off (0.011 before) and div2 drawing
0.823 mA (0.831 mA before). The tank there has not settled by 8 ns, and what div2
does at its settled swing was not run.
