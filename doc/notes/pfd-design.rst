PFD and switch control
======================

The detector is the classic pair of flip-flops. Two ``sg13g2_dfrbp_1`` with ``D`` tied to vdd are
clocked by ``ref`` and ``div``, and a common reset clears both once both are set. The reset is not
a plain AND. A C-element (``pfd_celem``) pulls ``both_n`` low when both ``Q`` are high and lets it
go only when both are low again, so a flip-flop that clears late can never be released half reset.
Each ``Q`` reaches the C-element through an ``sg13g2_buf_1``, so that the C-element's switching
does not load the ``Q`` that starts a pulse (note "PFD: pulse width error that follows the sign of
the phase error"). A deliberately weak inverter (0.38 um / 0.52 um, 0.3 um long) and an
``sg13g2_inv_2`` follow it and drive ``rst_b`` into both flip-flops. ``en`` enters the C-element as a third term, so ``en`` low holds
``rst_b`` low.

The kit flip-flop needs about 280 ps from ``RESET_B`` to ``Q`` at tt, which would make every pulse
far longer than the pump needs. We therefore do not use ``Q`` as the pulse. Each side gates its
``Q`` with ``rst_b`` (``pulse_n = NAND(q, rst_b)``), so the pulse ends one gate after the reset is
asserted. The pulse width is then set by the buffers, the C-element, the weak inverter and the
driver, and is 408 ps at tt. It is kept longer than the control chain's latency (about 300 ps at
tt), so that both edges of a pulse are never inside the chain together.

Switch control
--------------

Each side (``pfd_phase``, used once for up and once for down) turns the gated pulse into the four
gate signals of its pump switch pair. An inverter and an always-on pass gate split ``pulse_n`` into
a pulse and its complement, and two equal two-stage buffers bring them to ``pulse`` and ``pulse_b``,
aligned to a few picoseconds. One more inverter on each gives the late copies ``late`` (of ``pulse``) and
``late_b`` (of ``pulse_b``). Every output is then a single NAND or NOR of two of these.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Output
     - Gate
     - Rises
     - Falls
   * - ``up``
     - NAND(``late_b``, ``pulse_b``)
     - at the pulse start
     - one inverter after the pulse end
   * - ``up_n``
     - NOR(``late``, ``pulse``)
     - one inverter after the pulse end
     - at the pulse start
   * - ``up_dmy``
     - NAND(``late``, ``pulse``)
     - at the pulse end
     - one inverter after the pulse start
   * - ``up_dmy_n``
     - NOR(``late_b``, ``pulse_b``)
     - one inverter after the pulse start
     - at the pulse end

The down side is the same with ``dn``. The order of the edges is fixed by logic, so a pair can
overlap more or less with the corner but never open a gap. The overlap is the late inverter plus
the difference between the stacked and the single transistor edges of the output gates. The NOR
pull-down (0.65 um) is sized against the NAND pull-up (1.2 um) and the stacked NOR pull-up
(2.4 um) against the stacked NAND pull-down (1.2 um), which keeps each complement pair within 6.2 ps
at tt.

Note that the dummy switch is off for the pulse width less twice the overlap. That is what limits
how short the reset delay can be (see ``pfd-short-pulse.rst``).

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
     - MMD output, rising edge active, CMOS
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

The cell holds 160 transistors: 88 sized ones of its own and 72 in four kit cells (two
``sg13g2_dfrbp_1``, one ``sg13g2_inv_1`` and one ``sg13g2_inv_2``), plus 24 ``cparasitic`` wire
loads.

Bench
-----

``benches/pfd/pfd.sp`` drives ``ref`` and ``div`` at 100 MHz from 50 ps edges through
``sg13g2_buf_1`` with 5 fF of wire. Each output carries 8 fF of ``cap_cmim`` for the pump switch
gate and 5 fF of ``cparasitic``. ``en`` is low for the first two clock edges, then high. The
``div`` edges are in phase with ``ref`` up to 32 ns, 300 ps late at 42 and 52 ns and 300 ps early
at 62 and 72 ns, and each case is read on its second cycle.

Every time is taken at mid-rail. Overlap is the dummy turning off less the main switch turning on,
and the main switch turning off less the dummy turning on, so a gap would read negative. Skew is
the crossing of one signal less that of its complement, for all four pairs and both edges. The
minimum, maximum and skew figures cover all three offset cases. ``idd_ua`` is the average over one
in-phase period.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``up_width_ps``, ``dn_width_ps``
     - 408.4
     - 576.2
     - 291.5
   * - ``width_mismatch_ps``
     - 0.0
     - 0.0
     - 0.0
   * - ``lead_up_width_ps``, ``lag_dn_width_ps``
     - 704.9
     - 871.3
     - 588.7
   * - ``lead_dn_width_ps``, ``lag_up_width_ps``
     - 404.7
     - 571.0
     - 288.6
   * - ``up_overlap_on_ps`` / ``up_overlap_off_ps``
     - 38.8 / 37.6
     - 57.5 / 56.4
     - 28.9 / 27.9
   * - ``overlap_min_ps``
     - 37.6
     - 56.4
     - 27.9
   * - ``overlap_max_ps``
     - 38.8
     - 57.5
     - 28.9
   * - ``skew_max_ps``
     - 5.6
     - 8.2
     - 3.8
   * - ``idd_ua``
     - 81.4
     - 77.7
     - 85.8

With ``en`` low and both clocks running, the main outputs stayed below 2 uV and the dummies at vdd
at every corner.

Open points
-----------

- The make-before-break overlap is 27.9 ps at ff_cold and 57.5 ps at ss_hot, outside the 30 to
  50 ps of the plan. Both are positive, so no switch pair opens a gap.
- The reset is held until both flip-flops have cleared, about 0.7 ns at tt. An edge that arrives in
  that time is lost, which only matters far from lock.
- The figures above are from the schematic with the bench's 8 fF gate loads. The spur bench needs
  the PFD drawn and extracted (design review DR12).
