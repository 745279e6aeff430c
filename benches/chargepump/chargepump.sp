chargepump at one corner: up and down currents over the output range, matching, dummy tracking, trim, preset, en low, and the replica amplifier's loop and full leads and lags at every trim code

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
ren_b en_b en 1k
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
ven en 0 {vdd}

* FULL LEADS AND LAGS
* The copies on the swept output hold their static states at the operating point and in the
* sweeps, and run this sequence in the transients: a 1.3 ns lead at 60 ns, a 1.3 ns lag at
* 110 ns, a 10 ns lead at 160 ns and a 10 ns lag at 230 ns, each closed by 250 ps with both
* pulses in out, as the PFD's reset does. The main switch turns on 30 ps before the dummy switch
* turns off, and off 30 ps after it turns on.
.subckt cp_sequence up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n up_dc=0 up_dmy_dc=0 dn_dc=0 dn_dmy_dc=0
vup up 0 dc {up_dc} pwl(0 0 60n 0 60.03n {vdd} 61.58n {vdd} 61.61n 0 111.3n 0 111.33n {vdd} 111.58n {vdd} 111.61n 0
+ 160n 0 160.03n {vdd} 170.28n {vdd} 170.31n 0 240n 0 240.03n {vdd} 240.28n {vdd} 240.31n 0)
vup_dmy up_dmy 0 dc {up_dmy_dc} pwl(0 {vdd} 60.03n {vdd} 60.06n 0 61.55n 0 61.58n {vdd} 111.33n {vdd} 111.36n 0
+ 111.55n 0 111.58n {vdd} 160.03n {vdd} 160.06n 0 170.25n 0 170.28n {vdd} 240.03n {vdd} 240.06n 0 240.25n 0 240.28n {vdd})
vdn dn 0 dc {dn_dc} pwl(0 0 61.3n 0 61.33n {vdd} 61.58n {vdd} 61.61n 0 110n 0 110.03n {vdd} 111.58n {vdd} 111.61n 0
+ 170n 0 170.03n {vdd} 170.28n {vdd} 170.31n 0 230n 0 230.03n {vdd} 240.28n {vdd} 240.31n 0)
vdn_dmy dn_dmy 0 dc {dn_dmy_dc} pwl(0 {vdd} 61.33n {vdd} 61.36n 0 61.55n 0 61.58n {vdd} 110.03n {vdd} 110.06n 0
+ 111.55n 0 111.58n {vdd} 170.03n {vdd} 170.06n 0 170.25n 0 170.28n {vdd} 230.03n {vdd} 230.06n 0 240.25n 0 240.28n {vdd})
bup_n up_n 0 v={vdd}-v(up)
bup_dmy_n up_dmy_n 0 v={vdd}-v(up_dmy)
bdn_n dn_n 0 v={vdd}-v(dn)
bdn_dmy_n dn_dmy_n 0 v={vdd}-v(dn_dmy)
.ends cp_sequence

