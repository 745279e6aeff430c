Real-number model
=================

The model closes the real logic (``rtl/wurtx_logic.sv`` with the unchanged modulator) around
real-number SystemVerilog models of the bias, PFD and pump, loop filter, oscillator, divide-by-2, MMD
and monitor divider. It runs in Icarus (``iverilog -g2012``) with a timescale of 1 ns / 1 fs. Every
analog quantity is carried in real numbers and updated only at events: a reference or div edge, a
change of a logic output, or a divider edge. Between events the model is exact, so no time step sets
its accuracy and the 1 fs rounding of a scheduled edge never accumulates.

``model/wurtx_system.sv`` has the ports of the interface that the logic bench and the model bench
share. The parameter file is named by the ``PARAMS`` parameter or by ``+params=FILE``.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - File
     - Content
   * - ``wurtx_model_pkg.sv``
     - parameter file reader and the interpolation of the pump curve and band tables
   * - ``wurtx_bias.sv``
     - vmid, and vpreset = vmid - window, vmid or vmid + window by ``preset_sel`` 01, 00, 10
   * - ``wurtx_pfd_pump.sv``
     - tri-state PFD and the pump charge per cycle
   * - ``wurtx_loop_filter.sv``
     - third-order filter in its eigenmodes, preset, vctrl output and the rail check
   * - ``wurtx_oscillator.sv``
     - tuning by band table, divide-by-2 phase, edge placement for the MMD and the monitor
   * - ``wurtx_mmd.sv``
     - ratio retimed on the output edge, forced slip
   * - ``wurtx_monitor_div.sv``
     - divide-by-16 of the divide-by-2 output, so ``mon_clk`` = fout/32
   * - ``wurtx_system.sv``
     - the closed system and the lock-against-frequency check
   * - ``wurtx_model_tb.sv``, ``run_model.py``, ``frac_spur.py``
     - scenario bench, its runner and the spur measurement

Equations
---------

