.subckt coil p n ct sub
* The kit has no inductor model, so this pi model uses ideal L, R and C.
l_half_p p mid_p 0.75n      $ half of 1.5 nH differential
r_half_p mid_p ct 1.46      $ series loss, Q = 10 at 3.125 GHz with the end capacitance
l_half_n n mid_n 0.75n      $ matches l_half_p
r_half_n mid_n ct 1.46      $ matches r_half_p
c_sub_p p sub 30f           $ end to substrate
c_sub_n n sub 30f           $ matches c_sub_p
.ends coil
