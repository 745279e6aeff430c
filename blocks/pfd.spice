.subckt pfd ref div en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd vss
* INPUT BUFFERS
xin_ref ref ref_clock vdd vss pfd_input
xin_div div div_clock vdd vss pfd_input

* PHASE DETECTOR
xff_up ref_clock both_n rst rst_b q_up out_up vdd vss pfd_flop
xff_dn div_clock both_n rst rst_b q_dn out_dn vdd vss pfd_flop

* RESET
* The RC sets only the last part of T, since the C-element and the two stages from reset to q already
* make most of it. xn_hold in each flip-flop takes the C-element's output ahead of the RC.
xen_inv en_n en vdd vss sg13g2_inv_1
xboth q_up q_dn en_n both_n vdd vss pfd_celem
xr_delay both_n rst_b vss rppd w=1u l=1.2u $ 0.31 kohm, with xc_delay puts T just under 300 ps at ss_hot
xc_delay rst_b vss cap_cmim w=1.5u l=1.5u $ 3.4 fF, see xr_delay
xn_clear rst rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears arm, off the path to q
xp_clear rst rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears arm, off the path to q

* SWITCH CONTROL
xgen_up out_up up up_n up_dmy up_dmy_n vdd vss pfd_phase
xgen_dn out_dn dn dn_n dn_dmy dn_dmy_n vdd vss pfd_phase

* WIRE LOAD
xc_q_up q_up vss cparasitic c=3f
xc_q_dn q_dn vss cparasitic c=3f
xc_out_up out_up vss cparasitic c=3f
xc_out_dn out_dn vss cparasitic c=3f
xc_rst rst vss cparasitic c=3f
xc_rst_b rst_b vss cparasitic c=4f
xc_both_n both_n vss cparasitic c=2f
xc_en_n en_n vss cparasitic c=2f
.ends pfd

.subckt pfd_input in clock vdd vss
xn_first mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small port load, edge set by the second stage
xp_first mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS for equal edges
xn_second clock mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of two, drives the flip-flop clock
xp_second clock mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for equal edges
xc_mid mid vss cparasitic c=1f
xc_clock clock vss cparasitic c=3f
.ends pfd_input

.subckt pfd_flop clock both_n rst rst_b q out vdd vss
* ARM
* The reset also switches the precharge off, so that the two never fight when the reset comes with the
* clock low.
xp_rst pre rst vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in series with the precharge
xp_pre arm clock pre vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge while the clock is low
xn_rst arm rst vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears arm, so the side cannot set again before its clock has been low

* SET AND RESET
xn_clock qb clock stack_1 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ only stage from clock to qb, on top so a clock edge with arm low cannot pull qb down
xn_arm stack_1 arm stack_2 vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as xn_clock
xn_hold stack_2 both_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ opens the stack ahead of the RC, so xp_reset never fights it
xp_reset qb rst_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ first of two stages from reset to q
xp_qb qb arm vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds qb high while arm is low
xn_out out qb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ drives the control generator
xp_out out qb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ twice the NMOS for equal edges
* The C-element has a copy of its own, so that its switching does not load the output that drives the
* control generator.
xn_q q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives only the C-element
xp_q q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for equal edges

* KEEPERS
* arm is held by qb, high after a set and low after a reset. Its pull-down also needs the clock high, so
* that it never fights the precharge.
xp_arm_keep arm qb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so xn_rst overpowers it
xn_arm_keep arm qb arm_keep vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and weak, so a set is not slowed
xn_arm_keep_clock arm_keep clock vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xn_arm_keep
xp_qb_keep qb out vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the set stack overpowers it
xn_qb_keep qb out vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so xp_reset overpowers it

* WIRE LOAD
xc_arm arm vss cparasitic c=1f
xc_qb qb vss cparasitic c=1f
.ends pfd_flop

.subckt pfd_celem a b en_n out vdd vss
* SET WHEN BOTH HIGH
xn_a1 out a n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ starts the reset, part of T
xn_b1 n1 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xn_a1
xn_b2 out b n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror stack, so q_up and q_dn see equal loads
xn_a2 n2 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xn_b2
xn_en out en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static reset path, speed not needed

