PFD pulse widths, switch overlap, complement skew and supply current
.include ../../blocks/pfd.spice

* SUPPLY
vsup vdd 0 {vdd}
vmeter vdd vdd_pfd 0

* REFERENCE, 100 MHz through the kit buffer and wire of the top level
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xref_buf ref ref_src vdd 0 sg13g2_buf_4
xc_ref ref 0 cparasitic c=8f

* DIVIDER OUTPUT, through the same buffer and wire as ref
* Edges at 2 to 32 ns are in phase with ref, at 42.3 and 52.3 ns 300 ps late, at 61.7 and 71.7 ns 300 ps early,
* at 83.3 and 93.3 ns 1.3 ns late, and at 100.7 and 110.7 ns 1.3 ns early. The last two are high for only 1 ns,
* so the div side is reset with its clock low.
vdiv div_src 0 pwl(0 0
+ 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0
+ 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0
+ 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0
+ 42.3n 0 42.35n {vdd} 47.3n {vdd} 47.35n 0
+ 52.3n 0 52.35n {vdd} 57.3n {vdd} 57.35n 0
+ 61.7n 0 61.75n {vdd} 66.7n {vdd} 66.75n 0
+ 71.7n 0 71.75n {vdd} 76.7n {vdd} 76.75n 0
+ 83.3n 0 83.35n {vdd} 88.3n {vdd} 88.35n 0
+ 93.3n 0 93.35n {vdd} 98.3n {vdd} 98.35n 0
+ 100.7n 0 100.75n {vdd} 101.7n {vdd} 101.75n 0
+ 110.7n 0 110.75n {vdd} 111.7n {vdd} 111.75n 0)
xdiv_buf div div_src vdd 0 sg13g2_buf_4
xc_div div 0 cparasitic c=8f

