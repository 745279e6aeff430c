Pump: replica amplifier at every trim code
==========================================

The replica amplifier (``replica_amp`` in the pump's netlist) holds the dummy node ``dmy`` at
``out``. During a lead the up current goes to ``out`` while the down sink still pulls the whole
pump current out of ``dmy``, and during a lag the up source pushes it into ``dmy``, so the
amplifier's output stage must carry the full pump current at every trim code. Every figure below
is from the schematic. None comes from the model or from an extracted layout.

Cause
-----

The output source ``xa_src`` was six source units (150 uA at tt) at every trim code, and the
output sink ``xa_out`` six units of the mirror's density. At trim code 3 the pump sinks six units
as well, so during a full lead the output sink had to fall to nothing. It cut off, and ``dmy``
kept falling through a 10 ns lead instead of turning back. The ``chargepump`` bench saw the trim
codes only as DC points at vmid, and the amplifier's loop only at the default code 1.

A scratch deck ran the earlier amplifier through the pulses of the bench below (a bias cell and a
pump for each code, ``out`` held at vmid, the same pulses at other start times, steps of 0.1 ns at
most). The largest ``|dmy - out|`` from each pulse's start to the next one's, in mV, at codes 0,
1, 2 and 3:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.3 ns lead
     - 1.3 ns lag
     - 10 ns lead
     - 10 ns lag
   * - tt
     - 24.3, 32.4, 40.5, 48.7
     - 24.2, 32.2, 40.1, 47.7
     - 44.2, 62.3, 88.2, 122.8
     - 38.4, 50.5, 62.1, 73.1
   * - ss_hot
     - 20.0, 26.8, 33.6, 40.4
     - 20.8, 27.5, 34.0, 40.3
     - 53.3, 75.0, 98.7, 124.2
     - 43.8, 56.8, 68.7, 79.9
   * - ff_cold
     - 28.3, 37.7, 47.2, 56.8
     - 27.9, 37.1, 46.3, 55.4
     - 48.7, 71.4, 99.4, 126.3
     - 36.2, 47.7, 59.1, 70.3

Through a 1.3 ns pulse the departure grows with the code in proportion, about 19 mV/ns per
75 uA, so ``dmy`` is held by its reservoir and the Miller capacitor (about 3.9 pF together) and
the loop has no time to act. Through the 10 ns lead the departure per uA grew from 0.59 mV/uA at
code 0 to 0.82 mV/uA at code 3 (tt), and it was still growing when the lead ended at code 3 at
every corner and at code 2 at tt and ss_hot.

Fix
---

The output source carries the pump's units plus two, and its units and the output sink's are
switched with the trim groups, as the pump's own units are. At every code the output sink keeps
two units through a full lead and rests at the density of the mirror load ``xa_nb1``, so ``stage1``
still rests at ``o1``.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - ``xa_src``, output source
     - 6 units on ``vbp``
     - 5 units on ``vbp``; ``xa_src0``, 1 unit on ``bp_t0``; ``xa_src1``, 2 units on ``bp_t1``
   * - ``xa_out``, output sink
     - 6 units
     - 5 units; ``xa_out0``, 1 unit; ``xa_out1``, 2 units
   * - ``xs_out``, ``xs_out0``, ``xs_out1``
     -
     - one 10/0.13 um NMOS switch in each sink unit's source, on ``vdd``, ``trim0`` and ``trim1``

The source units are switched by their gates, on the pump's own trim gate lines. The sink units
are switched in their sources, where an NMOS sees the whole supply, and the base units' switches
are held on so that every unit sees the same drop. At code 1 the amplifier has the unit counts it
had before, with a switch in each sink unit's source. ``replica_amp`` gains the ports ``bp_t0``,
``bp_t1``, ``trim0`` and ``trim1``.

The output stage carries one source unit less at code 0, and one and two more at codes 2 and 3
(25 uA a unit at tt).

The header comment of ``replica_amp`` said that the NMOS pair covers the top of the window and the
PMOS pair the bottom. A DC sweep of ``out`` in a scratch deck (bias cell and idle pump, tail
currents read through 0 V sources) shows that the NMOS pair carries the loop across the window:
it holds 90% of its tail from about 0.35 V up. The PMOS pair takes its whole tail (52 uA at tt,
43 uA at ss_hot) only below about 0.45 V at tt and 0.35 V at ss_hot, half of it at 0.6 and
0.5 V, and under 1 uA above 0.8 V. The comment now says so.

Testbench
---------

The ``chargepump`` bench now covers every code that the register allows (TRIM 0 to 3, 75, 100,
125 and 150 uA):

- **Loop gain at every code.** The replica loop copy is a subcircuit, instantiated at vmid - 0.2 V,
  vmid and vmid + 0.2 V beside the preset copy, and one AC run is made at each code. The bench
  prints ``replica_pm_{lo,mid,hi,preset}_code{0..3}_deg`` with their crossovers and
  ``replica_pm_deg``, the least of the sixteen.
- **Full leads and lags.** The four copies on the swept output share one gate sequence: a 1.3 ns
  lead at 60 ns, a 1.3 ns lag at 110 ns, a 10 ns lead at 160 ns and a 10 ns lag at 230 ns, each
  closed by 250 ps with both pulses in ``out`` as the PFD's reset does, with 30 ps of
  make-before-break. They hold their static states in the sweeps and start the transient with both
  pulses in ``dmy``. The up copy runs at code 0, the idle copy at code 1, the down copy at code 2
  and the overlap copy at code 3, each through its own series sources on the trim lines. The bench
  prints ``departure_{lead13,lag13,lead10,lag10}_code{0..3}_mv``, the largest ``|dmy - out|`` from
  each pulse to the next, ``dummy_departure_mv``, the largest of them, and ``full_pulse_rest_mv``,
  the largest ``|dmy - out|`` just before a pulse.
- **Pump with en low.** ``pump_en_low_ua`` is the idle pump's supply with ``en`` low, and
  ``pump_en_low_pct`` that in percent of its supply with ``en`` high (``idd_ma``).

The full pulses run at vmid only. An earlier version of this bench ran them at all three window
points (tt, steps of 1 ns at most), and the departures at vmid - 0.2 V and vmid + 0.2 V were within 2.5% of those at vmid,
the largest 83.4 mV at vmid + 0.2 V against 82.8 mV at vmid, and at 300 ns a transient costs about
a minute. To hold the bench near five CPU-minutes a corner the DC trim points, psel points and
en low share four operating points, the standalone operating point and gate-load run are folded
into the sweep and the AC run at code 1, and the 10 uA pulse runs at the window ends stop at
55 ns.

Results
-------

Runs, one corner each::

    signoff sim signoff/wurtx.toml chargepump --corner CORNER --samples 0

The "before" figures come from the same command on the tree before this change, with the bench as
it was (loop gain at code 1 only, no full pulses). The ss_hot and ff_cold runs had a 1 mohm
resistor between each loop copy's pump and amplifier outputs, since removed; tt, run with and
without it, read the same figures to five digits.

Least phase margin over vmid - 0.2 V, vmid, vmid + 0.2 V and preset mode, in degrees:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, code 1
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - tt
     - 69.2
     - 64.7
     - 68.1
     - 70.6
     - 72.4
   * - ss_hot
     - 67.0
     - 62.9
     - 66.1
     - 68.5
     - 70.2
   * - ff_cold
     - 69.4
     - 64.5
     - 68.0
     - 70.5
     - 72.5

The least margin is in preset mode at code 0 at every corner, where the output stage runs at five
units. It stays above 45 degrees everywhere.

Largest departure of ``dmy`` from ``out`` at vmid, in mV, at codes 0, 1, 2 and 3:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.3 ns lead
     - 1.3 ns lag
     - 10 ns lead
     - 10 ns lag
   * - tt
     - 23.7, 31.2, 38.5, 45.8
     - 23.5, 31.0, 38.2, 45.0
     - 53.2, 64.0, 73.6, 82.8
     - 42.6, 51.7, 59.6, 67.7
   * - ss_hot
     - 19.2, 25.6, 31.9, 38.0
     - 20.7, 26.8, 32.8, 38.6
     - 62.4, 76.1, 87.9, 98.3
     - 48.7, 58.2, 66.2, 73.7
   * - ff_cold
     - 27.8, 36.5, 45.0, 53.2
     - 27.5, 35.9, 44.1, 52.1
     - 56.7, 72.0, 86.9, 99.6
     - 39.8, 48.7, 56.3, 64.9

At code 3 the 10 ns lead now turns back before it ends, and its departure falls from 122.8 to
82.8 mV at tt, 124.2 to 98.3 mV at ss_hot and 126.3 to 99.6 mV at ff_cold. The 1.3 ns figures
hardly move, because the reservoir sets them. At code 0 the 10 ns lead reads more than before
(53.2 against 44.2 mV at tt, 62.4 against 53.3 at ss_hot, 56.7 against 48.7 at ff_cold), because
the output stage now runs at five units there instead of six. At ff_cold the largest departure of
a 10 ns lead is the overshoot after it ends, not the dip: at code 3 the dip reads 76.1 mV and the
overshoot 100.2 mV about 5 ns after the lead (scratch deck above with the new amplifier, 0.1 ns
steps), which the bench's 99.6 mV matches.

Other figures of the bench at code 1, now and before:

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle pump's supply
     - Dummy tracking
     - Preset error
     - Pump with en low
   * - tt
     - 0.5647 mA (0.5646)
     - 0.251 mV (0.225)
     - 0.251 mV (0.225)
     - 3.92 uA, 0.69%
   * - ss_hot
     - 0.4675 mA (0.4674)
     - 1.539 mV (1.391)
     - 1.537 mV (1.389)
     - 16.57 uA, 3.54%
   * - ff_cold
     - 0.6880 mA (0.6879)
     - 0.119 mV (0.104)
     - 0.121 mV (0.106)
     - 2.35 uA, 0.34%

The tracking error grew by 0.015 to 0.15 mV. The likely cause is the switches in the output
sink's sources, which take a little of its units' gate drive against the mirror load, so that
``stage1`` rests a little above ``o1``. Held-on switches of the same size in the mirror load's
sources would remove that; we have not tried them.

With ``en`` low the pump draws 3.5% of its on current at ss_hot, over the 1% that the start-up
rows take as off (design review DR73, DR80). A scratch operating point of one bias cell and pump
at tt with ``en`` low shows why: ``vbn`` falls to 0 V but ``vbp`` and ``vcp`` rest near 0.79 V,
so the source units and the amplifier's sources conduct in weak inversion. The fix belongs to the
pump's bias branch and is not made here.

The departure row
-----------------

A departure is shared onto ``out`` when a switch moves a branch node from ``dmy`` to ``out``:
after a lead the down edge moves ``nd``, after a lag the up edge moves ``np``. A scratch deck (bias
cell and pump at tt, all four switches of a node off, the node held at 0.6 V through 1 H, AC
current into it) reads 82 fF on ``nd`` and 58 fF on ``np`` at 200 MHz (95 and 75 fF at 50 MHz).
With 0.1 fC a switch change, 1 ps at 100 uA, the departure must stay under 1.2 mV. That is the
row ``replica_dummy_departure``.

No code meets it, before or after the fix. Through a 1.3 ns pulse the departure is the pulse's
charge on about 3.9 pF, 24 to 46 mV at tt, and no amplifier of this kind answers within a
nanosecond. The charge that it shares, about 82 fF x 31 mV = 2.6 fC after a 1.3 ns lead at code 1,
grows with the lead, so it lowers the pump's charge per unit phase on each side by about the node
capacitance over 3.9 pF (about 2% on the lead side and 1.5% on the lag side at tt) rather than
moving the zero. That is a candidate for part of the gain loss that the open item
``pump_gain_bandwidth`` has not traced, and the difference of the two sides feeds the lead and lag
slopes. We have not run that through ``pump_charge``.

Not done
--------

- The full pulses at the window ends were run at tt only, and with the loop filter on ``out``
  not at all.
- The bench took 5.1 and 6.0 CPU-minutes in two runs at tt, 4.8 at ss_hot and 5.6 at ff_cold, on
  a machine loaded with other simulations, against the aim of about 5.
- ``pump_offset`` and ``pump_charge`` were not run with the switched output stage.
