.subckt chargepump up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref vpreset out vdd vss

* CONTROL INVERTERS
xinv_t0 trim0_n trim0 vdd vss sg13g2_inv_1                       $ static trim, smallest cell
xinv_t1 trim1_n trim1 vdd vss sg13g2_inv_1                       $ static trim, smallest cell
xinv_pre preset_n preset vdd vss sg13g2_inv_1                    $ static, smallest cell

* REFERENCE BRANCH
* The reference current drops 0.17 V on xr_n, so vcn sits one cascode Vgs above the
* bottom drains. The drop is vmid times a ratio of rppd resistors and tracks only vdd.
* The shared output cascode runs at four times the unit's current density, so its gate
* takes 65 mV more from xr_nx.
xr_nx iref vcn vss rppd w=1u l=10u                               $ 2.6 kohm, puts the down sink drains at tn_ref
xr_n vcn vbn vss rppd w=1u l=26u                                 $ 6.8 kohm, 25.8 squares
xm_ncr vbn vcn tn_ref vss sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u          $ cascode unit
xm_nr tn_ref vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ sink unit, 25 uA, W/L 20 for a low saturation voltage
xp_vcn vcn vss cparasitic c=5f                                   $ estimated wire load
xp_vbn vbn vss cparasitic c=5f                                   $ estimated wire load

* PMOS BIAS BRANCH
xm_nb tn_b vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u            $ sink unit at the same drain voltage as the down sink
xm_ncb vcp vcn tn_b vss sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u            $ cascode unit
xr_p vbp vcp_out vss rppd w=1u l=21u                             $ with xr_p2 the same 6.8 kohm as xr_n
xr_p2 vcp_out vcp vss rppd w=1u l=5u                             $ tap 33 mV above vcp puts the up source drains at tp_b
xm_pcb vbp vcp tp_b vdd sg13_lv_pmos w=160u l=1u ng=2 as=54.4p ad=27.2p ps=321.36u pd=160.68u        $ cascode unit
xm_pb tp_b vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u          $ source unit, 25 uA
xp_vcp vcp vss cparasitic c=5f                                   $ estimated wire load
xp_vbp vbp vss cparasitic c=5f                                   $ estimated wire load
xp_vcp_out vcp_out vss cparasitic c=5f                           $ estimated wire load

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
* One small cascode serves all units, so the switched node nd holds only its drain and
* the switches (tens of fF). A cascode per unit put several hundred fF there, which
* shared charge with out in proportion to the phase error.
xm_nm s_n vbn vss vss sg13_lv_nmos w=40u l=2u ng=1 m=3 as=13.6p ad=13.6p ps=80.68u pd=80.68u         $ base 75 uA
xm_n0 s_n bn_t0 vss vss sg13_lv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u          $ trim 25 uA
xm_n1 s_n bn_t1 vss vss sg13_lv_nmos w=40u l=2u ng=1 m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u      $ trim 50 uA
xm_ncm nd iref s_n vss sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u           $ shared cascode, drain on the middle strip
xp_nd nd vss cparasitic c=10f                                    $ estimated wire load
xp_sn s_n vss cparasitic c=5f                                    $ estimated wire load

* UP SOURCE: 3 UNITS, PLUS 1 (TRIM0) AND 2 (TRIM1)
xm_pm s_p vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=3 as=27.2p ad=27.2p ps=160.68u pd=160.68u       $ base 75 uA
xm_p0 s_p bp_t0 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u        $ trim 25 uA
xm_p1 s_p bp_t1 vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=2 as=27.2p ad=27.2p ps=160.68u pd=160.68u    $ trim 50 uA
xm_pcm np vcp_out s_p vdd sg13_lv_pmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u        $ shared cascode, wide for headroom at the top of the window
xp_np np vss cparasitic c=10f                                    $ estimated wire load
xp_sp s_p vss cparasitic c=5f                                    $ estimated wire load

* OUTPUT SWITCHES
* Main and dummy switches are identical, so each branch injects the same charge.
* Gate width is capped by the 8 fF drive limit of the PFD cells.
xsn_up np up out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ largest gate under 8 fF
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
xamp amp_in dmy dmy vbn vbp vcn vcp vdd vss replica_amp          $ brings the 2 pF reservoir of dmy

* PRESET OUTPUT
xpo_n dmy preset out vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ under 1 kohm, small against R2
xpo_p dmy preset_n out vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ twice the NMOS width for similar strength

.ends chargepump

.subckt replica_amp inp inn out vbn vbp vcn vcp vdd vss
* Rail-to-rail folded cascode and an NMOS common-source stage, Miller compensated.
* The NMOS pair covers the top of the window and the PMOS pair the bottom, because
* neither alone reaches 0.37 to 0.77 V at 1.14 V. The second stage is needed for gain:
* the pump mismatch current flows into dmy, and every millivolt between dmy and out
* is shared onto out at each switch change.
* The output stage idles at six source units, because a lead pulse pulls the whole
* down current (up to 120 uA at ff_cold) out of dmy. Rz is kept just above 1/gm of
* xa_out. With 3.2 kohm the zero fell below crossover, and the stage1 pole took the
* phase margin down to 9 degrees at tt and 3 degrees at ff_cold.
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
xa_out out stage1 vss vss sg13_lv_nmos w=40u l=2u ng=1 m=6 as=13.6p ad=13.6p ps=80.68u pd=80.68u     $ same density as xa_nb1, so stage1 rests at o1
xa_src out vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 m=6 as=27.2p ad=27.2p ps=160.68u pd=160.68u      $ 6 source units, 150 uA against a 100 uA lead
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
.ends replica_amp
