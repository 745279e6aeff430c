.subckt chargepump up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref vpreset out vdd vss

* CONTROL INVERTERS
xinv_t0 trim0_n trim0 vdd vss sg13g2_inv_1                       $ static trim, smallest cell
xinv_t1 trim1_n trim1 vdd vss sg13g2_inv_1                       $ static trim, smallest cell
xinv_pre preset_n preset vdd vss sg13g2_inv_1                    $ static, smallest cell

* REFERENCE BRANCH
* iref drops 0.17 V on xr_n, so vcn sits one cascode Vgs above the unit drains. The drop is
* vmid times a ratio of rppd resistors and tracks only vdd. The cascode is four units at a
* quarter of their density, which lifts tn_ref by about 40 mV, out of the sink units' knee at
* 125 C. Every sink and source unit, here and below, is four devices, two in parallel above
* two in parallel. At the same gate voltage it carries within 2% of one device's current, so
* the replica amplifier's single devices on vbn and vbp keep their currents, and it has half
* the mismatch of one device.
xr_nx iref vcn vss rppd w=1u l=10u                               $ 2.6 kohm, keeps iref where the bias cell's output was sized
xr_n vcn vbn vss rppd w=1u l=26u                                 $ 6.8 kohm, 25.8 squares
xm_ncr vbn vcn tn_ref vss sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u m=4      $ cascode units
xs_nr tn_ref vdd d_ref vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ series switch, as on every sink unit
xm_nra d_ref vbn m_nr vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ sink unit, 25 uA, W/L 20 for a low saturation voltage
xm_nrb d_ref vbn m_nr vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ upper half
xm_nrc m_nr vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u           $ lower half
xm_nrd m_nr vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u           $ lower half
xp_vcn vcn vss cparasitic c=5f                                   $ estimated wire load
xp_vbn vbn vss cparasitic c=5f                                   $ estimated wire load

* PMOS BIAS BRANCH
* Four sink units and four source units carry the output current, so that the up current
* follows as many devices as the down current does. The sink cascode's gate is driven like
* the down cascode's (CASCODE AMPLIFIERS), so tn_b sits where s_n does. The series switches
* follow running (START-UP), because with en low the sink units still leak about 10 uA at
* ff and 125 C, which would flow through the clamp on vbp.
xm_nb0a d_b0 vbn m_nb0 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ sink unit
xm_nb0b d_b0 vbn m_nb0 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ upper half
xm_nb0c m_nb0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb0d m_nb0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb1a d_b1 vbn m_nb1 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ sink unit
xm_nb1b d_b1 vbn m_nb1 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ upper half
xm_nb1c m_nb1 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb1d m_nb1 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb2a d_b2 vbn m_nb2 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ sink unit
xm_nb2b d_b2 vbn m_nb2 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ upper half
xm_nb2c m_nb2 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb2d m_nb2 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb3a d_b3 vbn m_nb3 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ sink unit
xm_nb3b d_b3 vbn m_nb3 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u        $ upper half
xm_nb3c m_nb3 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_nb3d m_nb3 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xs_nb0 tn_b running d_b0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch, off with en low
xs_nb1 tn_b running d_b1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xs_nb2 tn_b running d_b2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xs_nb3 tn_b running d_b3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xm_ncb vcp gb tn_b vss sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u           $ same as the down cascode
xr_p vbp vcp vss rppd w=4u l=26u                                 $ 1.7 kohm, the drop of xr_n at four times its current
xm_pcb vbp vcp tp_b vdd sg13_lv_pmos w=160u l=1u ng=2 as=54.4p ad=27.2p ps=321.36u pd=160.68u m=4    $ cascode units
xm_pb0a tp_b vbp m_pb0 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ source unit, 25 uA
xm_pb0b tp_b vbp m_pb0 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ upper half
xm_pb0c m_pb0 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb0d m_pb0 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb1a tp_b vbp m_pb1 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ source unit, 25 uA
xm_pb1b tp_b vbp m_pb1 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ upper half
xm_pb1c m_pb1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb1d m_pb1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb2a tp_b vbp m_pb2 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ source unit, 25 uA
xm_pb2b tp_b vbp m_pb2 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ upper half
xm_pb2c m_pb2 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb2d m_pb2 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb3a tp_b vbp m_pb3 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ source unit, 25 uA
xm_pb3b tp_b vbp m_pb3 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ upper half
xm_pb3c m_pb3 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_pb3d m_pb3 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xp_vcp vcp vss cparasitic c=5f                                   $ estimated wire load
xp_vbp vbp vss cparasitic c=5f                                   $ estimated wire load
xp_tn_b tn_b vss cparasitic c=5f                                 $ estimated wire load

