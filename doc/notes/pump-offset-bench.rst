Pump offset bench: the static phase error on the schematic
==========================================================

The ``pump_offset`` bench finds the phase offset at which the PFD and pump put zero net charge into
the loop filter over a reference cycle, at vmid and at vmid - 0.2 V and vmid + 0.2 V. The offset is
the ref edge less the div edge at the PFD's ports, each taken where it crosses vdd/2, so it is
positive when the loop locks with the reference edge after the div edge. Each point gives two
zeros: the crossing at a constant phase, and the modulated zero, where the charge averaged over
the modulator's phase swing vanishes (design review DR72, DR76). The row ``static_phase_error``
judges ``static_phase_error_ps``, the largest magnitude of the six with its sign, as mean minus
and plus 3 sigma of 20 mismatch samples at tt, ss_hot and ff_cold. Every run, seeded or not,
also fails unless the pump's lead and lag slopes lie within 0.5 to 1.5 of the programmed current,
so that a dead pump cannot pass (design review DR69).

The deck
--------

- Bias, PFD, pump and filter are transistors, as in ``pump_charge`` (``pump_core`` of the loop
  bench). The top level's wire loads on the eight switch controls, ``vmid``, ``vpreset`` and
  ``iref_cp`` are added, since ``pump_core`` leaves them out.
- ``ref`` is driven as in every bench: a source with 50 ps edges, 100 ohm, ``sg13g2_buf_4`` on the
  bench supply, and the top level's 8 fF (``xw_ref``).
- ``div`` comes from the mod output of a ``div23`` cell, the second cell of the MMD, through the top
  level's ``sg13g2_buf_4`` and 8 fF, as in the IP. A bench source at 200 MHz clocks the cell through
  100 ohm and ``sg13g2_buf_2``, whose output stage is close to the inverter of ``cml2cmos``. The cell
  then divides by 2 and ``div`` rises once a reference cycle. The cell's output (``mmd_div``) carries
  the MMD's 6 fF of wire, the buffer and the gates that it drives in the IP: the mod input of ``div23_cml`` (its NAND and inverter, with
  their outputs loaded by the CML inputs that they drive) and the clock inverter of ``mmd_ext``
  (loaded by the clocks of the five retiming flip-flops).
- Only the rising edge of ``div`` matters, and the output stage and its load set it, so the rest of
  the MMD is left out. In a design run of an earlier form of this deck with the whole ``div23_cml``
  and ``mmd_ext`` cells in place of these gates (not kept), the port offset moved by under 0.1 ps and
  the skew by 0.7 ps at ss_hot, and the CPU time doubled. Without the gates the skew read 15 ps
  less, so they cannot be dropped.
- The run uses KLU, with the default solver as fallback, and trtol = 1 with a 200 ps largest step.
  In design runs at ss_hot the default trtol of 7 put the charge per cycle up to 1.2 fC away from
  a run with 10 ps steps, and trtol = 1 brought it within 0.02 fC.

