outbuf into the serializer clock input model

.include ../../blocks/outbuf.spice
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

* Other consumers of the bias lines: the pump diode and the oscillator replica.
xcp_diode iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xvco_replica ibias_vco ibias_vco 0 0 npn13G2 Nx=1

* TANK STAND-IN
vtank_p src_p 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 0)
vtank_n src_n 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 180)
rsrc_p src_p tank_p {rsource}
rsrc_n src_n tank_n {rsource}

xdut tank_p tank_n out_p out_n ibias_out vdd_dut 0 outbuf

* SERIALIZER CLOCK INPUT MODEL
xgate_p out_p 0 cap_cmim w=6.3u l=6.3u
xgate_n out_n 0 cap_cmim w=6.3u l=6.3u
xwire_p out_p 0 cparasitic c=40f
xwire_n out_n 0 cparasitic c=40f

* Only the last 20 cycles are kept, after 30 cycles for the coupling caps to settle.
.tran 1p 16n 9.6n

.control
run

let idd_avg = 1
meas tran idd_avg avg i(vdut) from=9.6n to=16n
if idd_avg >= 0
  echo "ERROR: supply current not measured"
  quit 1
end
let idd_ma = -idd_avg*1000
echo "idd_ma = $&idd_ma"

let diff = v(out_p) - v(out_n)
wrdata outbuf_diff.txt diff
quit 0
.endc

.end
