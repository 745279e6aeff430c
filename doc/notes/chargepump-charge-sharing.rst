Charge pump: switched-node charge sharing folds the modulator's phase swings
===========================================================================

The settling run read up to 22 ppm in its last windows where the ideal loop reads under 4 ppm (note
"Loop: transistor pump and PFD leave about 20 ppm of slow wander"). The ``pump_charge`` bench drives
the transistor PFD, pump and loop filter with single phase steps of -1.5 to +1.5 ns and sums the
charge into the filter over the six cycles that follow each step. On the first cut at tt the lead
slope was 7 to 12 % under the lag slope at the three vctrl points, and the curve left a straight line
by 4.4 % of full scale. With the PFD already mended, the first-cut pump alone still gave a kink of
4.3 % and a departure of 1.7 % at vmid (single-step run, tt, schematic).

Cause
-----

The switched nodes are the cascode drains ``np`` and ``nd``. Each carried the drains of six cascode
units (three base units and three trim units), a few hundred fF, with more on ``np`` than on
``nd``. The second switch of a cycle closes when ``out`` has already moved by Icp x dt / C1, about
50 mV/ns on the 2 pF of C1, and the dummy node has moved the other way, since the replica amplifier
can source only 50 uA and the dummy node held only 0.6 pF. The node then shares C x (V(out) -
V(dmy)) with ``out``, in proportion to the phase error and with ``nd`` for a leading step and
``np`` for a lagging one.

Fix
---

- One cascode per polarity now carries all source units, base and trim. The trim switches act only
  on the unit gates. ``np`` and ``nd`` each hold one 40/0.5 um cascode drain (middle strip), the
  four switch drains and 10 fF of wire, some tens of fF by the device sizes.
- The shared cascode runs at four times the unit's current density. Its gates are moved to keep the
  source drains at the reference branch's drains: the NMOS gate takes 65 mV from a 2.6 kohm rppd
  above ``vcn``, and the PMOS gate comes from a tap 5/26 of the way up ``xr_p``. At tt the drains sit
  within 6 mV of ``tn_ref`` and 10 mV of ``tp_b``.
- The dummy reservoir grew from 0.6 pF to 2.0 pF, so a 1.5 ns step moves the dummy node by 40 to
  45 mV against 85 mV (single-step runs at tt).

The ``pump_charge`` bench deck (schematic) now reads, as the lead-lag kink and the largest
departure from a straight line in % of full scale:

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid - 0.2 V
     - vmid
     - vmid + 0.2 V
   * - tt
     - +0.8, 0.1
     - +1.1, 0.5
     - -3.8, 1.2
   * - ss_hot
     - +3.3, 0.6
     - +2.0, 0.3
     - -9.0, 2.2
   * - ff_cold
     - +8.8, 4.0
     - +2.1, 3.0
     - -3.0, 1.2

At vmid this is about a fifth of the first cut's kink at tt. The window ends and ff_cold are not
mended (see below). The settling run reads within 7 ppm at all three corners (note "Loop:
transistor pump and PFD leave about 20 ppm of slow wander").

These figures are six-cycle window sums. The bench's fine list (``WURTX_PUMP_CHARGE=fine``, every
50 ps from -1.5 to +1.5 ns) showed that 1.5 to 3.0 % of a step's charge arrives after its six
cycles and lands in the next step's window, and in the six-step list every lagging step follows a
leading one. With each step's late charge given back to it, the fine curve reads (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - vmid - 0.2 V
     - vmid
     - vmid + 0.2 V
   * - tt
     - -1.0, 0.9
     - -0.9, 1.3
     - -5.2, 1.8
   * - ss_hot
     - +1.4, 0.9
     - -0.1, 0.8
     - -8.3, 2.7

The kink is 0.7 to 2.1 points lower than the six-step figure at each point, so at vmid the lead
slope is now slightly under the lag slope, and the window top's kink is 5.2 % at tt and 8.3 % at
ss_hot. The departure is larger than the six-step figure because the fine curve also shows a dead
zone near zero, 0.1 to 0.9 fC a side on average within 0.3 ns of zero. At ff_cold (vmid - 0.2 V
only) a step's charge rings for more than 24 cycles and 13 % of it arrives after six, so the
six-step ff_cold figures above are most likely that leak and the fine list gives no curve there. The
runs and the check of the late charge are in note "Loop: transistor pump and PFD leave about
20 ppm of slow wander".

What it costs
-------------

- The shared PMOS cascode needs more headroom than six wide ones. At tt the up current falls from
  101.2 uA at vmid to 100.6 uA at vmid + 0.2 V, and at ss_hot from 86.8 uA to 85.0 uA, against
  86.7 uA for the first cut. At the top of the window the lead slope of the charge curve is lower
  than the lag slope (``pump_charge`` bench).
- The up and down currents at ss_hot differ by +3.0 % at vmid - 0.2 V and -1.9 % at vmid + 0.2 V,
  against -0.3 % and -2.1 % for the first cut (chargepump bench and a DC sweep of ``out``,
  schematic).
- At ff_cold a quarter-nanosecond step gives 26 fC leading and 22 fC lagging, a sign-dependent
  error of about 2 fC that a 10 ps time step does not move. The fine list points to the late
  charge of the step before, which rings there for more than 24 cycles. What rings in the pump is
  not traced yet.
- Some of each step's charge arrives one to four cycles late, because the replica amplifier settles
  over several cycles, and 1.5 to 3.0 % after the sixth, in a ring of about two reference periods
  (fine list at tt and ss_hot). The late charge is linear in the step, so the loop sees it as a small change
  of the filter's response far above its bandwidth.
