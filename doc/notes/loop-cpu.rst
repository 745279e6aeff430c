Loop and settle benches: CPU time against time step tolerance
=============================================================

The ``loop`` and ``settle`` benches cost the most CPU of the ``signoff run``. We tried to cut their
time by bench and solver choices alone, each against the figures of the last CI run at tt
(schematic), with these limits. In the ten-cycle run the count error and the sign must not change,
the lead must stay within 1 ps, the C2 step and the gain ratio within 3 % and the power within
0.5 %. In the settling run both windows must stay within 2 ppm and the agreement within 2 points.

Every run below is ``signoff sim signoff/wurtx.toml loop --corner tt`` or ``... settle --corner
tt`` on the schematic, on a machine loaded with 5 to 8 other simulations. CPU minutes follow the
load, while iterations and time points do not.

Time step tolerance in the ten-cycle run
----------------------------------------

ngspice cuts trtol to 1 when a deck holds XSPICE devices, and ``.option xtrtol`` sets another value.

.. list-table:: ``loop`` bench at tt, schematic
   :header-rows: 1

   * - Figure
     - trtol 1 (CI)
     - xtrtol 3
     - xtrtol 7
   * - reference delay
     - 12.7708 ns
     - 12.7814 ns
     - 12.7892 ns
   * - count error, right sign
     - 0, 1
     - 0, 1
     - 0, 1
   * - mean lead
     - 77.4 ps
     - 93.0 ps
     - 104.1 ps
   * - C2 step
     - +0.286 mV
     - +0.327 mV
     - +0.356 mV
   * - gain ratio
     - 1.245
     - 1.186
     - 1.156
   * - power
     - 16.429 mW
     - 16.424 mW
     - 16.422 mW
   * - time points, Newton iterations
     - 66,175, 202,872
     - 51,078, 166,470
     - 39,639, 132,914
   * - ten-cycle CPU
     - 32.7 min
     - 26.8 min
     - 20.4 min

Both settings move the lead by far more than 1 ps, so the ten-cycle run keeps trtol 1. The cause
is the transistor oscillator's period, which depends on the step that the tolerance allows. With
the pump idle, each div edge of the idle stretch came later than in the CI run by a further 2.4 ps
a reference cycle at xtrtol 3 and 4.1 ps at xtrtol 7. That is 240 and 410 ppm of the oscillator
frequency. The phase estimate takes out the offset, but the drift runs on for the six cycles between
the estimate and the compared cycles and through them, and so it adds to the lead.

The oscillator preset decks have no XSPICE device and so run at ngspice's default trtol of 7. The
ten-cycle deck at trtol 1 most likely runs its oscillator a few hundred ppm above the frequency that
the preset measured. The ten-cycle rows count edges and read a sign, and neither moved, but the lead and the
C2 step depend on that offset.

Settling run
------------

The settling run has the transistor PFD, pump, filter and bias around the fitted oscillator and
dividers. The modulator's word used to pass through a ``dac_bridge``, five kit buffers and an
``adc_bridge`` on its way into the behavioural MMD. It now goes straight from the modulator's
logic into the MMD model, which leaves 1,129 equations against 1,209. The modulator changes its word
on the falling reference edge, about 5 ns from the MMD's reload, so the 0.1 ns that the buffers took
cannot change which word a division cycle gets. The buffers that drive the transistor PFD from the
reference and the divider stay.

The model compiles its own sources and the logic's RTL, and both have changed since the CI run. The model as it is now
answers the CI run's own parameter file and 60.3 ps step with a lock time of 5.43 us against
3.19 us, and the CI run's own agreement then reads 19.56 % against 12.63 %. The figure that the
bench prints therefore moved in every run below for a reason outside this bench. We judged each run
by running the model code of the CI run on the run's own parameter file and step, which gives back
the CI model response to 0.05 ppm. Read from the saved waveforms this way, the CI run's agreement
is 12.63 % against the 12.58 % that it printed.

The cause is the modulator, not the model. The twelve-window lock moves the step 2.24 us later after
reset, so the model's modulator wander after the step differs from the CI run's, and the 100 ns
window means of two model runs that differ only in that timing differ by up to 15 ppm against a
peak of about 150 ppm. The step scenario now subtracts an unstepped twin run with the same
modulator sequence. With the CI run's parameter files, steps and settling waveforms, the agreement
then reads 10.95, 7.73 and 13.60 % at tt, ss_hot and ff_cold with the current logic, and 10.86,
7.56 and 13.60 % with the CI run's logic (model runs by hand, schematic parameters).

