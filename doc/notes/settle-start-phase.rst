Settle: the start from 200 idle cycles, and the varactor load on vctrl
======================================================================

The ``settle`` bench runs the loop for 3 us with the bias, PFD, pump and filter as transistors and
the oscillator and dividers as XSPICE models fitted at the corner. The reference is placed to lead
the mean div edge by 100 ps at the first reference edge that the PFD compares. Design review DR56
found that the start was taken from too few cycles, and DR49 that the fitted oscillator put no load
on ``vctrl``.

The run as built
----------------

- The preset measures bands 0 and 31 at vmid in one deck, searches the band as before, and then
  measures the lock band at vmid - 0.2, - 0.1, + 0.1 and + 0.2 V in one deck. Newton steps on
  ``vctrl`` add a point or two near the target. The d_osc table holds all of them, so it spans
  the whole window, and the bench fails if ``vctrl`` leaves it.
- A 1 MHz small-signal run of the oscillator, with ``vctrl`` forced to the preset and the lock band
  set, gives the varactor load with the tank at rest (``varactor_load_pf``). It is the model
  bench's circuit and measurement, taken at the lock point rather than at vmid in band 0. The
  settling deck and the phase runs carry it on ``vctrl`` as the fitted oscillator's input
  capacitance, and the model is given the same value.
- Two idle phase runs find the start. They hold the same reference buffer, div buffer, MMD model
  and modulator as the settling deck, and the PFD disabled so that both buffers drive their
  settling-run load. The pump, filter and bias are left out and ``vctrl`` is forced to the preset.
  A 62 ns run takes the mean div phase of three cycles, as a phase on the circle of the reference
  period, and the 2 us run that follows has its reference there. That run is repeated once, with
  the reference moved, when the result would move the reference by 2 ns or more.
- A straight line is fitted to the div-to-reference offsets of 200 cycles of the second run,
  weighted by a raised cosine, and read at the first compared edge. The line takes out the drift of
  the fitted oscillator, which at the preset runs up to 1 mV x Kvco off the target. The weights and
  their slope fall to zero at both ends, so the modulator's (1 - z^-1)^2-shaped wander leaves about
  0.2 ps at most, where a plain mean of N cycles leaves up to 1.3 ns / N.
- The PFD is enabled 5 ns before the first compared edge. That edge is chosen among the 16 that
  follow the fourth div edge, as the one from which the running sum of the wander averages nearest
  zero over 32 cycles (``start_put_off_cycles``, ``start_wander_sum_ps``).
- The settling run's div edges before the PFD is enabled must lie within 10 ps of the phase run's
  (``idle_edge_difference_ps``). Otherwise the two runs loaded different modulator words.
- A lock offset run finds where the PFD and pump deliver no net charge with the modulator running,
  and the reference is moved by that offset, so that it leads the point where the loop will lock by
  100 ps (below).
- The bench prints the step that the run answers, from the area of its frequency error
  (``answered_step_ps``), and the mean div edge less the reference edge over the last microsecond
  (``lock_div_offset_ps``). Their sum is the start's lead as the run itself shows it
  (``start_lead_ps``), and the bench fails when that misses the intended lead by more than 15 ps.
  The step answered is judged by the project's row ``settle_answered_step`` (85 to 115 ps).

Why three cycles were not enough
--------------------------------

The modulator moves the div edge by up to 1.2 ns from cycle to cycle. In the runs below at
N = 31.25 the mean of three cycles lay 52.7 to 54.5 ps from the fitted line
(``start_three_cycle_error_ps``), so the old start led by about 46 ps rather than 100 ps. With the
lock offset described further down, that gives the 51 to 79 ps that the old runs answered. On div edges built from the RTL modulator's own
sequence at N = 30.5, 31.25 and 31.9 the three-cycle mean misses the true phase by up to 330 ps,
depending on where the sequence starts, and the fitted line by at most 0.23 ps (41 starts a ratio,
the data of the unit tests).

A second hazard lies in moving the reference. The modulator's word changes on the falling
reference edge and the MMD model reloads on its own count. Between a phase run with its reference
at 15 ns and a settling run with it several nanoseconds away, a falling edge can cross the reload,
so the sequence shifts by a word and every later div edge moves by the difference of two ratios,
up to about 2 ns. The long run's reference lies within 2 ns of its final place, so the order stays
the same, which the edge check confirms.

Why the start is chosen on the wander
-------------------------------------

