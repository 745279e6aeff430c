Loop: ten-cycle gain against the filter's response to Icp x lead
================================================================

The ten-cycle run of the ``loop`` bench proves the count and the sign of the correction. Its gain
sets the bandwidth and the agreement with the model, so the bench also prints
``ten_cycle_gain_ratio``: the measured change of the C2 voltage over the ten cycles over the change
that the loop filter would show for an ideal pump (design review DR14).

The expected step
-----------------

We take the filter as it is netlisted at the corner. A small deck measures each element of the
``loopfilter`` subcircuit, and the top's wire loads on ``cp_out`` and ``vctrl``, on its own at 1 MHz
with the corner's models, so the kit's rppd and cap_cmim follow the res and cap corners and the
temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - C1
     - R2
     - C2
     - R3
     - C3
   * - tt
     - 2.00 pF
     - 17.0 kohm
     - 120.0 pF
     - 6.00 kohm
     - 3.00 pF
   * - ss_hot
     - 2.20 pF
     - 19.1 kohm
     - 132.0 pF
     - 6.73 kohm
     - 3.30 pF
   * - ff_cold
     - 1.80 pF
     - 15.2 kohm
     - 108.0 pF
     - 5.37 kohm
     - 2.70 pF

Two more inputs come from the run itself:

- The varactor gates on ``vctrl``. The charge through R3 over the ten cycles, divided by the change
  of ``vctrl``, gives the whole capacitance on ``vctrl``, and what exceeds C3 and its wire is the
  varactor load at the lock band.
- The state that the idle stretch leaves. When the PFD is enabled, ``cp_out`` and ``vctrl`` sit about
  1 mV above C2, from charge that the oscillator's start put on ``vctrl``. That charge keeps moving
  onto C2 during the ten cycles, so the expected step starts from the filter's measured state.

Each compared cycle then gets a current pulse of Icp, positive from the reference edge to a later
div edge and negative from a div edge to a later reference edge, both taken at the IP's ports at
vdd/2. The response of this RC network to piecewise-constant currents is exact (``network_step``),
and it is read at the instants of the measured step, 5 ns before the first and 5 ns after the last
compared reference edge.

We take Icp as the programmed 100 uA at trim 1, which is what the loop design and the model use. The
ratio then reads how far the transistor PFD and pump move the loop gain from the design value, and
the pump's own current at the corner is one of the parts that explain it.

Results
-------

From ``signoff sim signoff/wurtx.toml loop`` at each corner (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean lead
     - C2 step
     - Idle settling
     - Load on vctrl
     - Expected
     - Ratio
   * - tt
     - 77.4 ps
     - +0.286 mV
     - +0.036 mV
     - 0.48 pF
     - +0.230 mV
     - 1.245
   * - ss_hot
     - 76.5 ps
     - +0.233 mV
     - +0.024 mV
     - 0.55 pF
     - +0.177 mV
     - 1.318
   * - ff_cold
     - 90.5 ps
     - +0.417 mV
     - +0.045 mV
     - 0.51 pF
     - +0.336 mV
     - 1.241

The tt run printed these figures. The ss_hot and ff_cold runs printed 1.520 and 1.434 from an earlier
form of the expected step that started the filter at rest; the table gives the bench's present
calculation on the same waveforms. All three have a count error of 0 and move C2 in the direction that
cancels the phase error.

What is left beyond 1
---------------------

We split the ratio with the waveforms of the same runs. The pump's current into the filter follows
from the filter nodes (C1 times the slope of ``cp_out``, plus the currents through R2 and R3), and the
PFD's flip-flop outputs give each cycle's lead where the pump sees it. The idle settling is common to
the measured and the expected step, so the factors below are of the part that the pump drives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pump-driven ratio
     - Leads at the flip-flops
     - Pump charge
     - Shape and timing
     - Filter model
   * - tt
     - 1.290
     - x1.389 (21.8 ps skew)
     - x0.910 (91.0 uA)
     - x1.019
     - x1.002
   * - ss_hot
     - 1.367
     - x1.560 (30.6 ps skew)
     - x0.841 (84.1 uA)
     - x1.043
     - x1.000
   * - ff_cold
     - 1.278
     - x1.214 (14.6 ps skew)
     - x0.969 (96.9 uA)
     - x1.084
     - x1.003

These factors were computed from the saved waveforms with the bench's own functions, outside the
bench, which prints only the ratio.

- Lead at the ports against the flip-flops. The div edge reaches its flip-flop output later than the
  reference edge reaches its own, by 15 to 31 ps at every cycle, with a spread under 2 ps. In the ten
  cycles the leads swing from about -0.8 to +0.9 ns with the modulator, and their sum is only a fourth
  to a fifth of the sum of their sizes, so this constant skew alone raises the pump-driven step by a
  fifth to a half. It is a static phase offset between the ports and the flip-flop outputs, and it is
  the largest part of the ratio.
- The pump's own current. Per unit of lead at the flip-flops the pump delivers 84 to 97 uA (91 uA at
  tt). The ``pump_charge`` bench reads about 92 uA at tt by its own phase steps.