PFD and pump
    On each rising reference and div edge the PFD opens or closes a pulse. When the pulse closes, the
    phase error of the cycle is known, Δt = t_div - t_ref (positive when the reference leads). The
    charge of the cycle follows the measured curve, Q = (trim + 3)/4 · Q_curve(Δt), with linear
    interpolation between its points and linear extension beyond its ends, and Q = 0 for
    |Δt| < ``pfd_dead_s``. While the pulse is open the pump delivers the curve's mean gain
    (trim + 3)/4 · (Q_last - Q_first)/(Δt_last - Δt_first) as a current, so the filter sees the bulk
    of the charge in real time. The rest of Q (the curve's offset, slope error and kinks) is added when
    the pulse closes, as an even current over the pulse's own span, integrated exactly. A reference
    edge that arrives while an up pulse is open is lost, and an assertion reports it. The plusarg
    ``+pump_scale=X`` multiplies both the current and Q by X (1 when absent). The logic bench sets
    0 for a loop that does not pull.

Preset
    With ``preset`` and ``bias_en`` high the replica amplifier drives the pump output from vpreset
    through R_PRESET = 1 kohm, the output switches of the pump. With the plan's filter this gives vctrl
    time constants of 25 to 32 ns (CVAR 0.5 to 1.6 pF), while C2 follows through R2 in 2.2 us. The
    pump output sits within R_PRESET/(R_PRESET + R2) = 5.5% of the C2 difference from vpreset until
    then, as the circuit's would.

Loop filter
    With the node voltages x = (pump output on C1, the R2 and C2 midpoint, vctrl on C3 + CVAR),
    C dx/dt = -G x + s, where s is the pump current (plus vpreset/R_PRESET in preset) into the first
    node. At start-up the model takes the eigen-decomposition of the symmetric form C^-1/2 G C^-1/2 by
    Jacobi rotations, once for pumping and once for preset. Every event then advances the state in its
    modes exactly, z_k(τ) = z_k(0) e^(-λ_k τ) + w_k (1 - e^(-λ_k τ))/λ_k, with the total charge as the
    mode of zero rate. The oscillator receives vctrl(τ) = a + bτ + Σ c_k e^(r_k τ) after each event.
    The parameter file carries no eigen-data. The filter starts discharged, as at power-up, unless
    ``+vctrl_start=V`` sets every node.

Oscillator and divide-by-2
    fout = (1 + offset_ppm · 10^-6) · F_band(vctrl), linear between the table's points and extended
    linearly beyond its ends. The divide-by-2 phase Φ (in its own cycles) grows by ∫ fout/2 dt. Because
    F is linear on each segment and vctrl(τ) has a closed-form integral, Φ is exact while vctrl stays
    on one segment, and Simpson's rule on 16 steps covers a span that crosses a table point. The
    oscillator stops while ``bias_en`` is low.

MMD and monitor divider
    A divide-by-2 edge is the moment Φ crosses a whole number. The MMD's output rises at Φ_k and
    takes the ratio word there, so the next edge is at Φ_(k+1) = Φ_k + R_k, with every bit retimed
    together on the output edge (design review DR1). The output falls 3 ns later. A rising ``slip``
    swallows the next output edge while the MMD counts on. The monitor output toggles every 8
    divide-by-2 cycles and is held low while ``mon_en`` is low.

MMD edges are placed to 2·10^-6 of a divide-by-2 cycle (1.3 fs). The oscillator sleeps until the
predicted time or the next input change, then looks again, and predicts with the highest of the
frequencies now, halfway and at the estimate, so that it wakes early. An edge found more than 10^-4
of a cycle late is counted as a model failure. Monitor edges only need counting, and are placed within
0.01 of a cycle.

Parameters
----------

The file holds one item a line, SI units, ``#`` comments, and every key except ``pfd_dead_s`` is
required. An unknown, repeated or malformed item stops the run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Taken from
   * - ``vdd``, ``vmid``, ``window``
     - the supply of the corner, the bias cell's vmid, and the plan's preset offset of 0.2 V
   * - ``fref``
     - 100 MHz
   * - ``filter``
     - C1, R2, C2, R3, C3 as netlisted at the corner, and CVAR, the varactor load on vctrl at vmid from
       an AC analysis of the oscillator's vctrl input
   * - ``pump``
     - the PFD and pump charge per reference cycle against the phase error, with the real filter
       (``pump_charge`` deck)
   * - ``band``
     - each band's frequency against vctrl, nine points from vmid - 0.2 V to vmid + 0.2 V, from a fit
       to the oscillator's tuning runs
   * - ``pfd_dead_s``
     - optional, 0 when absent

The logic's generated files ``tests/cases/model_params_{tt,ss_hot,ff_cold}.txt`` take the vco bench's
tables with a linear 92 uA pump, and the model bench writes its own file at each corner from its block
measurements.

Assertions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Fires when
   * - vctrl inside the rails
     - vctrl, sampled every 10 ns, leaves 0 to vdd by more than 1 mV
   * - ratio word
     - the word loaded by the MMD is unknown or under 8 (it cannot exceed 31)
   * - lost reference edge
     - a reference edge reaches the PFD while its up pulse is still open
   * - lock against frequency
     - 2 us after ``lock`` rises and every microsecond after, the mean of ``fout_hz`` over the last
       100 reference cycles is more than 500 ppm from 2 fref times the Hann-weighted mean of the last
       128 ratio words (the modulator's shaped error leaves about 1 ppm in that mean)
   * - preset select
     - ``preset_sel`` is 11 or unknown while the bias is on
   * - table extrapolation (warning)
     - vctrl leaves the band's table while the loop is closed

Each error is counted in ``assertion_errors`` of ``wurtx_system`` and printed by ``$error``.
``tests/cases/model_rail_params.txt`` reverses the sign of the pump curve, which drives vctrl to a rail
and makes the rail check fire, and ``tests/test_model.py`` requires that.

Scenarios
---------

``python3 model/run_model.py SCENARIO --params FILE --folder DIR`` builds the model with every
``rtl/*.sv`` except the modulator's co-simulation wrapper and runs one scenario. It prints figures as
``name = number`` and ``cpu_minutes``, and exits non-zero on a build failure, an assertion, a late
edge, a missing lock within 60 us or an unparsed line.

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Scenario
     - Run
     - Figures
   * - ``lock_time``
     - reset release to ``lock`` at 3.055, 3.125 and 3.195 GHz, band search included, the target written
       through the register port
     - ``lock_time_us``, the worst
   * - ``monitor``
     - two monitor windows of the locked loop at 0 ppm, then for +400 and -400 ppm the loop held open
       (CONTROL hold) with ``offset_ppm`` applied for one window
     - ``monitor_missed``, ``monitor_false_flags``
   * - ``frac_spur``
     - integer part 15, fraction 2^20 - 524 with dither, so the output sits 99.95 kHz under 3.2 GHz;
       80 us of the mean frequency of each reference cycle, from 10 us after lock
     - ``frac_spur_dbc``
   * - ``step``
     - locked with the modulator running, then every reference edge moved earlier by ``--step-ps``;
       a twin run without the step sees the same modulator sequence, and ``step.csv`` holds the
       difference of the two runs' frequency error in each reference cycle
     - ``step.csv``

``frac_spur.py`` takes the frequency deviation at the offset and its second and third harmonics from
a Hann-weighted transform evaluated exactly at each frequency, and gives each sideband as
20 log10(Δf_peak / (2 f)) by narrow-band FM. The worst of the three is printed.

Model bench
-----------

The ``model`` bench (``benches/model/model.py``) measures the blocks on the schematic at its corner,
writes the parameter file, judges the linear loop built from the same figures, runs the three
scenarios of the rows and calls the noise budget. At each corner it takes:

- the oscillator, loaded as in the top, in short runs kicked by 0.8 pC between the tank's sides and
  read at 100 time steps a cycle: band 16 at five vctrl points across the window, bands 0 and 31 at
  both window ends, and bands 8 and 24 at vmid;
- a fit of 1/f^2, quadratic in the band code and cubic in vctrl with one cross term, to those eleven
  points, checked against bands 8 and 24, which are held out of it (``band_fit_error_mhz``);
- in a second oscillator deck, every band that the loop's cases take at vmid - 0.2 V, vmid - 0.15 V,
  vmid + 0.15 V and vmid + 0.2 V, and in a further deck any band that a case moves to once the tables
  are corrected by these points;
- in a third deck, each case's band at its lock point +/- 25 mV, for the Kvco there;
- each loop filter element alone, and the varactor load on vctrl at vmid and at both window ends,
  from an AC analysis at 1 MHz with the tank at rest;
- the PFD and pump's charge against phase error (``pump_charge`` deck) at vmid and at both window ends.

The filter and pump decks need nothing from the oscillator decks and run beside them, in a second
ngspice process. Once an oscillator deck has failed under KLU at a corner, as each did at ss_hot, the
later ones go straight to the default solver.

The linear loop is worked for N from 30.5 to 32 in steps of 0.25, each in the band nearest its target
at vmid, at the lock point and at both window ends, with half a reference period of sampling delay.
A window end takes the pump gain and the varactor load measured at that end, and the Kvco measured
over the last 50 mV there. That is the table's end segment, which the model interpolates. The lock
point takes the Kvco measured over +/- 25 mV about it, and the pump gain and varactor load
interpolated in vctrl.

The kick and the time step matter. A kick by ``.ic`` on the tank alone displaces the varactors' gate
nodes through their coupling capacitors, and their 42 kohm bias resistors take about 100 ns to
restore them, so a 5 ns run reads Kvco as if smoothed over about +/- 0.13 V: 80 MHz/V against 90
MHz/V settled in band 18 near vmid at ff_cold, with the first varactor taps. At 50 steps a cycle, Kvco over 50 mV still read 2 to 3% high and
moved by 2% with the stretch of the run that was read (note "Loop: bandwidth above 1.25 MHz at
ff_cold").

The fit alone misses the measured end slopes by up to 5%, because its cubic does not follow the
varactor's bend in the last 50 mV of the window. Every band table therefore takes the measured bands'
residuals from the fit at the four measured offsets, interpolated in the band code between the nearest
measured bands (held beyond the outermost), and in vctrl between the offsets. A measured band's table
passes through its own points. The tables are checked by holding each measured band out: its table
built from the other measured bands alone is compared with its measured slope over the same 50 mV,
as (table - measured)/measured. A difference of more than 2% at either end of any measured band fails
the bench with an ``Error: model bench`` line and a non-zero exit, after every figure is printed,
since the model's tables would then misstate the loop gain between the measured bands.

The noise budget runs at lock for N = 31.25 at every corner, with the lock band, vctrl and Kvco, the
pump curve and gain at vmid, the filter with the varactor load at the lock vctrl, 8 kicks and 8 bias
points (design note "Noise budget").

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``bandwidth_mhz`` (twice), ``peaking_db``
     - lowest and highest bandwidth and highest peaking over the loop's cases, each described on a
       line of its own with its N, band, end, Kvco, pump gain and varactor load
   * - ``end_band_nN``
     - the band that N takes (``n30p5`` for 30.5)
   * - ``kvco_end_nN_low_mhz_per_v``, ``kvco_end_nN_high_mhz_per_v``
     - measured Kvco over the last 50 mV at each window end
   * - ``kvco_held_out_nN_low_mhz_per_v``, ``kvco_held_out_nN_high_mhz_per_v``
     - the end segment of the band's table built without its own points
   * - ``end_slope_fit_error_nN_low_pct``, ``end_slope_fit_error_nN_high_pct``, ``end_slope_fit_error_pct``
     - that end segment less the measured slope, in percent of the measured, and the largest of them
       in size
   * - ``cvar_pf``, ``cvar_low_pf``, ``cvar_high_pf``
     - varactor load at vmid and at the window ends
   * - ``lock_time_us``, ``monitor_missed``, ``monitor_false_flags``, ``frac_spur_dbc``
     - the model's scenarios with the bench's parameter file
   * - ``jitter_rms_ps``, ``jitter_with_reference_ps``
     - noise budget estimate, 10 kHz to 50 MHz, without and with the reference profile
   * - ``reference_jitter_ps``
     - the reference profile's part alone
   * - ``dsm_linear_jitter_ps``, ``dsm_kink_jitter_ps``
     - the modulator's part through a straight pump and through two lines fitted to the leading and
       lagging points, for comparison
   * - ``jitter_SOURCE_ps``, ``jitter_share_SOURCE_pct``
     - each source's part of the estimate and its share of the variance

Results
-------

Model runs of ``run_model.py`` with the logic's parameter files (vco bench tables from the schematic,
and a linear 92 uA pump). These are model figures, and the model bench repeats them at each corner with
its own measured parameters.


.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - CPU
   * - ``lock_time``, tt
     - 21.72 us (21.72, 21.50, 21.51 us from the low end up)
     - 0.17 min
   * - ``lock_time``, ss_hot
     - 21.71 us
     - 0.19 min
   * - ``lock_time``, ff_cold
     - 21.82 us
     - 0.13 min
   * - ``monitor``, tt
     - 0 missed (flag set at +400 and -400 ppm), 0 false flags in 2 windows
     - 1.2 to 1.4 min
   * - ``frac_spur``, tt
     - -85.5 dBc
     - 0.24 min
   * - ``step``, tt, 100 ps, band 14
     - peak of 358 ppm at 205 ns
     - 0.05 min

With a linear pump the near-integer spur comes only from the modulator's own pattern. The same
``frac_spur`` run with the tt tables and the pump curve measured at ff_cold, vctrl 0.63 V
(``pump_charge`` deck, schematic, slopes of 113 and 109 fC/ns) reads -40.4 dBc, so the curve's
asymmetry sets this figure and the model bench's measured curves decide the stretch row.

The ``model`` bench at each corner (``signoff sim signoff/wurtx.toml model --corner CORNER``, block
figures from schematic runs, then the linear loop and the model with the parameters from them, varactor
tap1 at 0.58 vdd) read:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bandwidth, lowest and highest
     - 0.863 and 0.986 MHz
     - 0.829 and 0.953 MHz
     - 0.862 and 1.066 MHz
   * - Lowest bandwidth case
     - N 30.5, band 20, low end, 60.00 MHz/V, 94.2 uA
     - N 30.5, band 12, high end, 63.47 MHz/V, 76.7 uA
     - N 30.5, band 30, low end, 57.02 MHz/V, 110.9 uA
   * - Highest bandwidth case
     - N 32, band 10, high end, 73.29 MHz/V, 92.6 uA
     - N 31.75, band 4, lock point, 73.19 MHz/V, 80.7 uA
     - N 32, band 18, high end, 76.51 MHz/V, 107.0 uA
   * - Peaking, highest
     - 1.119 dB, the lowest case
     - 1.034 dB, the highest case
     - 1.277 dB, the lowest case
   * - Held-out table end slope against measured, largest
     - +0.58%
     - -1.55%
     - +0.54%
   * - Varactor load, low end, vmid, high end
     - 0.740, 0.668, 0.569 pF
     - 0.698, 0.625, 0.535 pF
     - 0.788, 0.729, 0.623 pF
   * - ``lock_time_us``
     - 21.86
     - 21.82
     - 21.66
   * - ``monitor_missed``, ``monitor_false_flags``
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``frac_spur_dbc``
     - -52.1
     - -48.0
     - -50.1
   * - Jitter without and with the reference (estimate)
     - 0.796 and 0.800 ps
     - 1.017 and 1.019 ps
     - 1.013 and 1.016 ps
   * - CPU of the whole bench
     - 25.5 min
     - 32.7 min
     - 24.1 min

These runs shared the machine with five to seven other simulations. The lead less lag slope across the
quiet point is held to 5% by the project row ``pump_slope_difference`` (design review DR51).

At ff_cold the ``transfer`` bench reads the transistor loop's bandwidth at 1.139 MHz at N = 32 and
0.964 MHz at N = 31.25 (``signoff sim signoff/wurtx.toml transfer --corner ff_cold``, schematic). The
model bench's linear loop, with its own pump gain and lock Kvco there, reads 1.054 and 0.957 MHz. The
Kvco agrees within 0.4%. At integer N the pump's gain in the loop exceeds the gain across the quiet point by
about 8%, because half the modulator's phase errors then lie within 25 ps of zero, where the PFD's
pulse width steps with the sign of the phase error (open item ``model_integer_n_gain``).

Not modelled
------------

- Noise. The model is noiseless, and random jitter comes from the noise budget as an estimate.
- Pump compliance. The pump current does not fall near the rails, so a run that drives vctrl out is
  reported by the rail check instead of being limited.
- The pump curve's dependence on vctrl. The file holds one curve, taken at vmid.
- Divider and PFD delays. They are common to every cycle, so they shift the locked phase only.
- Oscillator start-up, amplitude and the settling of a band switch.
- The replica amplifier's own bandwidth and offset, beyond R_PRESET.