* The up copy runs at code 0, the down copy at code 2, the overlap copy at code 3 and the idle
* copy at the default code 1. Each copy's trim follows t0 and t1 in the sweeps and takes
* its own code from its series sources in the transients.
xseq_u su1 su2 su5 su6 su3 su4 su7 su8 cp_sequence up_dc={vdd} up_dmy_dc=0 dn_dc=0 dn_dmy_dc={vdd}
vac_up ac_up su1 dc 0 ac 1
xd_u1 up_u ac_up cp_drive
xd_u2 upn_u su2 cp_drive
xd_u3 upd_u su3 cp_drive
xd_u4 updn_u su4 cp_drive
xd_u5 dn_u su5 cp_drive
xd_u6 dnn_u su6 cp_drive
xd_u7 dnd_u su7 cp_drive
xd_u8 dndn_u su8 cp_drive
xd_u9 pre_u 0 cp_drive
vt0_u t0u t0 0
vt1_u t1u t1 0
xd_ua t0_u t0u cp_drive
xd_ub t1_u t1u cp_drive
xseq_d sd1 sd2 sd5 sd6 sd3 sd4 sd7 sd8 cp_sequence up_dc=0 up_dmy_dc={vdd} dn_dc={vdd} dn_dmy_dc=0
xd_d1 up_d sd1 cp_drive
xd_d2 upn_d sd2 cp_drive
xd_d3 upd_d sd3 cp_drive
xd_d4 updn_d sd4 cp_drive
xd_d5 dn_d sd5 cp_drive
xd_d6 dnn_d sd6 cp_drive
xd_d7 dnd_d sd7 cp_drive
xd_d8 dndn_d sd8 cp_drive
xd_d9 pre_d 0 cp_drive
vt0_d t0d t0 0
vt1_d t1d t1 0
xd_da t0_d t0d cp_drive
xd_db t1_d t1d cp_drive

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
xseq_i si1 si2 si5 si6 si3 si4 si7 si8 cp_sequence up_dc=0 up_dmy_dc={vdd} dn_dc=0 dn_dmy_dc={vdd}
xd_i1 up_i si1 cp_drive
xd_i2 upn_i si2 cp_drive
xd_i3 upd_i si3 cp_drive
xd_i4 updn_i si4 cp_drive
xd_i5 dn_i si5 cp_drive
xd_i6 dnn_i si6 cp_drive
xd_i7 dnd_i si7 cp_drive
xd_i8 dndn_i si8 cp_drive
xd_i9 pre_i 0 cp_drive
vt0_i t0i t0 0
vt1_i t1i t1 0
xd_ia t0_i t0i cp_drive
xd_ib t1_i t1i cp_drive
xcp_idle up_i upn_i dn_i dnn_i upd_i updn_i dnd_i dndn_i pre_i t0_i t1_i iref_idle vpre_idle out_idle vdd_idle 0 chargepump
vdd_idle vdd_idle 0 {vdd}
vdd_both vdd_both 0 {vdd}
xbias_both en_b p0_b p1_b vmid_both vpre_both iref_both vdd_bias 0 cp_bias
xseq_b sb1 sb2 sb5 sb6 sb3 sb4 sb7 sb8 cp_sequence up_dc={vdd} up_dmy_dc=0 dn_dc={vdd} dn_dmy_dc=0
xd_o1 up_o sb1 cp_drive
xd_o2 upn_o sb2 cp_drive
xd_o3 upd_o sb3 cp_drive
xd_o4 updn_o sb4 cp_drive
xd_o5 dn_o sb5 cp_drive
xd_o6 dnn_o sb6 cp_drive
xd_o7 dnd_o sb7 cp_drive
xd_o8 dndn_o sb8 cp_drive
xd_o9 pre_o 0 cp_drive
vt0_o t0o t0 0
vt1_o t1o t1 0
xd_oa t0_o t0o cp_drive
xd_ob t1_o t1o cp_drive
xcp_both up_o upn_o dn_o dnn_o upd_o updn_o dnd_o dndn_o pre_o t0_o t1_o iref_both vpre_both out_both vdd_both 0 chargepump

* Static gates with both pulses in out, for the copies of the replica loop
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

* PRESET COPY
* Preset into the loop filter, both pulses steered into the dummy as the PFD holds them
* while disabled. psel is stepped in the control section, and the trim stays at code 1.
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
xd_pa t0_p hi cp_drive
xd_pb t1_p 0 cp_drive
xcp_pre up_p upn_p dn_p dnn_p upd_p updn_p dnd_p dndn_p pre_p t0_p t1_p iref_pre vpre_pre vctrl vdd_pre 0 chargepump
xlf vctrl vctrl_f 0 loopfilter
xvar vdd vctrl_f vdd vdd sg13_lv_nmos w=10u l=1u ng=1 rfmode=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* REPLICA LOOP
* Each amplifier runs on its own. Its inverting input follows the output through 1 kH,
* which closes the loop for the operating point, and takes the AC drive through 1 F.
* The output carries the branches of a second pump whose pulses are both steered into
* out, through switches that are twins of the dummy switches, and the amplifier brings
* its own reservoir. The gate and trim lines are that pump's own (inner nets). One copy
* sits at each window point. In preset mode the output also drives the loop filter
* through copies of the preset switches.
.subckt replica_loop inp out fb drive en p0 p1 t0 t1 up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n pre
vdd_l vdd_l 0 {vdd}
xbias en p0 p1 vmid vpre iref vdd_l 0 cp_bias
xcp up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n pre t0 t1 iref vpre out vdd_l 0 chargepump
xamp inp fb out xcp.vbn xcp.vbp xcp.bp_t0 xcp.bp_t1 t0 t1 xcp.vcn xcp.vcp vdd_l 0 replica_amp
lbreak out fb 1e3
cbreak fb drive 1
.ends replica_loop
vlg_lo lg_lo_in 0 {vdd/2}
vlg_mid lg_mid_in 0 {vdd/2}
vlg_hi lg_hi_in 0 {vdd/2}
vdrive_lg lg_drive 0 dc 0 ac 1
xlg_lo lg_lo_in lg_lo_out lg_lo_fb lg_drive en_b p0_b p1_b t0_b t1_b up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b replica_loop
xlg_mid lg_mid_in lg_mid_out lg_mid_fb lg_drive en_b p0_b p1_b t0_b t1_b up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b replica_loop
xlg_hi lg_hi_in lg_hi_out lg_hi_fb lg_drive en_b p0_b p1_b t0_b t1_b up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b replica_loop

