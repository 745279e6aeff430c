.subckt bias en psel0 psel1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd vss

* ENABLE AND PRESET DECODE
xinv_en en_n en vdd vss sg13g2_inv_1                             $ drives three gates only
xinv_p0 psel0_n psel0 vdd vss sg13g2_inv_1                       $ smallest cell
xinv_p1 psel1_n psel1 vdd vss sg13g2_inv_1                       $ smallest cell
xnor_lo sel_lo psel0_n psel1 vdd vss sg13g2_nor2_1               $ 01 selects vmid - vdd/6
xnor_hi sel_hi psel1_n psel0 vdd vss sg13g2_nor2_1               $ 10 selects vmid + vdd/6
xnor_mid sel_mid sel_lo sel_hi vdd vss sg13g2_nor2_1             $ 00 and 11 select vmid
xinv_lo sel_lo_n sel_lo vdd vss sg13g2_inv_1                     $ smallest cell
xinv_hi sel_hi_n sel_hi vdd vss sg13g2_inv_1                     $ smallest cell
xinv_mid sel_mid_n sel_mid vdd vss sg13g2_inv_1                  $ smallest cell

* LADDER
* Six equal segments give vmid and the two preset taps at vdd/2 +/- vdd/6.
xsw_top ltop en_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u     $ 1 mV drop at 5 uA, 0.5 mV on vmid
xr1 ltop vhi2 vss rppd w=0.5u l=78u                              $ 40 kohm segment, 154 squares
xr2 vhi2 vhi vss rppd w=0.5u l=78u                               $ 40 kohm segment
xr3 vhi vmid vss rppd w=0.5u l=78u                               $ 40 kohm segment
xr4 vmid vlo vss rppd w=0.5u l=78u                               $ 40 kohm segment
xr5 vlo vlo2 vss rppd w=0.5u l=78u                               $ 40 kohm segment
xr6 vlo2 vss vss rppd w=0.5u l=78u                              $ 40 kohm segment
xc_vmid vmid vss cap_cmim w=20u l=20u                            $ 600 fF, 36 ns with the 60 kohm tap
xc_vhi vhi vss cap_cmim w=10u l=10u                              $ 150 fF tap filter
xc_vlo vlo vss cap_cmim w=10u l=10u                              $ 150 fF tap filter
xp_vhi2 vhi2 vss cparasitic c=3f                                 $ estimated wire load
xp_vlo2 vlo2 vss cparasitic c=3f                                 $ estimated wire load

* PRESET SELECT
xtn_lo vlo sel_lo vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ small, 53 kohm source
xtp_lo vlo sel_lo_n vpreset vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pairs with xtn_lo
xtn_mid vmid sel_mid vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, the tap's 60 kohm source
xtp_mid vmid sel_mid_n vpreset vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pairs with xtn_mid
xtn_hi vhi sel_hi vpreset vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small, 53 kohm source
xtp_hi vhi sel_hi_n vpreset vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pairs with xtn_hi
xc_vpreset vpreset vss cap_cmim w=10u l=10u                      $ 150 fF holds vpreset across select changes
xp_vpreset vpreset vss cparasitic c=5f                           $ estimated wire load

* AMPLIFIER TAIL BIAS
* The tail is fed from a resistor, not from the reference mirror, so the loop has no
* zero-current state and needs no start-up circuit.
xsw_tail rtop en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ enable switch
xr_tail rtop ntail vss rppd w=0.5u l=240u                        $ about 124 kohm, 7 uA
xm_tdio ntail ntail vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ long, for a 1:1 tail copy
xm_toff ntail en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ clamps the tail off
xp_ntail ntail vss cparasitic c=3f                               $ estimated wire load

* REFERENCE AMPLIFIER
* The feedback input (vx) drives the diode side of the load, so pgate falls when vx is low.
xm_tail tail ntail vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ same as the tail diode
xm_in1 pgate vmid tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ weak inversion, 0.25 V headroom for the tail
xm_in2 amp_d vx tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ pairs with xm_in1
xm_ld2 amp_d amp_d vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ long load for gain
xm_ld1 pgate amp_d vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ pairs with xm_ld2
xp_tail tail vss cparasitic c=3f                                 $ estimated wire load
xp_amp_d amp_d vss cparasitic c=3f                               $ estimated wire load

* REFERENCE CURRENT
* vmid is forced across xr_ref, so the reference is vdd/2 over rppd like the loop resistors.
xm_ref vx pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u         $ unit source, 25 uA, wide for a low saturation voltage
xr_ref vx vss vss rppd w=1u l=93u                                $ 24 kohm, 92 squares, same width as the loop filter resistors
xm_off pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ turns every mirror off
xc_pgate pgate vdd cap_cmim w=20u l=20u                          $ 600 fF, dominant pole, holds Vgs against supply steps
xp_vx vx vss cparasitic c=5f                                     $ estimated wire load

* START-UP
* After en rises the amplifier's 7 uA tail alone slews pgate and the 5 pF of the mirror gates
* for about 300 ns before iref flows. kick pulls pgate down until vx passes about 0.4 V, which
* leaves iref about twice its value for 100 to 200 ns and charges the pump's vbn line. The
* pull-down is enabled by kick_en, which en's edge (or its ramp with the supply) lifts through
* xk_c and xk_r returns to vss in about 0.5 us, so the path carries nothing at DC. Enabled by en
* itself, it took part in every operating point, and the oscillator's varactor run at ss_hot
* failed to find one. When en falls kick_en goes about 1.2 V below vss, which meets only a gate,
* a MIM plate and a poly resistor.
xk_p kick vx vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ weak, so kick falls well below vmid
xk_n kick vx vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ pairs with xk_p
xk_pull pgate kick kick_s vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pulls 5 pF down in a few ns
xk_en kick_s kick_en vss vss sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ wide, conducts with kick_en under its threshold late in a ramp
xk_c en kick_en cap_cmim w=57.7u l=57.7u                         $ 5.0 pF, couples en's edge or ramp
xk_r kick_en vss vss rppd w=0.5u l=192u                          $ 100 kohm, 0.5 us window
xp_kick kick vss cparasitic c=2f                                 $ estimated wire load

* MIRROR OUTPUTS
xm_cp iref_cp pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=1 as=10.9p ad=10.9p ps=64.7u pd=64.7u      $ 25 uA to the pump
xm_vco ibias_vco pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=4 as=10.9p ad=10.9p ps=64.7u pd=64.7u   $ 100 uA to the oscillator replica
xm_sdiv ibias_div pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ 50 uA
xm_sout ibias_out pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ 50 uA
xm_smon ibias_mon pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=1 m=2 as=10.9p ad=10.9p ps=64.7u pd=64.7u  $ 50 uA
xp_cp iref_cp vss cparasitic c=5f                                $ estimated wire load
xp_vco ibias_vco vss cparasitic c=5f                             $ estimated wire load

* NMOS GATE LINES
xm_ddiv ibias_div ibias_div vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ unit device of every consumer
xm_dout ibias_out ibias_out vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ unit device
xm_dmon ibias_mon ibias_mon vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ unit device
xm_odiv ibias_div en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ off clamp
xm_oout ibias_out en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ off clamp
xm_ocp iref_cp en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ off clamp, empties the pump's vbn line
xm_omon ibias_mon en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ off clamp
xc_div ibias_div vss cap_cmim w=20u l=20u                        $ 600 fF line decoupling
xc_out ibias_out vss cap_cmim w=20u l=20u                        $ 600 fF line decoupling
xc_mon ibias_mon vss cap_cmim w=20u l=20u                        $ 600 fF line decoupling

.ends bias
