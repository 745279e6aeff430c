PFD and switch control
======================

The detector is a pair of dynamic flip-flops with ``D`` tied high, one clocked by ``ref`` and one
by ``div``, and a common reset that clears both once both are set. Each side then drives the four
gates of its pump switch pair (main and dummy, NMOS and PMOS) make-before-break. Every device is a
sized ``sg13_lv`` transistor except the ``en`` inverter (``sg13g2_inv_1``).

Inputs
------

Both ports enter identical two-inverter buffers (``pfd_input``: NMOS 2 um and PMOS 4 um, then NMOS
4 um and PMOS 8 um, 0.13 um long) with the same wire. Their outputs ``ref_clock`` and ``div_clock``
are the flip-flop clocks. In the top level ``div`` comes from a dedicated ``sg13g2_buf_4`` at the MMD
output through 8 fF (``pfd_div``), the cell and wire that the system and every bench put on ``ref``
(note "PFD: div reached its flip-flop late").

Flip-flop
---------

Each side (``pfd_flop``) has two dynamic nodes:

- ``arm`` is precharged high while the clock is low, through two PMOS in series, one gated by the
  clock and one by the reset ``rst``. ``rst`` also pulls ``arm`` low.
- ``qb`` is pulled low by a stack of three NMOS (6 um, 6 um and 3 um): the clock on top, ``arm`` and
  then the C-element's output ``both_n``. A rising clock with ``arm`` high sets the side in two stages
  (``qb`` falls, ``out`` rises through a 5 um / 10 um inverter). The reset pulls ``qb`` high through a
  6 um PMOS gated by ``rst_b``, so the side clears in two stages as well (``qb`` rises, ``out``
  falls).

``both_n`` opens the stack before ``rst_b`` pulls ``qb`` up, and ``rst`` switches the precharge off
while it pulls ``arm`` down, so the reset never fights the set path or the precharge. With ``en`` low
and the clocks stopped, the cell draws 0.13 to 0.23 uA.

Once the reset has cleared ``arm`` with the clock still high, ``arm`` stays low and the side cannot
set again until its clock has been low, which makes the flip-flop edge-triggered. ``arm`` is held by
``qb`` through weak long devices, high after a set and low after a reset. Its pull-down also needs
the clock high, so it never fights the precharge. A weak inverter from ``out`` holds ``qb``.

``qb`` drives two inverters, ``out`` for the control generator and ``q`` for the C-element, so that
the C-element's switching does not load the output that starts and ends the pulse (note "PFD: pulse
width error that follows the sign of the phase error").

Reset
-----

A C-element (``pfd_celem``) takes ``q_up`` and ``q_dn`` and pulls ``both_n`` low when both are high. It
lets go only when both are low again, so a side that clears late is never released half reset. ``en``
enters it as a third term, and ``en`` low holds the reset. ``both_n`` reaches ``rst_b`` through an
``rppd`` resistor (0.31 kohm) into a 3.4 fF ``cap_cmim``, and a small inverter makes ``rst``.

The reset time T, the width of both pulses at zero phase error, is the C-element, the RC, the two
stages back to ``out`` and the overlap of the control generator. The gates make most of it, so the RC
only trims T to just under 300 ps at ss_hot (note "PFD: reset time and the pump's dead zone").

Switch control
--------------

Each side (``pfd_phase``) turns ``out`` into the four gate signals. An inverter and an always-on pass
gate (3 um / 6 um) split ``out`` into a complement and a true copy, and two equal inverters (4 um /
8 um) bring them to ``pulse`` and ``pulse_b``, aligned to a few picoseconds. One more inverter on each
(1 um / 2 um) gives the late copies ``late`` (of ``pulse``) and ``late_b`` (of ``pulse_b``). Each output
is an inverter (2.5 um / 5 um) after a NOR (NMOS 0.7 um, stacked PMOS 4 um) or a NAND (PMOS 1.2 um,
stacked NMOS 2 um) of two of these, so that no stack drives a switch gate. The pulse start takes four
stages from ``out`` and the delayed edges five. Every device is 0.13 um long.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Output
     - Gate
     - Rises
     - Falls
   * - ``up``
     - NOT NOR(``pulse``, ``late``)
     - at the pulse start
     - one inverter after the pulse end
   * - ``up_n``
     - NOT NAND(``pulse_b``, ``late_b``)
     - one inverter after the pulse end
     - at the pulse start
   * - ``up_dmy``
     - NOT NOR(``pulse_b``, ``late_b``)
     - at the pulse end
     - one inverter after the pulse start
   * - ``up_dmy_n``
     - NOT NAND(``pulse``, ``late``)
     - one inverter after the pulse start
     - at the pulse end

