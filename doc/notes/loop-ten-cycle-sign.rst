Loop: ten-cycle sign from each cycle's pump charge against its lead
===================================================================

The row ``lock_ten_cycles_sign`` judges the ten transistor reference cycles of the ``loop`` bench. It
reads 1 when the charge that the pump puts into the loop filter follows each cycle's phase error with
the right sign and at about the pump's gain: up for a leading reference, down for a lagging one.

The check
---------

We take each cycle's pump charge from the filter's state at the quiet points, midway between
reference edges, where no pump pulse runs. The first lies 5 ns before the first compared reference
edge and the last 5 ns after the tenth, so ten cycles give eleven points.

- At each quiet point the bench sums the charge on the filter's capacitors to ground: C1, C2, C3,
  their wire loads and the varactor load that it already measures on ``vctrl``. Each node voltage is
  averaged over 1 ns with a raised cosine, against the oscillator's ripple on ``vctrl``.
- Charge that moves between C1, C2 and C3 through R2 and R3 does not change that sum. The difference
  between one quiet point and the next is therefore the charge that entered the filter in that cycle,
  and the idle settling from the oscillator's start drops out without being modelled.
- A straight line is fitted through the ten charges against the ten leads at the PFD's inputs (the
  div edge at ``pfd_div`` less the reference edge). The modulator spreads the leads over several
  hundred picoseconds of both signs, so the slope is the pump's gain and the intercept holds its
  static offset.

The row reads 1 when the slope lies within 0.5 to 1.5 of the programmed Icp of 100 uA, and 0
otherwise, so the sign is the slope's. We take the programmed Icp because the loop bench measures no
pump current of its own and benches share no results. The pump's charge per unit phase at vmid,
94, 81 and 111 uA at tt, ss_hot and ff_cold in the model bench of the last clean-clone CI run
(schematic), lies well inside the window, and so do the ten cycles' own slopes, 0.70 to 0.82 of
Icp (Runs, below).

The bench prints the slope (``ten_cycle_pump_slope_ua``) with its standard error, its ratio to Icp
(``ten_cycle_pump_slope_ratio``), the intercept as a lead, the intercept over the slope
(``ten_cycle_pump_intercept_ps``), and the number of cycles (``ten_cycle_pump_cycles``). A
regression that the cycles cannot decide raises, and the bench then prints an error line, exits
non-zero and prints no sign:

- a lead or a charge that is not finite, or fewer than eight cycles,
- leads whose standard deviation is below 100 ps,
- a slope within three standard errors of either end of the window.

The figures of the earlier check, the idle settling and the pump part of the C2 step with its
expected value, are no longer printed. The expected C2 step and the gain ratio stay.

Why the C2 step no longer decides
---------------------------------

Before this change the row took the C2 step over the ten cycles less the idle settling, and read 1
when that pump part had the lead's sign and at least a quarter of the expected pump part (design
review DR45). The quarter was only a floor. An open clock of the div flip-flop leaves up on, and
drives about 20 mV onto C2 against the 0.23 mV expected, which read 1 (design review DR70).

A bound on the ten-cycle sum alone does not mend this (design review DR79). Over ten cycles the
modulator's phase sums to 640 ps x (q10 - q9 - q0 + q-1), up to +/-1.28 ns-cycles, against the 1.0
ns-cycles of the 100 ps error. Any bound on the sum would fail a perfect pump on some modulator
sequences or pass a pump whose zero sits 10 ps off on others. The regression takes each cycle's lead
as it came, so the sum of the modulator's phase over the ten cycles enters neither the slope nor the
intercept.

The faults read as follows:

.. list-table::
   :header-rows: 1

   * - Pump
     - Charge per cycle
     - Row
   * - dead
     - none, whatever the lead
     - 0 (slope near zero)
   * - up or down stuck on
     - a whole period of Icp every cycle
     - 0 (slope near zero, the charge in the intercept)
   * - twice its gain, or the wrong sign
     - 2 or -1 times Icp x lead
     - 0
   * - one side only (up stuck on while down still pulses, or down dead)
     - Icp x lead on half the cycles
     - error (a slope near half of Icp with a scatter that does not decide it)
   * - zero 10 ps off
     - Icp x (lead +/- 10 ps)
     - 1, intercept +/-10 ps

Unit cases
----------

