Model bench: the jitter estimate at ff_cold is over 1.5 ps
==========================================================

The ``jitter`` row holds at every corner (design review DR46), so the ``model`` bench now runs the
noise budget at tt, ss_hot and ff_cold, at lock for N = 31.25 with the curve, gain and filter it has
measured. At ff_cold the estimate reads 2.128 ps against the row's 1.5 ps.

What we saw
-----------

``signoff sim signoff/wurtx.toml model --corner CORNER``, schematic, 8 kicks and 8 bias points.
Every figure is an estimate from simulated sensitivities and device noise, 10 kHz to 50 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Estimate without the reference
     - 0.727 ps
     - 0.852 ps
     - 2.128 ps
   * - Modulator through the measured pump curve
     - 0.617 ps (72.0%)
     - 0.707 ps (68.8%)
     - 2.069 ps (94.5%)
   * - The same through a straight pump
     - 0.430 ps
     - 0.329 ps
     - 0.534 ps
   * - The same through two lines, one for each sign
     - 0.731 ps
     - 1.202 ps
     - 1.046 ps
   * - Pump at vmid, lag and lead slope
     - 88.62 and 90.94 uA
     - 74.69 and 78.77 uA
     - 87.84 and 104.28 uA

These figures come from the bench's runs before its band tables took the measured window-end
points (note "Model bench: the band fit misses the window-end slopes"). The runs after that change
read 0.720, 0.843 and 2.126 ps at tt, ss_hot and ff_cold, with the modulator's term at 0.621,
0.705 and 2.070 ps (estimates).

Cause
-----

The modulator's phase errors, about 0.45 ns rms, sweep the pump curve measured at vmid, and its bends
fold the modulator's shaped noise down into the loop's band (design review DR35). At ff_cold the
slope between the curve's points runs from 87.8 uA (0 to -0.25 ns) to 118.6 uA (-0.25 to -0.75 ns),
and the lead slope is 18.7% above the lag slope. Two lines fitted to the leading and lagging points
already give 1.046 ps, and the rest of the curve's shape doubles the modulator's term. The pump's
charge at ff_cold rings for more than 20 cycles (design review DR37), which the curve's points also
carry.

Fix
---

Not made, since it needs the pump's lead and lag slopes matched at ff_cold, a circuit change. The
estimate leaves out the PFD's timing noise, the dividers' noise, supply noise and the tank's
common-mode noise, so it is not an upper bound either.

Outcome
-------

The curve's kink came from the replica amplifier, whose loop rang for more than 20 cycles at ff_cold
(note "Pump: replica amplifier loop"). With the amplifier repaired, the ff_cold curve's lead and lag
slopes agree within 1.4% at every window point, and the clean-clone CI run read the jitter at
1.173 ps at ff_cold (``model`` bench, schematic parameters, estimate), inside the 1.5 ps row.