* ENABLE, low for the first two clock edges, released at 15 ns while both clocks are high
ven en_src 0 pwl(0 0 15n 0 15.05n {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut ref div en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd_pfd 0 pfd

* PUMP SWITCH GATES, 8 fF of gate and 5 fF of wire each
.subckt pfd_switch_gate gate vss
xgate gate vss cap_cmim w=2.31u l=2.31u
xwire gate vss cparasitic c=5f
.ends pfd_switch_gate
xload_up up 0 pfd_switch_gate
xload_up_n up_n 0 pfd_switch_gate
xload_dn dn 0 pfd_switch_gate
xload_dn_n dn_n 0 pfd_switch_gate
xload_up_dmy up_dmy 0 pfd_switch_gate
xload_up_dmy_n up_dmy_n 0 pfd_switch_gate
xload_dn_dmy dn_dmy 0 pfd_switch_gate
xload_dn_dmy_n dn_dmy_n 0 pfd_switch_gate

.control
tran 1p 120n 0 2p
let half = vdd[0]/2

* EN LOW
meas tran en_up_max max v(up) from=1n to=14n
meas tran en_dn_max max v(dn) from=1n to=14n
meas tran en_up_dmy_min min v(up_dmy) from=1n to=14n
meas tran en_dn_dmy_min min v(dn_dmy) from=1n to=14n
let en_low_on_max_mv = en_up_max * 1e3
if en_dn_max gt en_up_max
  let en_low_on_max_mv = en_dn_max * 1e3
end
let en_low_dummy_min_mv = en_up_dmy_min * 1e3
if en_dn_dmy_min lt en_up_dmy_min
  let en_low_dummy_min_mv = en_dn_dmy_min * 1e3
end

* STATIC CURRENT WITH EN LOW, clocks low and then high
* Both are preset to 1 A because a failed meas leaves the old value in place.
let idd_clocks_low = 1
let idd_clocks_high = 1
meas tran idd_clocks_low avg i(vmeter) from=0.5n to=1.9n
meas tran idd_clocks_high avg i(vmeter) from=4n to=6.9n
if (abs(idd_clocks_low) ge 1) or (abs(idd_clocks_high) ge 1)
  echo "Error: the supply current with en low was not measured"
  quit 1
end
let idd_en_low_static_ua = abs(idd_clocks_low) * 1e6
if abs(idd_clocks_high) gt abs(idd_clocks_low)
  let idd_en_low_static_ua = abs(idd_clocks_high) * 1e6
end

* PULSE COUNT
* One up and one down pulse in each of the ten reference cycles after en is released. A pulse after the
* release, while both clocks are still high, or a side that sets twice in a cycle, reads as more.
let enabled = time gt 15.05n
let points = length(enabled)
let up_high = (v(up) gt half) * enabled
let dn_high = (v(dn) gt half) * enabled
let up_steps = up_high[1,points-1] - up_high[0,points-2]
let dn_steps = dn_high[1,points-1] - dn_high[0,points-2]
let up_pulses = mean(up_steps gt 0.5) * length(up_steps)
let dn_pulses = mean(dn_steps gt 0.5) * length(dn_steps)
let pulse_count_error = abs(up_pulses - 10) + abs(dn_pulses - 10)
meas tran release_up_max max v(up) from=15.05n to=21.9n
meas tran release_dn_max max v(dn) from=15.05n to=21.9n
let release_on_max_mv = release_up_max * 1e3
if release_dn_max gt release_up_max
  let release_on_max_mv = release_dn_max * 1e3
end

* EDGE TIMES
* Each case is read on its second cycle, after one cycle at the same offset. Every time is preset
* to -1 because a failed meas leaves the old value in place.
let missing = 0
foreach s up up_n up_dmy up_dmy_n dn dn_n dn_dmy dn_dmy_n
  let t_zero_{$s}_r = -1
  let t_zero_{$s}_f = -1
  let t_lead_{$s}_r = -1
  let t_lead_{$s}_f = -1
  let t_lag_{$s}_r = -1
  let t_lag_{$s}_f = -1
  let t_far_lead_{$s}_r = -1
  let t_far_lead_{$s}_f = -1
  let t_far_lag_{$s}_r = -1
  let t_far_lag_{$s}_f = -1
  meas tran t_zero_{$s}_r when v($s)=$&half rise=1 td=31.5n
  meas tran t_zero_{$s}_f when v($s)=$&half fall=1 td=31.5n
  meas tran t_lead_{$s}_r when v($s)=$&half rise=1 td=51.5n
  meas tran t_lead_{$s}_f when v($s)=$&half fall=1 td=51.5n
  meas tran t_lag_{$s}_r when v($s)=$&half rise=1 td=71n
  meas tran t_lag_{$s}_f when v($s)=$&half fall=1 td=71n
  meas tran t_far_lead_{$s}_r when v($s)=$&half rise=1 td=91.5n
  meas tran t_far_lead_{$s}_f when v($s)=$&half fall=1 td=91.5n
  meas tran t_far_lag_{$s}_r when v($s)=$&half rise=1 td=110.5n
  meas tran t_far_lag_{$s}_f when v($s)=$&half fall=1 td=110.5n
  let missing = missing + (t_zero_{$s}_r lt 0) + (t_zero_{$s}_f lt 0)
  let missing = missing + (t_lead_{$s}_r lt 0) + (t_lead_{$s}_f lt 0)
  let missing = missing + (t_lag_{$s}_r lt 0) + (t_lag_{$s}_f lt 0)
  let missing = missing + (t_far_lead_{$s}_r lt 0) + (t_far_lead_{$s}_f lt 0)
  let missing = missing + (t_far_lag_{$s}_r lt 0) + (t_far_lag_{$s}_f lt 0)
end
if missing gt 0
  echo "Error: $&missing switch edges were not found, the pulses did not reach mid-rail"
  quit 1
end

* WIDTHS
let up_width_ps = (t_zero_up_f - t_zero_up_r) * 1e12
let dn_width_ps = (t_zero_dn_f - t_zero_dn_r) * 1e12
let width_mismatch_ps = up_width_ps - dn_width_ps
let lead_up_width_ps = (t_lead_up_f - t_lead_up_r) * 1e12
let lead_dn_width_ps = (t_lead_dn_f - t_lead_dn_r) * 1e12
let lag_up_width_ps = (t_lag_up_f - t_lag_up_r) * 1e12
let lag_dn_width_ps = (t_lag_dn_f - t_lag_dn_r) * 1e12
let far_lead_up_width_ps = (t_far_lead_up_f - t_far_lead_up_r) * 1e12
let far_lead_dn_width_ps = (t_far_lead_dn_f - t_far_lead_dn_r) * 1e12
let far_lag_up_width_ps = (t_far_lag_up_f - t_far_lag_up_r) * 1e12
let far_lag_dn_width_ps = (t_far_lag_dn_f - t_far_lag_dn_r) * 1e12

* OVERLAP AND SKEW
* Overlap is dummy off minus main on, and main off minus dummy on, so a gap reads negative.
let overlaps = unitvec(20)
let skews = unitvec(40)
let k = 0
let j = 0
foreach case zero lead lag far_lead far_lag
  foreach p up dn
    let overlaps[k] = t_{$case}_{$p}_dmy_f - t_{$case}_{$p}_r
    let overlaps[k + 1] = t_{$case}_{$p}_f - t_{$case}_{$p}_dmy_r
    let k = k + 2
    let skews[j] = t_{$case}_{$p}_n_f - t_{$case}_{$p}_r
    let skews[j + 1] = t_{$case}_{$p}_n_r - t_{$case}_{$p}_f
    let skews[j + 2] = t_{$case}_{$p}_dmy_n_r - t_{$case}_{$p}_dmy_f
    let skews[j + 3] = t_{$case}_{$p}_dmy_n_f - t_{$case}_{$p}_dmy_r
    let j = j + 4
  end
end
let up_overlap_on_ps = overlaps[0] * 1e12
let up_overlap_off_ps = overlaps[1] * 1e12
let dn_overlap_on_ps = overlaps[2] * 1e12
let dn_overlap_off_ps = overlaps[3] * 1e12
let overlap_min_ps = vecmin(overlaps) * 1e12
let overlap_max_ps = vecmax(overlaps) * 1e12
let skew_max_ps = vecmax(abs(skews)) * 1e12

* EDGE RATE, 10 to 90% of the main and dummy gates of both sides, in phase
* An output that does not reach both levels within the in-phase pulse is counted in short_swing_count, and
* its edges are left out of edge_max_ps.
let low_level = vdd[0] * 0.1
let high_level = vdd[0] * 0.9
let edges = unitvec(16) * 0
let short_swing_count = 0
let k = 0
foreach s up up_n up_dmy up_dmy_n dn dn_n dn_dmy dn_dmy_n
  let t_low_r = -1
  let t_high_r = -1
  let t_low_f = -1
  let t_high_f = -1
  meas tran t_low_r when v($s)=$&low_level rise=1 td=31.5n
  meas tran t_high_r when v($s)=$&high_level rise=1 td=31.5n
  meas tran t_high_f when v($s)=$&high_level fall=1 td=31.5n
  meas tran t_low_f when v($s)=$&low_level fall=1 td=31.5n
  let late_crossings = (t_low_r gt 33.5n) + (t_high_r gt 33.5n) + (t_low_f gt 33.5n) + (t_high_f gt 33.5n)
  let missing_crossings = (t_low_r lt 0) + (t_high_r lt 0) + (t_low_f lt 0) + (t_high_f lt 0)
  if late_crossings + missing_crossings gt 0
    let short_swing_count = short_swing_count + 1
  else
    let edges[k] = t_high_r - t_low_r
    let edges[k + 1] = t_low_f - t_high_f
  end
  let k = k + 2
end
if short_swing_count gt 7
  echo "Error: no output swung from 10 to 90% of the supply within the in-phase pulse"
  quit 1
end
let edge_max_ps = vecmax(edges) * 1e12

* SUPPLY CURRENT, one in-phase period
meas tran idd_avg avg i(vmeter) from=30n to=40n
let idd_ua = idd_avg * 1e6

print up_width_ps dn_width_ps width_mismatch_ps
print lead_up_width_ps lead_dn_width_ps lag_up_width_ps lag_dn_width_ps
print far_lead_up_width_ps far_lead_dn_width_ps far_lag_up_width_ps far_lag_dn_width_ps
print up_overlap_on_ps up_overlap_off_ps dn_overlap_on_ps dn_overlap_off_ps
print overlap_min_ps overlap_max_ps skew_max_ps
print idd_ua en_low_on_max_mv en_low_dummy_min_mv
print edge_max_ps short_swing_count idd_en_low_static_ua pulse_count_error release_on_max_mv
.endc
.end
