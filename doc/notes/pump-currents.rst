Charge pump: up and down currents
=================================

The pump's sources and sinks are 25 uA units. The down sink mirrors the reference unit through
``vbn``, and the up source mirrors the PMOS bias branch, whose four sink units copy the down units.
Each shared output cascode now has its gate driven by a small amplifier that holds the cascode's
source at the drain voltage of the bias units, so that the output units see the bias of the units
they copy over the whole vctrl window. Every unit is four devices, two in parallel above two in
parallel, and every sink unit has a series switch in its drain. Every figure below is from the
schematic. None comes from the model or from an extracted layout.

Cause
-----

The baseline (note "PFD and pump: static phase error baseline") had the up and down currents
+2.94, +1.22 and -1.84% apart at ss_hot at vmid - 0.2 V, vmid and vmid + 0.2 V, and a sigma of 0.73
to 0.80% over 20 mismatch samples. Four things set this:

- **The cascode sources followed out.** At ss_hot the sink units run at 0.13 V of drain voltage, in
  their knee at 125 C. Across the window ``s_n`` moved by 11.2 mV and ``s_p`` by 32.7 mV against the
  bias units' drains (``hold_dn_span_mv``, ``hold_up_span_mv``), so the down current rose from 84.63
  to 86.60 uA and the up current fell from 87.15 to 85.02 uA. At vmid + 0.2 V the shared PMOS
  cascode had 0.11 V across it and was out of saturation.
- **The bias branch's sink sat higher than the reference unit.** Its cascode drain is at ``vcp``
  rather than at ``vbn``, and at ss_hot ``tn_b`` sat 14 mV above ``tn_ref``.
- **Unused trim units leaked.** The two trim1 sink units, with only their gates at 0 V, passed
  0.81 uA into ``s_n`` at ss_hot, 0.95% of the down current.
- **One bias unit set the up current.** A single sink unit and a single source unit in the PMOS bias
  branch mirrored into four output units (design review DR43).

The spans are the bench's own figures on the parent commit. The other node voltages and the leakage
were read from the operating point of a copy of the bench's up, down and overlap pumps, each with its
own bias cell, run by hand with ngspice at the ss_hot models (the hand copy below).

Fix
---

- **Cascode amplifiers.** ``xm_ncm`` and ``xm_pcm`` keep their sizes, and their gates (``gn``,
  ``gp``) are driven by amplifiers that hold ``s_n`` at ``tn_ref`` and ``s_p`` at ``tp_b``. The
  down amplifier is a PMOS pair on a mirror load. The up amplifier is an NMOS pair folded into PMOS
  cascodes, because its inputs sit 0.17 V under vdd. With its gate free to move, the PMOS cascode
  passes the current in triode at the top of the window.
- **Bias branch.** Four sink units and four source units, each of its own devices, carry 100 uA. The
  sink cascode ``xm_ncb`` has its own amplifier of the down amplifier's design, which holds ``tn_b``
  at ``tn_ref``. The two NMOS amplifiers' offsets are alike (``s_n`` and ``tn_b`` 9 to 10 mV under
  ``tn_ref``), so they cancel in the split.
- **Units of four devices.** At the same gate voltage a unit of two devices in parallel above two in
  parallel carries within 2% of one device's current, so ``vbn`` and ``vbp`` stay where the replica
  amplifier's single devices expect them, and the unit's mismatch is half a device's. The output
  units are separate instances too (they were one ``m=3`` instance and the trim instances).
- **Reference cascode.** Four cascode units at a quarter of their density lift ``tn_ref`` by about
  40 mV at ss_hot, out of the units' knee.
- **Series switches.** Every sink unit, the reference and the bias units included, has an NMOS switch
  in its drain. The trim switches cut an unused unit off from ``s_n``. The others are held on, so
  that every unit sees the same drop.