.. list-table:: ``settle`` bench at tt, schematic
   :header-rows: 1

   * - Run
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
     - Agreement, printed (step)
     - Agreement, CI model code
     - Settling run iterations, time points
     - Settling CPU
   * - CI
     - -0.248 ppm
     - -1.630 ppm
     - 12.58 % (60.3 ps)
     - 12.63 %
     - 276,049, 73,682
     - 17.3 min
   * - xtrtol 7
     - -7.996 ppm
     - +9.182 ppm
     - 40.12 % (64.7 ps)
     - 30.36 %
     - 171,778, 36,787
     - 8.8 min
   * - word straight, xtrtol 3
     - +0.299 ppm
     - -2.386 ppm
     - 16.40 % (59.3 ps)
     - 15.25 %
     - 190,541, 45,620
     - 11.2 min
   * - word straight, quick preset
     - -0.065 ppm
     - -2.297 ppm
     - 18.30 % (60.9 ps)
     - 12.88 %
     - 261,877, 68,920
     - 14.9 min
   * - word straight (kept)
     - -0.907 ppm
     - -1.673 ppm
     - 17.94 % (60.9 ps)
     - 13.22 %
     - 261,866, 68,863
     - 16.1 min

With the word taken straight into the MMD model, the windows moved by 0.7 ppm at most and the
agreement by 0.6 points. The run needs 5 % fewer iterations and 7 % fewer time points, and its
CPU fell by 7 % on a loaded machine.

At xtrtol 7 both windows moved by 8 to 11 ppm and the agreement by 18 points. At xtrtol 3 the
windows stayed within 0.8 ppm, but the agreement moved by 2.6 points, so the settling run keeps
trtol 1.

Oscillator presets
------------------

The ``settle`` bench keeps the full preset. The quick preset would save one oscillator point, about
45 CPU-seconds, and its run above kept every figure. But its fitted table then holds only the points
from vmid to vmid + 0.1 V at tt, and the model run of the agreement takes vctrl as far down as
0.499 V, where the model would extrapolate the whole way from vmid.

Each oscillator point runs 14 ns and measures crossings 15 to 35. From one such run at the lock point
at tt (band 15, 0.6747 V), shorter spans of crossings read lower, since the tank amplitude is still
settling.

.. list-table:: Frequency from other crossings of the same 14 ns run, against crossings 15 to 35
   :header-rows: 1

   * - Crossings
     - Reached by
     - Error
   * - 6 to 16
     - 5.0 ns
     - -58 ppm
   * - 10 to 25
     - 7.9 ns
     - -16 ppm
   * - 12 to 24
     - 7.6 ns
     - -12 ppm
   * - 12 to 28
     - 8.9 ns
     - -9 ppm
   * - 20 to 35
     - 11.1 ns
     - +6 ppm

Crossings 12 to 28 agree within 20 ppm, but at the slowest end band (2.795 GHz at ss_hot) the 28th
crossing comes at about 10 ns, so a run would still need about 10.5 ns and save a quarter of the
preset's 4 minutes. The bias of 9 ppm also moves the vctrl preset by about 0.35 mV, and the noise
bench takes the same preset. We have not made that change, since it would need the ten-cycle and
noise figures run again at every corner.

Idle stretch
------------

The ten-cycle run spends its first 57 ns with the pump idle, so that the mean div phase is taken
against the first three reference edges after the modulator's first word. We ran that stretch alone
with the reference delay at 5 ns instead of 15 ns. The run used the bench's own deck and pipe session
from a scratch script, with the tt corner files of the ``loop`` run, and took 10.5 CPU-minutes to
46.4 ns.

The first three div edges came out as before to 0.1 ps, since they follow the oscillator's start and
the MMD's reset count. The modulator's words then reach the MMD one division cycle earlier against
that start, so the next two div edges moved by -5.5 ps and +1.29 ns. The reference delay that the
bench would set came out at 3.1710 ns against 12.7708 ns, 0.40 ns apart modulo the reference period.
The estimate is not the same within 1 ps, so the idle stretch keeps its length.

What was run
------------

Every run was at tt on the schematic. The ``loop`` bench ran with xtrtol 7 and 3 and the ``settle``
bench four times as listed, all with ``signoff sim``. The idle stretch with a 5 ns reference delay
and the model runs on the CI run's code came from scratch scripts. The ``loop`` bench is unchanged,
so it was not run again at ff_cold. The ``settle`` bench with the word taken straight into the MMD
model has not been run at ss_hot or ff_cold.