The pump integrates the phase error from the moment the PFD is enabled, so the wander's running sum
from that edge adds to the step. The model subtracts an unstepped twin and so sees none of it. In a
first form of the bench, which enabled the PFD in the cycle after the fourth div edge, the running
sum from that edge averaged +406 ps at N = 31.25, and the run's first 100 ns rose 55 to 89 ppm above
the model's (``signoff sim signoff/wurtx.toml settle`` at each corner, schematic PFD, pump, filter
and bias with fitted oscillator and dividers):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step answered
     - Last two windows
     - Agreement
     - Settling run, whole bench
   * - tt
     - 116.9 ps
     - -1.5 ppm, -2.1 ppm
     - 18.6 %
     - 8.7, 15.7 CPU-min
   * - ss_hot
     - 133.6 ps
     - -1.4 ppm, -3.4 ppm
     - 15.2 %
     - 8.4, 15.3 CPU-min
   * - ff_cold
     - 105.3 ps
     - +0.8 ppm, -7.3 ppm
     - 23.6 %
     - 9.8, 17.7 CPU-min

The chosen start puts the PFD enable off by 14 or 15 cycles at N = 31.25, to 184 to 194 ns, and the
loop has that much less time before the windows at 2 us. Every corner runs the same modulator sequence
from the same start, so the first form put the step on the same stretch of wander at all three.

Measured
--------

``signoff sim signoff/wurtx.toml settle --corner CORNER``, schematic PFD, pump, filter and bias with
fitted oscillator and dividers, N = 31.25. These runs came just before the three-cycle estimate was
taken on the circle (below), which moves the long run's reference by 0.35 ps at each corner here:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock band, preset vctrl
     - 15, 0.67478 V
     - 7, 0.54473 V
     - 24, 0.70452 V
   * - Varactor load at the lock point
     - 0.628 pF
     - 0.641 pF
     - 0.682 pF
   * - Cycles, drift, drift removed
     - 200, 1.00 ps/us, -0.69 ps
     - 200, 0.25 ps/us, -1.33 ps
     - 200, 0.67 ps/us, -1.06 ps
   * - Three-cycle error, enable put off, wander sum
     - 54.3 ps, 14, 7.6 ps
     - 52.7 ps, 15, 3.7 ps
     - 53.1 ps, 15, 1.6 ps
   * - Idle edges against the phase run
     - 2.3 ps
     - 3.3 ps
     - 2.0 ps
   * - Step answered
     - 117.3 ps
     - 133.7 ps
     - 105.6 ps
   * - Lock offset of the div edge
     - -17.2 ps
     - -34.6 ps
     - -7.1 ps
   * - Last two windows
     - -1.9 ppm, -2.1 ppm
     - -1.3 ppm, -3.8 ppm
     - +0.3 ppm, -7.5 ppm
   * - Agreement with the model
     - 8.7 %
     - 6.5 %
     - 8.0 %
   * - CPU: phase runs, settling run, whole bench
     - 2.1, 9.4, 16.7 min
     - 1.9, 6.6, 12.8 min
     - 2.0, 9.5, 17.1 min

The bench as committed, run once more at tt, put the PFD enable off by 15 cycles rather than 14,
since two starts' wander sums lie close, and read a step of 116.8 ps, a lock offset of -17.2 ps,
-1.3 ppm and -2.4 ppm, and 8.8 % (2.6, 8.8 and 16.7 CPU-minutes).

The last CI run before the change read -1.0/-0.6, -1.8/-1.9 and +1.2/-6.3 ppm, 12.4, 9.1 and
14.6 %, and steps of 61.3, 79.5 and 51.3 ps at tt, ss_hot and ff_cold.

The step that the loop answers
------------------------------

With the start 100 ps ahead of the mean div edge, the loop settled with the div edge ahead of the
reference, by 7 ps at ff_cold, 17 ps at tt and 35 ps at ss_hot, so the area of the frequency error read
105.5, 117.1 and 134.1 ps in the clean-clone CI run of 47e3dd0. The offset is the transistor PFD and
pump's static phase error with the modulator running, with the bench's own reference and div buffers.

The bench now finds that offset before the settling run and puts the reference 100 ps ahead of it.
A lock offset run holds two copies of the bias, PFD and pump, each with the settling run's buffers,
their outputs held at the preset vctrl, beside the fitted oscillator and dividers of the phase runs.
Their references sit 50 ps either side of the mean div edge, the first also clocking the modulator.
They are enabled in the first cycle after 50 ns, and each pump's mean phase and mean charge are read
over 24 cycles after 8 more. The zero of the line through the two points is the lock offset
(``lock_offset_estimate_ps``, div edge less reference edge). The mean of the wander over the cycles
read is in both pumps' phases, so it drops out of the line. The run took 2.2 CPU-minutes at ss_hot.

