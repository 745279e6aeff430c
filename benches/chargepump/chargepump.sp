chargepump at one corner: up and down currents over the output range, matching, dummy tracking, trim, preset and the replica amplifier's loop

.include ../../blocks/bias.spice
.include ../../blocks/chargepump.spice
.include ../../blocks/loopfilter.spice

* SUPPLIES
vdd_bias vdd_bias 0 {vdd}
vdd_up vdd_up 0 {vdd}
vdd_dn vdd_dn 0 {vdd}
vdd_pre vdd_pre 0 {vdd}
vhi hi 0 {vdd}

* BIAS
* One bias cell per pump, because each iref_cp output feeds one diode. The gate
* lines drive the tails of their consumers (8 units each).
.subckt cp_bias en psel0 psel1 vmid vpreset iref vdd vss
xb en psel0 psel1 vmid vpreset iref vco div out mon vdd vss bias
xvco vco vco vss vss npn13G2 Nx=1
xdiv vdd div vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout vdd out vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon vdd mon vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cp_bias
ren_b en_b hi 1k
rp0_b p0_b 0 1k
rp1_b p1_b 0 1k
xbias_up en_b p0_b p1_b vmid vpre_up iref_up vdd_bias 0 cp_bias
xbias_dn en_b p0_b p1_b vmid_dn vpre_dn iref_dn vdd_bias 0 cp_bias

* CONTROLS
* Static CMOS levels through 1 kohm. The up copy steers up into out and down into the
* dummy; the down copy does the reverse.
.subckt cp_drive pin level
rdrive pin level 1k
.ends cp_drive
vtrim0 t0 0 {vdd}
vtrim1 t1 0 0
vac_up ac_up hi dc 0 ac 1
xd_u1 up_u ac_up cp_drive
xd_u2 upn_u 0 cp_drive
xd_u3 upd_u 0 cp_drive
xd_u4 updn_u hi cp_drive
xd_u5 dn_u 0 cp_drive
xd_u6 dnn_u hi cp_drive
xd_u7 dnd_u hi cp_drive
xd_u8 dndn_u 0 cp_drive
xd_u9 pre_u 0 cp_drive
xd_ua t0_u t0 cp_drive
xd_ub t1_u t1 cp_drive
xd_d1 up_d 0 cp_drive
xd_d2 upn_d hi cp_drive
xd_d3 upd_d hi cp_drive
xd_d4 updn_d 0 cp_drive
xd_d5 dn_d hi cp_drive
xd_d6 dnn_d 0 cp_drive
xd_d7 dnd_d 0 cp_drive
xd_d8 dndn_d hi cp_drive
xd_d9 pre_d 0 cp_drive
xd_da t0_d t0 cp_drive
xd_db t1_d t1 cp_drive

* PUMPS ON A SWEPT OUTPUT
* The replica amplifier can source only about 50 uA, so in the up and down
* copies the pulse left in the dummy pulls the dummy node to a rail, and leakage of
* the off dummy switch adds to the current at 125 C. Matching is therefore read on
* the overlap copy (both pulses in out, as during the reset delay) and tracking on
* the idle copy (both pulses in the dummy, as between reference edges).
vsweep vout 0 {vdd/2}
vaup vout out_up 0
vadn vout out_dn 0
vaidle vout out_idle 0
vaboth vout out_both 0
xcp_up up_u upn_u dn_u dnn_u upd_u updn_u dnd_u dndn_u pre_u t0_u t1_u iref_up vpre_up out_up vdd_up 0 chargepump
xcp_dn up_d upn_d dn_d dnn_d upd_d updn_d dnd_d dndn_d pre_d t0_d t1_d iref_dn vpre_dn out_dn vdd_dn 0 chargepump
xbias_idle en_b p0_b p1_b vmid_idle vpre_idle iref_idle vdd_bias 0 cp_bias
xd_i1 up_i 0 cp_drive
xd_i2 upn_i hi cp_drive
xd_i3 upd_i hi cp_drive
xd_i4 updn_i 0 cp_drive
xd_i5 dn_i 0 cp_drive
xd_i6 dnn_i hi cp_drive
xd_i7 dnd_i hi cp_drive
xd_i8 dndn_i 0 cp_drive
xd_i9 pre_i 0 cp_drive
xd_ia t0_i t0 cp_drive
xd_ib t1_i t1 cp_drive
xcp_idle up_i upn_i dn_i dnn_i upd_i updn_i dnd_i dndn_i pre_i t0_i t1_i iref_idle vpre_idle out_idle vdd_idle 0 chargepump
vdd_idle vdd_idle 0 {vdd}
vdd_both vdd_both 0 {vdd}
xbias_both en_b p0_b p1_b vmid_both vpre_both iref_both vdd_bias 0 cp_bias
xd_b1 up_b hi cp_drive
xd_b2 upn_b 0 cp_drive
xd_b3 upd_b 0 cp_drive
xd_b4 updn_b hi cp_drive
xd_b5 dn_b hi cp_drive
xd_b6 dnn_b 0 cp_drive
xd_b7 dnd_b 0 cp_drive
xd_b8 dndn_b hi cp_drive
xd_b9 pre_b 0 cp_drive
xd_ba t0_b t0 cp_drive
xd_bb t1_b t1 cp_drive
xcp_both up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b t0_b t1_b iref_both vpre_both out_both vdd_both 0 chargepump