The down side is the same with ``dn``. The order of the edges is fixed by logic, so a pair can overlap
more or less with the corner but never open a gap, even for a pulse shorter than the late inverter.
The overlap is the late inverter plus the difference between the stacked and the single transistor
edges of the NOR gates. The NAND gates, which make the complements, are sized against them for
complement skew.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ``ref``
     - in
     - reference clock, rising edge active, CMOS
   * - ``div``
     - in
     - MMD output through its own ``sg13g2_buf_4``, rising edge active, CMOS
   * - ``en``
     - in
     - CMOS, high enables. Low holds both flip-flops reset, main switches off, dummies on
   * - ``up``, ``up_n``
     - out
     - up main switch, NMOS gate and PMOS gate (``up`` high conducts)
   * - ``dn``, ``dn_n``
     - out
     - down main switch, NMOS gate and PMOS gate
   * - ``up_dmy``, ``up_dmy_n``
     - out
     - up dummy switch, NMOS gate and PMOS gate
   * - ``dn_dmy``, ``dn_dmy_n``
     - out
     - down dummy switch, NMOS gate and PMOS gate
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal

The cell holds 132 transistors: 130 sized ones of its own and the two of ``sg13g2_inv_1``.

Bench
-----

``benches/pfd/pfd.sp`` drives ``ref`` and ``div`` at 100 MHz from 50 ps edges through ``sg13g2_buf_4``
with 8 fF of wire each. Each output carries 8 fF of ``cap_cmim`` for the pump switch gate and 5 fF of
``cparasitic``. ``en`` is low for the first two clock edges and is released at 15 ns, while both
clocks are high. The ``div`` edges are in phase with ``ref`` up to 32 ns, 300 ps late at 42 and
52 ns, 300 ps early at 62 and 72 ns, 1.3 ns late at 83 and 93 ns and 1.3 ns early at 101 and
111 ns. The last two stay high for 1 ns only, so the div side is reset with its clock low. Each case is
read on its second cycle.

Every time is taken at mid-rail. Overlap is the dummy turning off less the main switch turning on,
and the main switch turning off less the dummy turning on, so a gap would read negative. Skew is
the crossing of one signal less that of its complement, for all four pairs and both edges. The
minimum, maximum and skew figures cover all five offset cases. ``edge_max_ps`` is the slowest 10 to
90% edge of the eight outputs in phase, and ``short_swing_count`` counts the outputs that do not
reach both levels within that pulse, whose edges are left out. ``pulse_count_error`` counts the up and down pulses after
``en`` is released against one each a reference cycle, and ``release_on_max_mv`` is the highest main
gate between the release and the next reference edge. ``idd_en_low_static_ua`` is the larger supply
current with ``en`` low and both clocks low, or both high. ``idd_ua`` is the average over one in-phase
period.

Results
-------

From the schematic, ``signoff sim signoff/wurtx.toml pfd --corner CORNER -j 1``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``up_width_ps``, ``dn_width_ps`` (T)
     - 207.4
     - 289.3
     - 154.0
   * - ``lead_up_width_ps``, ``lag_dn_width_ps``
     - 511.5
     - 594.2
     - 457.4
   * - ``lead_dn_width_ps``, ``lag_up_width_ps``
     - 201.8
     - 280.6
     - 149.9
   * - ``far_lead_up_width_ps`` / ``far_lead_dn_width_ps``
     - 1512.0 / 203.4
     - 1595.1 / 282.8
     - 1457.9 / 151.1
   * - ``far_lag_dn_width_ps`` / ``far_lag_up_width_ps``
     - 1496.2 / 203.1
     - 1574.2 / 282.2
     - 1445.7 / 151.0
   * - ``up_overlap_on_ps`` / ``up_overlap_off_ps``, in phase
     - 34.0 / 29.5
     - 48.1 / 41.2
     - 25.1 / 21.0
   * - ``overlap_min_ps`` to ``overlap_max_ps``
     - 25.0 to 34.0
     - 34.2 to 48.1
     - 18.6 to 25.1
   * - ``skew_max_ps``
     - 17.1
     - 28.0
     - 12.8
   * - ``edge_max_ps``
     - 40.7
     - 59.5
     - 28.8
   * - ``idd_ua``
     - 154.8
     - 145.6
     - 165.2
   * - ``idd_en_low_static_ua``
     - 0.15
     - 0.23
     - 0.13