vdd_lp vdd_lp 0 {vdd}
xbias_lp en_b p0_b p1_b vmid_lp vpre_lp iref_lp vdd_bias 0 cp_bias
xcp_lp up_b upn_b dn_b dnn_b upd_b updn_b dnd_b dndn_b pre_b t0_b t1_b iref_lp vpre_lp lp_out vdd_lp 0 chargepump
xamp_lp vpre_lp lp_fb lp_out xcp_lp.vbn xcp_lp.vbp xcp_lp.bp_t0 xcp_lp.bp_t1 t0_b t1_b xcp_lp.vcn xcp_lp.vcp vdd_lp 0 replica_amp
lbreak_lp lp_out lp_fb 1e3
cbreak_lp lp_fb lp_drive 1
vdrive_lp lp_drive 0 dc 0 ac 1
xpo_n_lp lp_out hi lp_pin 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ as xpo_n in the pump
xpo_p_lp lp_out 0 lp_pin vdd_lp sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ as xpo_p in the pump
xlf_lp lp_pin lp_vctrl 0 loopfilter
xvar_lp vdd lp_vctrl vdd vdd sg13_lv_nmos w=10u l=1u ng=1 rfmode=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u       $ as xvar above

* DUMMY PULSE
* 10 uA for 1 ns into the idle copy's dummy node, in the transients only
ipulse 0 xcp_idle.dmy pulse(0 10u 5n 20p 20p 1n 1)

.control

* SWEEP OF THE OUTPUT
* Every analysis opens a new plot, so each figure is printed or kept as a string at once.
dc vsweep 0.2 1.06 0.005
let vmid_v = v(vmid)[0]
let vdd_v = v(hi)[0]
set vmid = "$&vmid_v"
set vddv = "$&vdd_v"
let idle_supply = -1e3*i(vdd_idle)
let idd_ma = -1
meas dc idd_ma find idle_supply at=$vmid
if idd_ma < 0
  echo "Error: no supply current of the idle copy at vmid"
  quit 1
end
echo "vmid_v = $&vmid_v"
echo "idd_ma = $&idd_ma"
set idle_ma = "$&idd_ma"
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

* TRIM CODES, PRESET AND EN LOW AT VMID
* Each operating point costs as much as a sweep, so psel steps with the trim code: code 0 with
* psel 01, code 2 with psel 10, then code 3, then en low. The preset copy keeps code 1, and
* psel 00 is read from the sweep. The idle copy's supply feeds the pump alone; its bias cell
* is on vdd_bias.
let vctrl_preset_mid_v = v(vctrl)[0]
let pe_mid = 1e3*(v(vctrl)[0] - v(vpre_pre)[0])
set pe_mid = "$&pe_mid"
echo "vctrl_preset_mid_v = $&vctrl_preset_mid_v"
alter vsweep dc = $vmid
alter vtrim0 dc = 0
alter vpsel0 dc = $vddv
op
let itrim00_ua = -1e6*i(vaup)
let mtrim00_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
let vctrl_preset_lo_v = v(vctrl)
let pe = 1e3*(v(vctrl) - v(vpre_pre))
echo "itrim00_ua = $&itrim00_ua"
echo "mtrim00_pct = $&mtrim00_pct"
echo "vctrl_preset_lo_v = $&vctrl_preset_lo_v"
set pe_lo = "$&pe"
alter vtrim1 dc = $vddv
alter vpsel0 dc = 0
alter vpsel1 dc = $vddv
op
let itrim10_ua = -1e6*i(vaup)
let mtrim10_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
let vctrl_preset_hi_v = v(vctrl)
let pe = 1e3*(v(vctrl) - v(vpre_pre))
echo "itrim10_ua = $&itrim10_ua"
echo "mtrim10_pct = $&mtrim10_pct"
echo "vctrl_preset_hi_v = $&vctrl_preset_hi_v"
set pe_hi = "$&pe"
alter vtrim0 dc = $vddv
alter vpsel1 dc = 0
op
let itrim11_ua = -1e6*i(vaup)
let mtrim11_pct = -200*i(vaboth)/(i(vadn) - i(vaup))
echo "itrim11_ua = $&itrim11_ua"
echo "mtrim11_pct = $&mtrim11_pct"
let preset_error_mv = $pe_mid
if abs($pe_lo) > abs(preset_error_mv)
  let preset_error_mv = $pe_lo
