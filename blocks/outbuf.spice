.subckt outbuf in_p in_n out_p out_n ibias vdd vss

* INPUT COUPLING
xcc_p in_p gate_p cap_cmim w=6.5u l=6.5u                $ about 65 fF, passes 70 % of the tank swing and shows about 25 fF to it
xcc_n in_n gate_n cap_cmim w=6.5u l=6.5u                $ same as xcc_p
xrb_p gate_p vdd vss rppd w=0.5u l=20u                  $ about 10 kohm to vdd, high-pass corner near 0.2 GHz
xrb_n gate_n vdd vss rppd w=0.5u l=20u                  $ same as xrb_p

* PAIR AND LOADS
xm_p out_n gate_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=6.04u pd=2.04u  $ minimum length for speed, width for gm at 0.2 V peak drive
xm_n out_p gate_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.72p ad=2.04p ps=6.04u pd=2.04u  $ same as xm_p
xrl_p vdd out_p vss rppd w=4u l=2.8u                    $ about 200 ohm, keeps the output pole above 6 GHz with 110 fF
xrl_n vdd out_n vss rppd w=4u l=2.8u                    $ same as xrl_p

* TAIL
xm_tail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=56 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 56 bias units, about 2.6 mA at the tail's lower drain voltage

* WIRE LOAD
xw_gp gate_p vss cparasitic c=6f                        $ cmim bottom plate and wire
xw_gn gate_n vss cparasitic c=6f                        $ same as xw_gp
xw_ip in_p vss cparasitic c=4f                          $ route from the tank
xw_in in_n vss cparasitic c=4f                          $ same as xw_ip
xw_op out_p vss cparasitic c=8f                         $ route to the serializer, ahead of its own 40 fF
xw_on out_n vss cparasitic c=8f                         $ same as xw_op
xw_tail tail vss cparasitic c=10f                       $ long tail device
.ends outbuf