* RELEASE WHEN BOTH LOW
xp_a1 out a p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ release edge only
xp_b1 p1 b p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xp_a1
xp_b2 out b p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror stack
xp_a2 p2 a p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xp_b2
xp_en p0 en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries both stacks

* KEEPER
xn_hold hold out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, keeper sense only
xp_hold hold out vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ minimum, keeper sense only
xn_keep out hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel so the stacks overpower it
xp_keep out hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel so the stacks overpower it
.ends pfd_celem

.subckt pfd_phase q on on_n dummy dummy_n vdd vss
* SPLIT INTO ALIGNED PULSE AND COMPLEMENT
xn_split split_b q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small, delay matched to the pass gate
xp_split split_b q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ small, delay matched to the pass gate
xn_pass q vdd split vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ always on, matched to the split inverter
xp_pass q vss split vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ always on, matched to the split inverter
xn_pulse pulse split_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives two output gates and a late inverter
xp_pulse pulse split_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives two output gates and a late inverter
xn_pulse_b pulse_b split vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xn_pulse
xp_pulse_b pulse_b split vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as xp_pulse

* LATE COPIES
xn_late late pulse_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ its delay is most of the overlap
xp_late late pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ its delay is most of the overlap
xn_late_b late_b pulse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xn_late
xp_late_b late_b pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xp_late

* MAIN SWITCH DRIVE
* Each output is an inverter after its NAND or NOR, so that the gate that drives a switch has no stack
* and its edges stay short, which keeps the pump's dead zone short.
xn_on_pre_p on_pre pulse vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ NOR fall at the pulse start, sized with the NAND rise for complement skew
xn_on_pre_l on_pre late vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xn_on_pre_p
xp_on_pre_l on_pre late on_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked NOR rise, its delay over the single fall adds to the overlap
xp_on_pre_p on_mid pulse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the top device
xn_on on on_pre vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 40 ps edges into one switch gate at tt, for a short dead zone
xp_on on on_pre vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 40 ps edges into one switch gate at tt, for a short dead zone
xp_onb_pre_p onb_pre pulse_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ NAND rise matched to the NOR fall, for complement skew
xp_onb_pre_l onb_pre late_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xp_onb_pre_p
xn_onb_pre_l onb_pre late_b onb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked NAND fall matched to the stacked NOR rise
xn_onb_pre_p onb_mid pulse_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the top device
xn_onb on_n onb_pre vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ same as xn_on
xp_onb on_n onb_pre vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as xp_on

* DUMMY SWITCH DRIVE
xn_dm_pre_p dm_pre pulse_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ NOR fall at the pulse end, sized with the NAND rise for complement skew
xn_dm_pre_l dm_pre late_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same as xn_dm_pre_p
xp_dm_pre_l dm_pre late_b dm_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked NOR rise, its delay over the single fall adds to the overlap
xp_dm_pre_p dm_mid pulse_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the top device
xn_dm dummy dm_pre vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ same as xn_on
xp_dm dummy dm_pre vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as xp_on
xp_dmb_pre_p dmb_pre pulse vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ NAND rise matched to the NOR fall, for complement skew
xp_dmb_pre_l dmb_pre late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xp_dmb_pre_p
xn_dmb_pre_l dmb_pre late dmb_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked NAND fall matched to the stacked NOR rise
xn_dmb_pre_p dmb_mid pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as the top device
xn_dmb dummy_n dmb_pre vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ same as xn_on
xp_dmb dummy_n dmb_pre vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as xp_on

* WIRE LOAD
xc_split split vss cparasitic c=1f
xc_split_b split_b vss cparasitic c=1f
xc_pulse pulse vss cparasitic c=2f
xc_pulse_b pulse_b vss cparasitic c=2f
xc_late late vss cparasitic c=2f
xc_late_b late_b vss cparasitic c=2f
xc_on_pre on_pre vss cparasitic c=1f
xc_onb_pre onb_pre vss cparasitic c=1f
xc_dm_pre dm_pre vss cparasitic c=1f
xc_dmb_pre dmb_pre vss cparasitic c=1f
.ends pfd_phase