- **Start-up.** The NMOS amplifiers' tails are biased from ``vbp``, which the bias branch makes, so
  with ``gb`` low the branch could stay off, and it did in a 2 us supply ramp at ff_cold (hand copy
  with one bias cell and one idle pump, 6 us). ``xst_b`` lifts ``gb`` while ``vcp`` is near vdd.
  With it the pump started at tt, ss_hot and ff_cold. Its gate was first on ``vbp``, where it leaked
  0.4 uA into ``gb`` at the fast-hot crossing, and the crossing's run (below) read +3.0, +2.9 and
  +2.7%.
- **Loop stability.** Without added capacitance the down and bias amplifiers oscillated at about
  100 MHz at ff_cold. With 1 pF on each driven gate, the loops, broken at the amplifier's input with
  1 MH and 1 F in the hand copy (idle switches, out at vmid), read 60 to 64 degrees of phase
  margin for the NMOS amplifiers and 72 to 75 degrees for the up amplifier at tt, ss_hot and
  ff_cold, with unity gain at 2.5 to 7.1 MHz and the gain at least 16 dB down above 30 MHz. In
  the hand copy's 40 reference cycles at ff_cold, with 2.5 ns up pulses and 0.5 ns down pulses,
  ``gn``, ``gb`` and ``gp`` move by under 4 mV.

The output switches are unchanged at 4 um, so the gate load on each PFD output stays at 7.05 to
9.01 fF (``cgate_up_ff``), under the 12 fF of the PFD being redesigned. No current is added to or
taken from the output.

Runs
----

Each run was one corner on one core, the sampled run on two::

    signoff sim signoff/wurtx.toml chargepump --corner CORNER -j 1 --out /tmp/pumpcur-final-CORNER
    signoff sim signoff/wurtx.toml chargepump --corner CORNER --samples 20 -j 2 --out /tmp/pumpcur-final-CORNER-samples
    signoff sim signoff/wurtx.toml chargepump --corner ff_cold --at temp=125 --at vdd=1.14 -j 1 --out /tmp/pumpcur-final-fasthot

The baseline rows are the same bench, with this branch's prints, on the parent commit's pump, run
again on this machine (``--out /tmp/pumpcur-old-CORNER``). Its split and currents read the baseline
note's figures to the digit. The baseline's sampled row is the baseline note's. Means and sigmas
(n - 1) are taken over the 20 runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 34 10 19 19 19

   * - Figure
     - Pump
     - tt
     - ss_hot
     - ff_cold
   * - Split at vmid - 0.2 V, vmid, vmid + 0.2 V (``mismatch_lo_pct`` and the like)
     - baseline
     - +0.92, +0.26, -0.73%
     - +2.94, +1.22, -1.84%
     - +0.29, -0.27, -0.95%
   * -
     - now
     - +0.08, +0.07, +0.04%
     - +0.13, +0.07, -0.07%
     - +0.12, +0.10, +0.09%
   * - Split over 20 samples, mean (sigma), same points
     - baseline
     - +0.58, -0.08, -1.08% (0.98, 0.97, 0.95%)
     - +2.68, +0.97, -2.10% (0.80, 0.79, 0.73%)
     - -0.13, -0.69, -1.37% (1.13, 1.12, 1.11%)
   * -
     - now
     - +0.11, +0.09, +0.06% (0.313, 0.313, 0.312%)
     - +0.12, +0.06, -0.08% (0.278, 0.278, 0.276%)
     - +0.15, +0.14, +0.12% (0.359, 0.359, 0.359%)
   * - Up and down current at vmid (``iup_ua``, ``idn_ua``)
     - baseline
     - 101.20, 100.94 uA
     - 86.78, 85.72 uA
     - 119.40, 119.72 uA
   * -
     - now
     - 100.07, 100.00 uA
     - 84.21, 84.15 uA
     - 118.06, 117.94 uA
   * - Largest change of the up and down current from 0.30 V to vdd - 0.29 V (``compliance_up_pct``, ``compliance_dn_pct``)
     - baseline
     - 2.52, 0.87%
     - 5.43, 2.25%
     - 1.87, 0.80%
   * -
     - now
     - 0.17, 0.02%
     - 0.75, 0.09%
     - 0.10, 0.02%
   * - ``s_n`` less ``tn_ref`` over the window, largest (span) (``hold_dn_mv``, ``hold_dn_span_mv``)
     - baseline
     - +11.9 mV (11.2)
     - -5.8 mV (11.2)
     - +21.8 mV (11.1)
   * -
     - now
     - -9.1 mV (0.5)
     - -10.0 mV (0.6)
     - -9.0 mV (0.5)
   * - ``s_p`` less ``tp_b`` over the window, largest (span) (``hold_up_mv``, ``hold_up_span_mv``)
     - baseline
     - -14.3 mV (19.3)
     - +27.1 mV (32.7)
     - -14.8 mV (12.0)
   * -
     - now
     - -3.6 mV (0.9)
     - -3.3 mV (2.2)
     - -5.8 mV (0.5)
   * - Split at vmid at trim codes 00, 10, 11 (``mtrim00_pct`` and the like)
     - baseline
     - -0.09, +0.43, +0.43%
     - -1.21, +3.05, +4.07%
     - -0.39, -0.29, -0.45%
   * -
     - now
     - +0.07, +0.06, +0.05%
     - +0.06, +0.08, +0.08%
     - +0.11, +0.10, +0.09%
   * - Supply current of one pump (``idd_ma``)
     - baseline
     - 0.356 mA
     - 0.303 mA
     - 0.434 mA
   * -
     - now
     - 0.458 mA
     - 0.379 mA
     - 0.560 mA
   * - Gate load of one switch input (``cgate_up_ff``)
     - baseline
     - 7.92 fF
     - 7.08 fF
     - 9.03 fF
   * -
     - now
     - 7.90 fF
     - 7.05 fF
     - 9.01 fF
   * - Dummy tracking, preset error (``track_mv``, ``preset_error_mv``)
     - baseline
     - 0.21, 0.21 mV
     - 1.27, 1.22 mV
     - 0.10, 0.10 mV
   * -
     - now
     - 0.23, 0.23 mV
     - 1.39, 1.39 mV
     - 0.10, 0.11 mV

