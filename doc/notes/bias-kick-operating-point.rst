Bias: the start-up kick and the operating point
===============================================

The bias cell's start-up kick pulls the reference mirror's gate (pgate) down after en rises, until
the reference node vx passes about 0.4 V, so that the pump's bias lines charge within the 200 ns
of the start-up rows (note "Charge pump: start-up after the supply ramp and after en").

Cause
-----

The first kick was enabled by en itself, through an NMOS in series with the pull-down. At DC that
path is off only once vx sits above the kick inverter's threshold, so it took part in every
operating point of every deck with the bias cell. In the first clean-clone CI run after the
start-up merge, the ``pump_spur`` bench's varactor run at ss_hot found no operating point at
vctrl 0.77 V (gmin and source stepping failed, then the transient operating point failed on the
oscillator's replica transistor), and the ``settle`` and ``pump_spur`` oscillator decks at
ff_cold fell back from KLU to the default solver. The same varactor deck run by hand took 77 s
and failed, against 11 s and a clean operating point with the earlier bias cell and 15 s with the
kick's enable tied to vss.

Fix
---

The pull-down is now enabled by kick_en, which en's edge lifts through 5 pF and 100 kohm returns
to vss in about 0.5 us. At DC the path carries nothing. The window also covers a supply ramp
with en high, since en then ramps with the supply and lifts kick_en by about R C times its slope.
A first cut with 0.49 pF (a 50 ns window) met the en rows but not the supply rows (238 to 646 ns
at five of six points), and a 1 Mohm resistor for a longer window again broke the operating point.
The enable device is 40 um wide so that it conducts with kick_en just under its threshold late in
a ramp, and the pull-down 20 um.

Figures
-------

``startup`` bench, schematic, each corner at -40 and 125 C (signoff sim on the repaired cell):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - From en
     - From the supply at 95%
     - Off current
   * - tt, -40 C
     - 88.0 ns
     - 81.8 ns
     - 0.0074%
   * - tt, 125 C
     - 83.9 ns
     - 84.3 ns
     - 0.285%
   * - ss_hot, -40 C
     - 113.3 ns
     - 153.7 ns
     - 0.0065%
   * - ss_hot, 125 C
     - 112.4 ns
     - 157.6 ns
     - 0.276%
   * - ff_cold, -40 C
     - 68.2 ns
     - 0 ns
     - 0.013%
   * - ff_cold, 125 C
     - 59.3 ns
     - 23.6 ns
     - 0.506%

With the repaired cell the varactor deck at ss_hot found its three operating points in 12.8 s,
and the ff_cold oscillator deck ran under KLU (hand runs of the decks that the CI run wrote).
