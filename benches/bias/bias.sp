bias cell at one corner: levels, currents into their consumer loads, supply current, start-up

.include ../../blocks/bias.spice

* SUPPLIES
* Each copy has its own supply source, so its current can be read alone.
vdd_mid vdd_mid 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_hi vdd_hi 0 {vdd}
vdd_off vdd_off 0 {vdd}
vdd_up vdd_up 0 {vdd}
vdd_load vdd_load 0 {vdd}

* CMOS CONTROLS
* Static levels through 1 kohm, as from a kit buffer.
rh_mid en_mid vdd_mid 1k
rl0_mid p0_mid 0 1k
rl1_mid p1_mid 0 1k
rh_lo en_lo vdd_lo 1k
rh0_lo p0_lo vdd_lo 1k
rl1_lo p1_lo 0 1k
rh_hi en_hi vdd_hi 1k
rl0_hi p0_hi 0 1k
rh1_hi p1_hi vdd_hi 1k
rl_off en_off 0 1k
rl0_off p0_off 0 1k
rl1_off p1_off 0 1k

* BIAS COPIES: psel 00, 01, 10 and disabled
xmid en_mid p0_mid p1_mid vmid vpre_mid cp_mid vco_mid div_mid out_mid mon_mid vdd_mid 0 bias
xlo en_lo p0_lo p1_lo vmid_lo vpre_lo cp_lo vco_lo div_lo out_lo mon_lo vdd_lo 0 bias
xhi en_hi p0_hi p1_hi vmid_hi vpre_hi cp_hi vco_hi div_hi out_hi mon_hi vdd_hi 0 bias
xoff en_off p0_off p1_off vmid_off vpre_off cp_off vco_off div_off out_off mon_off vdd_off 0 bias

* LOADS
* The pump input is its drop resistor on a unit sink diode (the pump cascode is left
* out), and the oscillator replica is one npn13G2 diode. Each gate line drives one
* consumer unit device whose drain sits at a CML tail level of 0.5 V.
.subckt bias_loads cp vco div out mon tail vss
vacp cp cpd 0
vavco vco vcod 0
vadiv tail ddiv 0
vaout tail dout 0
vamon tail dmon 0
xrcp cpd cpb vss rppd w=1u l=26u
xcp cpb cpb vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xvco vcod vcod vss vss npn13G2 Nx=1
xudiv ddiv div vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuout dout out vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xumon dmon mon vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_loads
vtail tail 0 0.5
xl_mid cp_mid vco_mid div_mid out_mid mon_mid tail 0 bias_loads
xl_lo cp_lo vco_lo div_lo out_lo mon_lo tail 0 bias_loads
xl_hi cp_hi vco_hi div_hi out_hi mon_hi tail 0 bias_loads
xl_off cp_off vco_off div_off out_off mon_off tail 0 bias_loads

* START-UP COPY
* en rises at 100 ns with a 50 ps edge through 1 kohm. Trap rang on the kit's stiff internal nodes
* after the kick, by 3% of the reference current from one step to the next, and xmu damps it.
.option xmu=0.49
ven en_up_s 0 pwl(0 0 100n 0 100.05n {vdd})
ren en_up_s en_up 1k
rl0_up p0_up 0 1k
rl1_up p1_up 0 1k
xup en_up p0_up p1_up vmid_up vpre_up cp_up vco_up div_up out_up mon_up vdd_up 0 bias
xl_up cp_up vco_up div_up out_up mon_up tail 0 bias_loads

.control
op
let vmid_v = v(vmid)
let vpreset_mid_v = v(vpre_mid)
let vpreset_lo_v = v(vpre_lo)
let vpreset_hi_v = v(vpre_hi)
let iref_cp_ua = 1e6*i(v.xl_mid.vacp)
let ibias_vco_ua = 1e6*i(v.xl_mid.vavco)
let ibias_div_ua = 1e6*i(v.xl_mid.vadiv)
let ibias_out_ua = 1e6*i(v.xl_mid.vaout)
let ibias_mon_ua = 1e6*i(v.xl_mid.vamon)
let idd_ma = -1e3*i(vdd_mid)
let idd_off_ua = -1e6*i(vdd_off)
let vpreset_off_v = v(vpre_off)

* worst current among the three preset settings
let spread_lo = abs(i(v.xl_lo.vacp)/i(v.xl_mid.vacp) - 1)
let spread_hi = abs(i(v.xl_hi.vacp)/i(v.xl_mid.vacp) - 1)
let iref_psel_pct = 100*max(spread_lo, spread_hi)

echo "vmid_v = $&vmid_v"
echo "vpreset_mid_v = $&vpreset_mid_v"
echo "vpreset_lo_v = $&vpreset_lo_v"
echo "vpreset_hi_v = $&vpreset_hi_v"
echo "iref_cp_ua = $&iref_cp_ua"
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "ibias_div_ua = $&ibias_div_ua"
echo "ibias_out_ua = $&ibias_out_ua"
echo "ibias_mon_ua = $&ibias_mon_ua"
echo "iref_psel_pct = $&iref_psel_pct"
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"

* The start-up kick overshoots, so the start is the last time the pump's reference lies more than
* 1% from its mean over the last 100 ns, from either side.
tran 1n 3u
meas tran m_icp_end avg i(v.xl_up.vacp) from=2.9u to=3u
let late = abs(i(v.xl_up.vacp)/m_icp_end - 1) gt 0.01
let m_settle = vecmax(late*time)
let startup_ns = 1e9*(m_settle - 100n)

if startup_ns < 0
  echo "bias: start-up measure failed"
  quit 1
end

echo "startup_ns = $&startup_ns"
.endc
.end