Over the 20 samples at ss_hot the split reads 0.83% at 3 sigma against the 1.5% of the budget, and
the mean and 3 sigma together reach 0.95% (vmid - 0.2 V). At tt they read 0.94% and 1.04%, and at
ff_cold 1.08% and 1.23%. Each nominal run took 0.9 to 1.2 CPU-minutes, the sampled runs 17.3
(ss_hot), 22.5 (tt) and 24.6 (ff_cold) CPU-minutes and the crossing 0.8, on a machine shared with
other simulations.

Intermediate designs, 20 samples at ss_hot, the same command:

- amplifiers with four single-device bias units: sigma 0.56%, 1.69% at 3 sigma;
- eight single-device bias units (200 uA): sigma 0.52%, 1.56% at 3 sigma.

Neither met 1.5%, because the four single-device output units alone set a sigma near 0.45%. The
units of four devices halve every unit's mismatch at the same current.

At the crossing of ff, 125 C and 1.14 V with bcs passives (the ``--at`` run above), the split reads
+0.67, +0.56 and +0.42% at the three points, against -1.77, -3.40 and -6.40% for the parent
commit's pump in the same run (``--out /tmp/pumpcur-old-fasthot``). What is left there is the up
amplifier's offset, with ``s_p`` 7.4 mV under ``tp_b``.

Bias lines
----------

The replica amplifier takes ``vbn``, ``vcn``, ``vbp`` and ``vcp`` from the pump. They move by up to
8 mV (bench figures ``vbn_v`` and the like, overlap copy at vmid):

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss_hot
     - ff_cold
   * - ``vbn``
     - 0.2354 to 0.2347 V (-0.7 mV)
     - 0.2069 to 0.2040 V (-2.9 mV)
     - 0.2408 to 0.2406 V (-0.1 mV)
   * - ``vcn``
     - 0.4047 to 0.4040 V (-0.7 mV)
     - 0.3673 to 0.3645 V (-2.9 mV)
     - 0.4191 to 0.4190 V (-0.1 mV)
   * - ``vbp``
     - 0.5461 to 0.5468 V (+0.7 mV)
     - 0.4993 to 0.5024 V (+3.1 mV)
     - 0.6272 to 0.6273 V (+0.1 mV)
   * - ``vcp``
     - 0.3741 to 0.3766 V (+2.5 mV)
     - 0.3335 to 0.3419 V (+8.4 mV)
     - 0.4457 to 0.4480 V (+2.3 mV)

