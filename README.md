# WURTX

WURTX is a 3.125 GHz fractional-N PLL that clocks the half-rate serializer of a 6.25 Gb/s serial-link transmitter. It multiplies a 100 MHz reference to 3.05 to 3.20 GHz in steps of about 190.7 Hz on IHP SG13G2 at 1.2 V. A PFD with delayed reset drives a charge pump whose complementary switches steer the current into a dummy branch held at the output voltage by a unity-gain replica amplifier, so the pump's sources never switch off and the reference spur stays low. An npn13G2 LC oscillator with 32 coarse bands feeds the output buffer and a CML divide-by-2, and a multi-modulus divider of four 2/3 cells, dithered by a third-order delta-sigma modulator, closes the loop. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
 ref 100 MHz --> pfd ==8==> chargepump --> loopfilter --vctrl--> vco <-- coil (pi model, Q = 10)
                  ^                                                 | 3.05-3.20 GHz
                  | div ~100 MHz                                    +--> outbuf --> serializer clock input
                  |                                                 v
                 mmd (R = 8..31) <----------- 1.53-1.60 GHz <----- div2 --> monitor_div (/16) --> logic counter
                  ^ r[4:0]
 ref (falling) -> dsm <-- regs <-> sequencer, band_search (band[4:0], preset), lock_detect, freq_monitor