The bench also prints ``input_skew_ps``: for the same port timing, the ref edge at its flip-flop
clock (``ref_clock``, the output of the PFD's input buffer) less the div edge at its own
(``div_clock``), so a late div edge reads negative (note "PFD: div reached its flip-flop late").

Held offsets
------------

One batch run first finds the operating point with the filter preset to vmid, and runs one cycle
with the PFD held off, which gives the port offset of the nominal source timing. Later operating
points take its node voltages as their first guess. Without them each one cost about a thousand
iterations of gmin stepping, because the dividers and the PFD give Newton no start.

The three points then run in one ngspice session, one after another, with ``alterparam`` and
``reset`` to preset the filter. The ref source is moved in the low half of a cycle, so each move
holds from the next edge on. At each point:

1. The first offset (25 ps at vmid, the crossing of the point before at the window ends) is held
   from the PFD's enable, and cycles 2 and 3 are measured.
2. The offset moves to the crossing that their charge gives with the programmed 100 uA (at the
   window ends, the slope that the point before used). After one cycle, three cycles are measured.
3. Where their charge asks for a correction over 3 ps, the offset moves once more and three cycles
   are measured again. The slope between the last two offsets then replaces the one used so far,
   where they lie 5 ps apart and it lies within 0.5 to 1.5 times 100 uA.
4. The crossing is the last offset plus its charge over that slope. The bench fails when the held
   offsets span 10 ps or more and the charge does not fall across them.
5. The offset then swings about the last held offset by the modulator's mean phase, a lead and a
   lag cycle in turn, for six cycles. The last two give the lead and lag slopes (below).

A correction taken at a slope other than the pump's misses by its own size times the ratio of the
two slopes less one. At ss_hot the pump delivers 69 to 78 uA per unit phase (the sweep below), so
a last correction of 3 ps at 100 uA can leave about 1 ps. The unit tests hold the procedure on an
ideal PFD and pump with unequal currents in both orders.

The nominal run also steps the phase about each crossing by +/-0.325, +/-0.65 and +/-1.3 ns, one
cycle a step with five quiet cycles after it, with the schedule and least-squares response of
``pump_charge``. It prints the charge per unit phase of the leading and the lagging steps
(``lead_slope_*_ua``, ``lag_slope_*_ua``) and their difference in percent of their mean
(``slope_split_*_pct``, design review DR51).

Lead and lag slopes, and the modulated zero
-------------------------------------------

Before this step, a pump that delivers no charge passed. Every CI run is a seeded sample, which
does not sweep. The steering starts from 100 uA and stops once a correction is under 3 ps, and the
falling check needs 10 ps of spread. With up and down dead, each correction is the leakage over
100 uA. On the unit tests' ideal PFD, the old procedure returned the 25 ps first guess for a dead
pump, and 27.0 and 23.0 ps with 10 nA of leakage into and out of the filter.

Each point now ends with the swing of step 5. The lead slope is the charge of the lead cycles less
the held offset's charge, over their offset from it, and the lag slope likewise. The run fails
through the bench's error path unless both lie within 0.5 to 1.5 times 100 uA. Every run prints
them (``flank_lead_slope_*_ua``, ``flank_lag_slope_*_ua``) with their difference in percent of
their mean (``flank_slope_split_*_pct``).

The loop locks where the charge averaged over the modulator's swing is zero. Over a swing much
wider than the shift, a move d of the mean offset changes that average by lead x (M - d) / 2 less
lag x (M + d) / 2, where M is the mean magnitude of the div edge's phase. The zero therefore moves
by (lead - lag) / (lead + lag) x M. With the offset defined as the ref edge less the div edge, a
lead slope above the lag slope moves the zero to a later ref edge, the div edge further ahead, and
the shift is positive. Each run computes M from ``rtl/dsm.sv`` in Icarus at N = 31.25 with dither
(65,536 cycles after 256 left out, as in ``pump_spur``) and prints it
(``modulator_mean_phase_ps``, 371.4 ps). The modulated zero of each point is its crossing plus
the shift (``static_phase_error_modulated_*_ps``). On that same sequence, with two slopes 3%, 5%
and 5.4% apart, the formula came within 0.012 ps of the zero solved cycle by cycle (a scratch
script, model).

Two choices in the swing come from design runs:

- Flanks held one after the other read short by the pump's slow tail, and the second flank,
  entered from the first, by about twice as much. In the first form of the step (one cycle left
  out, three measured, at crossing - 300 ps and then + 300 ps), the nominal run at tt read 93.36
  and 88.36 uA at vmid (5.5%), and a modulated zero of 15.48 ps. In a run at ff_cold with ten
  cycles at each flank (one mismatch sample), the split from the fourth and fifth cycles of each
  hold fell by 1.6 to 1.8 points by the ninth and tenth, and was still falling. Alternating lead
  and lag cycles drives the slow tail with the sum of their charges alone, so the sum of a lead
  and a lag cycle reads the whole charge of both.
- The swing opens with half a lead. The sum of a lead and a lag cycle then misses the change of
  the slow tail from one cycle to the next instead of the tail itself.

The difference of a lead and a lag cycle reads the tail with alternating signs, so the swing's
slopes lie under the held ones (77.97 and 76.64 uA at vmid in the nominal run at tt, where the
held flanks of the first form read 93.36 and 88.36 uA). The shift is thus overstated by that
ratio, never understated, and an overstated shift never lowers the row's figure. Since the swing
equals M, the held offset's own charge drops out of the modulated zero.

The unit tests run these cases on the ideal PFD. A dead pump and one leaking 10 nA either way
fail, and so does a pump at 0.4 or 1.6 times 100 uA on one side. Unequal currents give the
analytic zero of a two-point swing in both signs, and a pump whose charge trails over ten cycles
reads a zero no nearer than the analytic one.

A copy of the tree with the PFD's enable held low (a patch to the deck of that copy alone), so that
both currents flow into the dummy, was run for two seeded samples at tt (``signoff sim
signoff/wurtx.toml pump_offset --corner tt --samples 2``, schematic). Both held the crossing at vmid
near 24.8 ps with 0.0004 fC a cycle, and both failed with "the lead slope 0.00 uA and the lag slope
-0.00 uA must both lie within 0.5 to 1.5 of the programmed 100 uA". The default solver's second
run, which follows any failure under KLU, failed in the same way.

Figures of the slopes and the zeros
-----------------------------------

All from ``signoff sim signoff/wurtx.toml pump_offset`` on the schematic, with the modulator's mean
phase at 371.4 ps. The constant-phase crossings of the three ss_hot samples are those that the
bench gave before this step (16.212, -12.851 ps at the worst points of samples 1 and 2, run on the
same machine).

.. list-table:: Nominal run at tt (``--corner tt --samples 0``), ps and uA
   :header-rows: 1

   * - Point
     - Crossing
     - Modulated zero
     - Swing: lead, lag slope (split)
     - Sweep: lead, lag slope (split)
   * - vmid - 0.2 V
     - -5.334
     - -7.747
     - 72.38, 73.33 (-1.30%)
     - 94.83, 88.68 (6.70%)
   * - vmid
     - 5.268
     - 8.461
     - 77.97, 76.64 (1.72%)
     - 94.30, 88.96 (5.82%)
   * - vmid + 0.2 V
     - 1.743
     - 1.623
     - 76.61, 76.66 (-0.06%)
     - 87.97, 87.67 (0.35%)

- ``static_phase_error_ps`` reads 8.461 ps, the modulated zero at vmid, against -5.334 ps from the
  crossings alone.
- At vmid the shift is +3.19 ps, the div edge further ahead. ``pump_spur``'s modulated and
  constant-phase lock searches at vmid read 3.2 ps at tt, with the div edge further ahead, in the
  review's clean-clone run (design review DR72). The nominal runs at the other corners below
  compare in the same way.
- The sweep's single steps read splits of 5.8 and 6.7% where the swing reads 1.7 and -1.3%. We
  have not traced the difference. The sweep's fit leaves -0.14 to -0.38 fC of quiet charge, which
  points to tails beyond its six-cycle windows. Folded through 371.4 ps its 5.82% at vmid would
  give about 10.8 ps, against the 3.2 ps of ``pump_spur``, so the swing, not the sweep, feeds the
  modulated zero.

.. list-table:: Nominal runs at ss_hot and ff_cold (``--samples 0``), ps and uA
   :header-rows: 1

   * - Corner
     - Point
     - Crossing
     - Modulated zero
     - Swing: lead, lag slope (split)
     - Sweep: lead, lag slope (split)
   * - ss_hot
     - vmid - 0.2 V
     - -7.936
     - -10.428
     - 63.23, 64.08 (-1.34%)
     - 78.68, 73.49 (6.82%)
   * -
     - vmid
     - 8.916
     - 12.902
     - 72.75, 71.20 (2.15%)
     - 78.96, 75.89 (3.98%)
   * -
     - vmid + 0.2 V
     - 4.889
     - 2.801
     - 67.22, 67.98 (-1.12%)
     - 71.10, 72.88 (-2.46%)
   * - ff_cold
     - vmid - 0.2 V
     - -7.004
     - -8.407
     - 89.11, 89.79 (-0.76%)
     - 110.70, 105.12 (5.17%)
   * -
     - vmid
     - 1.445
     - 4.263
     - 83.68, 82.42 (1.52%)
     - 111.82, 103.74 (7.49%)
   * -
     - vmid + 0.2 V
     - 2.895
     - 1.045
     - 86.13, 86.99 (-1.00%)
     - 106.10, 103.83 (2.16%)

- ``static_phase_error_ps`` reads 12.902 ps at ss_hot and -8.407 ps at ff_cold, both modulated
  zeros, against 8.916 and -7.004 ps from the crossings alone. Each nominal run took 9.0 to 9.2
  CPU-minutes.
- At vmid the shift is +3.99 ps at ss_hot and +2.82 ps at ff_cold, the div edge further ahead,
  where ``pump_spur`` read 1.4 and 4.9 ps in the review's clean-clone run, also with the div edge
  further ahead. The sign agrees at all three corners, and the sizes differ by up to 2.6 ps.
  ``pump_spur`` takes its modulated zero from one 32-cycle stretch of the sequence at its lock
  vctrl, which lies near but not at vmid. We have not checked how much of the difference that
  accounts for.

.. list-table:: Three mismatch samples at ss_hot (``--corner ss_hot --samples 3``), ps and uA
   :header-rows: 1

   * - Sample
     - Point
     - Crossing
     - Modulated zero
     - Lead, lag slope (split)
   * - 1
     - vmid - 0.2 V
     - -5.055
     - -9.027
     - 62.09, 63.43 (-2.14%)
   * -
     - vmid
     - 16.212
     - 21.205
     - 70.72, 68.84 (2.69%)
   * -
     - vmid + 0.2 V
     - 2.070
     - 0.520
     - 66.59, 67.15 (-0.83%)
   * - 2
     - vmid - 0.2 V
     - -12.851
     - -16.596
     - 63.37, 64.66 (-2.02%)
   * -
     - vmid
     - 1.494
     - 2.482
     - 72.38, 72.00 (0.53%)
   * -
     - vmid + 0.2 V
     - -1.063
     - -5.679
     - 66.43, 68.10 (-2.49%)
   * - 3
     - vmid - 0.2 V
     - -11.767
     - -17.632
     - 62.26, 64.26 (-3.16%)
   * -
     - vmid
     - 1.514
     - -0.191
     - 72.39, 73.05 (-0.92%)
   * -
     - vmid + 0.2 V
     - -1.738
     - -10.725
     - 65.23, 68.47 (-4.84%)

- ``static_phase_error_ps`` reads 21.205, -16.596 and -17.632 ps for the three samples, where the
  constant-phase crossing alone gave 16.212, -12.851 and -11.767 ps. The modulated zero is the
  worse one in every sample, by 3.7 to 5.9 ps, and it follows each sample's own split (the shift
  at vmid + 0.2 V runs from -1.6 to -9.0 ps over the three).
