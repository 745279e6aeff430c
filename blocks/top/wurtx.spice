.subckt wurtx ref r0 r1 r2 r3 r4 b0 b1 b2 b3 b4 en pfd_en psel0 psel1 preset trim0 trim1 mon_en
+ out_p out_n div mon_out vctrl tank_p tank_n vdd vss

* BIAS
xbias en psel0 psel1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd vss bias

* PFD, PUMP AND FILTER
* The PFD takes div through its own kit buffer and wire, the same as every bench puts on ref, so that both
* ports see equal edges. The port div keeps the MMD output for the logic.
xdiv_buffer pfd_div div vdd vss sg13g2_buf_4
xpfd ref pfd_div pfd_en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd vss pfd
xcp up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref_cp vpreset cp_out vdd vss chargepump
xlf cp_out vctrl vss loopfilter

* CLOCK PATH AND MMD
xclock tank_p tank_n vctrl b0 b1 b2 b3 b4 mon_en out_p out_n half_p half_n mon_out
+ ibias_vco ibias_div ibias_out ibias_mon vdd vss wurtx_clock
xmmd half_p half_n r0 r1 r2 r3 r4 div ibias_div vdd vss mmd

* WIRE LOADS
* The pump-to-filter and control nets are long because the filter's MIM sits apart from the core.
xw_ref ref vss cparasitic c=8f
xw_pfd_div pfd_div vss cparasitic c=8f
xw_up up vss cparasitic c=4f
xw_up_n up_n vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_dn_n dn_n vss cparasitic c=4f
xw_up_dmy up_dmy vss cparasitic c=4f
xw_up_dmy_n up_dmy_n vss cparasitic c=4f
xw_dn_dmy dn_dmy vss cparasitic c=4f
xw_dn_dmy_n dn_dmy_n vss cparasitic c=4f
xw_cp_out cp_out vss cparasitic c=20f
xw_vctrl vctrl vss cparasitic c=20f
xw_vmid vmid vss cparasitic c=10f
xw_vpreset vpreset vss cparasitic c=10f
xw_iref_cp iref_cp vss cparasitic c=10f
xw_ibias_vco ibias_vco vss cparasitic c=10f
xw_ibias_div ibias_div vss cparasitic c=15f
xw_ibias_out ibias_out vss cparasitic c=10f
xw_ibias_mon ibias_mon vss cparasitic c=10f
.ends wurtx

.subckt wurtx_clock tank_p tank_n vctrl b0 b1 b2 b3 b4 mon_en out_p out_n half_p half_n mon_out
+ ibias_vco ibias_div ibias_out ibias_mon vdd vss

* OSCILLATOR
xvco tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias_vco vdd vss vco
xcoil tank_p tank_n vdd vss coil

* DIVIDE-BY-2, MONITOR AND OUTPUT
xdiv2 tank_p tank_n half_p half_n ibias_div vdd vss div2
xmon half_p half_n mon_en mon_out ibias_mon vdd vss monitor_div
xout tank_p tank_n out_p out_n ibias_out vdd vss outbuf

* WIRE LOADS
xw_tank_p tank_p vss cparasitic c=10f
xw_tank_n tank_n vss cparasitic c=10f
xw_half_p half_p vss cparasitic c=8f
xw_half_n half_n vss cparasitic c=8f
.ends wurtx_clock
