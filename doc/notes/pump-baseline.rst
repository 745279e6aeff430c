PFD and pump: static phase error baseline
=========================================

The present PFD is a pair of kit flip-flops (``sg13g2_dfrbp_1``) whose reset runs through a
C-element and a deliberately weak inverter, and the pump mirrors a single bias-branch unit into its
up and down sources. We measured each term of the static phase error budget (WURTX architecture,
"Static phase error") on this circuit at tt, ss_hot and ff_cold, so that the repair of the PFD and
pump has a baseline to be judged against. Every figure is from the schematic. None comes from the
model or from an extracted layout.

Runs
----

Each run was one bench at one corner on one core::

    signoff sim signoff/wurtx.toml BENCH --corner CORNER -j 1 --out /tmp/baseline-BENCH-CORNER
    signoff sim signoff/wurtx.toml BENCH --corner CORNER --samples 20 -j 1 --out /tmp/baseline-BENCH-CORNER-samples

``signoff sim`` gives a bench mismatch samples with ``--samples`` even when none of its rows has
any. Each sample loads the corner's mismatch model sections and sets ``.option seed`` to its
number, 1 to 20 (the default draw). Means and sigmas (n - 1) below are taken over the 20 runs' logs. Both sampled
runs at ss_hot give the figures of design review DR53 to the digits quoted there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Samples
     - CPU minutes at tt
     - ss_hot
     - ff_cold
   * - ``chargepump``
     - nominal
     - 0.62
     - 0.44
     - 0.56
   * - ``chargepump``
     - 20
     - 19.5
     - 15.0
     - 15.1
   * - ``pfd``
     - nominal
     - 1.55
     - 2.10
     - 2.04
   * - ``pfd``
     - 20
     - 33.7
     - 33.4
     - 32.4
   * - ``pump_charge``
     - nominal
     - 5.85
     - 6.66
     - 6.56

CPU time is user and system time of the whole ``signoff sim`` run, on a machine shared with other
simulations. A 2-sample ``chargepump`` run at tt (1.2 CPU-minutes) only showed that ``--samples``
works, and none of its figures is used.

The input skew was not simulated again, because the ``loop`` bench's ten-cycle run costs 19 to 33
CPU-minutes a corner. The bench does not print it. Its log holds the leads at the ports, the C2
step and the gain ratio, and its saved waveform (``ten_cycles/wave.txt``) holds ``ref``, ``div``
and both flip-flop outputs. The skew below is read from that waveform of the last clean-clone CI
run (a clone at 6ea8c75, whose blocks and benches are the present ones), with ``CLONE`` standing
for that clone::

    python3 scripts/flop_skew.py CLONE/build/signoff/wurtx/spec/loop/tt CLONE/build/signoff/wurtx/spec/loop/ss_hot CLONE/build/signoff/wurtx/spec/loop/ff_cold