- Pulse shape and timing. Charge that arrives later than the ideal pulse has less time to reach C2.
  Comparing where the pump's current falls in time with the ideal pulses at the flip-flops gives 2 to
  8%. We have not split this further.
- The varactor load. The load measured on ``vctrl`` (table above) lowers the pump-driven expected step
  by 3.5 to 4% against no load at all.
- What remains after these four is the filter model itself. Driven by the pump current that the
  filter nodes give, it reproduces the measured C2 step to within 0.3%.

With the leads taken at the flip-flops the ratio reads 0.94 at tt, 0.89 at ss_hot and 1.05 at
ff_cold. The gain that the model must take is therefore the pump's charge per unit of lead at the
flip-flops, and the skew between the two inputs of the phase detector is a separate offset. The
ratio at the ports depends on how far the modulator's leads cancel within the ten cycles, so it is a
check on the pump and the filter, not a measure of the bandwidth by itself.

Gain and offset apart
---------------------

The gain ratio takes the whole C2 step, so it holds the pump's gain and its static offset together.
The sign row now regresses each cycle's pump charge on that cycle's lead (note "Loop: ten-cycle sign
from each cycle's pump charge against its lead"), which gives the two apart. In the ``loop`` bench's
runs with the present filter and pump (``signoff sim`` at each corner, schematic), the gain ratio
read 0.999, 0.880 and 1.092 at tt, ss_hot and ff_cold, while the slope read 78.1, 70.4 and 81.5 uA,
0.70 to 0.82 of Icp. The intercepts, +17.2, +13.7 and +28.0 ps as a lead, add charge with the
bench's mean lead of +79 to +94 ps, and so make up most of the gap between the two.

The figures below were read outside the bench from the ten-cycle waveforms of the same runs. At tt
they come from the run made just before the change, whose printed figures this run repeats to their
last digit apart from the CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Slope, quiet points 5 ns after each reference edge (the bench's)
     - 78.1 uA
     - 70.4 uA
     - 81.5 uA
   * - Slope, quiet points at 2.5, 4.5 and 8.5 ns
     - 85.1, 78.7, 78.1 uA
     - 76.9, 71.2, 68.2 uA
     - 84.6, 80.9, 88.9 uA
   * - Slope and previous-lead term, fitted together
     - 78.8, +1.1 uA
     - 69.3, -1.6 uA
     - 88.7, +10.8 uA
   * - C2 step of the fitted line, measured step
     - +0.277, +0.273 mV
     - +0.186, +0.183 mV
     - +0.446, +0.433 mV

- The line's C2 step comes from the filter's exact response to the slope over each cycle's lead and
  the intercept as a steady current, from the state that the idle stretch left. It lies within 1.4
  to 2.9% of the measured step, so the charge taken at the quiet points accounts for the C2 step.
- Quiet points beyond 5 ns take nine cycles, since the runs end 5.9 ns after the last edge. Nearer
  the pulses the slope reads higher at every corner, because 4 to 7% of a pulse's charge leaves the
  filter again between 2.5 and 4.5 ns after the reference edge. At tt the slope then holds within
  1 uA from 4.5 to 8.5 ns, while at ss_hot it keeps falling and at ff_cold it rises by 8 uA.
- At ff_cold part of each cycle's charge arrives in the next cycle, so the slope there depends on
  where the cycle is cut and on the lead before it. The sign row has about 12 standard errors to spare
  there all the same.

The ``pump_charge`` bench read a charge gain of 86.8 to 91.5 uA over its three vctrl points at tt
(``signoff sim`` on the tree before the change, schematic), 11 to 17% above the ten cycles' slope at
tt. We have not found the cause.
