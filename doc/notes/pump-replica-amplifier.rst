Pump: replica amplifier loop
============================

The replica amplifier holds the pump's dummy node (``dmy``) at the output voltage, so that the
sources see the same drain voltage whether their current goes to ``out`` or to the dummy. It is a
rail-to-rail folded cascode followed by an NMOS common-source stage with Miller compensation
(``replica_amp`` in the pump's netlist), and it drives the 2 pF reservoir, the pump branches
through the dummy switches and, in preset mode, the loop filter through the preset switches. Every
figure below is from the schematic. None comes from the model or from an extracted layout.

Cause
-----

The amplifier's loop had too little phase margin, and its output stage could not carry a lead:

- The nulling resistor (3.2 kohm) sat far above 1/gm of the output device, which put the zero of
  Rz and Cc below crossover. Above that zero the first stage drives the output through Rz, so the
  crossover rose with the output stage's gm, and the pole at ``stage1`` (Rz against the gate of
  ``xa_out``) came close to it. The margin read 9 degrees at tt and 3 degrees at ff_cold at the
  worst window point. At vmid it read 36 degrees at tt and 29 at ff_cold, close to the hand
  estimate of design review DR44 (39 and 26).
- The output stage idled at two source units (50 uA at tt). During an up pulse the down sink
  still pulls the full pump current (86 to 120 uA over corners) out of ``dmy``, so the amplifier
  slewed on every lead.

A 10 uA, 1 ns pulse into ``dmy`` rang for about 50 ns at every corner, and at ff_cold the
undershoot was larger than the pulse itself. This ring is the likely source of the charge that the
``pump_charge`` fine list showed arriving for more than 24 cycles at ff_cold, and the fine list
below no longer shows it.

Fix
---

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - ``xa_src``, output source
     - 2 source units (50 uA at tt)
     - 6 source units (150 uA at tt, 1.5 times the pump current at every corner)
   * - ``xa_out``, output sink
     - 2 units of 40/2 um
     - 6 units of 40/2 um, the mirror's current density
   * - ``xa_rz``, nulling resistor
     - 3.2 kohm (l = 12 um)
     - 0.86 kohm (l = 3 um), just above 1/gm of ``xa_out``
   * - ``xa_cc``, Miller capacitor
     - 5.4 pF (60 x 60 um)
     - 6.9 pF (68 x 68 um)
   * - ``xc_dmy``, reservoir
     - 2.0 pF in ``chargepump``
     - the same 2.0 pF, moved into ``replica_amp``

The reservoir is the amplifier's output pole, so it now sits in the amplifier's subcircuit, which
lets a testbench run the amplifier with its real output capacitance. Nothing else in the pump
changed.

The output devices keep the density of the mirror load ``xa_nb1``, so ``stage1`` rests at ``o1``.
A first version used a short output device (two fingers of 30/0.5 um) to keep the ``stage1`` pole
high. It gave a similar margin (67.6 degrees at worst), but ``stage1`` then rested away from ``o1``, and the dummy tracking
error at ss_hot rose from 1.27 to 3.91 mV (``chargepump`` testbench at ss_hot on that version).
Since every millivolt of that error is shared onto ``out`` at each switch change, it was dropped.

The four extra source units add about 0.1 mA per pump at tt (0.356 to 0.463 mA for the idle copy).

Testbench
---------

The ``chargepump`` testbench now measures the amplifier's loop and its response to a pulse:

- **Loop gain.** A second instance of ``replica_amp`` runs on its own. Its inverting input follows
  its output through 1 kH, which closes the loop at DC, and takes the AC drive through 1 F. The loop
  gain is the output over the inverting input, negated. The output carries its own reservoir and the
  branches of a second pump whose pulses are both steered into ``out``, through switches that are
  twins of the dummy switches. The gate lines ``vbn``, ``vbp``, ``vcn`` and ``vcp`` are that pump's
  own, taken from its inner nets. The non-inverting input is held at vmid - 0.2 V, vmid and
  vmid + 0.2 V. A third copy runs in preset mode, with its non-inverting input on the bias cell's
  ``vpreset`` at the default psel, and drives the loop filter and the varactor through copies of the
  preset switches ``xpo_n`` and ``xpo_p``.
