Noise budget
============

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter
of WURTX is an estimate built from simulated sensitivities and device noise. The budget is
``model/noise_budget.py``. The ``noise`` bench runs it at one corner through the sign-off header and
netlist after finding its own oscillator preset and pump charge curve. The ``model`` bench calls its
``estimate`` function at every corner with the figures it has measured, since the ``jitter`` row holds
at every corner. Every figure in this note is an estimate on the schematic.

Oscillator
----------

The oscillator's impulse sensitivity comes from one transient of the ``vco`` cell with the coil's pi
model and the ``bias`` cell, at the band and vctrl of lock at the corner. The tank carries its real
loads: ``div2``, ``outbuf`` into the serializer clock input model (60 fF of MIM and 40 fF of wire a
side), the top level's 10 fF of tank wire, and 25 fF a side on the divide-by-2 output in place of the
first MMD cell and the monitor.

- After an 8 ns warm-up, a current source drives 20 fC into ``tank_p`` and out of ``tank_n`` in 6 ps,
  every 12 cycles. That is about 1.6% of the tank's charge at tt.
- The kicks come in pairs of opposite sign at one phase, and the pairs step evenly through the cycle.
  The mean of a pair cancels the second-order response, and the bench prints their largest
  difference as ``kick_asymmetry_pct``.
- The rising zero crossings of the tank voltage on either side of a kick are fitted with one quadratic
  in the cycle count plus a step at the kick. The 5 cycles after the kick, while the swing recovers,
  are left out. The step is the phase shift, and the last crossing before the kick gives its phase.
- A Fourier series of up to 5 harmonics through the pairs gives the sensitivity h(θ), in radians per
  coulomb, at any phase.

The device noise comes from ``.noise`` at frozen bias points. The same ngspice run saves every node
for two cycles after the warm-up. At each of P equally spaced phases we hold every circuit node at its
value at that phase through a voltage source in series with 1 TH. The holds fix the operating point and
open above a millihertz, so the small-signal circuit keeps its own capacitors. The tank nodes are forced
by sources, and half the difference of their currents is the differential noise current into the tank,
which ngspice reports device by device.

Each device's current density α(θ, f) and h(θ) give its phase noise by the cyclostationary expansion.
With d_n(f) the n-th Fourier coefficient of h(θ)α(θ, f) over the P points::

    S_φ(Δf) = (|d_0(Δf)|² + 2 Σ_{n=1}^{P/2} |d_n(n f0)|²) / (2π Δf)²

where the Nyquist term n = P/2 is counted once. The mean of hα converts noise near DC, flicker
included, and the n-th harmonic converts noise near n f0. The coil's resistors are left out of the d_0
term, because their noise near DC circulates through the coil and its centre tap and does not charge
the tank. On the kicks and saved cycle of a tt run, 8 bias points put the bias source 2.5 dB off, while 16
and 32 agreed within 0.5 dB on every source, so the bench takes 16 (32 in its plot run).

We sort the devices into sources as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - ``osc_pair``
     - npn13G2 pair and its emitter resistors
   * - ``osc_clamp``
     - the two PMOS diodes across the tank (design review DR16)
   * - ``osc_bias``
     - the ``bias`` cell, the replica, the base resistors and the varactor tap ladder
   * - ``osc_tank_loss``
     - coil resistance, varactor units with their gate resistors and coupling MIM, fixed and bank MIM
   * - ``osc_switches``
     - band switches and their plate pull-downs and pull-ups
   * - ``osc_loads``
     - ``div2``, ``outbuf`` and the serializer load

Pump and filter
---------------

The pump's output noise comes from ``.noise`` of the ``bias`` and ``chargepump`` cells with the output
held at the lock vctrl and the switch controls static, in three states: both switches on, up alone and
down alone. Both are on for the PFD's reset pulse, which a 26 ns transient of the ``pfd`` and
``chargepump`` cells measures from reference and divider edges 1 ps apart. One alone is on for the
divider's phase error, whose mean size on either side comes from the modulator sequence below. White
noise counts with its duty. Noise that is slow against the reference stays correlated through the on
time, so its excess over the white level counts with the duty squared.