- Three samples give no statistic. The row's 20 samples a corner are left to the CI run.
- A form of the swing with eight cycles (four measured) read sample 1 within 0.25 ps at every
  point.

The replica amplifier's preset
------------------------------

The first form of the deck preset ``xcp.dmy`` to the filter's voltage along with the filter's
nodes, as ``pump_charge`` does. That holds the replica amplifier's output at the operating point,
so any offset of the amplifier drives it to a rail. In the 20-sample run at tt, sample 15 started
at -86 fC a cycle at vmid and read -14 ps there against +29 ps at vmid - 0.2 V. A rerun of its
deck with ``dmy`` saved showed ``dmy`` 0.54 V under ``cp_out`` after the first cycle and eight
cycles to return. The settling run at ff_cold rang at 0.16 to 0.28 fC rms for all of its 24
cycles. The operating point now leaves ``dmy`` free, and both effects are gone (the runs below).

Settling
--------

``WURTX_PUMP_OFFSET=settle`` restarts each point after its measurement and holds the crossing from
the enable for 24 cycles. It prints the first cycle from which every mean of three cycles lies
within 0.1 fC of the mean of the last 12 (``settle_cycles_*``), and the rms of those 12 cycles
about their mean (``ring_*_fc``), and it writes the charge of every cycle to ``settling_*.csv``.
The runs below are ``WURTX_PUMP_OFFSET=settle signoff sim signoff/wurtx.toml pump_offset --corner
CORNER --samples 0`` (schematic, nominal).