* PRESET COPY
* Preset into the loop filter, both pulses steered into the dummy as the PFD holds them
* while disabled. psel is stepped in the control section.
vpsel0 ps0 0 0
vpsel1 ps1 0 0
rp0_p p0_p ps0 1k
rp1_p p1_p ps1 1k
xbias_pre en_b p0_p p1_p vmid_pre vpre_pre iref_pre vdd_pre 0 cp_bias
xd_p1 up_p 0 cp_drive
xd_p2 upn_p hi cp_drive
xd_p3 upd_p hi cp_drive
xd_p4 updn_p 0 cp_drive
xd_p5 dn_p 0 cp_drive
xd_p6 dnn_p hi cp_drive
xd_p7 dnd_p hi cp_drive
xd_p8 dndn_p 0 cp_drive
xd_p9 pre_p hi cp_drive
xd_pa t0_p t0 cp_drive
xd_pb t1_p t1 cp_drive
xcp_pre up_p upn_p dn_p dnn_p upd_p updn_p dnd_p dndn_p pre_p t0_p t1_p iref_pre vpre_pre vctrl vdd_pre 0 chargepump
xlf vctrl vctrl_f 0 loopfilter
xvar vdd vctrl_f vdd vdd sg13_lv_nmos w=10u l=1u ng=1 rfmode=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* REPLICA LOOP
* The amplifier runs on its own. Its inverting input follows the output through 1 kH,
* which closes the loop for the operating point, and takes the AC drive through 1 F.
* The output carries the branches of a second pump whose pulses are both steered into
* out, through switches that are twins of the dummy switches, and the amplifier brings
* its own reservoir. The gate lines are that pump's own (inner nets). In preset mode
* the output also drives the loop filter through copies of the preset switches.
vdd_lg vdd_lg 0 {vdd}
xbias_lg en_b p0_b p1_b vmid_lg vpre_lg iref_lg vdd_bias 0 cp_bias
xcp_lg up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b t0_b t1_b iref_lg vpre_lg lg_out vdd_lg 0 chargepump
vlg_in lg_in 0 {vdd/2}
xamp_lg lg_in lg_fb lg_out xcp_lg.vbn xcp_lg.vbp xcp_lg.vcn xcp_lg.vcp vdd_lg 0 replica_amp
lbreak_lg lg_out lg_fb 1e3
cbreak_lg lg_fb lg_drive 1
vdrive_lg lg_drive 0 dc 0 ac 1

vdd_lp vdd_lp 0 {vdd}
xbias_lp en_b p0_b p1_b vmid_lp vpre_lp iref_lp vdd_bias 0 cp_bias
xcp_lp up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b t0_b t1_b iref_lp vpre_lp lp_out vdd_lp 0 chargepump
xamp_lp vpre_lp lp_fb lp_out xcp_lp.vbn xcp_lp.vbp xcp_lp.vcn xcp_lp.vcp vdd_lp 0 replica_amp
lbreak_lp lp_out lp_fb 1e3
cbreak_lp lp_fb lp_drive 1
vdrive_lp lp_drive 0 dc 0 ac 1
xpo_n_lp lp_out hi lp_pin 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ as xpo_n in the pump
xpo_p_lp lp_out 0 lp_pin vdd_lp sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ as xpo_p in the pump
xlf_lp lp_pin lp_vctrl 0 loopfilter
xvar_lp vdd lp_vctrl vdd vdd sg13_lv_nmos w=10u l=1u ng=1 rfmode=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u       $ as xvar above

* DUMMY PULSE
* 10 uA for 1 ns into the idle copy's dummy node, in the transient at the end only
ipulse 0 xcp_idle.dmy pulse(0 10u 5n 20p 20p 1n 1)