R2 and R3 add 4kTR at the corner's temperature, taken to vctrl through the filter's nodal equations.
The standalone bench takes the loop filter's nominal values with the corner's rppd and cap_cmim
factors, and the ``model`` bench passes the values it measures, with the varactor load taken at the
lock vctrl.

Modulator
---------

We run ``rtl/dsm.sv`` in Icarus at fraction 0.625 with dither for 2^17 reference cycles and drop the
first 256. The running sum of the ratio less its mean, in periods of the divide-by-2 output and with
its straight line removed, is the divider's phase error (note "Noise budget: the modulator's dither
walks the divider phase"). The loop sees it through the pump's charge against phase error, measured by
the ``pump_charge`` deck at the lock vctrl. We interpolate that curve linearly, find the static offset
at which the mean charge is zero, and divide each cycle's charge by the curve's mean slope. The bends of
the curve fold the modulator's shaped noise down into the loop's band, as in the loop (design review
DR10, DR13). For comparison the bench also prints the same sequence through a straight pump
(``dsm_linear_jitter_ps``) and through two lines fitted to the leading and lagging points
(``dsm_kink_jitter_ps``).

The density of the folded sequence is a Welch average of Hann segments of 2^14 cycles, so it is
resolved from 6.1 kHz up.

Reference
---------

The reference is not part of the IP, and we report it apart. Its profile is a white floor of
-150 dBc/Hz plus a close-in part of -120 dBc/Hz at 1 kHz falling 30 dB a decade.

Loop
----

Every source is shaped by the loop at the corner: N = 31.25, the measured Kvco, the pump gain as the
slope of the measured charge curve, and the filter. The oscillator's noise goes through 1/(1 + G), the
pump's through Z Kv/s/(1 + G), the filter's through its node transfer times Kv/s/(1 + G), and the
modulator's and the reference's through N G/(1 + G), with G = (gain/2π) Z Kv/(s N). The sum is
integrated from 10 kHz to 50 MHz into rms jitter at the 3.125 GHz output.

What is not in the budget
-------------------------

- The PFD's own timing noise and the dividers' noise.
- Supply noise, and noise on the common mode of the tank.
- Phase drift that a kick starts and that outlasts the 7 cycles fitted after it, such as through the
  varactor gate bias (42 kohm and 860 fF, 36 ns).
- Layout parasitics. Every run here is on the schematic.

Results
-------

We ran the ``noise`` bench once at each corner (``signoff sim signoff/wurtx.toml noise --corner C``,
schematic, 20 kicks and 16 bias points), and once more at the worst corner with
``WURTX_NOISE=plot`` (40 kicks and 32 bias points), which drew
``doc/plots/phase_noise_by_source_ff_cold.png``. The tt and ff_cold runs took 11.5 and 11.3
CPU-minutes: about 5 for the oscillator preset, 2.8 to 3.3 for the pump's charge curve, and 3.1 to 3.7
for the estimate itself, most of it in the kick transient. The ss_hot run did not print its total.

These runs, and the plot, had the plan's filter (R2 17 kohm, C2 120 pF, C1 2 pF, R3 6 kohm, C3 3 pF).
The filter now has 19.5/17 of that impedance (design review DR33), and the ``noise`` bench takes the
new values, but it has not been run with them. The ``model`` bench's estimates with the present filter
are listed at the end of this note.

