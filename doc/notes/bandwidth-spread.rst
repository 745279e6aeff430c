Loop: where the bandwidth spread comes from
===========================================

The model bench reads the closed-loop bandwidth of the linear loop from the measured parameters at
each N from 30.5 to 32 and at both ends of the vctrl window. The last clean-clone CI run
(``signoff run``, model bench, schematic parameters) read 0.691 to 0.763 MHz at tt, 0.636 to
0.755 MHz at ss_hot and 0.699 to 1.032 MHz at ff_cold, with at most 1.39 dB of peaking. The plan's
point (100 uA, 79 MHz/V, N = 31.25, nominal filter with 0.67 pF of varactor load) gives 1.003 MHz
and 0.99 dB by the same code (``benches/model/loop_response.py``).

We split each worst case into its factors by changing one input at a time, from the plan's point to
the measured one, and recomputing the bandwidth with ``loop_response.py``. Every figure below is
from the model with schematic parameters. The inputs are the CI run's parameter files and pump runs,
the ``chargepump`` bench at three corners (``signoff sim signoff/wurtx.toml chargepump --corner
CORNER``, schematic) and the ``pump_charge`` bench at ff_cold (``signoff sim signoff/wurtx.toml
pump_charge --corner ff_cold``, schematic).

Factors
-------

Each entry is the measured value and, in parentheses, the factor by which it moves the bandwidth.
The lowest case is N = 30.5 at the low window end, and the highest is N = 32 at the high end, at
every corner.

.. list-table::
   :header-rows: 1

   * - Factor
     - tt lowest
     - tt highest
     - ss_hot lowest
     - ss_hot highest
     - ff_cold lowest
     - ff_cold highest
   * - Passives (R2 at the corner)
     - 17.0 kohm (1.000)
     - 17.0 kohm (1.000)
     - 19.1 kohm (1.087)
     - 19.1 kohm (1.087)
     - 15.2 kohm (0.895)
     - 15.2 kohm (0.895)
   * - Icp, DC mean of up and down
     - 100.9 uA (1.009)
     - 101.0 uA (1.009)
     - 85.9 uA (0.876)
     - 85.8 uA (0.875)
     - 119.4 uA (1.195)
     - 119.6 uA (1.197)
   * - Charge per unit phase, mean of lead and lag over +/-0.25 ns
     - 92.1 uA (0.916)
     - 89.7 uA (0.892)
     - 77.0 uA (0.905)
     - 74.9 uA (0.882)
     - 110.9 uA (0.929)
     - 112.0 uA (0.937)
   * - Lag side alone, as the bench reads it
     - 89.7 uA (0.974)
     - 83.8 uA (0.935)
     - 72.5 uA (0.944)
     - 79.0 uA (1.051)
     - 103.8 uA (0.936)
     - 114.4 uA (1.022)
   * - Kvco of the band's end segment
     - 59.2 MHz/V (0.746)
     - 73.2 MHz/V (0.926)
     - 60.0 MHz/V (0.760)
     - 68.6 MHz/V (0.874)
     - 58.2 MHz/V (0.731)
     - 81.2 MHz/V (1.027)
   * - N
     - 30.5 (1.025)
     - 32.0 (0.976)
     - 30.5 (1.025)
     - 32.0 (0.977)
     - 30.5 (1.025)
     - 32.0 (0.977)
   * - Bandwidth
     - 0.691 MHz
     - 0.763 MHz
     - 0.636 MHz
     - 0.755 MHz
     - 0.699 MHz
     - 1.032 MHz

The bandwidth is close to proportional to the loop gain here (1.10 times the gain gives 1.10 times
the bandwidth at every corner), so the factors multiply.

- Kvco carries the spread. At the low window end it reads 58 to 60 MHz/V at every corner, a factor
  of 0.73 to 0.76 on the bandwidth. Over the ff_cold cases it runs from 58.2 to 81.2 MHz/V, 1.40 to
  1, of which 1.26 lies inside band 29 alone. In the lock band the end segments read 9 to 23 %
  under the slope at the lock point (62.2 and 69.3 against 76.0 MHz/V at tt), except the high end at
  ff_cold, because the cold corner moves the peak of the varactor slope to the top of the window. In the model bench's band 16 runs the 0.1 V secants read 65.9, 73.7, 75.2 and 71.6 MHz/V
  at tt and 70.8, 78.4, 84.9 and 85.1 MHz/V at ff_cold.
- Icp x R2 follows the supply as the plan intends. The products of the two measured factors are
  1.009, 0.952 and 1.070. At ss_hot the pump's DC current is 86 uA because its reference is
  vmid = 0.57 V over an rppd at wcs: 100 uA x 0.95 / 1.10 = 86 uA. R2 grows by the same 12 %, so
  ss_hot loses only the 5 % of the supply.
- The pump delivers 0.87 to 0.94 of its DC current as charge per unit phase. This loss is much the
  same at every corner and costs 6 to 12 % of bandwidth. Its cause is not traced.