The 15 to 31 ps in the open items came from the saved waveforms of the ten-cycle runs with the
earlier filter, read outside the bench (note "Loop: ten-cycle gain against the filter's response to
Icp x lead"). They gave 21.8 ps at tt, 30.6 ps at ss_hot and 14.6 ps at ff_cold, the figures read
now.

Measured terms
--------------

Window points are vmid - 0.2 V, vmid and vmid + 0.2 V, given in that order in one cell. The
``chargepump`` bench takes vmid from the bias cell and ``pump_charge`` takes vdd / 2, which differ
by under 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Term
     - Budget
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - Skew at the flip-flops, div to ``q_dn`` less ref to ``q_up``, mean of ten cycles (range)
     - 3 ps
     - 21.8 ps (21.1 to 22.4)
     - 30.6 ps (29.6 to 31.4)
     - 14.6 ps (14.1 to 15.1)
     - ``loop``, last clean-clone CI run, ``scripts/flop_skew.py``
   * - Reset T, pulse width at zero phase
     - at most 300 ps at ss_hot
     - 408.4 ps
     - 576.2 ps
     - 291.5 ps
     - ``pfd``, nominal
   * - Systematic split, (Iup - Idn) / Icp
     - 1%
     - +0.92, +0.26, -0.73%
     - +2.94, +1.22, -1.84%
     - +0.29, -0.27, -0.95%
     - ``chargepump``, nominal
   * - Current mismatch, mean of 20 samples
     -
     - +0.58, -0.08, -1.08%
     - +2.68, +0.97, -2.10%
     - -0.13, -0.69, -1.37%
     - ``chargepump``, 20 samples
   * - Current mismatch, sigma (3 sigma)
     - 1.5% at 3 sigma
     - 0.98, 0.97, 0.95% (2.93, 2.92, 2.86%)
     - 0.80, 0.79, 0.73% (2.41, 2.36, 2.20%)
     - 1.13, 1.12, 1.11% (3.38, 3.37, 3.34%)
     - ``chargepump``, 20 samples
   * - PFD width mismatch, up less dn, mean of 20 samples
     -
     - -0.39 ps
     - -0.97 ps
     - -0.11 ps
     - ``pfd``, 20 samples
   * - PFD width mismatch, sigma (3 sigma)
     - 8 ps at 3 sigma
     - 7.35 ps (22.1 ps)
     - 10.42 ps (31.3 ps)
     - 5.22 ps (15.7 ps)
     - ``pfd``, 20 samples
   * - Lead slope across the quiet point
     -
     - 91.68, 90.94, 87.63 uA
     - 77.46, 78.77, 69.33 uA
     - 109.39, 104.28, 108.54 uA
     - ``pump_charge``, nominal
   * - Lag slope across the quiet point
     -
     - 89.99, 88.62, 88.51 uA
     - 74.12, 74.69, 77.33 uA
     - 107.71, 87.84, 111.94 uA
     - ``pump_charge``, nominal
   * - Lead over lag slope, less 1
     - 5%
     - +1.9, +2.6, -1.0%
     - +4.5, +5.5, -10.3%
     - +1.6, +18.7, -3.0%
     - ``pump_charge``, nominal
   * - Kink as the bench prints it (``charge_kink_pct``)
     -
     - +0.79, +1.13, -4.46%
     - +3.33, +2.11, -9.92%
     - +7.00, +2.97, -3.33%
     - ``pump_charge``, nominal
   * - Charge at zero phase per cycle (``charge_offset_fc``), into the filter
     -
     - 0.531, 0.629, 0.304 fC
     - 1.579, 1.125, 0.147 fC
     - 0.227, 0.348, 0.253 fC
     - ``pump_charge``, nominal

How each figure was taken:

- Skew. Both delays are taken at mid-rail. In the ``loop`` bench the ``div`` port is the MMD's
  output and ``ref`` comes from an ``sg13g2_buf_4`` through 100 ohm. The run sits near the loop's
  preset (vctrl 0.54 to 0.70 V), and the figure holds at every window point, since nothing in the
  path sees vctrl. The div delay takes three values over the ten cycles, which do not follow the
  lead.
- Reset. The ``up`` and ``dn`` widths agree to 0.01 ps at every corner. The dead zone, which bounds
  T from below, was not measured.
- Split and current mismatch. The DC sweep of the bench's overlap copy, with both pulses into the
  output. Its bias copy is sampled with it.
- PFD width mismatch. The bench's two port drivers (``sg13g2_buf_1``) are sampled too, so their
  delay difference is counted in this figure.
- Slopes. Each +/-0.25 ns step's net charge over 0.25 ns, as the ``model`` bench defines them,
  computed from the run's ``charge_curve.csv``. At vmid they agree with the ``model`` bench of the
  last clean-clone CI run to the digit. At the window ends they do not. There the ``model`` bench
  runs the two 0.25 ns steps alone and read +5.7 and +14.0% at tt, +13.5 and -10.2% at ss_hot and
  +14.6 and -4.1% at ff_cold. The step list moves the end figures by up to 12 points, which we have
  not traced (open item ``pump_charge_separation``).
- Kink. The bench's figure, from lines through zero over three steps a side, over the slope of all
  six.
- Charge at zero phase. The bench's quiet charge per cycle, fitted with each step's response. The
  bench puts every div edge 1 ps after its reference edge, which adds about 0.09 fC.

The ``pfd`` bench's other figures, nominal and over the 20 samples (mean, with the range):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Widths with a 300 ps lead, up and dn
     - 704.9, 404.7 ps
     - 871.3, 571.0 ps
     - 588.7, 288.6 ps
   * - Overlap, nominal
     - 37.6 to 38.8 ps
     - 56.4 to 57.5 ps
     - 27.9 to 28.9 ps
   * - Overlap, 20 samples
     - 30.6 to 43.6 ps
     - 45.8 to 64.9 ps
     - 23.4 to 32.3 ps
   * - Complement skew, nominal and largest of 20 samples
     - 5.6, 17.1 ps
     - 8.2, 23.8 ps
     - 3.8, 8.6 ps

Hand estimate of the static phase error
---------------------------------------

This is a hand estimate from the measured terms, not a simulation, since the ``pump_offset`` bench
does not exist yet. It follows the budget's sum, offset = skew + T x (Iup - Idn) / Icp + (charge
injection and sharing) / Icp, and adds the PFD width mismatch. A positive offset is the div edge
ahead of the reference in lock, and every term below is counted in that sense.