.. list-table:: Loop at lock, as each run found it
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - Kvco
     - Pump gain
     - PFD reset
     - Tank swing (differential peak)
     - Kick asymmetry
   * - tt
     - 15, 0.6748 V
     - 76.5 MHz/V
     - 92.5 uA
     - 400 ps
     - 0.729 V
     - 2.2%
   * - ss_hot
     - 7, 0.5447 V
     - 77.9 MHz/V
     - 77.3 uA
     - 560 ps
     - 0.624 V
     - 4.5%
   * - ff_cold
     - 24, 0.7046 V
     - 77.2 MHz/V
     - 111.4 uA
     - 290 ps
     - 0.748 V
     - 1.7%

.. list-table:: Integrated jitter 10 kHz to 50 MHz at the output by source, ps rms (share of the IP's variance), estimate
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - modulator through the pump curve
     - 0.462 (62.4%)
     - 0.560 (58.1%)
     - 0.784 (77.4%)
   * - pump, on states by duty
     - 0.269 (21.1%)
     - 0.315 (18.4%)
     - 0.380 (18.1%)
   * - oscillator npn pair
     - 0.158 (7.3%)
     - 0.277 (14.2%)
     - 0.114 (1.6%)
   * - loop filter resistors
     - 0.125 (4.6%)
     - 0.159 (4.7%)
     - 0.101 (1.3%)
   * - oscillator clamp
     - 0.081 (1.9%)
     - 0.085 (1.3%)
     - 0.074 (0.7%)
   * - tank loss
     - 0.072 (1.5%)
     - 0.104 (2.0%)
     - 0.058 (0.4%)
   * - oscillator bias
     - 0.061 (1.1%)
     - 0.077 (1.1%)
     - 0.055 (0.4%)
   * - band switches
     - 0.024 (0.2%)
     - 0.030 (0.2%)
     - 0.021 (0.1%)
   * - tank loads
     - 0.009
     - 0.013
     - 0.007
   * - **IP's own noise**
     - **0.585**
     - **0.735**
     - **0.891**
   * - reference profile, apart
     - 0.075
     - 0.072
     - 0.079
   * - IP and reference
     - 0.590
     - 0.738
     - 0.895

The worst corner is ff_cold. Every estimate of these runs is under the specification's 1.5 ps, which
holds at every corner, but the ``model`` bench's estimate at ff_cold below is not. The modulator
dominates at every corner. Through a straight pump it would give 0.460, 0.341 and 0.645 ps,
so the measured curve's bends add little at tt and most at ss_hot, where two lines fitted to the
leading and lagging points already give 0.584 ps. The fold depends strongly on the curve's shape
between its six points. A curve from an earlier run of the ``pump_charge`` bench at ff_cold, whose
slopes between points ran from 96 to 121 fC/ns at vmid, put the modulator at 2.7 ps in the tt loop.
The pump's term rises at the lowest offsets with the flicker of its current sources.

.. list-table:: Phase noise at the output by source, dBc/Hz at 1 MHz / 10 MHz, estimate
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - modulator through the pump curve
     - -119.5 / -117.6
     - -108.3 / -120.0
     - -107.9 / -114.7
   * - pump
     - -113.2 / -150.2
     - -112.3 / -151.3
     - -109.7 / -144.4
   * - oscillator npn pair
     - -117.7 / -140.0
     - -114.0 / -137.4
     - -120.0 / -141.4
   * - loop filter resistors
     - -119.2 / -152.5
     - -117.6 / -151.6
     - -120.7 / -152.8
   * - oscillator clamp
     - -123.6 / -146.1
     - -124.1 / -147.4
     - -123.9 / -145.5
   * - tank loss
     - -124.0 / -145.8
     - -120.9 / -143.1
     - -125.7 / -147.1
   * - oscillator bias
     - -125.9 / -148.3
     - -123.8 / -146.3
     - -126.6 / -148.5
   * - band switches
     - -133.7 / -155.5
     - -131.7 / -153.8
     - -134.7 / -156.1
   * - tank loads
     - -142.0 / -163.8
     - -139.3 / -161.4
     - -143.7 / -165.1

The free-running oscillator reads -117.4 dBc/Hz at 1 MHz and -137.8 dBc/Hz at 10 MHz at tt (-114.6 and
-135.6 at ss_hot, -118.6 and -138.7 at ff_cold). The amplitude clamp's share of it is 15.3% at 1 MHz
and 14.7% at 10 MHz at tt, 6.8% and 6.6% at ss_hot, and 20.9% and 20.6% at ff_cold. The npn pair is
the largest oscillator source at every corner, and the clamp is not (note "VCO: the amplitude clamp's
share of phase noise").

The plot run at ff_cold, with 40 kicks and 32 bias points, read 0.892 ps for the IP and 0.895 ps with
the reference, against 0.891 and 0.895 ps from the corner run. Its clamp share is 20.0% at 1 MHz and
19.7% at 10 MHz, the npn pair reads -121.4 dBc/Hz free-running at 1 MHz, and the kick asymmetry is
2.2%. It took 13.1 CPU-minutes.

Model bench estimates
---------------------

The ``model`` bench runs the budget at every corner with the present filter and the figures it
measures itself, with 8 kicks and 8 bias points (``signoff sim signoff/wurtx.toml model --corner
CORNER``, schematic, estimate). It prints the estimate without the reference as ``jitter_rms_ps``,
with the reference profile as ``jitter_with_reference_ps``, and each source's part and share.

.. list-table:: Integrated jitter 10 kHz to 50 MHz by source, ps rms (share of the IP's variance), model bench, estimate
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - modulator through the pump curve
     - 0.617 (72.0%)
     - 0.707 (68.8%)
     - 2.069 (94.5%)
   * - pump, on states by duty
     - 0.288 (15.6%)
     - 0.337 (15.7%)
     - 0.466 (4.8%)
   * - oscillator npn pair
     - 0.158 (4.7%)
     - 0.251 (8.6%)
     - 0.103 (0.2%)
   * - loop filter resistors
     - 0.127 (3.0%)
     - 0.160 (3.5%)
     - 0.110 (0.3%)
   * - oscillator clamp
     - 0.104 (2.1%)
     - 0.082 (0.9%)
     - 0.071 (0.1%)
   * - oscillator bias
     - 0.092 (1.6%)
     - 0.084 (1.0%)
     - 0.051 (0.1%)
   * - tank loss
     - 0.067 (0.9%)
     - 0.098 (1.3%)
     - 0.054 (0.1%)
   * - band switches
     - 0.021 (0.1%)
     - 0.028 (0.1%)
     - 0.018
   * - tank loads
     - 0.008
     - 0.012
     - 0.007
   * - **IP's own noise**
     - **0.727**
     - **0.852**
     - **2.128**
   * - reference profile, apart
     - 0.079
     - 0.078
     - 0.080
   * - IP and reference
     - 0.732
     - 0.856
     - 2.130

These figures come from the bench's runs before its band tables took the measured window-end
points (note "Model bench: the band fit misses the window-end slopes"). The runs after that change
read 0.720, 0.843 and 2.126 ps at tt, ss_hot and ff_cold, with the modulator's term at 0.621,
0.705 and 2.070 ps (estimates).

The estimate at ff_cold was over the specification's 1.5 ps, and the modulator's term through the pump
curve measured at vmid made nearly all of it (note "Model bench: the jitter estimate at ff_cold is
over 1.5 ps"). The ``noise`` bench's earlier ff_cold run read 0.784 ps for the same term with its own
curve and the plan's filter, which shows again how strongly the fold depends on the curve's shape.
With the replica amplifier repaired the ff_cold curve's slopes agree within 1.4%, and the
clean-clone CI run read 0.886, 1.086 and 1.173 ps at tt, ss_hot and ff_cold, with the modulator's
term at 0.836, 1.014 and 1.146 ps (``model`` bench, schematic parameters, estimates). The noise budget adds about 1 CPU-minute to the bench at each corner.
