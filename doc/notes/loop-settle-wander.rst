Loop: transistor pump and PFD leave about 20 ppm of slow wander
===============================================================

The behavioural loop (ideal PFD and pump) reads 3.7 ppm and 1.7 ppm in the last two 0.5 us windows at
tt. The settling run of the loop bench, with the same fitted oscillator and dividers but the transistor
PFD, pump, filter and bias, reads in ``signoff run`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
     - settled vctrl against preset
   * - tt
     - +17.8 ppm
     - -14.0 ppm
     - 0.67430 V against 0.67478 V
   * - ss_hot
     - +20.1 ppm
     - -22.0 ppm
     - 0.54386 V against 0.54473 V
   * - ff_cold
     - +21.5 ppm
     - -9.6 ppm
     - 0.70417 V against 0.70455 V

The loop is locked, but vctrl wanders by about 2 mV (about 40 ppm) over a few hundred nanoseconds. The
modulator moves the div edge by up to 1.2 ns each cycle, and any up and down mismatch or width error of
the pump turns that into charge that the loop sees at low frequency, which is the folding of design
review DR10. The bench of the pump reads 0.4% to 1.2% up and down mismatch at vmid.

Mended
------

Phase steps into the transistor PFD, pump and filter traced the wander to two faults: a pulse width
error of +/-27 ps with the sign of the phase error in the PFD, and charge shared between the pump's
switched nodes and ``out`` in proportion to the phase error. Together they made the lead and lag
slopes of the charge against phase differ by 7 to 12 % at tt (notes "PFD: pulse width error that follows the sign of the
phase error" and "Charge pump: switched-node charge sharing folds the modulator's phase swings").
With both mended, the ``settle`` bench of ``signoff run`` (schematic) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
   * - tt
     - -0.2 ppm
     - -1.6 ppm
   * - ss_hot
     - -2.2 ppm
     - -0.2 ppm
   * - ff_cold
     - +1.8 ppm
     - -6.6 ppm

The model must still take the pump's measured charge curve before the jitter row can be judged.

Pump and PFD apart
------------------

Design review DR13 asked for two more runs to tell the pump's share of the wander from the PFD's.
Both are on the schematic.

Charge against phase every 50 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``pump_charge`` bench by default steps the phase by +/-0.25, +/-0.75 and +/-1.5 ns. With
``WURTX_PUMP_CHARGE=fine`` it steps it by every multiple of 50 ps from -1.5 to +1.5 ns, 61 steps
six reference cycles apart, at vmid and vmid +/- 0.2 V with the real loop filter. The fine list
takes about 30 CPU-minutes a vctrl point at tt, past the bench's 30-minute limit, so we ran the
bench's own deck and measurement code outside ``signoff sim``, one vctrl point at a time, under the
environment, corner header and schematic netlist that ``signoff sim`` gives it. Each tt point took
28 to 30 CPU-minutes.

Each step's charge is still the sum over its own six cycles above the fitted quiet charge, as in
the default run, and ``charge_curve.csv`` holds those sums. We checked the separation in two ways.

- The fine list puts the magnitudes in a stride order, with the sign that comes first alternating
  from pair to pair. The response to a unit step is then fitted by least squares over twelve
  cycles. It rings with a period of about two reference cycles, and 1.6 to 3.0 % of a step's charge
  arrives after its six cycles (``charge_tail_pct``).
- A step that follows one of the same sign reads 2.0 to 2.9 fC larger, beyond the line of its
  side, than one that follows the other sign (``charge_order_split_fc``). That is the late charge
  of one step landing in the next step's window.

So six cycles do not fully separate the steps. The loop integrates late charge like any other, so
the fine run also writes ``charge_curve_full.csv``, in which each step gets its own fitted late
charge back and loses that of the steps before it. There the order split falls to 0.01 to 0.18 fC.

.. list-table:: ``pump_charge`` bench with ``WURTX_PUMP_CHARGE=fine`` at tt (schematic)
   :header-rows: 1

   * - Figure
     - vmid - 0.2 V
     - vmid
     - vmid + 0.2 V
   * - Gain, window sums / late charge included
     - 92.6 / 94.2 uA
     - 91.8 / 93.9 uA
     - 89.3 / 90.8 uA
   * - Lead-lag kink, window sums / late charge included
     - -2.9 / -1.0 %
     - -1.5 / -0.9 %
     - -6.1 / -5.2 %
   * - Largest departure from a line, window sums / late charge included
     - 2.5 / 0.9 % of full scale
     - 2.4 / 1.3 % of full scale
     - 3.0 / 1.8 % of full scale
   * - Order split, window sums / late charge included
     - 2.23 / 0.01 fC
     - 2.85 / 0.18 fC
     - 2.02 / 0.11 fC
   * - Late charge beyond six cycles
     - 2.3 %
     - 3.0 %
     - 1.6 %

At ss_hot the three points took 29 to 30 CPU-minutes each. There 1.5 to 2.0 % of a step's charge
arrives late, and the order split falls from 1.6 to 1.8 fC in the window sums to under 0.1 fC with
late charge included. With late charge included the gain is 78.3, 79.0 and 74.3 uA, the kink
+1.4, -0.1 and -8.3 %, and the departure 0.9, 0.8 and 2.7 % of full scale, at vmid - 0.2 V, vmid
and vmid + 0.2 V.

At ff_cold we ran vmid - 0.2 V only (27 CPU-minutes), and the separation fails there. A step's
charge rings from cycle to cycle with a period of about two reference cycles, and a fit over 24
cycles still finds single cycles of 4 to 10 % of the step's charge after the twelfth. In all, 13 %
of the charge arrives after six cycles and the order split is 14.9 fC. The twelve-cycle correction
leaves a split of -0.8 fC, so we give no ff_cold curve. The six-step figures at ff_cold (kink 8.8 %,
departure 4.0 % of full scale, and 26 fC against 22 fC for the quarter-nanosecond steps) are most
likely this leak.

The default list has the same leak. Each lagging step there follows a leading step of the same
size, so its window loses late charge and the lag slope reads low. The six-step kinks sit 1.4 to
2.0 points above the fine curve's with late charge included at tt (+0.8, +1.1 and -3.8 %), and 0.7
to 2.1 points above at ss_hot (+3.3, +2.0 and -9.0 %).

Near zero the curve with late charge included softens. Within 0.3 ns of zero the steps deliver on
average 0.4 to 0.9 fC less than the slope beyond 0.5 ns gives, on both sides and at all three vctrl
points, which is 5 to 10 ps of phase. Lines fitted to each side within 0.5 ns leave a gap of -1.4 to
-1.9 fC at zero (``charge_full_zero_step_fc``). At ss_hot the deficit is 0.1 to 0.5 fC and the gap
-1.2 to -1.3 fC. That is a small dead zone, not a step, and it rests on the late-charge correction,
since the order split in the window sums is larger than it. Its cause is not traced. The default
list, whose smallest step is 0.25 ns, cannot show it. The fine curve is drawn in
``doc/plots/charge_curve_tt.png``.

For the wander, the fine curve says that the pump no longer folds much at vmid. The kink is under
1 % there and the departure from a line is about 1.3 % of full scale, and much of what bends it
lies within 0.3 ns of zero rather than in a sign-dependent slope. The window top still has a 5 %
kink (note "Charge pump: switched-node charge sharing folds the modulator's phase swings").

Behavioural PFD in the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We repeated the ``settle`` bench's 3 us run (fraction 0.625, 100 ps start error) with the transistor
PFD taken out of the deck and a behavioural PFD put in its place, once in front of the first-cut
pump (commit 78e5133) and once in front of the current one. The deck was built with the loop
bench's ``closed_deck`` from the preset, fitted table and start times of the ``settle`` bench's own
tt run, and it matched that run's deck line for line before the swap. Only the ``xpfd`` line (and,
for the first cut, the pump's subcircuit) changed. The behavioural PFD is bench-side only:

- Two XSPICE ``d_dff`` set on the reference and on the MMD model's output event, and cleared
  together by a ``d_and`` a fixed time after both are set.
- The reference enters as a 1 ps ramp at the middle of the bench reference's 50 ps edge, so that
  its bridge reads it on a breakpoint and not up to a time step late.
- Each main switch is on from the set to 38 ps after the clear, and each dummy is off from 38 ps
  after the set to the clear. That is the transistor PFD's order and its overlap at tt.
- The in-phase on-time is that of the PFD each pump was built with, 198 ps for the first cut and
  408 ps now (``pfd`` bench at tt).
- The eight gate signals leave through a ``dac_bridge`` with 30 ps edges, so there is no
  sign-dependent width and no kick from the pump back into the PFD.

.. list-table::
   :header-rows: 1

   * - PFD
     - Pump
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
     - Run
   * - ideal
     - ideal
     - 3.7 ppm
     - 1.7 ppm
     - behavioural loop (model), DR13
   * - first cut
     - ideal
     - -7.5 ppm
     - +4.7 ppm
     - bench-side run of DR13
   * - behavioural
     - first cut
     - +9.1 ppm
     - -4.2 ppm
     - this run
   * - first cut
     - first cut
     - +17.8 ppm
     - -14.0 ppm
     - ``settle`` bench, ``signoff run``
   * - behavioural
     - current
     - +1.5 ppm
     - -0.4 ppm
     - this run
   * - current
     - current
     - -0.2 ppm
     - -1.6 ppm
     - ``settle`` bench at tt

Over 1.0 to 3.0 us the 100 ns averages of vctrl scatter by 0.42 mV rms with the first-cut pump,
0.23 mV with the current pump and 0.26 mV with the current pump and PFD (the ``settle`` bench's tt
wave, read the same way). The review's figures of 0.40, 0.49 and 0.69 mV came from a span that it
did not record, so we do not set ours beside them. The two runs took 6.9 and 6.4 CPU-minutes.

Before the repair each part alone about doubled the ideal loop's wander, with opposite signs in
the two windows, and the two together gave +17.8/-14.0 ppm. The pump and the PFD carried similar
shares, which fits the two faults that the step runs found. After the repair the current pump
behind the behavioural PFD reads within the behavioural loop's own 3.7/1.7 ppm, and adding the
transistor PFD changes neither the windows nor the vctrl scatter by more than one run's spread.
One 3 us run resolves no difference under about 4 ppm, since the ideal loop itself reads that.

The behavioural PFD reads both edges ahead of the bench's input buffers and the divider's bridge,
so its start differs from the ``settle`` bench's. vctrl rises by about 1 mV in the first 200 ns
against about 5 mV there. The windows from 2 us are past that.

Both runs are at tt only. Neither was made at ss_hot or ff_cold.
