.subckt div23 in mod_in p out mod_out vdd vss

* INPUT INVERSIONS
xiq_n out_n out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum, two flip-flop inputs
xiq_p out_n out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS
xim_n mod_n mod_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum, one flip-flop input
xim_p mod_n mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ twice the NMOS

* SWALLOW ENABLE
xnd_a swallow_n p nd_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ series pair, twice the minimum
xnd_b nd_mid mod_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ same as xnd_a
xpd_a swallow_n p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ NAND pull-up
xpd_b swallow_n mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ NAND pull-up

* FLIP-FLOPS
xff1 in out q2 out vdd vss div23_tspc                   $ out = NOR(out, q2)
xff2 in out_n swallow_n q2 vdd vss div23_tspc           $ q2 = out AND p AND mod_in
xff3 in out_n mod_n mod_out vdd vss div23_tspc          $ mod_out = out AND mod_in

* WIRE LOAD
xw_out out vss cparasitic c=4f
xw_q2 q2 vss cparasitic c=2f
xw_sw swallow_n vss cparasitic c=2f
xw_mod mod_out vss cparasitic c=3f

.ends div23

* TSPC flip-flop with a NOR input stage: z takes NOR(a, b) on the rising edge of clk.
.subckt div23_tspc clk a b z vdd vss
xp_a n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ three PMOS in series, so twice the width
xp_b n2 b n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ same as xp_a
xp_c x clk n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ same as xp_a
xn_a x a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ parallel pull-down, minimum
xn_b x b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ same as xn_a
xp_y y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ precharge
xn_y y x n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ evaluate, series pair
xn_c n3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ same as xn_y
xp_z z y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ output drives the next cell clock
xn_z z clk n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ series pair, matched to xp_z
xn_w n4 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ same as xn_z
xw_x x vss cparasitic c=1f
xw_y y vss cparasitic c=1f
.ends div23_tspc