.. list-table:: Settling at the crossing from the PFD's enable
   :header-rows: 1

   * - Corner
     - Settled from cycle (low, mid, high)
     - Rms of the last 12 cycles (low, mid, high)
   * - tt
     - 0, 0, 0
     - 0.0001, 0.0002, 0.0009 fC
   * - ss_hot
     - 0, 0, 0
     - 0.0004, 0.033, 0.0006 fC
   * - ff_cold
     - 0, 0, 0
     - 0.006, 0.010, 0.0002 fC

- At a held offset near the crossing the charge per cycle lies within 0.05 fC of its end value
  from cycle 1 on, and drifts by about 0.01 fC over the 24 cycles. The bench leaves cycles 0 and 1
  out.
- Single cycles stray by up to 0.2 fC, at ss_hot and vmid several times and in one of the first six
  cycles of every settling run. We have not traced it. A mean of three cycles carries a third of it.
- Away from the crossing the charge keeps moving for a few cycles after a move. In the ss_hot
  samples, after a move of 15 to 30 ps the three held cycles still changed by 0.03 to 0.1 fC from
  one to the next. The last move at each point is a few picoseconds, so its share stays near
  0.01 fC.
- At ff_cold the sweep's quiet charge, which the response fit takes up beside the steps' own six
  cycles, read 0.42 fC at vmid and -0.53 fC at vmid - 0.2 V, which points to tails of more than six
  cycles after the 1.3 ns steps. The slopes at ff_cold carry them.