* START-UP
* The amplifier tails and folding sources take vtail, a mirror of iref, so they run as soon as
* iref does and no loop of the pump can rest off. running is high while iref flows. With en
* low xsu_t takes vtail to vdd, and running clamps vbp to vdd, opens the branch's series
* switches and holds gb high and gp low, so that the pump draws leakage only and starts with
* both cascodes on. While vbp is still high after en, loaded is low and xsv_b pulls vbp down,
* because the branch's 100 uA alone takes about 150 ns to bring the 50 pF of source gates to
* vbp. Only iref can raise running or lower loaded, so no start-up device can turn the pump
* on while en is low.
xsu_n vtail vbn vss vss sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u            $ 11 uA at tt, less xsu_t leaves the tails' old current
xsu_d vtail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ diode, same as the tails
xsu_t vtail vss vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ 2.5 to 5 uA, above xsu_n's 0.7 uA leak at ff and 125 C
xsu_m running vtail vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        $ four tails' worth, so running trips early
xsu_l running vtail vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ long, 0.5 to 2.8 uA, strong only as vtail rises
xsu_c vbp running vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ clamps vbp with en low
xsu_g gb running vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ gb high with en low, weak
xsu_h hold running loaded vdd vss sg13g2_nand2_1                 $ smallest cell
xsu_p gp hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ gp low with en low and while vbp comes down
xsv_u loaded running vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ holds loaded high with en low
xsv_p loaded vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ sensor, 6.1 to 11.5 uA at vbp over corners
xsv_n loaded vbn vss vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u           $ 1.7 to 3.6 uA, under 0.4 of the sensor at every corner
xsv_s boost loaded vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ boost switch, off once loaded rises
xsv_b boost vcn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u           $ about 0.5 mA, gate on vcn, which iref alone lifts
xp_vtail vtail vss cparasitic c=5f                               $ estimated wire load
xp_running running vss cparasitic c=5f                           $ estimated wire load
xp_loaded loaded vss cparasitic c=2f                             $ estimated wire load
xp_boost boost vss cparasitic c=2f                               $ estimated wire load

* TRIM GATES
* An unused trim group has its unit gates pulled to the rail. The units share one
* cascode per polarity, so no cascode gate is switched.
xbn_n0 vbn trim0 bn_t0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size
xbp_n0 vbn trim0_n bn_t0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbo_n0 bn_t0 trim0_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbn_n1 vbn trim1 bn_t1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size
xbp_n1 vbn trim1_n bn_t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbo_n1 bn_t1 trim1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbn_p0 vbp trim0 bp_t0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size
xbp_p0 vbp trim0_n bp_t0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbo_p0 bp_t0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size
xbn_p1 vbp trim1 bp_t1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size
xbp_p1 vbp trim1_n bp_t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ static gate switch, minimum size
xbo_p1 bp_t1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ static gate switch, minimum size