end
if abs($pe_hi) > abs(preset_error_mv)
  let preset_error_mv = $pe_hi
end
echo "preset_error_mv = $&preset_error_mv"
alter vtrim1 dc = 0
alter ven dc = 0
op
let pump_en_low_ua = 1e6*abs(i(vdd_idle))
let pump_on_ua = 1e3*$idle_ma
let pump_en_low_pct = 100*pump_en_low_ua/pump_on_ua
echo "pump_en_low_ua = $&pump_en_low_ua"
echo "pump_en_low_pct = $&pump_en_low_pct"
alter ven dc = $vddv

* REPLICA LOOP GAIN AT EVERY TRIM CODE
* Crossover and phase margin at the three window points and in preset mode at the default
* psel. Every figure is preset to -1, because a failed meas leaves the old value in place.
* The gate load of one switch input is read in the run at the default code.
let vlo = $vmid - 0.2
let vhi = $vmid + 0.2
set vlo = "$&vlo"
set vhi = "$&vhi"
alter vlg_lo dc = $vlo
alter vlg_mid dc = $vmid
alter vlg_hi dc = $vhi
set margins = ( )
foreach code 0 1 2 3
  let bit0 = $vddv*(($code eq 1) or ($code eq 3))
  let bit1 = $vddv*($code ge 2)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  ac dec 40 1e4 2e9
  let missing = 0
  if $code eq 1
    let cgate_up_ff = -1
    let gate_admittance = imag(i(vac_up))
    meas ac cgate_at find gate_admittance at=100e6
    let cgate_up_ff = abs(cgate_at)/(2*pi*100e6)*1e15
    echo "cgate_up_ff = $&cgate_up_ff"
  end
  foreach point lo mid hi
    let loop = -v(lg_{$point}_out)/v(lg_{$point}_fb)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let fc_{$point} = -1
    let ph_{$point} = 1
    meas ac fc_{$point} when loop_db=0 fall=1
    meas ac ph_{$point} find loop_deg when loop_db=0 fall=1
    let missing = missing + (fc_{$point} lt 0) + (ph_{$point} gt 0)
  end
  let loop = -v(lp_out)/v(lp_fb)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let fc_preset = -1
  let ph_preset = 1
  meas ac fc_preset when loop_db=0 fall=1
  meas ac ph_preset find loop_deg when loop_db=0 fall=1
  let missing = missing + (fc_preset lt 0) + (ph_preset gt 0)
  if missing gt 0
    echo "Error: the replica loop gain did not cross 0 dB at trim code $code"
    quit 1
  end
  foreach point lo mid hi preset
    let pm = 180 + ph_{$point}
    let fc = fc_{$point}/1e6
    echo "replica_pm_{$point}_code{$code}_deg = $&pm"
    echo "replica_fc_{$point}_code{$code}_mhz = $&fc"
    set margins = ( $margins $&pm )
  end
end
compose margin_list values $margins
let replica_pm_deg = vecmin(margin_list)
echo "replica_pm_deg = $&replica_pm_deg"
alter vtrim0 dc = $vddv
alter vtrim1 dc = 0

