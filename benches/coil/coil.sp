coil pi model, differential impedance at 3.125 GHz
.include ../../blocks/top/coil.spice

* DIFFERENTIAL DRIVE
x_coil p n ct 0 coil
v_ct ct 0 dc 0
i_p 0 p dc 0 ac 1
i_n 0 n dc 0 ac 1 180

.control
ac lin 1 3.125g 3.125g
let z = v(p) - v(n)
let q_3g125 = real(imag(z) / real(z))
let l_diff_nh = real(imag(z) / (2 * pi * frequency) * 1e9)
echo q_3g125 = $&q_3g125
echo l_diff_nh = $&l_diff_nh
.endc
.end