- **Pulse.** A 10 uA, 1 ns current pulse goes into ``dmy`` of the idle copy (both pulses steered
  into the dummy, ``out`` held at the window point) in a 55 ns transient. The loop breaks are
  shorted for it. The bench prints the peak of ``dmy`` less ``out``, the undershoot and the rebound
  (the largest excursion back towards the pulse after the undershoot has passed half its depth) in
  percent of the peak, and the time after the pulse's start until the response stays within 2% of
  the peak. A response that has not settled by the end reads 50 ns.

The printed names are ``replica_pm_{lo,mid,hi,preset}_deg``, ``replica_fc_{lo,mid,hi,preset}_mhz``,
``replica_pm_deg`` (the least of the four) and ``pulse_{peak,undershoot,rebound,settle}_{lo,mid,hi}``.
The testbench now takes about 1.5 CPU-minutes a corner (0.5 before), most of it in the three
transients.

The preset switch copies and the inner gate lines are a limitation. A change to ``xpo_n`` or
``xpo_p`` must be copied into the testbench, and an extracted pump must keep the gate line names.

Results
-------

Runs, one corner each on one core::

    signoff sim signoff/wurtx.toml chargepump --corner CORNER -j 1 --out /tmp/amp-v13-cp-CORNER

The "before" figures come from the same testbench on a copy of the tree with the earlier amplifier
(the reservoir moved into ``replica_amp``, nothing else changed), run with the same command. The
chargepump runs took 1.33 to 1.51 CPU-minutes, the earlier amplifier 1.40 to 1.76.

Phase margin in degrees, with the crossover in MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid - 0.2 V
     - vmid
     - vmid + 0.2 V
     - Preset
   * - tt, before
     - 9.0 (41.9)
     - 36.1 (34.6)
     - 63.9 (22.9)
     - 70.9 (18.0)
   * - tt, now
     - 75.7 (15.7)
     - 74.7 (13.7)
     - 75.7 (10.3)
     - 71.0 (10.7)
   * - ss_hot, before
     - 65.0 (16.7)
     - 72.0 (12.4)
     - 78.5 (7.9)
     - 74.1 (7.4)
   * - ss_hot, now
     - 72.8 (8.8)
     - 72.3 (7.6)
     - 74.1 (5.9)
     - 68.8 (6.2)
   * - ff_cold, before
     - 52.3 (64.7)
     - 29.1 (61.1)
     - 3.0 (50.5)
     - 38.6 (41.1)
   * - ff_cold, now
     - 75.2 (26.0)
     - 73.8 (24.7)
     - 74.9 (17.4)
     - 71.6 (18.0)

The least margin is now 68.8 degrees (ss_hot, preset), against at least 45.

Response to the 10 uA, 1 ns pulse, as peak in mV, undershoot and rebound in % of the peak, and
settling in ns, at vmid - 0.2 V, vmid and vmid + 0.2 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak
     - Undershoot
     - Rebound
     - Settling to 2%
   * - tt, before
     - 3.37, 3.37, 3.37
     - 64.9, 57.3, 44.5
     - 24.4, 32.8, 17.0
     - 49.7, 50, 48.7
   * - tt, now
     - 2.64, 2.63, 2.62
     - 21.4, 16.6, 12.8
     - 0.0, 0.0, 0.0
     - 18.9, 24.6, 29.5
   * - ss_hot, before
     - 3.17, 3.21, 3.18
     - 37.1, 31.7, 22.5
     - 7.6, 4.2, 0.0
     - 50, 49.9, 42.4
   * - ss_hot, now
     - 2.57, 2.59, 2.57
     - 12.5, 9.9, 7.8
     - 0.0, 0.0, 0.0
     - 38.7, 45.6, 50
   * - ff_cold, before
     - 3.55, 3.51, 3.54
     - 128.0, 109.5, 67.4
     - 138.6, 66.8, 37.2
     - 50, 50, 50
   * - ff_cold, now
     - 2.66, 2.63, 2.64
     - 30.5, 26.6, 19.8
     - 3.2, 1.7, 0.0
     - 16.3, 13.3, 16.5

The pulse now settles without ringing. The single undershoot is the charge that the pulse left on
the Miller capacitor, which the first stage returns at the loop's own speed. At ss_hot the
crossover is 6 to 9 MHz, so the response takes 40 to more than 50 ns to come within 2%.