* DUMMY PULSE RESPONSE AND FULL LEADS AND LAGS
* One transient at each window point. The loop breaks are shorted for it. The global trim
* lines go to code 0, so each copy on the swept output runs at its own code: up copy 0, idle
* copy 1, down copy 2, overlap copy 3.
* The 10 uA pulse goes into the idle copy at 5 ns. Its response is dmy less out, from its
* value before the pulse, up to 55 ns. The rebound is its largest excursion back towards
* the pulse after the undershoot has passed half its depth.
* At vmid the run goes on to 300 ns, and from 60 ns every copy runs the full leads and lags of
* its sequence. The departure is the largest |dmy - out| from each pulse's start to the next
* one's, in mV, and the rest is the largest |dmy - out| just before a pulse. The full pulses
* run at vmid only: they are the bench's costliest part, and at tt the window ends read within
* a few percent of vmid (note "Pump: replica amplifier at every trim code").
alter l.xlg_lo.lbreak 1e-9
alter l.xlg_mid.lbreak 1e-9
alter l.xlg_hi.lbreak 1e-9
alter lbreak_lp 1e-9
alter c.xlg_lo.cbreak 1e-18
alter c.xlg_mid.cbreak 1e-18
alter c.xlg_hi.cbreak 1e-18
alter cbreak_lp 1e-18
alter vtrim0 dc = 0
alter vt0_i dc = $vddv
alter vt1_d dc = $vddv
alter vt0_o dc = $vddv
alter vt1_o dc = $vddv
set levels = ( $vlo $vhi $vmid )
set stops = ( 55n 55n 300n )
foreach point lo hi mid
  alter vsweep dc = $levels[1]
  tran 0.1n $stops[1] 0 1n
  shift levels
  shift stops
  let dev = 1e3*(v(xcp_idle.dmy) - v(vout))
  let dev_rest = 1e9
  meas tran dev_rest find dev at=4.5n
  if abs(dev_rest) gt 1e3
    echo "Error: no rest value before the dummy pulse at $point"
    quit 1
  end
  let dev = dev - dev_rest
  let early = time lt 55n
  let dev_peak = -1
  let dev_under = 1
  meas tran dev_peak max dev from=5n to=10n
  meas tran dev_under min dev from=5n to=55n
  if (dev_peak le 0) or (dev_under ge 0)
    echo "Error: no response to the dummy pulse at $point"
    quit 1
  end
  let deep = (dev lt 0.5*dev_under)*early
  let after_under = (time gt vecmax(deep*time))*early
  let undershoot = -100*dev_under/dev_peak
  let rebound = 100*vecmax(dev*after_under)/dev_peak
  let outside = (abs(dev) gt 0.02*dev_peak)*early
  let settle = 1e9*vecmax(outside*time) - 5
  echo "pulse_peak_{$point}_mv = $&dev_peak"
  echo "pulse_undershoot_{$point}_pct = $&undershoot"
  echo "pulse_rebound_{$point}_pct = $&rebound"
  echo "pulse_settle_{$point}_ns = $&settle"
end

* DEPARTURES BY CODE
* From the run at vmid, the last plot.
let full_pulse_rest_mv = 0
let dummy_departure_mv = 0
foreach code 0 1 2 3
  if $code eq 0
    set copy = up
  end
  if $code eq 1
    set copy = idle
  end
  if $code eq 2
    set copy = dn
  end
  if $code eq 3
    set copy = both
  end
  let away = 1e3*abs(v(xcp_{$copy}.dmy) - v(vout))
  let d1 = -1
  let d2 = -1
  let d3 = -1
  let d4 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran d1 max away from=60n to=110n
  meas tran d2 max away from=110n to=160n
  meas tran d3 max away from=160n to=230n
  meas tran d4 max away from=230n to=300n
  meas tran r1 find away at=59.9n
  meas tran r2 find away at=109.9n
  meas tran r3 find away at=159.9n
  meas tran r4 find away at=229.9n
  let failed = (d1 lt 0) + (d2 lt 0) + (d3 lt 0) + (d4 lt 0) + (r1 lt 0) + (r2 lt 0) + (r3 lt 0) + (r4 lt 0)
  if failed gt 0
    echo "Error: no departure of the $copy copy's dummy at code $code"
    quit 1
  end
  echo "departure_lead13_code{$code}_mv = $&d1"
  echo "departure_lag13_code{$code}_mv = $&d2"
  echo "departure_lead10_code{$code}_mv = $&d3"
  echo "departure_lag10_code{$code}_mv = $&d4"
  let dummy_departure_mv = max(dummy_departure_mv, max(max(d1, d2), max(d3, d4)))
  let full_pulse_rest_mv = max(full_pulse_rest_mv, max(max(r1, r2), max(r3, r4)))
end
echo "full_pulse_rest_mv = $&full_pulse_rest_mv"
echo "dummy_departure_mv = $&dummy_departure_mv"
.endc
.end