Charge against phase
--------------------

The ``pump_charge`` bench (PFD, pump, bias and filter, default step list) was run at tt and ss_hot,
one core each::

    signoff sim signoff/wurtx.toml pump_charge --corner CORNER -j 1 --out /tmp/pumpcur-final-charge-CORNER

The baseline at ss_hot is the same run on the parent commit's pump (``--out
/tmp/pumpcur-old-charge-ss_hot``), which reads the baseline note's figures to the digit, and at tt it
is the baseline note's run. The slopes are each +/-0.25 ns step's charge over 0.25 ns from
``charge_curve.csv``, as in the baseline note. Points are vmid - 0.2 V, vmid and vmid + 0.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Pump
     - tt
     - ss_hot
   * - Lead over lag slope, less 1
     - baseline
     - +1.9, +2.6, -1.0%
     - +4.5, +5.5, -10.3%
   * -
     - now
     - -1.5, +2.9, +1.2%
     - -1.9, +3.3, -12.7%
   * - Lead slope at vmid + 0.2 V
     - baseline
     - 87.63 uA
     - 69.33 uA
   * -
     - now
     - 88.36 uA
     - 66.21 uA
   * - Kink (``charge_kink_pct``)
     - baseline
     - +0.79, +1.13, -4.46%
     - +3.33, +2.11, -9.92%
   * -
     - now
     - -1.05, +0.62, -3.87%
     - -0.33, +0.64, -9.08%
   * - Charge at zero phase per cycle (``charge_offset_fc``)
     - baseline
     - 0.531, 0.629, 0.304 fC
     - 1.579, 1.125, 0.147 fC
   * -
     - now
     - 0.331, 0.528, 0.546 fC
     - 0.427, 0.621, 1.026 fC
   * - CPU minutes (``cpu_minutes``)
     - baseline
     - 5.85
     - 3.95
   * -
     - now
     - 5.16
     - 5.27

The charge at zero phase falls at vmid - 0.2 V and vmid, where the DC split used to add to it. At
vmid + 0.2 V it rises, because the baseline's -1.84% split there had cancelled most of a charge
that the DC split does not show (the baseline note's "rest of the charge", +11.5 ps at ss_hot). The
lead slope at the top of the window at ss_hot is still 13% under the lag slope, so the transient up
current there is short of its DC value, which the cascode amplifiers do not mend. It remains the
open item on the window top (design review DR20), now as the largest pump term at that point.

What it costs
-------------

- The supply current rises by 0.08 to 0.13 mA (``idd_ma``), for the larger bias branch and the three
  amplifiers, to 0.458 mA at tt against the plan's 0.4 mA for the block.
- The output units now sit at the reference unit's drain voltage, where they used to sit higher, so
  Icp falls by 1.1% at tt, 3.0% at ss_hot (86.78 to 84.21 uA) and 1.1% at ff_cold, and the loop
  bandwidth with it. The bandwidth row had 5.2% of margin at ss_hot, so the ``model`` bench must be
  run again after the merge.
- The replica amplifier's single devices on ``vbn`` carry 1 to 2% more than before, since the
  reference unit of four devices carries slightly less than one device at the same gate voltage, and
  those on ``vbp`` are within 1% (hand run of one unit against one device at each corner).
- 168 MOS devices against 62, three 1 pF capacitors, and units of four times the gate area.
- The dummy tracking at ss_hot reads 1.39 mV against 1.27 mV, and the preset error 1.39 mV against
  1.22 mV.

Not done
--------

- The ``pump_charge`` bench at ff_cold, its fine list, and the ``pump_offset`` bench, which gives the
  static phase error itself.
- The transient up current at the top of the window at ss_hot (above).
- A bench figure for the start-up and for the amplifiers' loop margins, which come from the hand
  copy only.