* DOWN SINK: 3 UNITS, PLUS 1 (TRIM0) AND 2 (TRIM1)
* Every unit has a series switch in its drain. It cuts an unused trim unit off from s_n,
* because a unit with only its gate at 0 V leaked 0.4 uA at ss_hot. The base units' switches
* are held on, so that every unit sees the same drop. One small cascode serves all units, so
* the switched node nd holds only its drain and the switches (tens of fF).
xm_dn0a d_dn0 vbn m_dn0 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ base unit, 25 uA
xm_dn0b d_dn0 vbn m_dn0 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ upper half
xm_dn0c m_dn0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_dn0d m_dn0 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xs_dn0 s_n vdd d_dn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xm_dn1a d_dn1 vbn m_dn1 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ base unit, 25 uA
xm_dn1b d_dn1 vbn m_dn1 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ upper half
xm_dn1c m_dn1 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_dn1d m_dn1 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xs_dn1 s_n vdd d_dn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xm_dn2a d_dn2 vbn m_dn2 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ base unit, 25 uA
xm_dn2b d_dn2 vbn m_dn2 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ upper half
xm_dn2c m_dn2 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xm_dn2d m_dn2 vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ lower half
xs_dn2 s_n vdd d_dn2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ series switch
xm_dn3a d_dn3 bn_t0 m_dn3 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ trim0 unit, 25 uA
xm_dn3b d_dn3 bn_t0 m_dn3 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ upper half
xm_dn3c m_dn3 bn_t0 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xm_dn3d m_dn3 bn_t0 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xs_dn3 s_n trim0 d_dn3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ series switch
xm_dn4a d_dn4 bn_t1 m_dn4 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ trim1 unit, 25 uA
xm_dn4b d_dn4 bn_t1 m_dn4 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ upper half
xm_dn4c m_dn4 bn_t1 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xm_dn4d m_dn4 bn_t1 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xs_dn4 s_n trim1 d_dn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ series switch
xm_dn5a d_dn5 bn_t1 m_dn5 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ trim1 unit, 25 uA
xm_dn5b d_dn5 bn_t1 m_dn5 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ upper half
xm_dn5c m_dn5 bn_t1 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xm_dn5d m_dn5 bn_t1 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u       $ lower half
xs_dn5 s_n trim1 d_dn5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ series switch
xm_ncm nd gn s_n vss sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u             $ shared cascode, drain on the middle strip
xp_nd nd vss cparasitic c=10f                                    $ estimated wire load
xp_sn s_n vss cparasitic c=5f                                    $ estimated wire load

* UP SOURCE: 3 UNITS, PLUS 1 (TRIM0) AND 2 (TRIM1)
xm_up0a s_p vbp m_up0 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ base unit, 25 uA
xm_up0b s_p vbp m_up0 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ upper half
xm_up0c m_up0 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up0d m_up0 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up1a s_p vbp m_up1 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ base unit, 25 uA
xm_up1b s_p vbp m_up1 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ upper half
xm_up1c m_up1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up1d m_up1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up2a s_p vbp m_up2 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ base unit, 25 uA
xm_up2b s_p vbp m_up2 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ upper half
xm_up2c m_up2 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up2d m_up2 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ lower half
xm_up3a s_p bp_t0 m_up3 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ trim0 unit, 25 uA
xm_up3b s_p bp_t0 m_up3 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ upper half
xm_up3c m_up3 bp_t0 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_up3d m_up3 bp_t0 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_up4a s_p bp_t1 m_up4 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ trim1 unit, 25 uA
xm_up4b s_p bp_t1 m_up4 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ upper half
xm_up4c m_up4 bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_up4d m_up4 bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_up5a s_p bp_t1 m_up5 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ trim1 unit, 25 uA
xm_up5b s_p bp_t1 m_up5 vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ upper half
xm_up5c m_up5 bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_up5d m_up5 bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u     $ lower half
xm_pcm np gp s_p vdd sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u             $ shared cascode, drain on the middle strip
xp_np np vss cparasitic c=10f                                    $ estimated wire load
xp_sp s_p vss cparasitic c=5f                                    $ estimated wire load

