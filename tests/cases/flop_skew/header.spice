* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
