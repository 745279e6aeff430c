.subckt monitor_div in_p in_n en out ibias vdd vss

* CML TO CMOS AMPLIFIER
* The input is DC-coupled from div2, whose output sits within 0.3 V of vdd. The cascode
* keeps amp_out off the gate of xm_in_p, so div2 sees no Miller load.
xm_in_p casc in_p tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ 11 fF on div2 with the wire, under the 15 fF limit
xm_in_n mirror in_n tail vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ same as xm_in_p
xm_casc amp_out vdd casc vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ gate on vdd, holds casc near the mirror level
xm_mir_d mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ wide for a low gate drive, 0.2 V left for xm_in_n at ss_hot
xm_mir_o amp_out mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ same as xm_mir_d
xm_tail tail ibias tail_off vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 8 bias units, 400 uA slews amp_out in about 50 ps
xm_en tail_off en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.04p ps=6.04u pd=2.04u           $ enable switch, wide because the tail has only 0.2 V at ss_hot
xm_hold amp_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ parks amp_out high, and so clk low, while disabled

* CLOCK AND ENABLE INVERTERS
xm_clk_n clk amp_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ restores the amplifier output to rail levels
xm_clk_p clk amp_out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ threshold raised towards the middle of the amp_out swing
xm_enb_n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ drives four reset gates only
xm_enb_p en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ twice the NMOS width

* DIVIDE BY 16
xdiv1 clk q1 en_n vdd vss monitor_div_tspc wn=1u wp=1.5u       $ runs at 1.6 GHz
xdiv2 q1 q2 en_n vdd vss monitor_div_tspc wn=0.5u wp=0.75u     $ 0.8 GHz and below
xdiv3 q2 q3 en_n vdd vss monitor_div_tspc wn=0.5u wp=0.75u     $ same as xdiv2
xdiv4 q3 q4 en_n vdd vss monitor_div_tspc wn=0.5u wp=0.75u     $ same as xdiv2

* OUTPUT BUFFER
xm_ob1_n out_n q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ light load on the last dynamic node
xm_ob1_p out_n q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice the NMOS width
xm_ob2_n out out_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 20 fF load with edges near 50 ps
xm_ob2_p out out_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ twice the NMOS width

* WIRE LOAD
xw_ip in_p vss cparasitic c=3f                          $ route from div2
xw_in in_n vss cparasitic c=3f                          $ same as xw_ip
xw_mir mirror vss cparasitic c=2f                       $ short local nets
xw_amp amp_out vss cparasitic c=3f                      $ inverter gate and wire
xw_tail tail vss cparasitic c=3f                        $ short local nets
xw_casc casc vss cparasitic c=2f                        $ short local nets
xw_clk clk vss cparasitic c=3f                          $ four clock gates of the first stage
xw_q1 q1 vss cparasitic c=2f                            $ stage to stage
xw_q2 q2 vss cparasitic c=2f                            $ stage to stage
xw_q3 q3 vss cparasitic c=2f                            $ stage to stage
xw_q4 q4 vss cparasitic c=2f                            $ stage to stage
xw_out out vss cparasitic c=3f                          $ to the cell edge, the route is in the load
.ends monitor_div

* TSPC toggle stage. q holds its state dynamically while clk is low.
.subckt monitor_div_tspc clk q rst vdd vss wn=0.5u wp=0.75u
xm1 n1 q vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}   $ input stage, series PMOS
xm2 a clk n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}   $ same as xm1
xm3 a q vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}   $ pull-down of the input stage
xm4 b clk vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}  $ precharge
xm5 b a n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}     $ evaluate stack
xm6 n2 clk vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}   $ clocked foot
xm7 q b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}    $ output stage
xm8 q clk n3 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}   $ clocked, series with xm9
xm9 n3 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}   $ output pull-down
xm_rst q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    $ holds q low while disabled, so the chain stops without crowbar current
xw_a a vss cparasitic c=1f   $ internal node
xw_b b vss cparasitic c=1f   $ internal node
.ends monitor_div_tspc