* CASCODE AMPLIFIERS
* Each shared cascode's gate is driven by an amplifier that holds the cascode's source at the
* bias units' drain voltage (tn_ref for the sinks, tp_b for the sources). A plain cascode let
* s_n and s_p follow out across the window, and the units' current with them. The bias
* branch's sink cascode has the same amplifier as the down cascode, so that their offsets
* (9 to 10 mV) cancel. The 1 pF on each gate puts the loop's unity gain at 2.5 to 7 MHz, below
* the mirror poles.
xan_t an_tail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ tail, 5.5 to 11 uA from vtail
xan_1 an_mir tn_ref an_tail vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ input pair, large area for offset
xan_2 gn s_n an_tail vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u            $ pairs with xan_1
xan_3 an_mir an_mir vss vss sg13_lv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ mirror load, large area for offset
xan_4 gn an_mir vss vss sg13_lv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u             $ pairs with xan_3
xc_gn gn vss cap_cmim w=25.8u l=25.8u                            $ 1.0 pF
xab_t ab_tail vtail vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ tail, 5.5 to 11 uA from vtail
xab_1 ab_mir tn_ref ab_tail vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ input pair, large area for offset
xab_2 gb tn_b ab_tail vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u           $ pairs with xab_1
xab_3 ab_mir ab_mir vss vss sg13_lv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ mirror load, large area for offset
xab_4 gb ab_mir vss vss sg13_lv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u             $ pairs with xab_3
xc_gb gb vss cap_cmim w=25.8u l=25.8u                            $ 1.0 pF
xap_t ap_tail vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u           $ tail, 4 to 5 uA
xap_1 ap_f1 tp_b ap_tail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ input pair, large area for offset
xap_2 ap_f2 s_p ap_tail vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        $ pairs with xap_1
xap_s1 ap_f1 vtail vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ folding source, about the tails' current
xap_s2 ap_f2 vtail vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ pairs with xap_s1
xap_c1 ap_mir vcp ap_f1 vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u          $ narrow, so ap_f1 sits clear of the pair's knee
xap_c2 gp vcp ap_f2 vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u              $ pairs with xap_c1
xap_3 ap_mir ap_mir vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u         $ mirror load, Vgs near gp for a low offset
xap_4 gp ap_mir vss vss sg13_lv_nmos w=10u l=8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u             $ pairs with xap_3
xc_gp gp vss cap_cmim w=25.8u l=25.8u                            $ 1.0 pF
xp_an_tail an_tail vss cparasitic c=2f                           $ estimated wire load
xp_an_mir an_mir vss cparasitic c=2f                             $ estimated wire load
xp_ab_tail ab_tail vss cparasitic c=2f                           $ estimated wire load
xp_ab_mir ab_mir vss cparasitic c=2f                             $ estimated wire load
xp_ap_tail ap_tail vss cparasitic c=2f                           $ estimated wire load
xp_ap_f1 ap_f1 vss cparasitic c=2f                               $ estimated wire load
xp_ap_f2 ap_f2 vss cparasitic c=2f                               $ estimated wire load
xp_ap_mir ap_mir vss cparasitic c=2f                             $ estimated wire load

* OUTPUT SWITCHES
* Main and dummy switches are identical, so each branch injects the same charge.
* Every switch is 4 um wide, 7.1 to 9.0 fF of gate over corners.
xsn_up np up out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ largest gate 9.0 fF, at ff_cold
xsp_up np up_n out vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ carries the top of the window
xsn_ud np up_dmy dmy vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ matches xsn_up
xsp_ud np up_dmy_n dmy vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ matches xsp_up
xsn_dn out dn nd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ carries the bottom of the window
xsp_dn out dn_n nd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ matches xsp_up
xsn_dd dmy dn_dmy nd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ matches xsn_dn
xsp_dd dmy dn_dmy_n nd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ matches xsp_dn
xp_out out vss cparasitic c=10f                                  $ estimated wire load

* AMPLIFIER INPUT SELECT
xin_n out preset_n amp_in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ gate load only
xin_p out preset amp_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ gate load only
xpr_n vpreset preset amp_in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ gate load only
xpr_p vpreset preset_n amp_in vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate load only
xp_amp_in amp_in vss cparasitic c=5f                             $ estimated wire load

* REPLICA AMPLIFIER
xamp amp_in dmy dmy vbn vbp bp_t0 bp_t1 trim0 trim1 vcn vcp vdd vss replica_amp  $ brings the 2 pF reservoir of dmy

* PRESET OUTPUT
xpo_n dmy preset out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ under 1 kohm, small against R2
xpo_p dmy preset_n out vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ twice the NMOS width for similar strength

.ends chargepump

