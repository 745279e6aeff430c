PFD: width mismatch of the kit flip-flops and the long control chain
====================================================================

Cause
-----

The first cut set each side with a kit ``sg13g2_dfrbp_1`` and drove its switches through a control
generator of six stages of small devices (a NAND of ``Q`` with the reset, a split into pulse and
complement, two buffer stages, a late inverter and the output gates). The kit cells cannot be sized,
and their minimum devices add about 1 ps of random delay a stage at ss_hot. With 20 mismatch samples
the up and down widths differed by 10.42 ps sigma at ss_hot (31.3 ps at 3 sigma, 7.35 ps at tt and
5.22 ps at ff_cold), against 8 ps at 3 sigma in the budget (note "PFD and pump: static phase error
baseline", design review DR53).

Fix
---

Each side is now a dynamic flip-flop and a control generator of sized devices (note "PFD and switch
control" for the circuit):

- Set in two stages (a stack of three NMOS of 6 um, 6 um and 3 um onto ``qb``, then a 5 um / 10 um
  inverter) and reset in two (a 6 um PMOS onto ``qb``, then the same inverter).
- The C-element reads a copy of ``q`` of its own (1 um / 2 um), so that its switching does not load
  the output that drives the generator.
- The generator splits the output with an inverter and an always-on pass gate (3 um / 6 um), buffers
  both halves with 4 um / 8 um inverters, makes the late copies with 1 um / 2 um inverters, and ends
  in a NAND or NOR and a 2.5 um / 5 um inverter for each output, five stages from the flip-flop to
  the switch for the pulse start and six for the delayed edges. Every device on these paths is
  0.13 um long. The first cut's generator used 0.4 um to 4 um devices.

The review of the changed plan found two faults in the planned flip-flop, and both are taken:

- A keeper that held ``arm`` high while the clock was high would have set the side again after every
  reset. ``arm`` is held by ``qb`` instead, high after a set and low after a reset, and its pull-down
  also needs the clock high, so that it never fights the precharge.
- The reset NMOS on ``arm`` fought the precharge PMOS whenever a clock was low, 70 to 150 uA a side.
  The reset now switches the precharge off through a PMOS in series and opens the set stack through
  its bottom NMOS, so the reset meets no contention.

Effect
------

``pfd`` bench with 20 mismatch samples at ss_hot, schematic::

    signoff sim signoff/wurtx.toml pfd --corner ss_hot --samples 20 -j 2 --out /tmp/pfd-v23-ss_hot-samples

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples at ss_hot
     - First cut
     - New PFD
   * - ``width_mismatch_ps``, mean
     - -0.97 ps
     - -2.27 ps
   * - ``width_mismatch_ps``, sigma
     - 10.42 ps
     - 8.31 ps
   * - Mean -/+ 3 sigma
     - -32.2 to +30.3 ps
     - -27.2 to +22.7 ps
   * - T (``up_width_ps``), range
     - about 575 ps
     - 277.9 to 298.2 ps
   * - ``overlap_min_ps`` to ``overlap_max_ps``, range
     - 45.8 to 64.9 ps
     - 26.0 to 54.4 ps
   * - ``skew_max_ps``, largest
     - 23.8 ps
     - 35.4 ps

The run took 27.2 CPU-minutes. An earlier sizing of the same circuit, with 1 um / 2 um split
devices, 3 um / 6 um output inverters of the flip-flop and no output inverters in the generator (not
kept), read 10.38 ps sigma in a run of the same bench. The width difference is still 25 ps at 3
sigma, three times the budget's 8 ps. Its sigma holds the random skew of both inputs as well, since
at zero phase error the side that sets last starts the common reset: in the ``pump_offset`` runs the
kit buffer and ``pfd_input`` paths alone gave 1.68 ps sigma at ss_hot (note "PFD: div reached its
flip-flop late"). The smallest devices left on the timing paths are the late inverters (1 um / 2
um), the NOR pull-downs (0.7 um) and the NAND pull-ups (1.2 um), and they are the next to grow, with
the generator's loads after them.

The check of the review's first finding passes at every corner in the nominal runs:
``pulse_count_error`` reads 0 (one up and one down pulse in each of the ten cycles, with phase errors
of 0, 300 ps and 1.3 ns either way) and no pulse follows when ``en`` is released with both clocks
high. With ``en`` low the supply current is 0.09 to 0.16 uA, with both clocks low or both high.

The shorter chain leaves less time for the nodes of the side that set last to settle before the
reset. The up less down width then differs from the phase error by 14.1 to 26.7 ps with 300 ps
either way (note "PFD and switch control", open points), where the first cut read 0.5 to 0.7 ps.