.control

* OPERATING POINT AT VMID
op
let vmid_v = v(vmid)
let vdd_v = v(hi)
let idd_ma = -1e3*i(vdd_idle)
echo "vmid_v = $&vmid_v"
echo "idd_ma = $&idd_ma"
set vmid = "$&vmid_v"
set vddv = "$&vdd_v"

* GATE LOAD OF ONE SWITCH INPUT
ac lin 1 100e6 100e6
let cgate_up_ff = abs(imag(i(vac_up)))/(2*pi*100e6)*1e15
echo "cgate_up_ff = $&cgate_up_ff"

* SWEEP OF THE OUTPUT
dc vsweep 0.2 1.06 0.005
let iup = -1e6*i(vaup)
let idn = 1e6*i(vadn)
let inet = -1e6*i(vaboth)
let track = 1e3*(v(xcp_idle.dmy) - v(vout))
let vlo = $vmid - 0.2
let vhi = $vmid + 0.2
meas dc m_iup_mid find iup at=$vmid
meas dc m_idn_mid find idn at=$vmid
meas dc m_iup_lo find iup at=$&vlo
meas dc m_idn_lo find idn at=$&vlo
meas dc m_iup_hi find iup at=$&vhi
meas dc m_idn_hi find idn at=$&vhi
meas dc m_inet_lo find inet at=$&vlo
meas dc m_inet_mid find inet at=$vmid
meas dc m_inet_hi find inet at=$&vhi
let iup_ua = m_iup_mid
let idn_ua = m_idn_mid
let mm_lo = 200*m_inet_lo/(m_iup_lo + m_idn_lo)
let mm_mid = 200*m_inet_mid/(m_iup_mid + m_idn_mid)
let mm_hi = 200*m_inet_hi/(m_iup_hi + m_idn_hi)
let mismatch_pct = mm_mid
if abs(mm_lo) > abs(mismatch_pct)
  let mismatch_pct = mm_lo
end
if abs(mm_hi) > abs(mismatch_pct)
  let mismatch_pct = mm_hi
end
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_lo_pct = $&mm_lo"
echo "mismatch_mid_pct = $&mm_mid"
echo "mismatch_hi_pct = $&mm_hi"
echo "mismatch_pct = $&mismatch_pct"

* bias lines at vmid, which the replica amplifier shares
meas dc vbn_v find v(xcp_both.vbn) at=$vmid
meas dc vcn_v find v(xcp_both.vcn) at=$vmid
meas dc vbp_v find v(xcp_both.vbp) at=$vmid
meas dc vcp_v find v(xcp_both.vcp) at=$vmid

* cascode sources against the bias units' drains over the window
let hold_dn = 1e3*(v(xcp_both.s_n) - v(xcp_both.tn_ref))
let hold_up = 1e3*(v(xcp_both.s_p) - v(xcp_both.tp_b))
meas dc m_hold_dn_max max hold_dn from=$&vlo to=$&vhi
meas dc m_hold_dn_min min hold_dn from=$&vlo to=$&vhi
meas dc m_hold_up_max max hold_up from=$&vlo to=$&vhi
meas dc m_hold_up_min min hold_up from=$&vlo to=$&vhi
let hold_dn_mv = m_hold_dn_max
if abs(m_hold_dn_min) > abs(m_hold_dn_max)
  let hold_dn_mv = m_hold_dn_min
end
let hold_up_mv = m_hold_up_max
if abs(m_hold_up_min) > abs(m_hold_up_max)
  let hold_up_mv = m_hold_up_min
end
let hold_dn_span_mv = m_hold_dn_max - m_hold_dn_min
let hold_up_span_mv = m_hold_up_max - m_hold_up_min
echo "hold_dn_mv = $&hold_dn_mv"
echo "hold_up_mv = $&hold_up_mv"
echo "hold_dn_span_mv = $&hold_dn_span_mv"
echo "hold_up_span_mv = $&hold_up_span_mv"

* compliance band at the lowest supply
let clo = 0.30
let chi = $vddv - 0.29
meas dc m_iup_cmin min iup from=$&clo to=$&chi
meas dc m_iup_cmax max iup from=$&clo to=$&chi
meas dc m_idn_cmin min idn from=$&clo to=$&chi
meas dc m_idn_cmax max idn from=$&clo to=$&chi
let compliance_up_pct = 100*max(m_iup_cmax - iup_ua, iup_ua - m_iup_cmin)/iup_ua
let compliance_dn_pct = 100*max(m_idn_cmax - idn_ua, idn_ua - m_idn_cmin)/idn_ua
echo "compliance_up_pct = $&compliance_up_pct"
echo "compliance_dn_pct = $&compliance_dn_pct"

