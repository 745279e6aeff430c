.subckt cml2cmos in_p in_n out ibias vdd vss

* DIFFERENTIAL STAGE
xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 4 bias units, 200 uA
xin_p amp in_p tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ small gate load on the 2.6 kohm CML output
xin_n mirror in_n tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ same as xin_p
xmir_d mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ mirror pole well above 5 GHz
xmir_o amp mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ same as xmir_d

* OUTPUT INVERTER
xinv_n out amp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ drives three flip-flop clocks and the wire
xinv_p out amp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u           $ twice the NMOS for equal edges

* WIRE LOAD
xw_tail tail vss cparasitic c=2f
xw_mirror mirror vss cparasitic c=2f
xw_amp amp vss cparasitic c=3f
xw_out out vss cparasitic c=5f

.ends cml2cmos