CPU time
--------

In the clean-clone CI run a sample run took 1.29 CPU-minutes at tt (mean of 18), 1.39 at ss_hot and
1.35 at ff_cold, as ``cpu_minutes`` prints it, on 8 cores with a load average of about 11. The first
run costs about 6 s, and a point takes 7 cycles of about 2.4 s each at that load, or 11 with a third
held offset.

The nominal run adds the sweep, 40 cycles a point. It took 7.4 CPU-minutes at ss_hot (``signoff sim
signoff/wurtx.toml pump_offset --corner ss_hot --samples 0``) against the bench's limit of 25
minutes, and 9.1 to 9.3 with the settling runs as well. ``signoff run`` runs the samples only.

The flank swing adds six cycles a point and the modulator's sequence about 1.5 s. On a machine with
a load average of 5 to 6, samples 1 and 2 at ss_hot took 1.50 and 1.56 CPU-minutes before the swing
and 2.33 and 2.62 with it (``--samples 2`` and ``--samples 3``), 1.55 to 1.68 times as much. Applied
to the 0.81 to 0.98 CPU-minutes a sample of the last clean-clone CI run, that is about 1.3 to 1.6.
The nominal run at tt, with the sweep, took 9.19 CPU-minutes on the same machine.

Baseline figures
----------------