```

## Results

The table is written by `scripts/results_table.py` from the last sign-off run's `spec/values.csv` and is not edited by hand. Every figure names its bench and corner. Rows on the list of open items (`signoff/pending`) say pending, with the reason given there.

<!-- results:begin -->
| Row | Figure | Limit | Value | Status | Run | Source |
|---|---|---|---|---|---|---|
| range_low | vco.fmin_ghz | <= 3.05 GHz | 3.02 | met | signoff run, bench vco, worst at ff_cold | schematic (transistors) |
| range_high | vco.fmax_ghz | >= 3.2 GHz | 3.257 | met | signoff run, bench vco, worst at ss_hot | schematic (transistors) |
| band_overlap | vco.band_overlap_pct | >= 20 % | 38.38 | met | signoff run, bench vco, worst at ss_hot | schematic (transistors) |
| ref_spur | pump_spur.ref_spur_dbc | <= -45 dBc | -89.57 | met | signoff run, bench pump_spur, worst at ff_cold | schematic (transistors) |
| ref_spur_stretch (stretch) | pump_spur.ref_spur_dbc | <= -50 dBc | -89.57 | met | signoff run, bench pump_spur, worst at ff_cold | schematic (transistors) |
| static_phase_error | pump_offset.static_phase_error_ps | -25 to 25 ps | 61.53 | pending | signoff run, bench pump_offset, worst at ss_hot, 3sigma of 20 samples | schematic (transistors) |
| jitter | model.jitter_rms_ps | <= 1.5 ps | 1.017 | met | signoff run, bench model, worst at ss_hot | model estimate: noise budget from schematic sensitivities and device noise |
| bandwidth | model.bandwidth_mhz | 0.75 to 1.25 MHz | 0.8285 | met | signoff run, bench model, worst at ss_hot | model, parameters from schematic runs at the corner |
| peaking | model.peaking_db | <= 1.5 dB | 1.277 | met | signoff run, bench model, worst at ff_cold | model, parameters from schematic runs at the corner |
| lock_time | model.lock_time_us | <= 30 us | 21.86 | met | signoff run, bench model, worst at tt | model, parameters from schematic runs at the corner |
| monitor_flags_offset | model.monitor_missed | <= 0 | 0 | met | signoff run, bench model, worst at tt | model, parameters from schematic runs at the corner |
| monitor_quiet_locked | model.monitor_false_flags | <= 0 | 0 | met | signoff run, bench model, worst at tt | model, parameters from schematic runs at the corner |
| frac_spur_stretch (stretch) | model.frac_spur_dbc | <= -50 dBc | -47.99 | missed | signoff run, bench model, worst at ss_hot | model, parameters from schematic runs at the corner |
| lock_transistors_tt | settle.freq_error_ppm | -20 to 20 ppm | -7.955 | met | signoff run, bench settle, worst at tt | schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted) |
| lock_transistors | settle.freq_error_ppm | -20 to 20 ppm | -7.955 | met | signoff run, bench settle, worst at tt | schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted) |
| lock_ten_cycles_count | loop.ten_cycle_count_error | 0 to 0 | 0 | met | signoff run, bench loop, worst at tt | schematic (transistors) |
| lock_ten_cycles_sign | loop.ten_cycle_right_sign | >= 1 | 1 | met | signoff run, bench loop, worst at tt | schematic (transistors) |
| power | loop.power_mw | <= 90 mW | 16.78 | met | signoff run, bench loop, worst at tt | schematic (transistors) |
| model_agreement | settle.agreement_pct | <= 20 % | 8.52 | met | signoff run, bench settle, worst at tt | schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted) |
| logic_failures | logic.failures | <= 0 | 0 | met | signoff run, bench logic, worst at tt | logic simulation |
| logic_unreachable_target | logic.unreachable_target_reported | >= 1 | 1 | met | signoff run, bench logic, worst at tt | logic simulation |
| logic_unknown_outputs | logic.unknown_outputs | <= 0 | 0 | met | signoff run, bench logic, worst at tt | logic simulation |
| flow_route_violations | flow.route_violations | <= 0 |  | pending | no value in the last run |  |
| flow_setup_slow | flow.setup_slack_slow_ns | >= 0 ns |  | pending | no value in the last run |  |
| flow_hold_slow | flow.hold_slack_slow_ns | >= 0 ns |  | pending | no value in the last run |  |
| flow_setup_fast | flow.setup_slack_fast_ns | >= 0 ns |  | pending | no value in the last run |  |
| flow_hold_fast | flow.hold_slack_fast_ns | >= 0 ns |  | pending | no value in the last run |  |
| out_swing | outbuf.swing_mvppd | >= 400 mV | 670.7 | met | signoff run, bench outbuf, worst at ss_hot | schematic (transistors) |
| out_duty | outbuf.duty_error_pct | -2 to 2 % | 0 | met | signoff run, bench outbuf, worst at tt | schematic (transistors) |
| out_duty_mismatch | outbuf.duty_error_pct | -2 to 2 % | -0.8734 | met | signoff run, bench outbuf, worst at tt, 3sigma of 20 samples | schematic (transistors) |
| chargepump_area (stretch) | chargepump.area_um2 | none |  | pending | no value in the last run |  |
| transfer_bandwidth | transfer.bandwidth_mhz | 0.75 to 1.25 MHz | 1.139 | met | signoff run, bench transfer, worst at ff_cold | schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted at the lock point) |
| mmd_period_errors | mmd.period_errors | <= 0 | 0 | met | signoff run, bench mmd, worst at tt | schematic (transistors) |
| settle_answered_step | settle.answered_step_ps | 85 to 115 ps | 105.3 | met | signoff run, bench settle, worst at ss_hot | schematic (bias, PFD, pump and filter as transistors; oscillator and dividers fitted) |
| pump_slope_difference | model.pump_slope_difference_pct | -5 to 5 % | 3.79 | met | signoff run, bench model, worst at ss_hot | model, parameters from schematic runs at the corner |
| startup_off_current | startup.startup_off_current_pct | <= 1 % | 0.5058 | met | signoff run, bench startup, worst at ff_cold temp=125 | schematic (transistors) |
| startup_enable | startup.startup_enable_ns | <= 200 ns | 113.3 | met | signoff run, bench startup, worst at ss_hot temp=-40 | schematic (transistors) |
| startup_supply | startup.startup_supply_ns | <= 200 ns | 157.6 | met | signoff run, bench startup, worst at ss_hot temp=125 | schematic (transistors) |
| pfd_pulse_count | pfd.pulse_count_error | <= 0 | 0 | met | signoff run, bench pfd, worst at tt | schematic (transistors) |
| pfd_overlap | pfd.overlap_min_ps | >= 2 ps | 18.6 | met | signoff run, bench pfd, worst at ff_cold | schematic (transistors) |
| pfd_current_en_low | pfd.idd_en_low_static_ua | <= 1 uA | 0.2309 | met | signoff run, bench pfd, worst at ss_hot | schematic (transistors) |
| replica_phase_margin | chargepump.replica_pm_deg | >= 45 degrees | 62.88 | met | signoff run, bench chargepump, worst at ss_hot | schematic (transistors) |
| replica_dummy_departure | chargepump.dummy_departure_mv | <= 1.2 mV | 99.48 | pending | signoff run, bench chargepump, worst at ff_cold | schematic (transistors) |
| pump_current_en_low | chargepump.pump_en_low_pct | <= 1 % | 0.1806 | met | signoff run, bench chargepump, worst at ss_hot | schematic (transistors) |
<!-- results:end -->

## Blocks

Every block is one subcircuit in `blocks/`, on the kit's devices, with the reason for each size beside
it. The figures below are from each block's own bench at tt (`signoff sim signoff/wurtx.toml BENCH --corner tt`,
schematic), run while the blocks were designed.

| Block | Function | Supply current at tt | MOS devices |
|---|---|---|---|
| `bias` | vmid, vpreset, pump reference (vmid over rppd), oscillator and CML bias lines, a start-up kick on the mirror gates after en, every output line clamped off with en low | 0.32 mA | 57 |
| `pfd` | matched input buffers, two dynamic flip-flops, a C-element and RC reset of about 210 ps, eight make-before-break controls | 0.155 mA | 132 |
| `chargepump` | 100 uA sources of four-device units, one shared cascode per polarity whose gate an amplifier drives, transmission-gate switches, dummy branch held by a replica amplifier on a 2 pF reservoir whose output units follow the 2-bit trim, preset; amplifier tails from an iref mirror, a detector that holds the pump off while iref is absent and a sink that pulls vbp down after en | 0.58 mA | 191 |
| `loopfilter` | C1 1.744 pF, R2 19.5 kohm + C2 104.6 pF, R3 6.88 kohm, C3 2.615 pF (rppd, cap_cmim; design review DR33) | none | 0 |
| `vco` | npn13G2 pair, three PMOS varactor units at offset biases, 5-bit MIM bank | 7.0 to 7.9 mA | 33 |
| `div2` | CML master-slave divide-by-2, AC-coupled from the tank | 1.09 mA | 14 |
| `div23_cml`, `cml2cmos`, `div23` (x3), `mmd_ext` | MMD of four 2/3 cells with range extension and the retiming register | 1.67 mA for the chain | 272 |
| `monitor_div` | divide-by-16 of the div2 output to a CMOS clock | 0.39 mA | 56 |
| `outbuf` | CML buffer into the serializer clock input | 2.60 mA | 3 |

The varactors are `sg13_lv_pmos` devices with rfmode = 1, not the accumulation-MOS varactor of the
specification, because the kit's svaricap model stops a transient above 50 C. The coil is a pi model
with ideal L, R and C outside the `vco` cell (`blocks/top/coil.spice`), because the kit has no
inductor model. The coil bench reads a Q of 10.0 and 1.51 nH at 3.125 GHz (`coil` bench at tt).

## Loop runs

The whole transistor deck costs about 30 ms of CPU a time point at 50 steps a VCO cycle, so the
3 us closed-loop run of the plan would take 2 to 4 hours a corner (note "Loop: the whole transistor
deck is far over its CPU budget"). Two benches therefore run the two-run form of the specification
at every corner. Benches share no results, so each one first finds its own oscillator preset.

| Bench | Run | What is transistors | Figures |
|---|---|---|---|
| `settle`, `loop` | oscillator preset: bands 0 and 31 in one deck, then the band nearest the target (KLU, sources altered in place); `settle` also takes the lock band at vmid +/- 0.1 and +/- 0.2 V and the varactor load from a 1 MHz run | bias, vco (with the coil model), div2, outbuf, monitor_div and the first MMD cell, vctrl forced | `lock_band`, `vctrl_preset_v`, `kvco_mhz_per_v`, `varactor_load_pf` |
| `settle` | phase runs, 62 ns and 2 us, PFD held off | the fitted oscillator (with its varactor load) and dividers, kit reference and div buffers, vctrl forced | `start_phase_cycles`, `start_drift_ps_per_us`, `start_three_cycle_error_ps`, `start_put_off_cycles`, `reference_delay_ns`, `pfd_enable_ns` |
| `settle` | lock offset run, 0.4 us | two copies of bias, PFD and pump with the settling run's buffers, outputs held at the preset vctrl, references 50 ps either side of the mean div edge, beside the fitted oscillator and dividers | `lock_offset_estimate_ps`, `lock_offset_slope_fc_per_ps`, `lock_offset_cpu_minutes` |
| `settle` | settling run, 3 us | bias, PFD, pump and filter, with the oscillator and dividers as XSPICE models fitted across vmid +/- 0.2 V at that corner and the varactor load on vctrl | `freq_error_ppm` (last two 0.5 us windows), `lock_div_offset_ps`, `lock_offset_estimate_error_ps`, `answered_step_ps`, `start_lead_ps`, `agreement_pct`, `cpu_minutes` |
| `transfer` | at N = 32 and N = 31.25 side by side: the preset, the lock band at vmid +/- 0.1 V about it at 100 steps a cycle, phase runs, then 2.3 us with the reference's edges moved by 70 ps tones at 1.25 and 1.875 MHz, fitted over the last 1.6 us | bias, PFD, pump and filter, with the oscillator and dividers fitted at the lock point and the modulator in Icarus | `transfer_*mhz_db` and `_degrees` at each tone, `loop_gain_ua` and `loop_fit_error_pct` of the linear loop fitted to both tones, `bandwidth_mhz`, `peaking_db` |
| `loop` | idle stretch and ten reference cycles, one run | the whole deck with the modulator in Icarus; the reference is moved during the idle stretch to lead the mean div edge of three cycles by 100 ps, then the PFD is enabled | `ten_cycle_count_error`, `ten_cycle_right_sign`, `ten_cycle_lead_ps`, `ten_cycle_c2_step_mv`, `ten_cycle_pump_slope_ua` (with its standard error), `ten_cycle_pump_slope_ratio`, `ten_cycle_pump_intercept_ps`, `ten_cycle_pump_cycles`, `ten_cycle_gain_ratio`, `ten_cycle_flop_skew_ps` (with its least and largest cycle), `power_mw`, `ten_cycle_cpu_minutes` |

The project row `transfer_bandwidth` holds the `transfer` bench's bandwidth at ff_cold, where the pump
current and Kvco both peak (design review DR81, note "Loop: bandwidth above 1.25 MHz at ff_cold").
Every oscillator run starts from the operating point with 0.8 pC put between the tank's sides, so that
the varactors' gate nodes keep their DC.

The rows `lock_transistors_tt` and `lock_transistors` judge the settling run, and
`lock_ten_cycles_count` and `lock_ten_cycles_sign` judge the ten transistor cycles. Each cycle's pump
charge is taken from the charge on the filter's capacitors at the quiet points midway between
reference edges and regressed on that cycle's lead at the PFD, which the modulator spreads over
hundreds of picoseconds of both signs. The sign reads 1 only when the slope lies within 0.5 to 1.5 of
the programmed Icp, so a dead pump, a pump stuck on and one at twice its gain read 0, while a static
offset goes into the intercept (design review DR45, DR70, DR79, note "Loop: ten-cycle sign from each
cycle's pump charge against its lead"). In the clean-clone CI run of f842370 the slope read 78.7, 68.0 and 80.8 uA (0.787, 0.680 and 0.808 of Icp) with intercepts of +18.6, +10.4 and +31.2 ps at tt, ss_hot and ff_cold (schematic). The row `model_agreement` compares the
real-number model with the settling run on the step that the settling run answers (`agreement_pct`),
and the project's row `settle_answered_step` holds that step to 100 +/- 15 ps. With `WURTX_LOOP=full` the loop
bench runs the whole transistor deck for 3 us in place of the ten cycles. That run is recorded
outside CI.

In the last `.ci/run` on a clean clone (of f842370, `signoff run`, schematic) the two benches gave:

| Corner | Band, preset vctrl | Settling run: last two windows, CPU | Lock offset estimate, start lead, lock offset of the div edge, step answered, agreement with the model | Ten transistor cycles: count error, reference lead, C2 step against expected, pump slope, gain ratio, CPU | Power (ten-cycle run) |
|---|---|---|---|---|---|
| tt | 15, 0.6476 V | +3.9 ppm, -8.0 ppm, 20.2 min | -8.5 ps, 88.6 ps, -16.5 ps, 105.1 ps, 8.5 % | 0, 90.0 ps, +0.302 against +0.303 mV, 78.7 uA, 1.00, 33.7 min | 16.8 mW |
| ss_hot | 7, 0.5106 V | +4.5 ppm, -7.1 ppm, 16.9 min | -6.0 ps, 91.4 ps, -13.9 ps, 105.3 ps, 8.2 % | 0, 77.1 ps, +0.163 against +0.198 mV, 68.0 uA, 0.82, 24.7 min | 11.5 mW |
| ff_cold | 24, 0.6719 V | +1.2 ppm, -6.7 ppm, 20.5 min | -3.9 ps, 93.9 ps, -11.0 ps, 104.9 ps, 8.1 % | 0, 102.7 ps, +0.468 against +0.431 mV, 80.8 uA, 1.08, 34.2 min | 21.7 mW |

The settling run's start is taken from the mean div edge of 200 idle cycles, read from a weighted
line through them so that the oscillator's drift and the modulator's wander drop out, and the PFD is
enabled where the wander sums to nearly zero (design review DR56, note "Settle: the start from 200
idle cycles, and the varactor load on vctrl"). The loop locks with the div edge ahead of the reference
by the PFD and pump's static phase error with the modulator running, so a lock offset run first finds
where two held pumps either side of the mean div edge deliver no net charge, and the reference is put
100 ps ahead of that point. The bench fails when the start's lead, as the run shows it, misses the
intended lead by more than 15 ps, which would mean a wrong start. The agreement takes the step from the area of the
run's own frequency error. The model's step is taken less an unstepped twin run with the same modulator sequence, so that the
agreement does not follow where the step falls in that sequence (note "Loop and settle benches: CPU
time against time step tolerance"). The ten cycles take the lead at the PFD's own inputs, `ref` and
the top level's `pfd_div` behind the dedicated div buffer, where the two flip-flop clocks now agree
within 0.4 to 0.8 ps (`ten_cycle_flop_skew_ps`). The gain ratio then follows the pump's own charge per
unit phase at the corner, 94, 81 and 111 uA against the programmed 100 uA (note "Loop: the ten cycles
read div at the PFD's own input").

Before the PFD and pump were mended, the same settling run read +17.8/-14.0 ppm at tt, +20.1/-22.0
ppm at ss_hot and +21.5/-9.6 ppm at ff_cold. The transistor PFD and pump had folded the modulator's
phase swings into low-frequency charge, through a pulse width error with the sign of the phase
error and through charge shared between the pump's switched nodes and the filter (design review
DR13, note "Loop: transistor pump and PFD leave about 20 ppm of slow wander"). The `pump_charge`
bench measures the charge against phase error (`doc/plots/charge_curve_tt.png`), and the model and
the noise budget take the curve that the model bench measures at the corner. The lock transient of
the settling run at tt is in `doc/plots/lock_transient_tt.png`, drawn from a `signoff sim` run of the
`settle` bench at tt with the start from 200 idle cycles (schematic PFD, pump, filter and bias),
which read -1.8 and -2.4 ppm in the last two windows.

## Pump benches

Five benches judge the PFD and pump on their own, each with the bias cell. Neither cell is drawn yet,
so all of them run on the schematic.

| Bench | Run | Figures |
|---|---|---|
| `pump_offset` | one ngspice session a run: at vmid, vmid - 0.2 V and vmid + 0.2 V the reference is held at offsets that close in on zero net charge per cycle; then the reference swings by the modulator's mean phase either side of the crossing, alternating lead and lag cycles, and the run fails unless both slopes lie within 0.5 to 1.5 of Icp; their split, folded through that mean phase, gives the modulated zero; `ref` through a kit `sg13g2_buf_4` and the top level's 8 fF, `div` from the mod output of a `div23` cell with the loads it drives in the MMD, then the top level's `sg13g2_buf_4` and 8 fF; 20 mismatch samples a corner | `static_phase_error_ps` (the worse of the crossing and the modulated zero at the worst point, signed, positive when the reference edge lags the div edge in lock), each point's crossing and `static_phase_error_modulated_*_ps`, `flank_lead_slope_*_ua`, `flank_lag_slope_*_ua`, `modulator_mean_phase_ps`, `input_skew_ps` at the flip-flop clocks; on the nominal run also the lead and lag charge per unit phase over +/-1.3 ns |
| `pump_spur` | the bench's own oscillator runs for Kvco and the varactor load; at each window point the div edges are moved until the net charge is under 0.02 fC a cycle, then eight whole cycles are read from vctrl and from the pump current; the same run with the PFD held off is the floor; at each window point a run with the modulator's phase at N = 31.25 about that point's integer lock offset, read from the pump current, and the modulated lock offset fitted from its cycle charges | `ref_spur_dbc` (the worse of integer lock and the modulator running, worst point and harmonic), each point's integer and modulated sideband, `ref_spur_floor_dbc`, `modulated_shift_*_ps` |
| `startup` | bias, pump and filter in the BIAS state (preset, PFD held off) through a 1 us supply ramp with en high, then 2 us with en low and en high again; the on value from the pump's own operating point in the same bench; at every corner at -40 and 125 C | `startup_off_current_pct`, `startup_enable_ns`, `startup_supply_ns`, the on current and both peaks |
| `chargepump` | up and down currents over the output range and trim codes, dummy tracking, preset; the replica amplifier's AC loop gain at every trim code at three output voltages and in preset mode; 1.3 ns and 10 ns full leads and lags at every trim code with out held at vmid; the pump's current with en low | `replica_pm_deg`, `dummy_departure_mv`, `pump_en_low_pct`, the split and each code's currents |
| `pfd` | five phase cases from zero to +/-1.3 ns, the release of en with both clocks high, the current with en low | `pulse_count_error`, `overlap_min_ps`, `idd_en_low_static_ua`, the widths and the reset time |

In the last `.ci/run` on a clean clone (of f842370, `signoff run`, schematic) the static phase error
row read +61.5 ps at ss_hot as the mean plus 3 sigma of the worst point, each sample taking the worse
of its crossing and its modulated zero, and stays open. Each window point's mean and 3 sigma over the
20 samples of that run, written by `make readme`:

<!-- offset points:begin -->
| Corner | Samples | vmid - 0.2 V | vmid | vmid + 0.2 V |
|---|---|---|---|---|
| ff_cold | 20 | -8.94 ps, 21.84 ps | +4.14 ps, 21.08 ps | +0.72 ps, 20.95 ps |
| ss_hot | 20 | -10.91 ps, 30.67 ps | +12.79 ps, 27.48 ps | +2.78 ps, 31.36 ps |
| tt | 20 | -8.94 ps, 26.05 ps | +8.55 ps, 23.85 ps | +0.98 ps, 26.95 ps |
<!-- offset points:end -->

The reference spur, the worse of integer lock and the modulator running, read -89.57 dBc at worst
(ff_cold), met with about 40 dB to spare against the stretch row. The replica's dummy departure row
reads 82.8 to 99.5 mV against 1.2 mV and stays open (`signoff/pending`). The start-up, PFD and pump
block rows are met at every corner and temperature.

## CPU time

The last `.ci/run` on a clean clone (of f842370) took 116 minutes of wall time and 840 CPU-minutes
(user and system time of the whole run, pytest included), with the benches of `signoff run` in
parallel on 8 cores and nothing else on the machine. That is far over the project's budget of about
420 CPU-minutes and 80 minutes of wall time, and within 4 minutes of CI's 120-minute limit (open item
`ci_time`). The same benches took about 2 to 2.5 times the CPU time of the clean-clone run of
59eee48 on this machine (ten transistor cycles 24.7 to 34.2 CPU-minutes a corner against 11.2 to
17.7, `mmd` 14.8 to 15.7 against 6.2 to 6.6); by those ratios the `model` bench's oscillator decks at
100 steps a cycle and the `transfer` bench add about 85 of the 840, an estimate. Read from the times of the files that each bench wrote, the 60 `pump_offset` samples ran first
and ended after 48 minutes, and the `loop` bench's ff_cold run, which waited for a slot until the
`model` bench ended, ran last, from minute 74 to 116. The benches printed, in CPU-minutes:

| Bench | tt | ss_hot | ff_cold | What is counted |
|---|---|---|---|---|
| `loop` | 33.7 | 24.7 | 34.2 | the one run of idle stretch and ten cycles; the preset is not counted |
| `settle` | 38.5 | 35.4 | 40.0 | the whole bench; its settling run took 20.2, 16.9 and 20.5 |
| `model` | 32.2 | 34.6 | 32.0 | the whole bench, with the filter and pump decks beside the oscillator decks |
| `pump_spur` | 28.7 | 32.0 | 28.4 | the whole bench |
| `mmd` | 15.7 | 15.3 | 14.8 | the whole bench |
| `transfer` | | | 14.6 and 16.1 | the phase and transfer runs of N = 32 and N = 31.25; each case's preset and lock table are not counted |
| `pump_offset` | | | | 262 for the 60 samples, 4.4 a sample on average and 5.3 at most |

The `vco` and `outbuf` benches make up most of the rest. The ten-cycle run keeps ngspice's trtol of
1, which any XSPICE device sets: `.option xtrtol` at 3 and 7 cut its time points by a quarter and
two fifths but moved the reference lead by 16 and 27 ps at tt, since the transistor oscillator's
period follows the time step (note "Loop and settle benches: CPU time against time step tolerance").

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `wurtx_logic` as its top
(design note `doc/logic.rst`). It runs on the reference: registers, sequencer, band search and the
reference side of the monitor counter on the rising edge, the modulator and the lock detector on the
falling edge. After reset the sequencer enables the bias, presets vctrl to vmid, searches the band
on the monitor counter (design review DR3 and DR6), aligns the div phase, closes the loop and
declares lock after twelve lock-detector windows of exactly 32 div edges (DR4, DR25). A window of
another count before lock fails the acquisition; a first failure searches again and a second in a
row ends in the failed state (DR27). A loss of lock sets the sticky flag and restarts from the
preset. A write to the integer or fraction register discards the monitor's window in progress (DR29).

The registers sit on an APB port without wait states.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 1 | R/W | enable (0 holds the sequencer off) |
| | | 1 | 0 | W | restart: write 1 to restart from the bias step and clear lock_lost; reads 0 |
| | | 2 | 1 | R/W | modulator dither enable |
| | | 3 | 0 | R/W | band override: skip the search and use BAND and PRESET |
| | | 4 | 0 | R/W | hold: opens a locked loop with vctrl held, for the monitor self-test |
| 0x04 | INTEGER | 4:0 | 15 | R/W | integer part of M = N/2 |
| 0x08 | FRACTION | 19:0 | 655360 | R/W | fraction of M, times 2^20 |
| 0x0c | BAND | 4:0 | 16 | R/W | band code for the override (code 0 is the highest frequency) |
| 0x10 | TRIM | 1:0 | 1 | R/W | pump current 75, 100, 125 or 150 uA; the bandwidth row holds at 100 uA only (design review DR41) |
| 0x14 | PRESET | 1:0 | 0 | R/W | preset select for the override (00 vmid, 01 vmid - 0.2 V, 10 vmid + 0.2 V) |
| 0x18 | STATUS | 0 | 0 | R | lock |
| | | 1 | 0 | R/W1C | lock_lost, sticky |
| | | 2 | 0 | R | search_fail: the search failed, or two acquisitions in a row failed |
| | | 3 | 0 | R | monitor flag (count beyond +/-200 ppm of 512 N) |
| | | 12:8 | 16 | R | band in use |
| | | 19:16 | 0 | R | sequencer state: 0 off, 1 bias, 2 preset, 3 search, 4 align, 5 close, 6 acquire, 7 locked, 8 hold, 9 failed |
| 0x1c | COUNT | 15:0 | 0 | R | rising monitor edges in the last 2^14-cycle window (16,000 at N = 31.25) |

Other addresses read 0. The `logic` bench closes the logic around the real-number model and runs
the Icarus reset test. It simulates no block: it runs on recorded inputs in
`tests/cases/model_params_{tt,ss_hot,ff_cold}.txt`, which `scripts/model_params.py` writes (`make
model_params`) from the `vco` bench's band tables at each corner (schematic). The filter takes the
nominal values of `blocks/loopfilter.spice` with 1 pF of varactor load, and the pump is a linear
92 uA, both constants of the script and the same at every corner, while the `model` bench measures
73 to 110 uA (open item `logic_recorded_pump`). Each file carries a SHA-256 digest of the netlists,
corners and constants that it stands for. When one of them changes, the bench stops and a test fails
until the files are written again (design review DR48).

## Model and noise budget

The real-number model (`model/`, design note `doc/model.rst`) places the real logic among
event-driven models of the bias, PFD and pump, the third-order filter (updated exactly between
events), the oscillator (32 band tables), the divide-by-2, the MMD with its retiming register and the
monitor divider, with assertions on vctrl, the ratio word, lost reference edges and false lock. The
`model` bench measures the blocks at its corner, reading the oscillator at 100 steps a cycle: bands and
a fit of them, every band that the loop's cases take at vmid +/- 0.15 V and +/- 0.2 V, each case's
Kvco over +/- 25 mV about its lock point, the filter's elements, the varactor load at
vmid and both window ends, and the pump's charge against phase at vmid and both window ends. The band
tables take the measured bands' points, and each measured band held out of them must come within 2%
of its measured end slopes, or the bench fails (design review DR47). The bench writes the model's
parameter file and computes bandwidth and peaking of the linear loop over N 30.5 to 32 at the lock
point and both window ends, each with its measured Kvco, pump gain and varactor load, the pump
gain taken across the quiet point, and half a reference period of sampling delay (design review DR32,
DR33, DR35). It runs the model for lock time, the monitor and the near-integer spur, and at every
corner calls the noise budget (`model/noise_budget.py`, note `doc/noise.rst`, design review DR46),
whose jitter is an estimate from the oscillator's impulse sensitivity function,
`.noise` of its devices at 8 points of the cycle, `.noise` of the pump at lock, the modulator's own
sequence folded through the measured pump curve, and the loop's transfer. It prints the reference
under its stated profile apart (`jitter_with_reference_ps`). The `settle` bench runs
the model on the phase step that its settling run answers, less an unstepped twin run with the same
modulator sequence, and prints the agreement.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/wurtx.toml` (the specification's limits in `signoff/wurtx.limits.toml` plus the project's own rows) at the typical, slow-hot and fast-cold corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, builds the modulator's co-simulation, runs the ten-cycle `loop` bench at tt and prints its results table |
| `bash .ci/run` | installs what the tests use, then runs the tests exactly as CI does (`make test`: the project's pytest tests, then `signoff run signoff/wurtx.toml` whole, then the open items) |

One bench at one corner runs with `make BENCH CORNER=tt` (benches with rows: vco, mmd, outbuf, settle, loop, transfer, model, logic, pump_offset, pump_spur, startup, pfd, chargepump; design benches: coil, bias, pump_charge, pump_dead_zone, div2, monitor_div, behavioural, noise). `WURTX_PUMP_CHARGE=fine make pump_charge` runs the pump's charge against phase error in 50 ps steps from -1.5 to +1.5 ns (about 30 CPU-minutes a vctrl point), and `WURTX_NOISE=plot make noise CORNER=ff_cold` runs the noise budget at its worst corner with 40 kicks and 32 bias points and redraws the phase-noise plot. `make readme` rewrites the results table from the last `signoff run`, and `make plots` redraws the other PNGs in `doc/plots/` from the last bench runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one leaf subcircuit a file, and in `blocks/top/` the coil model, the MMD chain and the top level |
| `rtl/` | the logic: modulator, sequencer, band search, lock detector, frequency monitor, registers, and the modulator's co-simulation wrapper |
| `model/` | the real-number model, its scenario runner and the noise budget |
| `benches/` | ngspice decks and their measurement scripts, one folder a bench; the measurements that several benches share (the wrdata reader, crossings, charge per window and the corner set-up) in `benches/measure/` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | pytest tests of the measurement scripts and the logic, with inputs in `tests/cases/` |
| `doc/` | design review, notes on design failures, plots |
