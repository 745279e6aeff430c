Pump offset bench: the static phase error on the schematic
==========================================================

The ``pump_offset`` bench finds the phase offset at which the PFD and pump put zero net charge into
the loop filter over a reference cycle, at vmid and at vmid - 0.2 V and vmid + 0.2 V. The offset is
the ref edge less the div edge at the PFD's ports, each taken where it crosses vdd/2, so it is
positive when the loop locks with the reference edge after the div edge. The row
``static_phase_error`` judges ``static_phase_error_ps``, the point of largest magnitude with its
sign, as mean minus and plus 3 sigma of 20 mismatch samples at tt, ss_hot and ff_cold.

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

A correction taken at a slope other than the pump's misses by its own size times the ratio of the
two slopes less one. At ss_hot the pump delivers 69 to 78 uA per unit phase (the sweep below), so
a last correction of 3 ps at 100 uA can leave about 1 ps. The unit tests hold the procedure on an
ideal PFD and pump with unequal currents in both orders.

The nominal run also steps the phase about each crossing by +/-0.325, +/-0.65 and +/-1.3 ns, one
cycle a step with five quiet cycles after it, with the schedule and least-squares response of
``pump_charge``. It prints the charge per unit phase of the leading and the lagging steps
(``lead_slope_*_ua``, ``lag_slope_*_ua``) and their difference in percent of their mean
(``slope_split_*_pct``, design review DR51).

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
