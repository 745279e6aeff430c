PFD: reset time and the pump's dead zone
========================================

Cause
-----

The first cut's reset ran through a deliberately weak inverter after the C-element, because the kit
flip-flop took about 280 ps from ``RESET_B`` to ``Q`` and every pulse had to be gated by the reset
(note "PFD: slow reset of the kit flip-flop"). T, the width of both pulses at zero phase error, read
408.4 ps at tt, 576.2 ps at ss_hot and 291.5 ps at ff_cold (``pfd`` bench, schematic). At ss_hot
that is almost twice the 300 ps of the budget, and T multiplies any up and down current split into
phase (design review DR43, DR55). The pump's dead zone, which bounds T from below, had not been
measured.

Dead zone
---------

The ``pump_dead_zone`` bench measures it as the PFD drives the pump. Three copies of the bias cell,
the pump and two of the PFD's own control generators (``pfd_phase``) run side by side, each with its
output held at vmid - 0.2 V, vmid or vmid + 0.2 V, with the top level's 4 fF on every switch gate.
Sources drive the generators' inputs with single pulses of 20 to 360 ps, up and down in turn, one in
each 8 ns slot, after a quiet slot. For each pulse the bench takes the time for which the main switch
gate is above mid-rail, which is what the ``pfd`` bench calls the pulse width, and the charge into the
held output less that of the quiet slot. The widest four pulses give a line. The dead zone is the
shortest width from which every wider pulse's charge lies within 0.2 fC (2 ps of phase at 100 uA) of
that line. A point whose widest pulses are not on a line within that is counted in
``dead_zone_unresolved_points`` and not judged. One run takes about 2 CPU-minutes::

    signoff sim signoff/wurtx.toml pump_dead_zone --corner CORNER -j 1 --out /tmp/pfd-dz23-CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead zone, up (vmid - 0.2 V, vmid, vmid + 0.2 V)
     - Dead zone, down
     - Slope at vmid, up and down
     - T (``pfd`` bench)
   * - tt
     - 204.9, 183.5, 183.3 ps
     - 225.3, 204.3, 204.0 ps
     - 97.5, 96.5 uA
     - 207.4 ps
   * - ss_hot
     - 231.5, 230.7, 230.5 ps
     - 231.7, 231.0, 230.6 ps
     - 84.0, 88.9 uA
     - 289.3 ps
   * - ff_cold
     - not resolved at any point
     - not resolved, not resolved, 177.6 ps
     - not resolved
     - 154.0 ps

All from the schematic (runs ``/tmp/pfd-dz23-tt``, ``-ss_hot`` and ``-ff_cold``, 1.9 to 2.0 CPU-minutes
each). The widths come in steps of 20 to 25 ps near the dead zone, which sets its resolution.

Input pulses up to 60 ps at tt (100 ps at ss_hot) never reach the switches. The next turns the main
switch on for 55 ps at tt (105 ps at ss_hot) and leaves its dummy only partly off. Beyond that the
charge approaches the line with a time constant of about 30 ps at tt, and the down pulses fall short
by more than the up pulses (3.2 fC at 111 ps, 0.45 fC at 184 ps at tt and vmid). An earlier form of
the bench drove the eight gates from ideal ramps with 40 ps of overlap instead of the generators (not
kept). With 50 ps ramps it read 100 to 140 ps at tt and 100 to 110 ps at ss_hot, and with 100 ps ramps
180 ps at both, so the generator's edges and overlap account for part of the dead zone and the pump's
own settling for the rest. At ff_cold the pump's charge rings for longer than a slot after each pulse
at every point but one, with the widest pulses up to 1.8 fC off their line, so the dead zone there is
not known (open item ``pump_charge_ff_cold``).

Fix
---

- Each flip-flop clears in two stages: the reset pulls ``qb`` up through a 6 um PMOS and ``out``
  follows. The kit cell took about 280 ps.
- The pulse is no longer gated by the reset. Its end follows the flip-flop, so T is the C-element, the
  RC, the two stages to ``out`` and the control generator's overlap.
- The RC is an ``rppd`` of 0.31 kohm into 3.4 fF of ``cap_cmim`` between the C-element and the reset
  inputs. The gates make most of T already, so the RC only trims it to just under 300 ps at ss_hot.
  Without it (an earlier sizing, not kept) T read 146 ps at ff_cold and 279 ps at ss_hot.

Effect
------

``pfd`` bench, schematic, ``signoff sim signoff/wurtx.toml pfd --corner CORNER -j 1``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - T, first cut
     - 408.4 ps
     - 576.2 ps
     - 291.5 ps
   * - T, new reset
     - 207.4 ps
     - 289.3 ps
     - 154.0 ps
   * - Spread against tt
     - 1
     - 1.39
     - 0.74

T meets 300 ps at ss_hot in the nominal run. Over 20 mismatch samples at ss_hot it ranges from 277 to
301 ps (``pfd`` bench with ``--samples 20``), so one sample is 1 ps over.

At ss_hot T is the dead zone plus 58 ps. At tt it is 18 ps short of the dead zone, and at ff_cold
24 ps short of the one point that resolves, so near zero phase error both pulses fall where the pump's
charge is not yet linear in the width. Both bounds cannot hold with this pump and generator: the dead
zone is about 225 ps at tt and 230 ps at ss_hot, while the gates spread T by 1.9 times from ff_cold to
ss_hot. Either the pump's switching charge must settle faster, or the upper bound on T must rise.