``pulse_count_error`` and ``short_swing_count`` read 0 and ``release_on_max_mv`` under 0.01 mV at
every corner. With ``en`` low and both clocks running, the main outputs stayed at ground and the
dummies at vdd.

With 20 mismatch samples at ss_hot (``signoff sim signoff/wurtx.toml pfd --corner ss_hot --samples 20
-j 2``, 27.2 CPU-minutes), ``width_mismatch_ps`` reads -2.27 ps mean and 8.31 ps sigma, -27.2 to
+22.7 ps at 3 sigma. T ranges from 277 to 301 ps, the overlap from 26.0 to 54.4 ps and the complement
skew up to 35.4 ps, and ``pulse_count_error`` and ``short_swing_count`` stay 0 in every sample
(note "PFD: width mismatch of the kit flip-flops and the long control chain").

With the pump, bias and filter in the ``pump_offset`` bench at ss_hot (20 samples, ``signoff sim
signoff/wurtx.toml pump_offset --corner ss_hot --samples 20 -j 3``, 12.5 CPU-minutes, schematic), the
static phase error of the worst window point reads 10.6 ps mean and 11.5 ps sigma, -23.8 to +45.0 ps
at 3 sigma, against +14.0 to +81.3 ps in the last clean-clone CI run. By window point it is 13.2 ps
(sigma 6.9 ps) at vmid, 0.2 ps (6.7 ps) at vmid - 0.2 V and 3.3 ps (6.0 ps) at vmid + 0.2 V, and
``input_skew_ps`` reads -1.64 ps (1.78 ps). The nominal runs read +11.3, -2.2 and +1.9 ps at
ss_hot, +5.1, -4.7 and +0.9 ps at tt and +0.4, -7.1 and +1.5 ps at ff_cold (vmid, vmid - 0.2 V and
vmid + 0.2 V).

Open points
-----------

- The up and down widths differ by 8.31 ps sigma at ss_hot, 25 ps at 3 sigma against 8 ps.
- The up less down width is not the phase error alone. It exceeds it by 9.7 ps at tt, 13.6 ps at
  ss_hot and 7.5 ps at ff_cold with 300 ps either way, and by 8.6 ps at tt with ref 1.3 ns ahead. The
  side that set first resets later than the one that set last, because the nodes of the last side
  have not settled within T. In a design run of an earlier sizing at tt the two sides' reset edges
  were 5 ps apart at ``qb`` and 12 ps apart at ``out``. The error takes the sign of the phase error,
  so it bends the charge against phase across zero, which the first cut's 400 ps reset had avoided
  (note "PFD: pulse width error that follows the sign of the phase error").
- The overlap is 18.6 ps at ff_cold and 48.1 ps at ss_hot over all five cases, against 30 to 50 ps.
  It never opens a gap. The pulse of the side that set last has the shortest overlap at its end.
- T is shorter than the pump's dead zone at every corner (note "PFD: reset time and the pump's dead
  zone").
- The complement skew is 13 to 28 ps, against 4 to 8 ps in the first cut. It is largest on the dummy
  pair at the pulse start, where the late inverters' rising and falling edges differ.
- The flip-flops' set and reset devices are 0.13 um long, not 0.26 um. At 0.26 um the reset alone
  took 330 ps from reset to output at tt in a design run, so T could not stay under 300 ps at ss_hot.
- The cell draws 0.15 to 0.17 mA, against 0.1 mA in the plan's block table.
- The figures are from the schematic with the bench's gate loads. The spur bench needs the PFD drawn
  and extracted (design review DR12).
