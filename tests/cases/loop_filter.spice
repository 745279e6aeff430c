.subckt loopfilter in out vss
xc1 in vss cap_cmim w=36.46u l=36.46u
xr2 in n2 vss rppd w=1u
+ l=65.9u
xc2 n2 vss cap_cmim w=57.68u l=57.68u m=24
xr3 in out vss rppd w=1u l=23.1u
xc3 out vss cap_cmim w=44.67u l=44.67u
xp_n2 n2 vss cparasitic c=5f
.ends loopfilter

.subckt wurtx cp_out vctrl vdd vss
xlf cp_out vctrl vss loopfilter
xw_ref ref vss cparasitic c=8f
xw_cp_out cp_out vss cparasitic c=20f
xw_vctrl vctrl vss cparasitic c=20f
.ends wurtx