- The bench's lag-side reading, as it was at the CI run, adds 5 % either way. It took the slope from the
  -0.25 ns step to the quiet point, so every error in the quiet charge counts six times over the
  six-cycle window. One femtocoulomb per cycle moves the reading by 24 uA. The mean of the lead and
  lag slopes cancels it. The same ff_cold low end read 103.8 uA on the lag side in the CI run's two
  step schedule and 108.9 uA in the six step schedule of the ``pump_charge`` bench, because the quiet
  charge fitted 0.21 fC apart. The mean of both sides read 110.9 uA in both.
- N moves the bandwidth by 2.5 % either way.

At ss_hot the lowest case combines a low end Kvco of 60.0 MHz/V, a pump gain of 72.5 uA read on the
lag side (77.0 uA as the mean of both sides, 85.9 uA DC) and the 5 % of the supply.

The ff_cold high end
--------------------

The 114.4 uA at ff_cold and vmid + 0.2 V is real charge. The lag step puts -23.0 fC in its own cycle
and -5.8 fC in the next. The four cycles after that ring with alternating sign (+2.4, -2.2, +1.2 and
-1.0 fC), fall to half in two cycles and sum to +0.3 fC. The lead step mirrors it. The mean slope of
both sides is 112.0 uA at +/-0.25 ns, 109.2 uA at +/-0.75 ns and 107.9 uA at +/-1.5 ns, which is 0.90
to 0.94 of the 119.6 uA DC current, as at the other corners.

The ringing of design review DR24 sits at the low end and at vmid instead. At vmid - 0.2 V the
charge of each step still swings by 3 to 18 fC between cycles four and six, and the slope of the
mean of both sides falls from 110.9 uA at +/-0.25 ns to 99.3 uA at +/-1.5 ns. The low end is the
lowest and most peaked ff_cold case, so its gain is the one that the ringing makes uncertain.

To see where the ringing goes, we ran the ``pump_charge`` deck once at ff_cold and vmid - 0.2 V
with twelve quiet cycles and 20 cycles after each of a +0.25 ns and a -0.25 ns step (schematic, a
one-off run outside the bench, 4.3 CPU-minutes). The ring does not decay. It swings by up to 8 fC a
cycle with a period of about three cycles for all 20 cycles, against about 1 fC in the quiet cycles.
The summed charge therefore depends on where the window ends:

.. list-table::
   :header-rows: 1

   * - Cycles summed
     - Lead step
     - Lag step
     - Mean of both
   * - 6
     - 109.4 uA
     - 102.9 uA
     - 106.2 uA
   * - 12
     - 107.4 uA
     - 93.1 uA
     - 100.3 uA
   * - 20
     - 111.5 uA
     - 97.4 uA
     - 104.4 uA

The loop sees about 100 to 110 uA at this point, and no window gives one figure to better than
5 %.

The quiet cycles at both ff_cold window ends alternate by about 1 fC from one cycle to the next,
so the ring does not die out between steps either.

The change built
----------------

After the review (design review DR31 to DR42) we raised the filter's impedance by 19.5/17, keeping
its poles and zero: R2 19.5 kohm, C2 104.6 pF, C1 1.744 pF, R3 6.88 kohm, C3 2.615 pF. The
``model`` bench now takes the pump gain across the quiet point, adds the lock point of each N to
both window ends, and gives the linear loop half a reference period of delay.

.. list-table:: ``model`` bench, ``signoff sim`` at three corners, schematic parameters, linear loop
   :header-rows: 1

   * - Corner
     - Lowest bandwidth
     - Highest bandwidth
     - Highest peaking
   * - tt
     - 0.821 MHz (N 30.5, window low end, 59.3 MHz/V, 90.8 uA)
     - 1.035 MHz (N 32, lock point, 80.3 MHz/V, 89.1 uA)
     - 1.138 dB
   * - ss_hot
     - 0.768 MHz (N 30.5, window high end, 61.5 MHz/V, 73.3 uA)
     - 0.991 MHz (N 31.75, lock point, 80.4 MHz/V, 76.7 uA)
     - 1.055 dB
   * - ff_cold
     - 0.853 MHz (N 30.5, window low end, 57.7 MHz/V, 108.6 uA)
     - 1.154 MHz (N 32, window high end, 80.5 MHz/V, 110.2 uA)
     - 1.277 dB

Every corner meets the row, with 2.4 % to spare at ss_hot and 7.7 % at ff_cold. The lowest case at
ss_hot is the high window end, where the lead slope (69.4 uA) falls under the lag slope (77.3 uA).

What is still open
------------------

- The charge loss of 6 to 13 % against the DC current is not traced.
- The crossings are not measured, and cases built from the corners' figures take the low margin
  (design review DR34).
- Kvco and the pump gain at the window ends were taken only from the model bench. No run holds a
  band at a window end in a closed loop.
