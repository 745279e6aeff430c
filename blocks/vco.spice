.subckt vco tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias vdd vss

* CORE
xq_rep ibias ibias emit_rep vss npn13G2 Nx=1                   $ replica diode, takes the 100 uA bias current
xr_rep emit_rep vss vss rppd w=0.5u l=0.8u                     $ 560 ohm, 20 times xr_ep like the current ratio
xq_p tank_p base_p emit_p vss npn13G2 Nx=10 m=2                $ 20 times the replica, 2 mA a side at rest
xq_n tank_n base_n emit_n vss npn13G2 Nx=10 m=2                $ matches xq_p
xr_ep emit_p vss vss rppd w=10u l=0.8u                         $ 28 ohm, 56 mV, steadies the current against Vbe
xr_en emit_n vss vss rppd w=10u l=0.8u                         $ matches xr_ep
xc_bp tank_n base_p cap_cmim w=20u l=20u                       $ 600 fF, several times the base input
xc_bn tank_p base_n cap_cmim w=20u l=20u                       $ matches xc_bp
xr_bp ibias base_p vss rppd w=0.5u l=5u                        $ 2.7 kohm, 10 mV drop from the base current
xr_bn ibias base_n vss rppd w=0.5u l=5u                        $ matches xr_bp
xc_rep ibias vss cap_cmim w=20u l=20u                          $ 600 fF, holds the bias against base current ripple
xp_base_p base_p vss cparasitic c=5f                           $ wire estimate
xp_base_n base_n vss cparasitic c=5f                           $ wire estimate
xp_ibias ibias vss cparasitic c=5f                             $ wire estimate
xp_emit_p emit_p vss cparasitic c=3f                           $ wire estimate
xp_emit_n emit_n vss cparasitic c=3f                           $ wire estimate
xp_tank_p tank_p vss cparasitic c=10f                          $ wire estimate, long tank routes
xp_tank_n tank_n vss cparasitic c=10f                          $ wire estimate, long tank routes

* AMPLITUDE CLAMP
xd_pn tank_n tank_n tank_p tank_p sg13_lv_pmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u   $ diode with its well on the source, holds the peak near 0.4 V a side
xd_np tank_p tank_p tank_n tank_n sg13_lv_pmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u   $ matches xd_pn, other polarity

* FIXED TANK CAPACITANCE
xc_fix tank_p tank_n cap_cmim w=25.35u l=25.35u                $ 0.97 pF, places band 0 near 3.37 GHz

* VARACTOR GATE BIAS
* tap1 sits low enough that the lowest unit's slope falls away across the window as the top unit's
* rises, so Kvco stays within about 10% over vmid +/- 0.2 V at tt and ss_hot and 20% at ff_cold.
xr_t2 vdd tap2 vss rppd w=0.5u l=19.04u                        $ 9.9 kohm, tap2 at 0.835 vdd
xr_t1 tap2 tap1 vss rppd w=0.5u l=29.42u                       $ 15.3 kohm, tap1 at 0.58 vdd
xr_t0 tap1 vss vss rppd w=0.5u l=66.92u                        $ 34.8 kohm, 20 uA in the ladder
xc_t2 tap2 vss cap_cmim w=10u l=10u                            $ 150 fF, filters the second harmonic
xc_t1 tap1 vss cap_cmim w=10u l=10u                            $ 150 fF, filters the second harmonic

* VARACTORS
xv_p1 tank_p tap1 vctrl vss vco_varactor                       $ lowest offset, slope at the bottom of the window
xv_p2 tank_p tap2 vctrl vss vco_varactor                       $ middle offset
xv_p3 tank_p vdd vctrl vss vco_varactor                        $ highest offset, slope at the top of the window
xv_n1 tank_n tap1 vctrl vss vco_varactor                       $ matches xv_p1
xv_n2 tank_n tap2 vctrl vss vco_varactor                       $ matches xv_p2
xv_n3 tank_n vdd vctrl vss vco_varactor                        $ matches xv_p3