The bench's unit tests drive ``pump_regression()`` with ten modulator-like leads (-800 to +900 ps,
mean 100 ps) and a fixed scatter of about 0.3 fC rms on each charge. They cover a perfect pump, a
lagging reference, the faults of the table, slopes of 0.3, 0.6, 0.85, 1.2, 1.4 and 2 times Icp, leads
shifted so that their sum is a third of the 100 ps error's or twice it, and the failures: a NaN or
infinite lead or charge, seven cycles, leads and charges that do not pair up, leads that do not
spread, and slopes of 0.5, 1.5 and 1.52 times Icp with twenty times the scatter.

A second group builds the waveforms of ``div``, ``ref``, C2, ``cp_out`` and ``vctrl`` from the exact
filter response (``network_step``) with a 0.5 pF varactor load, and runs them through
``ten_cycles()`` itself with only the ngspice runs replaced. A working pump reads 1 with a slope
within 1% of Icp whether the reference leads or lags, and with five times the idle settling the
slope stays within 1% and the intercept within 1 ps. Settling alone, a tenth of Icp, up held on from the first quiet
point, twice Icp and the wrong sign read 0, although the whole C2 step follows the lead in every
case but the last. A pump whose zero sits 10 ps either way reads 1 with an intercept within 1 ps of
it. A ``vctrl`` that does not move raises and prints no sign.

A third case takes the leads and charges of the ten cycles of the tt run below. They read 1 with
the run's slope, and read 0 with the pump's part of each charge taken out, with a whole period of
Icp in its place, and with it doubled.

Runs
----

``signoff sim signoff/wurtx.toml loop`` at each corner after the change (schematic), beside the tt
run of the bench before it:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt
     - ss_hot
     - ff_cold
   * - Band, preset vctrl
     - 15, 0.67451 V
     - 15, 0.67451 V
     - 7, 0.54473 V
     - 24, 0.70462 V
   * - Count error
     - 0
     - 0
     - 0
     - 0
   * - Mean lead
     - 80.8 ps
     - 80.8 ps
     - 78.9 ps
     - 93.9 ps
   * - C2 step, gain ratio
     - +0.273 mV, 0.9988
     - +0.273 mV, 0.9988
     - +0.183 mV, 0.8796
     - +0.433 mV, 1.092
   * - Pump part, expected pump part
     - +0.2323 mV, +0.2326 mV
     - not printed
     - not printed
     - not printed
   * - Slope of charge on lead
     - not printed
     - 78.12 +/- 0.63 uA
     - 70.41 +/- 0.58 uA
     - 81.46 +/- 2.72 uA
   * - Slope over Icp
     - not printed
     - 0.781
     - 0.704
     - 0.815
   * - Intercept as a lead
     - not printed
     - +17.2 ps
     - +13.7 ps
     - +28.0 ps
   * - Cycles
     - 10
     - 10
     - 10
     - 10
   * - Sign
     - 1 (pump part)
     - 1 (slope)
     - 1 (slope)
     - 1 (slope)
   * - Power
     - 16.765 mW
     - 16.765 mW
     - 11.516 mW
     - 21.69 mW
   * - Ten-cycle CPU
     - 18.2 min
     - 20.7 min
     - 16.5 min
     - 25.9 min

The deck did not change, so every figure that the runs before the change print is the same to its
printed digits: at tt in the run beside it, and at ss_hot and ff_cold in the last clean-clone CI run. The slope lies 0.20 to
0.32 of Icp above the lower end of the window, 45, 35 and 12 of its standard errors at tt, ss_hot and
ff_cold.

Read outside the bench from the same waveforms (at tt those of the run before the change), no
cycle's charge departs from the line by more than 1.6 fC at tt and 1.4 fC at ss_hot, against charges
of -60 to +70 fC. At ff_cold the departures reach 5.4 fC, because part of a cycle's charge arrives
in the next cycle there (a fit with a second term in the previous cycle's lead reads 88.7 and
10.8 uA), which also sets the larger standard error. The intercept puts the
pump's zero at a lead of -17.2, -13.7 and -28.0 ps, the div edge ahead. In the last clean-clone CI
run (schematic) the ``settle`` bench's loop locked with its div edge 15.3, 18.3 and 10.4 ps ahead.
The gain and the offset are taken further in the note "Loop: ten-cycle gain against the filter's
response to Icp x lead".