* dummy tracking over the window
meas dc m_track_max max track from=$&vlo to=$&vhi
meas dc m_track_min min track from=$&vlo to=$&vhi
let track_mv = m_track_max
if abs(m_track_min) > abs(m_track_max)
  let track_mv = m_track_min
end
echo "track_mv = $&track_mv"
wrdata sweep.txt iup idn inet track

* TRIM CODES AT VMID
* Every op opens a new plot, so each figure is printed or kept as a string at once.
alter vsweep dc = $vmid
alter vtrim0 dc = 0
op
let itrim00_ua = -1e6*i(vaup)
let mtrim00_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
echo "itrim00_ua = $&itrim00_ua"
echo "mtrim00_pct = $&mtrim00_pct"
alter vtrim1 dc = $vddv
op
let itrim10_ua = -1e6*i(vaup)
let mtrim10_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
echo "itrim10_ua = $&itrim10_ua"
echo "mtrim10_pct = $&mtrim10_pct"
alter vtrim0 dc = $vddv
op
let itrim11_ua = -1e6*i(vaup)
let mtrim11_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
echo "itrim11_ua = $&itrim11_ua"
echo "mtrim11_pct = $&mtrim11_pct"
alter vtrim0 dc = $vddv
alter vtrim1 dc = 0

* PRESET AT THE THREE PSEL SETTINGS
op
let pe = 1e3*(v(vctrl) - v(vpre_pre))
let vc = v(vctrl)
echo "vctrl_preset_mid_v = $&vc"
set pe_mid = "$&pe"
alter vpsel0 dc = $vddv
op
let pe = 1e3*(v(vctrl) - v(vpre_pre))
let vc = v(vctrl)
echo "vctrl_preset_lo_v = $&vc"
set pe_lo = "$&pe"
alter vpsel0 dc = 0
alter vpsel1 dc = $vddv
op
let pe = 1e3*(v(vctrl) - v(vpre_pre))
let vc = v(vctrl)
echo "vctrl_preset_hi_v = $&vc"
set pe_hi = "$&pe"
let preset_error_mv = $pe_mid
if abs($pe_lo) > abs(preset_error_mv)
  let preset_error_mv = $pe_lo
end
if abs($pe_hi) > abs(preset_error_mv)
  let preset_error_mv = $pe_hi
