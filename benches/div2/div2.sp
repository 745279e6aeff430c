div2 from the tank stand-in into the first MMD cell and the monitor divider

.include ../../blocks/div2.spice
.include ../../blocks/div23_cml.spice
.include ../../blocks/monitor_div.spice
.include ../../blocks/bias.spice

.param freq=3.125e9 amp=0.3 rsource=150

* SUPPLIES
vdut vdd_dut 0 {vdd}
vaux vdd_aux 0 {vdd}

* BIAS
rbias_en bias_en vdd_aux 1k
rbias_p0 bias_p0 0 1k
rbias_p1 bias_p1 0 1k
xbias bias_en bias_p0 bias_p1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd_aux 0 bias
xcp_diode iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xvco_replica ibias_vco ibias_vco 0 0 npn13G2 Nx=1

* TANK STAND-IN
vtank_p src_p 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 0)
vtank_n src_n 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 180)
rsrc_p src_p tank_p {rsource}
rsrc_n src_n tank_n {rsource}

xdut tank_p tank_n out_p out_n ibias_div vdd_dut 0 div2

* The symmetric latches need a kick to leave the balanced state, as noise would give.
ikick out_p 0 pulse(0 300u 0.2n 20p 20p 200p 1)

* LOADS
* The first MMD cell runs with its mod and program inputs low, so it divides by 2.
rmod mod_low 0 1k
xcell1 out_p out_n mod_low mod_low cell1_p cell1_n cell1_mod ibias_div vdd_aux 0 div23_cml
rmon_en mon_en vdd_aux 1k
xmon out_p out_n mon_en mon_out ibias_mon vdd_aux 0 monitor_div
xw_mon mon_out 0 cparasitic c=5f

* The first 10 ns let the coupling caps settle.
.tran 3.2p 20n

.control
run

let t_first = 0
let t_last = 0
let idd_avg = 1
let i_peak = 0
let v_peak = 0
let v_mid = 0
meas tran t_first when v(out_p)=v(out_n) rise=20
meas tran t_last when v(out_p)=v(out_n) rise=30
meas tran idd_avg avg i(vdut) from=10n to=20n
let i_in = (v(src_p) - v(tank_p)) / 150
meas tran i_peak max i_in from=10n to=20n
meas tran v_peak max v(tank_p) from=10n to=20n
meas tran v_mid avg v(tank_p) from=10n to=20n
if t_first <= 10n
  echo "ERROR: div2 output did not toggle"
  quit 1
end
if t_last <= t_first
  echo "ERROR: div2 output period not measured"
  quit 1
end
if idd_avg >= 0
  echo "ERROR: supply current not measured"
  quit 1
end
if i_peak <= 0 | v_peak <= v_mid
  echo "ERROR: input current not measured"
  quit 1
end
let out_freq_ghz = 10 / (t_last - t_first) / 1e9
let idd_ma = -idd_avg * 1000
* Peak input current over peak swing at 3.125 GHz, taken as capacitive, seen by one tank side.
let tank_load_ff = i_peak / (2 * pi * 3.125e9 * (v_peak - v_mid)) * 1e15
echo "out_freq_ghz = $&out_freq_ghz"
echo "idd_ma = $&idd_ma"
echo "tank_load_ff = $&tank_load_ff"
quit 0
.endc

.end