* BAND BANK
* Each bit is drawn out rather than made with m, because m on an instance does not reach
* cap_cmim in every netlist order.
* bit 0, 1 unit
xc_p0 tank_p plate_p0 cap_cmim w=4.95u l=4.95u                 $ 38 fF, 1 band step
xc_n0 tank_n plate_n0 cap_cmim w=4.95u l=4.95u                 $ matches xc_p0
xm_sw0 plate_p0 b0 plate_n0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ differential switch, 4 um a unit, Q near 80
xm_dn_p0 plate_p0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ sets the plates to vss when on
xm_dn_n0 plate_n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matches xm_dn_p0
xm_up_p0 plate_p0 b0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xm_up_n0 plate_n0 b0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xp_p0 plate_p0 vss cparasitic c=2f                             $ wire estimate
xp_n0 plate_n0 vss cparasitic c=2f                             $ wire estimate

* bit 1, 2 units
xc_p1 tank_p plate_p1 cap_cmim w=7.02u l=7.02u                 $ 75 fF, 2 band steps
xc_n1 tank_n plate_n1 cap_cmim w=7.02u l=7.02u                 $ matches xc_p1
xm_sw1 plate_p1 b1 plate_n1 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u   $ 2 times xm_sw0
xm_dn_p1 plate_p1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u   $ 2 times xm_dn_p0
xm_dn_n1 plate_n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u   $ 2 times xm_dn_n0
xm_up_p1 plate_p1 b1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xm_up_n1 plate_n1 b1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xp_p1 plate_p1 vss cparasitic c=4f                             $ wire estimate
xp_n1 plate_n1 vss cparasitic c=4f                             $ wire estimate

* bit 2, 4 units
xc_p2 tank_p plate_p2 cap_cmim w=9.95u l=9.95u                 $ 150 fF, 4 band steps
xc_n2 tank_n plate_n2 cap_cmim w=9.95u l=9.95u                 $ matches xc_p2
xm_sw2 plate_p2 b2 plate_n2 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u   $ 4 times xm_sw0
xm_dn_p2 plate_p2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u   $ 4 times xm_dn_p0
xm_dn_n2 plate_n2 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u   $ 4 times xm_dn_n0
xm_up_p2 plate_p2 b2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xm_up_n2 plate_n2 b2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xp_p2 plate_p2 vss cparasitic c=8f                             $ wire estimate
xp_n2 plate_n2 vss cparasitic c=8f                             $ wire estimate

* bit 3, 8 units
xc_p3 tank_p plate_p3 cap_cmim w=14.10u l=14.10u               $ 300 fF, 8 band steps
xc_n3 tank_n plate_n3 cap_cmim w=14.10u l=14.10u               $ matches xc_p3
xm_sw3 plate_p3 b3 plate_n3 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u   $ 8 times xm_sw0
xm_dn_p3 plate_p3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u   $ 8 times xm_dn_p0
xm_dn_n3 plate_n3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u   $ 8 times xm_dn_n0
xm_up_p3 plate_p3 b3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xm_up_n3 plate_n3 b3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xp_p3 plate_p3 vss cparasitic c=16f                            $ wire estimate
xp_n3 plate_n3 vss cparasitic c=16f                            $ wire estimate

* bit 4, 16 units
xc_p4 tank_p plate_p4 cap_cmim w=19.96u l=19.96u               $ 601 fF, 16 band steps
xc_n4 tank_n plate_n4 cap_cmim w=19.96u l=19.96u               $ matches xc_p4
xm_sw4 plate_p4 b4 plate_n4 vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u   $ 16 times xm_sw0
xm_dn_p4 plate_p4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.7u pd=14.1u   $ 16 times xm_dn_p0
xm_dn_n4 plate_n4 b4 vss vss sg13_lv_nmos w=8u l=0.13u ng=16 as=1.67p ad=1.52p ps=15.7u pd=14.1u   $ 16 times xm_dn_n0
xm_up_p4 plate_p4 b4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xm_up_n4 plate_n4 b4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak, holds the plate at vdd when off
xp_p4 plate_p4 vss cparasitic c=32f                            $ wire estimate
xp_n4 plate_n4 vss cparasitic c=32f                            $ wire estimate
.ends vco

.subckt vco_varactor tank tap vctrl vss
xc_couple tank gate cap_cmim w=24u l=24u                       $ 860 fF, about 5 times the varactor
xr_gate tap gate vss rppd w=0.5u l=80u                         $ 42 kohm, under 3% of the tank loss
xm_var gate vctrl gate gate sg13_lv_pmos w=78u l=0.15u ng=39 rfmode=1 as=15.1p ad=15.1p ps=95.1u pd=95.1u   $ sized for Kvco, short channel for Q
xp_gate gate vss cparasitic c=3f                               $ wire estimate
.ends vco_varactor