From the clean-clone CI run (``signoff run``, schematic, 20 mismatch samples a corner, untrimmed).
Two of the 20 samples at tt were stopped from outside the bench while it ran, so tt has 18. The
nominal column comes from the settling runs above, made with a form of the bench that measured the
first held offset one cycle earlier. That form, run with ``--samples 20`` at each corner, read the
worst point's mean within 0.8 ps and its sigma within 0.2 ps of the CI run, and was not kept.

.. list-table:: Static phase error, ps (the ref edge after the div edge is positive)
   :header-rows: 1

   * - Corner
     - Point
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt
     - vmid - 0.2 V
     - 24.0
     - 24.0
     - 8.9
     - -2.8
     - 50.9
   * -
     - vmid
     - 23.1
     - 23.6
     - 9.3
     - -4.4
     - 51.6
   * -
     - vmid + 0.2 V
     - 19.7
     - 20.7
     - 9.6
     - -7.9
     - 49.4
   * -
     - worst point
     - 24.0
     - 27.0
     - 9.3
     - -0.9
     - 54.8
   * - ss_hot
     - vmid - 0.2 V
     - 44.6
     - 46.7
     - 11.5
     - 12.1
     - 81.3
   * -
     - vmid
     - 36.5
     - 39.9
     - 12.9
     - 1.2
     - 78.7
   * -
     - vmid + 0.2 V
     - 22.7
     - 24.9
     - 12.7
     - -13.2
     - 63.0
   * -
     - worst point
     - 44.6
     - 47.6
     - 11.2
     - 14.0
     - 81.3
   * - ff_cold
     - vmid - 0.2 V
     - 13.9
     - 14.3
     - 6.6
     - -5.3
     - 34.0
   * -
     - vmid
     - 13.8
     - 15.0
     - 6.9
     - -5.8
     - 35.7
   * -
     - vmid + 0.2 V
     - 12.5
     - 14.3
     - 6.5
     - -5.1
     - 33.6
   * -
     - worst point
     - 13.9
     - 16.9
     - 7.3
     - -5.1
     - 38.9

The row's limit is +/-25 ps, so the present PFD and pump miss at every corner, by the most at
ss_hot. The nominal offsets follow the plan's sum of a skew and a reset-weighted current split:

- ``input_skew_ps`` reads -21.2 ps at tt, -30.1 ps at ss_hot and -14.1 ps at ff_cold (nominal), and
  -21.6, -30.5 and -14.6 ps with 2.6, 3.8 and 1.7 ps of sigma over the CI run's samples. The div edge
  reaches its flip-flop late, so the loop must lead it at the ports by as much.
- At ss_hot the rest is +14.5 ps at vmid - 0.2 V, +6.4 ps at vmid and -7.4 ps at vmid + 0.2 V. The
  current split of the review there (+2.68% at vmid - 0.2 V and -2.10% at vmid + 0.2 V, design
  review DR53) times the 576 ps reset gives +15.4 and -12.1 ps.
- The sample spread of 6 to 13 ps is in line with the PFD's width mismatch (10.4 ps of sigma at
  ss_hot, design review DR53) and the current mismatch together.

The charge per unit phase of the nominal sweep, lead and lag, in uA:

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid - 0.2 V
     - vmid
     - vmid + 0.2 V
   * - tt
     - 93.1 and 92.3 (0.9%)
     - 91.2 and 89.0 (2.5%)
     - 86.1 and 88.7 (-3.0%)
   * - ss_hot
     - 78.1 and 74.4 (4.8%)
     - 77.5 and 75.6 (2.6%)
     - 68.8 and 73.3 (-6.4%)
   * - ff_cold
     - 113.3 and 99.1 (13.3%)
     - 100.2 and 107.7 (-7.2%)
     - 105.0 and 108.9 (-3.6%)

Three of the nine points miss the 5% of design review DR51, the largest at ff_cold and
vmid - 0.2 V.
