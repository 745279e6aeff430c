.subckt loopfilter in out vss
xc1 in vss cap_cmim w=36.46u l=36.46u
xr2 in n2 vss rpoly w=1u l=65.9u
.ends loopfilter
