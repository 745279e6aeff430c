.subckt mmd_ext r0 r1 r2 r3 r4 clk p0 p1 p2 p3 ext mod_out3 mod_out4 out3 mod_in3 clk4 vdd vss

* RETIMING REGISTER
* The word is taken on the falling edge of clk, one to two MMD input periods after
* the output edge, when no cell is reading its bit.
xck_n clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ drives five flip-flop clocks
xck_p clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ twice the NMOS
xff0 clk_n r0 held0_n vdd vss mmd_ext_dff
xff1 clk_n r1 held1_n vdd vss mmd_ext_dff
xff2 clk_n r2 held2_n vdd vss mmd_ext_dff
xff3 clk_n r3 held3_n vdd vss mmd_ext_dff
xff4 clk_n r4 held4_n vdd vss mmd_ext_dff
xo0_n p0 held0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum, drives one NAND input
xo0_p p0 held0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ twice the NMOS
xo1_n p1 held1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum, drives one NAND input
xo1_p p1 held1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ twice the NMOS
xo2_n p2 held2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum, drives one NAND input
xo2_p p2 held2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ twice the NMOS
xo3_n p3 held3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ minimum, drives one NAND input
xo3_p p3 held3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ twice the NMOS
xo4_n ext held4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
xo4_p ext held4_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice the NMOS

* EXTENSION STATE
* ext_late follows ext on the next read of the third cell, so the third cell stays last
* until the fourth cell has finished its own cycle.
xfl mod_out3 ext ext_late_n vdd vss mmd_ext_dff

* THIRD CELL MOD INPUT
* mod_in3 = mod_out4 OR NOT ext_late
xmo_na mod_nor mod_out4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ NOR pull-down, minimum
xmo_nb mod_nor ext_late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ same as xmo_na
xmo_pa mo_mid mod_out4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ series PMOS, four times the NMOS
xmo_pb mod_nor ext_late_n mo_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ same as xmo_pa
xmi_n mod_in3 mod_nor vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ minimum, two gates of load
xmi_p mod_in3 mod_nor vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice the NMOS

* FOURTH CELL CLOCK GATE
* The fourth cell is stopped right after its read while neither ext nor ext_late is
* set, and restarts on the first out3 edge after ext rises. The enable is latched
* while out3 is low to keep clk4 free of runt pulses.
xen_a enable held4_n en_m1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ series NMOS, three in a stack
xen_b en_m1 ext_late_n en_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ same as xen_a
xen_c en_m2 mod_out4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ same as xen_a
xen_pa enable held4_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ NAND pull-up
xen_pb enable ext_late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ NAND pull-up
xen_pc enable mod_out4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ NAND pull-up
xinv3_n out3_n out3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ minimum, three gates of load
xinv3_p out3_n out3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ twice the NMOS
xla_pa la_p enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ clocked inverter, open while out3 is low
xla_pb enable_n out3 la_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ same as xla_pa
xla_nb enable_n out3_n la_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ same as xla_pa
xla_na la_n enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ same as xla_pa
xg_na clk4 out3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ NOR pull-down, minimum
xg_nb clk4 enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ same as xg_na
xg_pa g_mid enable_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u           $ series PMOS, drives the three clocks of the fourth cell
xg_pb clk4 out3_n g_mid vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u            $ same as xg_pa

* WIRE LOAD
xw_clk_n clk_n vss cparasitic c=5f
xw_enable enable vss cparasitic c=2f
xw_enable_n enable_n vss cparasitic c=2f
xw_mod_nor mod_nor vss cparasitic c=2f
xw_mod_in3 mod_in3 vss cparasitic c=3f
xw_clk4 clk4 vss cparasitic c=4f
xw_out3_n out3_n vss cparasitic c=2f

.ends mmd_ext

* TSPC flip-flop: q_n takes NOT d on the rising edge of clk.
.subckt mmd_ext_dff clk d q_n vdd vss
xp_d n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                        $ input stage
xp_c x clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                        $ same as xp_d
xn_d x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                       $ minimum
xp_y y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ precharge
xn_y y x n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                          $ evaluate, series pair
xn_c n3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ same as xn_y
xp_z q_n y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                       $ output stage
xn_z q_n clk n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                      $ series pair
xn_w n4 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                        $ same as xn_z
xw_x x vss cparasitic c=1f
xw_y y vss cparasitic c=1f
xw_q q_n vss cparasitic c=2f
.ends mmd_ext_dff