end
echo "preset_error_mv = $&preset_error_mv"
* REPLICA LOOP GAIN
* Crossover and phase margin at the three window points, and in preset mode at the
* default psel during the first
let vlo = $vmid - 0.2
let vhi = $vmid + 0.2
set vlo = "$&vlo"
set vhi = "$&vhi"
alter vlg_in dc = $vlo
ac dec 40 1e4 2e9
let loop = -v(lg_out)/v(lg_fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_lo when loop_db=0 fall=1
meas ac ph_lo find loop_deg when loop_db=0 fall=1
let replica_pm_lo_deg = 180 + ph_lo
let replica_fc_lo_mhz = fc_lo/1e6
let loop_p = -v(lp_out)/v(lp_fb)
let loop_p_db = db(loop_p)
let loop_p_deg = 180/pi*cph(loop_p)
meas ac fc_pre when loop_p_db=0 fall=1
meas ac ph_pre find loop_p_deg when loop_p_db=0 fall=1
let replica_pm_preset_deg = 180 + ph_pre
let replica_fc_preset_mhz = fc_pre/1e6
echo "replica_pm_lo_deg = $&replica_pm_lo_deg"
echo "replica_fc_lo_mhz = $&replica_fc_lo_mhz"
echo "replica_pm_preset_deg = $&replica_pm_preset_deg"
echo "replica_fc_preset_mhz = $&replica_fc_preset_mhz"
set pm_lo = "$&replica_pm_lo_deg"
set pm_pre = "$&replica_pm_preset_deg"
alter vlg_in dc = $vmid
ac dec 40 1e4 2e9
let loop = -v(lg_out)/v(lg_fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_mid when loop_db=0 fall=1
meas ac ph_mid find loop_deg when loop_db=0 fall=1
let replica_pm_mid_deg = 180 + ph_mid
let replica_fc_mid_mhz = fc_mid/1e6
echo "replica_pm_mid_deg = $&replica_pm_mid_deg"
echo "replica_fc_mid_mhz = $&replica_fc_mid_mhz"
set pm_mid = "$&replica_pm_mid_deg"
alter vlg_in dc = $vhi
ac dec 40 1e4 2e9
let loop = -v(lg_out)/v(lg_fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hi when loop_db=0 fall=1
meas ac ph_hi find loop_deg when loop_db=0 fall=1
let replica_pm_hi_deg = 180 + ph_hi
let replica_fc_hi_mhz = fc_hi/1e6
echo "replica_pm_hi_deg = $&replica_pm_hi_deg"
echo "replica_fc_hi_mhz = $&replica_fc_hi_mhz"
compose margins values $pm_lo $pm_mid $&replica_pm_hi_deg $pm_pre
let replica_pm_deg = vecmin(margins)
echo "replica_pm_deg = $&replica_pm_deg"

* DUMMY PULSE RESPONSE
* The loop breaks are shorted for the transient. The response is dmy less out, from its
* value before the pulse. The rebound is its largest excursion back towards the pulse
* after the undershoot has passed half its depth.
alter lbreak_lg 1e-9
alter lbreak_lp 1e-9
alter cbreak_lg 1e-18
alter cbreak_lp 1e-18
alter vsweep dc = $vlo
tran 50p 55n 0 100p
let dev = 1e3*(v(xcp_idle.dmy) - v(vout))
meas tran dev_rest find dev at=4.5n
let dev = dev - dev_rest
meas tran dev_peak max dev from=5n to=10n
meas tran dev_under min dev from=5n to=55n
let deep = dev lt 0.5*dev_under
let after_under = time gt vecmax(deep*time)
let pulse_peak_lo_mv = dev_peak
let pulse_undershoot_lo_pct = -100*dev_under/dev_peak
let pulse_rebound_lo_pct = 100*vecmax(dev*after_under)/dev_peak
let outside = abs(dev) gt 0.02*dev_peak
let pulse_settle_lo_ns = 1e9*vecmax(outside*time) - 5
echo "pulse_peak_lo_mv = $&pulse_peak_lo_mv"
echo "pulse_undershoot_lo_pct = $&pulse_undershoot_lo_pct"
echo "pulse_rebound_lo_pct = $&pulse_rebound_lo_pct"
echo "pulse_settle_lo_ns = $&pulse_settle_lo_ns"
alter vsweep dc = $vmid
tran 50p 55n 0 100p
let dev = 1e3*(v(xcp_idle.dmy) - v(vout))
meas tran dev_rest find dev at=4.5n
let dev = dev - dev_rest
meas tran dev_peak max dev from=5n to=10n
meas tran dev_under min dev from=5n to=55n
let deep = dev lt 0.5*dev_under
let after_under = time gt vecmax(deep*time)
let pulse_peak_mid_mv = dev_peak
let pulse_undershoot_mid_pct = -100*dev_under/dev_peak
let pulse_rebound_mid_pct = 100*vecmax(dev*after_under)/dev_peak
let outside = abs(dev) gt 0.02*dev_peak
let pulse_settle_mid_ns = 1e9*vecmax(outside*time) - 5
echo "pulse_peak_mid_mv = $&pulse_peak_mid_mv"
echo "pulse_undershoot_mid_pct = $&pulse_undershoot_mid_pct"
echo "pulse_rebound_mid_pct = $&pulse_rebound_mid_pct"
echo "pulse_settle_mid_ns = $&pulse_settle_mid_ns"
alter vsweep dc = $vhi
tran 50p 55n 0 100p
let dev = 1e3*(v(xcp_idle.dmy) - v(vout))
meas tran dev_rest find dev at=4.5n
let dev = dev - dev_rest
meas tran dev_peak max dev from=5n to=10n
meas tran dev_under min dev from=5n to=55n
let deep = dev lt 0.5*dev_under
let after_under = time gt vecmax(deep*time)
let pulse_peak_hi_mv = dev_peak
let pulse_undershoot_hi_pct = -100*dev_under/dev_peak
let pulse_rebound_hi_pct = 100*vecmax(dev*after_under)/dev_peak
let outside = abs(dev) gt 0.02*dev_peak
let pulse_settle_hi_ns = 1e9*vecmax(outside*time) - 5
echo "pulse_peak_hi_mv = $&pulse_peak_hi_mv"
echo "pulse_undershoot_hi_pct = $&pulse_undershoot_hi_pct"
echo "pulse_rebound_hi_pct = $&pulse_rebound_hi_pct"
echo "pulse_settle_hi_ns = $&pulse_settle_hi_ns"
.endc
.end
