MMD: checks over the whole tank range
=====================================

The band search visits every band, so div2, the MMD and the monitor's
divide-by-16 must work from the lowest to the highest tank frequency of
each corner, and the MMD at every ratio from 8 to 31. The ``mmd`` bench
finds both ends of the tank range at the corner and checks every static
ratio, the random modulator sequence and the monitor there.

Tank ends
---------

A run of the clock path as it stands in the top (``wurtx_clock`` with the
real ``bias``, the serializer load on the output buffer, and the first MMD
cell with its converter on the div2 output) gives each end:

- the lowest frequency at band 31 with vctrl at vdd/2 - 0.2 V;
- the highest frequency at band 0 with vctrl at vdd/2 + 0.2 V.

The run lasts 8 ns at 5 ps. The frequency comes from the differential
zero crossings after 3 ns, and the swing and level from the peaks of
``tank_p`` over the same cycles. A sine with that frequency, swing and
level then drives div2 through 150 ohm a side, with div2, the MMD, the
monitor and ``bias`` as transistors. By our estimate the 150 ohm against
the div2 input (about 80 fF) takes 3% off the swing, so div2 sees a little
less than the oscillator gives it.

We kept the oscillator out of the chain runs for their cost. In design runs
of the same decks outside signoff, 45 ns at tt with the oscillator driving
the chain took 180 CPU-seconds at the low end and 270 at the high end
(12 ps step), against 80 with the stand-in at the high end.

.. list-table:: Tank ends, ``mmd`` bench, schematic
   :header-rows: 1

   * - Corner
     - Low end
     - Swing
     - High end
     - Swing
   * - tt
     - 2.894 GHz
     - 0.344 V
     - 3.381 GHz
     - 0.402 V
   * - ss_hot
     - 2.784 GHz
     - 0.231 V
     - 3.263 GHz
     - 0.349 V
   * - ff_cold
     - 3.019 GHz
     - 0.368 V
     - 3.509 GHz
     - 0.405 V

These agree with the ``vco`` bench tables within 0.2%, although that bench
loads the tank with 60 fF a side in place of div2 and the output buffer.
The swing is single-ended peak.

Cases
-----

Each end has a warm-up run at R = 16 (36 ns), whose last output edge
anchors the main run, and the main run, which repeats the warm-up and then
applies the words below. Every period from the anchor on must be R input
periods within a quarter of an input period, and the latency rule of
``mmd-design`` gives R for each period.

.. list-table::
   :header-rows: 1

   * - Case
     - End
     - Words
     - Periods
   * - ``warmup``
     - both
     - R = 16 before the first word takes effect
     - 2
   * - ``static_step``, ``static``
     - high
     - 8 to 31 in rising order, each held three periods, changed half a
       period after its output edge
     - 24 steps, 48 settled
   * - ``random``
     - both
     - 16 words of 12 to 20 (seeds ``20-low`` and ``20-high``), each 5 ns
       after its output edge with up to 1.9 input periods of wander
     - 16
   * - ``monitor``
     - both
     - the monitor output, every period from its first edge after 20 ns
     - 18 low, 105 high at tt
   * - ``range_step``
     - low, with ``MMD_RANGE_STEPS=1``
     - 8, 31, 9, 24, 8, 16, each held two periods
     - 12

A period whose edge is missing counts as an error. The bench prints the
errors, the periods checked and the worst deviation of every case at each
end, the count of static ratios with a settled period, and
``period_errors``, the sum over every case but ``range_step``. It exits
non-zero when a simulation fails or a file can't be read, and a warm-up
that does not settle counts every period of that end as wrong.

Time step
---------

The chain runs use trap at 20 ps, which is 14 steps a tank cycle at
3.5 GHz. A period check needs the edges only. In the bench's warm-up deck
at the tt high end, run outside signoff, the MMD and monitor edges moved
against an 8 ps run as follows.

.. list-table:: 45 ns warm-up, tt, high end, schematic
   :header-rows: 1

   * - Step
     - Largest edge shift
     - CPU
   * - 8 ps
     - reference
     - 111 s
   * - 12 ps
     - 1.3 ps
     - 81 s
   * - 20 ps
     - 5.4 ps
     - 62 s
   * - 30 ps
     - 15 ps
     - 54 s
   * - 40 ps
     - 28 ps
     - 43 s

The shift at 20 ps is under 4% of the quarter period that the check
allows. At tt a 10 ps step gave the same counts as the bench at 20 ps,
every period checked and none wrong:

.. list-table:: tt, schematic, 10 ps against 20 ps
   :header-rows: 1

   * - Case
     - 10 ps
     - 20 ps
   * - low ``warmup`` and ``random``
     - 18 checked, 0 wrong
     - 18 checked, 0 wrong
   * - high ``warmup``, ``static_step`` and ``static``
     - 74 checked, 0 wrong
     - 74 checked, 0 wrong
   * - ``monitor``, low and high
     - 35 and 89 checked, 0 wrong
     - 18 and 105 checked, 0 wrong

The low end at 10 ps was the ``mmd`` bench with ``MMD_TSTEP=10e-12`` and
``MMD_RANGE_STEPS=1``, whose longer run holds more monitor periods. Its
high end was stopped by the 30 minute limit that the bench had then. The
high end at 10 ps was run through the bench's own functions outside
signoff, with the tt header and the block schematics and without the
random words, and took 26 CPU-minutes. The largest static deviation was
0.0095 input periods at 10 ps and 0.0097 at 20 ps.

CPU time
--------

A 20 ps time point of the chain costs about 18 ms at 4.1 Newton
iterations, and the set-up and operating point of every chain run about
11 s (10 ns at tt). The static ratios take 1,404 input periods in one
transient, about 0.85 us at the high end, and cost about 13 CPU-minutes on
their own. All the CPU figures here were taken with six to nine other
ngspice jobs on the eight cores.

.. list-table:: ``mmd`` bench, schematic
   :header-rows: 1

   * - Corner
     - period_errors
     - CPU
   * - tt
     - 0
     - 21.2 min
   * - ss_hot
     - 0
     - 22.5 min
   * - ff_cold
     - 0
     - 23.5 min

This is about twice the 12 CPU-minutes a corner that we aimed at, and
about 6 CPU-minutes a corner more than the bench took with 50 random words
at 3.125 GHz alone. The levers left all trade coverage or margin:

- a 40 ps step takes about 0.7 of the CPU and moves the edges by up to
  28 ps;
- each random word costs about 10 CPU-seconds at each end;
- one settled period for each static ratio in place of two would save a
  third of the static ratios' 13 minutes.

The bench has since moved to a 30 ps step, runs each end's warm-up and main
run as one ngspice run, and takes the tank's swing and level from its last
four cycles (0.2065 V rather than 0.231 V at the ss_hot low end, where the
tank is still decaying at 8 ns). The figures above are those of the bench
before that change; the note "MMD bench: CPU time" holds the new ones.

Steps across the extension boundary
-----------------------------------

With ext low, the fourth cell stops right after its read. For R = 8 to 15
the bit r3 is set, so the cell stops with its swallow flip-flop set and
its mod output high. It restarts on the first ``out3`` edge after ext
rises. We followed the chain in a cycle model that clocks each flip-flop
in the order of the circuit (first cell, second cell on the falling edge
of the first cell output, third cell, the clock gate latch, the fourth
cell, then the retiming register on the fall of ``div``). For one step
after a word held for three periods, the model gives:

- from 8 or 9 to 16 to 23, one period 8 input periods long, because the
  stale swallow is taken in the first cycle of the fourth cell;
- from 10 to 15 to 24 to 31, one period 8 input periods short;
- every other step correct, so 8 or 9 to 24 to 31 is correct, as are all
  steps within 10 to 23 and the rising static sweep.

The statement that we held before (8 or 9 to 16 or more, and 8 to 15 to
24 to 31) agrees for 8 or 9 to 16 to 23 and for 10 to 15 to 24 to 31,
but not for 8 or 9 to 24 to 31.

On transistors at tt (schematic, low end of the tank range) the steps
agree with the model where they were run:

.. list-table:: Range steps at tt, schematic
   :header-rows: 1

   * - Step
     - First period
     - Run
   * - 8 to 31
     - 31, right
     - 20 ps and 10 ps
   * - 9 to 24
     - 24, right
     - 20 ps
   * - 8 to 16
     - 24, wrong
     - 20 ps and 10 ps
   * - 15 to 24
     - 16, wrong
     - 10 ps

The 20 ps run was the low end of the bench with ``MMD_RANGE_STEPS=1``,
through the bench's own functions outside signoff, with the tt header and
the block schematics. It printed two range-step errors for the one wrong
period, because that period pushes the closing edge of the last one past
the end of the run. The 10 ps run was the low end of the ``mmd`` bench at
tt with ``MMD_TSTEP=10e-12`` and an earlier order of the steps (8, 16, 9,
24, 8, 31, 15, 24). After its first wrong period the output edges were 8 input
periods late against the word schedule, so each later word was taken one
period early and 9 was held for one period only. We read those periods
against the words actually taken. The steps from 10 to 14 into 24 to 31
were not run on transistors.