- Split. T times the mean of the 20 current mismatch samples.
- Rest of the charge at zero phase. The charge at zero phase less the 1 ps of the bench (the lead
  slope times 1 ps) and less T times the nominal net current of the ``chargepump`` overlap copy, over
  Icp. The nominal split is taken out because the sample mean stands in its place. What remains is
  the switches' injection, charge sharing and whatever of the transient the DC split misses.
- Width. The mean of the 20 width mismatch samples.
- 3 sigma. Three times the root sum of squares of T times the current mismatch sigma and the width
  mismatch sigma, which are taken as independent.

The worst case is the mean plus 3 sigma in the mean's direction, against the specification's
25 ps. Terms are rounded, so they may not add to the mean exactly.

.. list-table::
   :header-rows: 1

   * - Corner, window point
     - Skew
     - Split
     - Rest of the charge
     - Width
     - Mean
     - 3 sigma (current, width)
     - Worst
     - Worst without skew
   * - tt, vmid - 0.2 V
     - 21.8
     - +2.4
     - +0.6
     - -0.4
     - 24.3
     - 25.1 (12.0, 22.1)
     - 49.4 ps
     - 27.6 ps
   * - tt, vmid
     - 21.8
     - -0.3
     - +4.3
     - -0.4
     - 25.3
     - 25.1 (11.9, 22.1)
     - 50.4 ps
     - 28.6 ps
   * - tt, vmid + 0.2 V
     - 21.8
     - -4.4
     - +5.1
     - -0.4
     - 22.1
     - 24.9 (11.7, 22.1)
     - 47.0 ps
     - 25.3 ps
   * - ss_hot, vmid - 0.2 V
     - 30.6
     - +15.4
     - +0.6
     - -1.0
     - 45.6
     - 34.2 (13.9, 31.3)
     - 79.8 ps
     - 49.2 ps
   * - ss_hot, vmid
     - 30.6
     - +5.6
     - +5.1
     - -1.0
     - 40.3
     - 34.1 (13.6, 31.3)
     - 74.4 ps
     - 43.8 ps
   * - ss_hot, vmid + 0.2 V
     - 30.6
     - -12.1
     - +11.5
     - -1.0
     - 29.0
     - 33.7 (12.7, 31.3)
     - 62.7 ps
     - 35.3 ps
   * - ff_cold, vmid - 0.2 V
     - 14.6
     - -0.4
     - +0.1
     - -0.1
     - 14.3
     - 18.5 (9.9, 15.7)
     - 32.8 ps
     - 18.9 ps
   * - ff_cold, vmid
     - 14.6
     - -2.0
     - +2.8
     - -0.1
     - 15.3
     - 18.5 (9.8, 15.7)
     - 33.8 ps
     - 19.2 ps
   * - ff_cold, vmid + 0.2 V
     - 14.6
     - -4.0
     - +4.0
     - -0.1
     - 14.5
     - 18.4 (9.7, 15.7)
     - 32.9 ps
     - 18.6 ps

What the baseline shows:

- No corner or window point meets 25 ps. Without the skew, ff_cold does (18.6 to 19.2 ps), tt
  misses by 0.3 to 3.6 ps and ss_hot by 10 to 24 ps.
- The skew is the largest systematic term and the PFD width mismatch the largest random one, 16 to
  31 ps at 3 sigma against the budget's 8 ps. The current mismatch adds 10 to 14 ps at 3 sigma
  through T.
- At ss_hot the split runs from +15.4 to -12.1 ps across the window, while the rest of the charge
  at zero phase rises from +0.6 to +11.5 ps, so at the window top the transient pump does not show
  the DC split. We have not traced why.
- The sum divides charge by the DC current Icp as the budget does. The pump delivers less charge per
  unit phase than Icp (the slopes above), so dividing by the slope on the offset's side would raise
  the split and the rest of the charge by 1.07 to 1.36 times.

The ``settle`` bench's locked runs in the last clean-clone CI run put the div edge 17.4 ps (tt),
34.8 ps (ss_hot) and 7.2 ps (ff_cold) ahead of the reference with the modulator running. Its div
port is driven by an ``sg13g2_buf_2`` from the fitted divider model rather than by the MMD, so its skew
is not the one above, and we draw no conclusion from the comparison.

Not measured
------------

- The static phase error itself, because the ``pump_offset`` bench is not written.
- The dead zone, which sets the lower bound on T.
- The charge at zero phase over mismatch samples. The ``pump_charge`` bench was run nominal only,
  so the rest of the charge enters the sum without a spread.
- The skew over mismatch samples and at the window ends, since the ``loop`` bench was not run again.
- The replica amplifier's phase margin, which has no bench yet (design review DR44).
- The crossings of process, supply and temperature outside the three corners.