Two forms were tried at ss_hot before this one (schematic, the bench's own preset and start):

.. list-table::
   :header-rows: 1

   * - Pumps into
     - Enabled, cycles read
     - Zero, div edge less reference
     - Charge per unit phase
     - CPU
   * - held vctrl
     - 194 ns, 64
     - -27.7 ps
     - 0.0861 fC/ps
     - 7.6 min
   * - held vctrl
     - 54 ns, 24
     - -26.2 ps
     - 0.0862 fC/ps
     - 3.3 min
   * - a filter each
     - 1004 ns, 64
     - -29.1 ps
     - 0.0805 fC/ps
     - 7.6 min
   * - a filter each
     - 54 ns, 24
     - -23.8 ps
     - 0.0804 fC/ps
     - 2.6 min

Windows of 20 to 64 cycles out of the first run read the same zero within 1.5 ps. With a filter on
each pump, windows of 8 cycles scattered from -17 to -37 ps, because each cycle's charge then
depends on the ripple that the cycles before it left. The held pumps are therefore used.

``signoff sim signoff/wurtx.toml settle --corner ss_hot`` with the bench as committed read a lock
offset estimate of -26.4 ps, a settled offset of -33.6 ps over the last microsecond, a start lead of
73.4 ps and a step answered of 107.0 ps, -1.1 and -2.0 ppm in the last two windows, 7.2 % agreement
with the model, and 15.1 CPU-minutes for the whole bench. The settled offset lies 7.3 ps beyond the
estimate (``lock_offset_estimate_error_ps``). The model, given the same step, stands 4.6% past it on
average over the last microsecond (3.6% at the end), about 4.9 ps, the overshoot of a loop with
1.2 dB of peaking whose filter zero sits at 2 us. Most of that difference is therefore the loop not
yet at rest rather than an error of the estimate.
The bench fails when the start's lead, as the run shows it, misses the intended lead (100 ps less the
estimate) by more than 15 ps, and the row ``settle_answered_step`` holds the step to 85 to 115 ps.

Other ratios
------------

The ratio is set for design runs by ``DSM_INT_PART`` and ``DSM_FRAC``, which the modulator build
and the bench both read, and the bench prints it (``ratio_n``). The runs below are the bench's
script run directly at tt, under the environment, corner header and schematic netlist that
``signoff sim`` gives it, one run a ratio.

At N = 30.5 (``DSM_FRAC=262144``) an earlier form of the bench, before the three-cycle estimate was
taken on the circle, showed a third hazard. The three offsets were +4.52, -4.99 and +4.19 ns, so
their plain mean folded to 1.24 ns and the long run's reference sat 3.44 ns from its final place.
The idle edges still matched (2.1 ps), and the run answered 117.3 ps with a lock offset of
-18.4 ps, read -1.0 ppm and 0.0 ppm, and agreed with the model within 8.5 % (1.9, 7.2 and 13.7
CPU-minutes). The bench now takes the three-cycle mean as a phase on the circle of the reference
period, and repeats the long run once when the reference would move by 2 ns or more.

With the bench as committed, at tt (schematic PFD, pump, filter and bias with fitted oscillator and
dividers):

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 30.5
     - N = 31.9
   * - ``DSM_FRAC``
     - 262144
     - 996147
   * - Lock band, preset vctrl
     - 20, 0.64495 V
     - 10, 0.54228 V
   * - Varactor load at the lock point
     - 0.644 pF
     - 0.703 pF
   * - Cycles, drift, drift removed
     - 200, -0.44 ps/us, -0.39 ps
     - 200, -0.31 ps/us, -0.26 ps
   * - Three-cycle error, enable put off, wander sum
     - -110.3 ps, 15, 2.3 ps
     - 64.8 ps, 14, -19.2 ps
   * - Idle edges against the phase run
     - 1.8 ps
     - 3.3 ps
   * - Step answered
     - 117.5 ps
     - 121.6 ps
   * - Lock offset of the div edge
     - -18.6 ps
     - -19.1 ps
   * - Last two windows
     - -0.8 ppm, -0.6 ppm
     - -8.8 ppm, +7.5 ppm
   * - Agreement with the model
     - 8.4 %
     - 8.0 %
   * - CPU: phase runs, settling run, whole bench
     - 2.4, 9.2, 15.9 min
     - 2.4, 9.1, 15.9 min

At N = 30.5 the committed bench put the reference at 19.5843 ns against the earlier form's
19.5846 ns, though its long run had its reference 3.3 ns nearer the final place. Over the three ratios at tt the
answered step is 100 ps less the lock offset to within 2.5 ps, so the start holds across the range
and the step is set by the loop's offset. Only tt was run at the other ratios.