.subckt replica_amp inp inn out vbn vbp bp_t0 bp_t1 trim0 trim1 vcn vcp vdd vss
* Rail-to-rail folded cascode and an NMOS common-source stage, Miller compensated.
* The NMOS pair carries the loop across the window. The PMOS pair takes its whole
* tail only below about 0.35 to 0.45 V and is off above about 0.7 V (note "Pump:
* replica amplifier at every trim code"), so it helps only at the bottom of the window
* and below it. The second stage is needed for gain: the pump mismatch current
* flows into dmy, and every millivolt between dmy and out is shared onto out at each
* switch change.
* During a lead the down sink pulls the whole pump current out of dmy, and during a
* lag the up source pushes it in. The output source therefore carries the pump's units
* plus two, and its units and the output sink's are switched with the trim groups, so
* that the sink keeps two units of current through a full lead at every code and
* rests at the mirror's density. Rz is kept just above 1/gm of the output sink. With
* 3.2 kohm the zero fell below crossover, and the stage1 pole took the phase margin
* down to 9 degrees at tt and 3 degrees at ff_cold.
xa_tn tail_n vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u      $ 2 sink units
xa_n1 fp1 inn tail_n vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ weak inversion, large area for offset
xa_n2 fp2 inp tail_n vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ pairs with xa_n1
xa_tp tail_p vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=2 as=27.2p ad=27.2p ps=160.68u pd=160.68u    $ 2 source units
xa_p1 fn1 inn tail_p vdd sg13_lv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ weak inversion, large area for offset
xa_p2 fn2 inp tail_p vdd sg13_lv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ pairs with xa_p1
xa_pt1 fp1 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=3 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ 3 source units
xa_pt2 fp2 vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=3 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ pairs with xa_pt1
xa_pc1 o1 vcp fp1 vdd sg13_lv_pmos w=160u l=1u ng=2 m=3 as=54.4p ad=27.2p ps=321.36u pd=160.68u      $ cascode units
xa_pc2 stage1 vcp fp2 vdd sg13_lv_pmos w=160u l=1u ng=2 m=3 as=54.4p ad=27.2p ps=321.36u pd=160.68u  $ pairs with xa_pc1
xa_nc1 o1 vcn fn1 vss sg13_lv_nmos w=40u l=1u ng=2 m=3 as=13.6p ad=6.8p ps=81.36u pd=40.68u          $ cascode units
xa_nc2 stage1 vcn fn2 vss sg13_lv_nmos w=40u l=1u ng=2 m=3 as=13.6p ad=6.8p ps=81.36u pd=40.68u      $ pairs with xa_nc1
xa_nb1 fn1 o1 vss vss sg13_lv_nmos w=40u l=2u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ wide-swing mirror load
xa_nb2 fn2 o1 vss vss sg13_lv_nmos w=40u l=2u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ pairs with xa_nb1
xa_out out stage1 s_out vss sg13_lv_nmos w=40u l=2u ng=1 m=5 as=13.6p ad=13.6p ps=80.68u pd=80.68u   $ base sink, the density of xa_nb1, so stage1 rests at o1
xa_out0 out stage1 s_out0 vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u      $ trim0 sink unit, as xa_out
xa_out1 out stage1 s_out1 vss sg13_lv_nmos w=40u l=2u ng=1 m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ trim1 sink units, as xa_out
xs_out s_out vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ held on, so every sink unit sees the same drop; 10 um a unit keeps it small
xs_out0 s_out0 trim0 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 10 um a unit, as xs_out
xs_out1 s_out1 trim1 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 10 um a unit, as xs_out
xa_src out vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=5 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ 3 base units and 2 of margin, 125 uA at tt
xa_src0 out bp_t0 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u        $ trim0 source unit, as xa_src
xa_src1 out bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=2 as=27.2p ad=27.2p ps=160.68u pd=160.68u    $ trim1 source units, as xa_src
xa_rz stage1 comp vss rppd w=1u l=3u                             $ 0.86 kohm, zero above crossover and in the left half-plane
xa_cc comp out cap_cmim w=68u l=68u                              $ 6.9 pF Miller capacitor, 5.4 pF left ff_cold near 62 degrees
xc_dmy out vss cap_cmim w=36.5u l=36.5u                          $ 2.0 pF reservoir on dmy, the output pole
xp_out out vss cparasitic c=10f                                  $ estimated wire load
xp_fp1 fp1 vss cparasitic c=5f                                   $ estimated wire load
xp_fp2 fp2 vss cparasitic c=5f                                   $ estimated wire load
xp_fn1 fn1 vss cparasitic c=5f                                   $ estimated wire load
xp_fn2 fn2 vss cparasitic c=5f                                   $ estimated wire load
xp_o1 o1 vss cparasitic c=5f                                     $ estimated wire load
xp_tail_n tail_n vss cparasitic c=5f                             $ estimated wire load
xp_tail_p tail_p vss cparasitic c=5f                             $ estimated wire load
xp_stage1 stage1 vss cparasitic c=5f                             $ estimated wire load
xp_comp comp vss cparasitic c=5f                                 $ estimated wire load
xp_s_out s_out vss cparasitic c=5f                               $ estimated wire load
xp_s_out0 s_out0 vss cparasitic c=2f                             $ estimated wire load
xp_s_out1 s_out1 vss cparasitic c=2f                             $ estimated wire load
.ends replica_amp