The dummy tracking (``track_mv``) and the idle copy's supply current:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tracking before
     - Tracking now
     - Supply before
     - Supply now
   * - tt
     - 0.214 mV
     - 0.221 mV
     - 0.356 mA
     - 0.463 mA
   * - ss_hot
     - 1.269 mV
     - 1.329 mV
     - 0.303 mA
     - 0.395 mA
   * - ff_cold
     - 0.096 mV
     - 0.101 mV
     - 0.434 mA
     - 0.563 mA

The pump's split and trim figures moved by less than 0.01 percentage points at every corner.

Charge ringing at ff_cold
-------------------------

The fine step list was run at ff_cold and vmid - 0.2 V (0.43 V) alone, through the bench's own
functions (``run``, ``charge_curve``, ``tail_share``, ``full_curve``, ``order_split``) in a scratch
folder, with the pump, PFD, bias and filter netlists of the tree and the ff_cold header of
``signoff sim``. It was run once with the new amplifier and once with the earlier one, both with
``dmy`` left free, at 10.1 and 10.3 CPU-minutes. The first column is the open item
``pump_charge_ff_cold``, taken with ``dmy`` preset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Open item, dmy preset
     - Earlier amplifier, dmy free
     - New amplifier, dmy free
   * - Charge after six cycles (``charge_tail_pct``)
     - 13%
     - 11.63%
     - 1.71%
   * - Six-step kink (``charge_kink_pct``)
     - 8.8%
     - -3.02%
     - -0.53%
   * - Kink with the fitted late charge (``charge_full_kink_pct``)
     -
     - 5.51%
     - 0.40%
   * - Nonlinearity (``charge_nonlinearity_pct``)
     -
     - 12.17%
     - 1.96%
   * - Step across zero (``charge_zero_step_fc``, ``charge_full_zero_step_fc``)
     - about 2 fC
     - 16.82 fC, -2.03 fC
     - 1.50 fC, -1.38 fC
   * - Order split (``charge_order_split_fc``, ``charge_full_order_split_fc``)
     -
     - 13.67 fC, -0.86 fC
     - 2.52 fC, 0.10 fC

The fitted response of a leading step, per cycle and in parts of its first cycle's charge, is
1, 0.228, 0.011, 0.006, 0.005, 0.005, and then 0.007, 0.001, 0.003, 0.002, 0.002, 0.002 in cycles
seven to twelve. A lagging step gives 1, 0.160, 0.015 and then 0.002 to 0.005 a cycle. Past six
cycles the charge keeps one sign and falls slowly, so it no longer rings. With the earlier
amplifier the leading step's response changes sign from cycle to cycle (1, 0.378, -0.211, 0.133,
0.028, -0.128, then 0.106, -0.081, 0.109, -0.065, 0.003, 0.066), so the ring was the amplifier's
and not the preset of ``dmy``.

Dummy node left free in pump_charge
-----------------------------------

The ``pump_charge`` deck set ``xcp.dmy`` to vctrl in its ``.ic`` line. It now leaves it to the
operating point, as the ``pump_offset`` and ``pump_spur`` benches do. To tell this change from the
amplifier's, the default step list was run at ff_cold on two copies of the tree with the earlier
amplifier, one with the earlier deck (``signoff sim signoff/wurtx.toml pump_charge --corner ff_cold
-j 1``, 3.40 and 3.45 CPU-minutes). The copy with the earlier deck reads the figures of the note
"PFD and pump: static phase error baseline" to the last digit. The points are vmid - 0.2 V, vmid
and vmid + 0.2 V in each cell.

.. list-table::
   :header-rows: 1

   * - Figure at ff_cold
     - Earlier amplifier, dmy preset
     - Earlier amplifier, dmy free
     - New amplifier, dmy free
   * - ``charge_kink_pct``
     - +7.00, +2.97, -3.33%
     - +6.51, +2.84, -2.83%
     - +1.87, +1.33, -3.68%
   * - Lead over lag slope, less 1
     - +1.6, +18.7, -3.0%
     - -3.0, +17.5, -2.1%
     - +2.0, +1.8, -3.3%
   * - ``charge_zero_step_fc``
     - +6.61, -7.78, +2.11 fC
     - +6.20, -7.75, +1.69 fC
     - +0.54, +0.32, +1.25 fC
   * - ``charge_nonlinearity_pct``
     - 3.29, 2.62, 1.27%
     - 3.40, 2.57, 1.10%
     - 0.56, 0.44, 0.98%
   * - ``charge_offset_fc``
     - 0.227, 0.348, 0.253 fC
     - 0.275, 0.361, 0.199 fC
     - 0.269, 0.396, 0.252 fC

