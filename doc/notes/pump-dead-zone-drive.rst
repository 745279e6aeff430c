Pump dead zone: the drive of the control generators
===================================================

Cause
-----

The ``pump_dead_zone`` bench drove each control generator's input (``pfd_phase``) straight from a PWL
source. That source had no output resistance, and its 40 ps ramps reached the generator whatever the
load. Inside the PFD the same input (``out_up``, ``out_dn``) is driven by the flip-flop's output
inverter, ``xn_out`` (5 um) and ``xp_out`` (10 um) of ``pfd_flop``, with 3 fF of wire on the net. The
shape of the shortest pulses, which set the dead zone, depends on that driver.

Fix
---

- Each generator input is now driven by a copy of ``xn_out`` and ``xp_out`` with the 3 fF of the net.
- The inverter's input is a PWL source through 100 ohm that stands for ``qb``. It rests at the rail and
  goes low for each pulse, with the same 40 ps ramps and mid-rail widths as before.
- The widths that the bench judges are still read at the main switch gate, so the figures keep their
  meaning.

Effect
------

``pump_dead_zone`` bench at tt, schematic, no samples, before and after the change
(``signoff sim signoff/wurtx.toml pump_dead_zone --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Ideal source
     - Flop output inverter
   * - Dead zone, up (vmid - 0.2 V, vmid, vmid + 0.2 V)
     - 204.9, 183.5, 183.3 ps
     - 196.5, 195.8, 174.2 ps
   * - Dead zone, down
     - 225.3, 204.3, 204.0 ps
     - 217.4, 216.8, 195.7 ps
   * - Slope, up
     - 93.99, 96.77, 97.05 uA
     - 93.61, 97.00, 97.11 uA
   * - Slope, down
     - 94.37, 96.93, 97.43 uA
     - 94.71, 97.22, 97.74 uA
   * - ``dead_zone_ps``
     - 225.3 ps
     - 217.4 ps
   * - ``dead_zone_unresolved_points``
     - 0
     - 0

At vmid the inverter narrows the pulses of 140 ps and more at the switch gate by 8 to 10 ps, the
120 ps pulse by 15 ps and the 100 ps pulse by 37 ps, and it swallows the 80 ps pulse, which the ideal
source let through as 55 ps. The judged widths come in steps of 20 to 25 ps near the dead zone, so
each point moved by about one step, up at vmid and down at the window ends. The worst point, 217.4 ps,
still lies above the 207.4 ps of T at tt in the note "PFD: reset time and the pump's dead zone", so
that note's conclusion stands.
