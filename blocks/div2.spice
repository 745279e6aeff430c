.subckt div2 in_p in_n out_p out_n ibias vdd vss

* INPUT COUPLING
xcc_p in_p clk_p cap_cmim w=7u l=7u                    $ about 74 fF, 0.8 of the tank swing reaches the clock gates
xcc_n in_n clk_n cap_cmim w=7u l=7u                    $ same as xcc_p
xrb_p clk_p vclk vss rppd w=0.5u l=20u                 $ about 10 kohm, corner near 0.2 GHz
xrb_n clk_n vclk vss rppd w=0.5u l=20u                 $ same as xrb_p

* CLOCK BIAS
* The clock pair sits at about 0.72 vdd so that the tail keeps 0.15 V at 1.14 V.
xrtop vdd vclk vss rppd w=0.5u l=11u                   $ about 5.7 kohm, vclk at 0.72 vdd
xrbot vclk vss vss rppd w=0.5u l=28u                   $ about 14.6 kohm, 60 uA in the divider
xcb vclk vss cap_cmim w=8u l=8u                        $ 100 fF, holds vclk against clock feedthrough

* LATCHES
xmaster clk_p clk_n out_n out_p mid_p mid_n ibias vdd vss div2_latch
xslave clk_n clk_p mid_p mid_n out_p out_n ibias vdd vss div2_latch

* WIRE LOAD
xw_clk_p clk_p vss cparasitic c=5f
xw_clk_n clk_n vss cparasitic c=5f
xw_mid_p mid_p vss cparasitic c=4f
xw_mid_n mid_n vss cparasitic c=4f
xw_out_p out_p vss cparasitic c=8f
xw_out_n out_n vss cparasitic c=8f

.ends div2

* Tracks d while ck is high, holds while ck_b is high.
.subckt div2_latch ck ck_b d_p d_n q_p q_n ibias vdd vss
xtail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 12 bias units, 600 uA
xck_t track ck tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u         $ 75 uA/um, small gate for the tank load limit
xck_h hold ck_b tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u        $ same as xck_t
xd_p q_n d_p track vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u          $ 19 uA/um, low overdrive for a gain near 3
xd_n q_p d_n track vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u          $ same as xd_p
xh_p q_n q_p hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u           $ loop gain above 1 for regeneration
xh_n q_p q_n hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=19.4u pd=19.4u           $ same as xh_p
xrl_p vdd q_p vss rppd w=2u l=4.8u                     $ about 650 ohm with the heads, 0.39 V swing for gain at ss_hot
xrl_n vdd q_n vss rppd w=2u l=4.8u                     $ same as xrl_p
xw_tail tail vss cparasitic c=3f
xw_track track vss cparasitic c=3f
xw_hold hold vss cparasitic c=3f
.ends div2_latch