Leaving ``dmy`` free moves the slopes at the low window end by 4.6 points (the lead slope falls
from 109.4 to 106.6 uA) and the kink by up to half a point, and moves the charge at zero phase
by 0.06 fC at most. The 18% at vmid and the 6 to 8 fC steps across zero stay with the earlier
amplifier, so they come from its ring, and go with the new one.

Lead and lag slopes
-------------------

Runs, default step list::

    signoff sim signoff/wurtx.toml pump_charge --corner CORNER -j 1 --out /tmp/amp-v13-pc-CORNER

The slopes are each 0.25 ns step's net charge over 0.25 ns, from the run's ``charge_curve.csv``,
as in the note "PFD and pump: static phase error baseline", whose figures are the "before" here.
The bench reported 3.33 (tt), 3.58 (ss_hot) and 3.63 (ff_cold) CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lead slope
     - Lag slope
     - Lead over lag, less 1
     - Before
     - ``charge_kink_pct``
     - Before
   * - tt
     - 90.90, 90.59, 83.85 uA
     - 88.30, 88.71, 87.84 uA
     - +2.9, +2.1, -4.5%
     - +1.9, +2.6, -1.0%
     - +2.34, +1.69, -4.96%
     - +0.79, +1.13, -4.46%
   * - ss_hot
     - 77.42, 77.48, 68.44 uA
     - 72.64, 74.89, 73.44 uA
     - +6.6, +3.5, -6.8%
     - +4.5, +5.5, -10.3%
     - +5.00, +2.54, -7.05%
     - +3.33, +2.11, -9.92%
   * - ff_cold
     - 108.71, 107.85, 103.85 uA
     - 106.55, 105.99, 107.45 uA
     - +2.0, +1.8, -3.3%
     - +1.6, +18.7, -3.0%
     - +1.87, +1.33, -3.68%
     - +7.00, +2.97, -3.33%

The points are vmid - 0.2 V, vmid and vmid + 0.2 V in each cell. The 18.7% at ff_cold mid-window
is gone, and tt and ff_cold now hold 5% at every point. At ss_hot both window ends still miss,
with the sign of the pump's DC split there (+2.9% and -1.8% in the ``chargepump`` testbench), at
about twice its size. At tt the top of the window moved from -1.0 to -4.5%. Neither comes from the
amplifier's loop, whose margin is above 68 degrees at every point, and we have not traced them.

Charge at zero phase per cycle (``charge_offset_fc``) now reads 0.507, 0.611 and 0.347 fC at tt,
1.504, 1.108 and 0.035 fC at ss_hot and 0.269, 0.396 and 0.252 fC at ff_cold.

Static phase error
------------------

One nominal ``pump_offset`` run at ss_hot, with each amplifier (``signoff sim signoff/wurtx.toml
pump_offset --corner ss_hot --samples 0 -j 1``, 3.58 and 3.92 CPU-minutes), reads 44.45, 36.78 and
22.91 ps at the low, middle and high window points with the new amplifier, against 44.96, 36.31 and
23.10 ps with the earlier one. The amplifier does not set the static phase error, which still
misses 25 ps for the reasons in the note "PFD and pump: static phase error baseline".

Not done
--------

- The fine step list was run at ff_cold and vmid - 0.2 V only.
- The amplifier's offset over mismatch samples, and the ``pump_offset`` bench's samples with the new
  amplifier, were not run.
- The large-signal response was looked at once, in a scratch deck outside the testbench: the idle
  pump at tt with ``out`` stepped from 0.40 to 0.45 V in 0.2 ns. The new amplifier is slew-limited
  for about 3 ns and holds ``dmy`` within 0.25 mV of ``out`` from 35 ns after the step, without
  ringing. The earlier amplifier still rang at about 6 mV 54 ns after the step.
