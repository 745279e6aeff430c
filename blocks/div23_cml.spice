.subckt div23_cml in_p in_n mod_in p out_p out_n mod_out ibias vdd vss

* INPUT COUPLING
xcc_p in_p gate_p cap_cmim w=5u l=5u                   $ about 38 fF, 0.85 of the div2 swing reaches the buffer
xcc_n in_n gate_n cap_cmim w=5u l=5u                   $ same as xcc_p
xrb_p gate_p vgate vss rppd w=0.5u l=40u               $ about 20 kohm, corner near 0.2 GHz
xrb_n gate_n vgate vss rppd w=0.5u l=40u               $ same as xrb_p
xrtop vdd vgate vss rppd w=0.5u l=11u                  $ about 5.7 kohm, vgate at 0.72 vdd
xrbot vgate vss vss rppd w=0.5u l=28u                  $ about 14.6 kohm, 60 uA in the divider
xcb vgate vss cap_cmim w=8u l=8u                       $ 100 fF against clock feedthrough

* CLOCK BUFFER
* The buffer loads drop 0.3 V on average, so its outputs sit at the level that
* the clock pairs need and drive them without coupling caps.
xbt btail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 12 bias units, 600 uA
xbi_p ck_n gate_p btail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ 100 uA/um, small load on the coupling cap
xbi_n ck_p gate_n btail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ same as xbi_p
xbl_p vdd ck_p vss rppd w=0.5u l=1.8u                  $ about 1 kohm, outputs centred 0.3 V below vdd
xbl_n vdd ck_n vss rppd w=0.5u l=1.8u                  $ same as xbl_p

* CMOS CONTROL
* Both lines only switch while out is low, so they are static whenever the
* swallow and mod flip-flops sample them.
xnd_p swallow_n p nd_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NAND pull-down, series pair
xnd_m nd_mid mod_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NAND pull-down
xpd_p swallow_n p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ NAND pull-up
xpd_m swallow_n mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ NAND pull-up
xni mod_n mod_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ inverter, drives one gate
xpi mod_n mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ inverter pull-up

* REFERENCE LEVEL
* The NOR stages compare single-ended inputs with the mid level of the output.
xrv_p out_p vref vss rppd w=0.5u l=77u                  $ about 40 kohm, 7 percent load on the 2.6 kohm output
xrv_n out_n vref vss rppd w=0.5u l=77u                  $ same as xrv_p
xcv vref vss cap_cmim w=6u l=6u                        $ 54 fF, 2 ns against the switching of the output

* DIVIDER FLIP-FLOP, out = NOR(out, q2)
xm1 ck_n ck_p out_p q2_p vref a_p a_n ibias vdd vss div23_cml_nor
xs1 ck_p ck_n a_p a_n out_p out_n ibias vdd vss div23_cml_latch

* SWALLOW FLIP-FLOP, q2 = out AND p AND mod_in
xm2 ck_n ck_p out_n swallow_n vref b_p b_n ibias vdd vss div23_cml_nor
xs2 ck_p ck_n b_p b_n q2_p q2_n ibias vdd vss div23_cml_latch

* MOD FLIP-FLOP, mod_out = out AND mod_in
xm3 ck_n ck_p out_n mod_n vref c_p c_n ibias vdd vss div23_cml_nor
xs3 ck_p ck_n c_p c_n mod_out mod_out_n ibias vdd vss div23_cml_latch

* WIRE LOAD
xw_gate_p gate_p vss cparasitic c=3f
xw_gate_n gate_n vss cparasitic c=3f
xw_ck_p ck_p vss cparasitic c=6f
xw_ck_n ck_n vss cparasitic c=6f
xw_btail btail vss cparasitic c=3f
xw_out_p out_p vss cparasitic c=6f
xw_out_n out_n vss cparasitic c=6f
xw_q2_p q2_p vss cparasitic c=3f
xw_q2_n q2_n vss cparasitic c=3f
xw_sw swallow_n vss cparasitic c=3f
xw_mod mod_n vss cparasitic c=3f
xw_mo mod_out vss cparasitic c=3f

.ends div23_cml

* Latch, transparent while ck is high.
.subckt div23_cml_latch ck ck_b d_p d_n q_p q_n ibias vdd vss
xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 3 bias units, 150 uA for 0.4 V on 2.6 kohm
xck_t track ck tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ 50 uA/um, switched by the buffered clock
xck_h hold ck_b tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ same as xck_t
xd_p q_n d_p track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u          $ 9 uA/um, low overdrive keeps the gain at ss_hot
xd_n q_p d_n track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u          $ same as xd_p
xh_p q_n q_p hold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u           $ regenerates the held state
xh_n q_p q_n hold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u           $ same as xh_p
xrl_p vdd q_p vss rppd w=0.5u l=5u                     $ about 2.6 kohm, 0.4 V inside the cell for the NOR margin
xrl_n vdd q_n vss rppd w=0.5u l=5u                     $ same as xrl_p
xw_tail tail vss cparasitic c=2f
xw_track track vss cparasitic c=2f
xw_hold hold vss cparasitic c=2f
.ends div23_cml_latch

* Latch with a NOR input stage: q_p = NOR(a, b) while ck is high. a and b
* may be CML or CMOS levels, compared with vref at the CML mid level.
.subckt div23_cml_nor ck ck_b a b vref q_p q_n ibias vdd vss
xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 3 bias units, 150 uA
xck_t track ck tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ as in div23_cml_latch
xck_h hold ck_b tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ same as xck_t
xd_a q_p a track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u            $ wide, steers with the 0.2 V margin to vref
xd_b q_p b track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u            $ same as xd_a
xd_r q_n vref track vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u         $ twice xd_a, so it outweighs two low inputs
xh_p q_n q_p hold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u           $ regenerates to full swing
xh_n q_p q_n hold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u           $ same as xh_p
xrl_p vdd q_p vss rppd w=0.5u l=5u                     $ about 2.6 kohm, 0.4 V inside the cell for the NOR margin
xrl_n vdd q_n vss rppd w=0.5u l=5u                     $ same as xrl_p
xw_tail tail vss cparasitic c=2f
xw_track track vss cparasitic c=2f
xw_hold hold vss cparasitic c=2f
.ends div23_cml_nor
