.subckt vco tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias vdd vss

* CORE
xq_rep ibias ibias emit_rep vss npn13G2 Nx=1                   $ replica diode for the 100 uA bias current
xr_rep emit_rep vss vss rppd w=0.5u l=0.8u                     $ 560 ohm, 20 times the pair's resistor
xq_p tank_p base_p emit_p vss npn13G2 Nx=10 m=2                $ 20 times the replica, 2 mA a side at rest
xq_n tank_n base_n emit_n vss npn13G2 Nx=10 m=2
xr_ep emit_p vss vss rppd w=10u l=0.8u                         $ 28 ohm, holds the current ratio to the replica
xr_en emit_n vss vss rppd w=10u l=0.8u
xc_bp tank_n base_p cap_cmim w=20u l=20u                       $ 600 fF, about 8 times the base input
xc_bn tank_p base_n cap_cmim w=20u l=20u
xr_bp ibias base_p vss rppd w=0.5u l=5u                        $ 2.7 kohm, 10 mV drop from the base current
xr_bn ibias base_n vss rppd w=0.5u l=5u
xc_rep ibias vss cap_cmim w=20u l=20u                          $ 600 fF, holds the bias against base current ripple
xp_base_p base_p vss cparasitic c=5f
xp_base_n base_n vss cparasitic c=5f
xp_ibias ibias vss cparasitic c=5f
xp_emit_p emit_p vss cparasitic c=3f
xp_emit_n emit_n vss cparasitic c=3f
xp_tank_p tank_p vss cparasitic c=10f
xp_tank_n tank_n vss cparasitic c=10f

* AMPLITUDE CLAMP
xd_pn tank_p tank_p tank_n vss npn13G2 Nx=4                    $ base-emitter diode, holds the differential peak near 0.8 V
xd_np tank_n tank_n tank_p vss npn13G2 Nx=4

* FIXED TANK CAPACITANCE
xc_fix tank_p tank_n cap_cmim w=26.6u l=26.6u                  $ 1.06 pF, sets the top of the range

* VARACTOR GATE BIAS
xr_t2 vdd tap2 vss rppd w=0.5u l=18.8u                         $ 9.9 kohm, tap2 at 0.835 vdd
xr_t1 tap2 tap1 vss rppd w=0.5u l=18.2u                        $ 9.6 kohm, tap1 at 0.675 vdd
xr_t0 tap1 vss vss rppd w=0.5u l=77.6u                         $ 40.5 kohm, 20 uA in the ladder
xc_t2 tap2 vss cap_cmim w=10u l=10u                            $ 150 fF tap filter
xc_t1 tap1 vss cap_cmim w=10u l=10u

* VARACTORS
xv_p1 tank_p tap1 vctrl vss vco_varactor
xv_p2 tank_p tap2 vctrl vss vco_varactor
xv_p3 tank_p vdd vctrl vss vco_varactor
xv_n1 tank_n tap1 vctrl vss vco_varactor
xv_n2 tank_n tap2 vctrl vss vco_varactor
xv_n3 tank_n vdd vctrl vss vco_varactor

* BAND BANK
xk0 tank_p tank_n b0 vdd vss vco_bank_unit m=1
xk1 tank_p tank_n b1 vdd vss vco_bank_unit m=2
xk2 tank_p tank_n b2 vdd vss vco_bank_unit m=4
xk3 tank_p tank_n b3 vdd vss vco_bank_unit m=8
xk4 tank_p tank_n b4 vdd vss vco_bank_unit m=16

.ends vco

.subckt vco_varactor tank tap vctrl vss
xc_couple tank gate cap_cmim w=24u l=24u                       $ 860 fF, about 6 times the varactor
xr_gate tap gate vss rppd w=0.5u l=80u                         $ 42 kohm, keeps its loss under 3%
xm_var gate vctrl gate gate sg13_lv_pmos w=78u l=0.15u ng=39 rfmode=1 as=15.1p ad=15.1p ps=95.1u pd=95.1u   $ short channel for Q, sized for Kvco
xp_gate gate vss cparasitic c=3f
.ends vco_varactor

.subckt vco_bank_unit tank_p tank_n bit vdd vss
xc_p tank_p bottom_p cap_cmim w=4.95u l=4.95u                  $ 37 fF, one band step
xc_n tank_n bottom_n cap_cmim w=4.95u l=4.95u
xm_switch bottom_p bit bottom_n vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ 300 ohm, Q about 80
xm_down_p bottom_p bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ sets the plates to vss when on
xm_down_n bottom_n bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_up_p bottom_p bit vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ weak, holds the plates at vdd when off
xm_up_n bottom_n bit vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_p bottom_p vss cparasitic c=2f
xp_n bottom_n vss cparasitic c=2f
.ends vco_bank_unit
