monitor_div from a 1.5625 GHz div2 stand-in into a kit flip-flop clock input

.include ../../blocks/monitor_div.spice
.include ../../blocks/bias.spice

.param freq=1.5625e9 amp=0.15 rsource=300 ton=5n

* SUPPLIES
vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}

* BIAS
rbias_en bias_en vdd_aux 1k
rbias_p0 bias_p0 0 1k
rbias_p1 bias_p1 0 1k
xbias bias_en bias_p0 bias_p1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd_aux 0 bias

* Other consumers of the bias lines: the pump diode and the oscillator replica.
xcp_diode iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xvco_replica ibias_vco ibias_vco 0 0 npn13G2 Nx=1

* DIV2 STAND-IN
vdiv_p src_p 0 dc {vdd-amp} sin({vdd-amp} {amp} {freq} 0 0 0)
vdiv_n src_n 0 dc {vdd-amp} sin({vdd-amp} {amp} {freq} 0 0 180)
rsrc_p src_p div_p {rsource}
rsrc_n src_n div_n {rsource}

* ENABLE
* Low for the first 5 ns to read the disabled current, then high through a kit buffer.
* Currents are averaged over whole input cycles, so coupling through the gates cancels.
ven en_src 0 pwl(0 0 {ton} 0 {ton+50p} {vdd})
xen_buf en en_src vdd_aux 0 sg13g2_buf_1

xdut div_p div_n en out ibias_mon vdd_dut 0 monitor_div

* LOAD: FLIP-FLOP CLOCK INPUT AND WIRE
xload load_q out load_q vdd_aux vdd_aux 0 sg13g2_dfrbpq_1
xwire out 0 cparasitic c=15f

.tran 12.8p 240n

.control
run

let vhalf = mean(v(vdd_dut))/2
let tin = 1/1.5625e9

* SUPPLY CURRENT
let idd_off = 1
meas tran idd_off avg i(vdut) from=1.28n to=4.48n
let idd_on = 1
meas tran idd_on avg i(vdut) from=35.2n to=240n
if idd_on >= 0
  echo "ERROR: supply current not measured"
  quit 1
end
let idd_ma = -idd_on*1000
let idd_off_ua = -idd_off*1e6
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"

* DIVISION RATIO
* Every output period must be 16 input periods within a quarter period, so one missed
* or extra input edge anywhere in the run shows as an error.
let periods = 20
let errors = 0
let t_first = 0
meas tran t_first when v(out)=$&vhalf rise=2
let t_last = t_first
let k = 1
while k <= periods
  let r = k + 2
  let t_edge = 0
  meas tran t_edge when v(out)=$&vhalf rise=$&r
  if abs(t_edge - t_last - 16*tin) > 0.25*tin
    let errors = errors + 1
  end
  let t_last = t_edge
  let k = k + 1
end
if t_first <= 0
  echo "ERROR: no output edges"
  quit 1
end
let out_freq_mhz = periods/(t_last - t_first)/1e6
let ratio = 1.5625e3/out_freq_mhz
echo "out_freq_mhz = $&out_freq_mhz"
echo "ratio = $&ratio"
echo "ratio_errors = $&errors"
if errors > 0
  echo "ERROR: output periods that are not 16 input periods"
  quit 1
end
quit 0
.endc

.end
