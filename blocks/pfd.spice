.subckt pfd ref div en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd vss
* INPUT BUFFERS
xin_ref ref ref_clock vdd vss pfd_input
xin_div div div_clock vdd vss pfd_input

* PHASE DETECTOR
xff_up q_up q_up_n ref_clock vdd rst_b vdd vss sg13g2_dfrbp_1
xff_dn q_dn q_dn_n div_clock vdd rst_b vdd vss sg13g2_dfrbp_1

* RESET
* The C-element sees buffered copies of Q. Driven from Q itself, its stack switched under
* the flip-flop that was set last and delayed that side's pulse by about 6 ps, an error
* with the sign of the phase error.
xen_inv en_n en vdd vss sg13g2_inv_1
xqbuf_up qc_up q_up vdd vss sg13g2_buf_1
xqbuf_dn qc_dn q_dn vdd vss sg13g2_buf_1
xboth qc_up qc_dn en_n both_n vdd vss pfd_celem
xn_delay both both_n vss vss sg13_lv_nmos w=0.38u l=0.3u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u $ weak on purpose, 400 ps pulse at tt, longer than the control chain's latency
xp_delay both both_n vdd vdd sg13_lv_pmos w=0.52u l=0.3u ng=1 as=0.1768p ad=0.1768p ps=1.72u pd=1.72u $ weak on purpose, 400 ps pulse at tt, longer than the control chain's latency
xrst_drv rst_b both vdd vss sg13g2_inv_2

* SWITCH CONTROL
xgen_up q_up rst_b up up_n up_dmy up_dmy_n vdd vss pfd_phase
xgen_dn q_dn rst_b dn dn_n dn_dmy dn_dmy_n vdd vss pfd_phase

* WIRE LOAD
xc_q_up q_up vss cparasitic c=3f
xc_q_dn q_dn vss cparasitic c=3f
xc_qc_up qc_up vss cparasitic c=2f
xc_qc_dn qc_dn vss cparasitic c=2f
xc_both_n both_n vss cparasitic c=2f
xc_both both vss cparasitic c=2f
xc_rst_b rst_b vss cparasitic c=5f
xc_en_n en_n vss cparasitic c=2f
.ends pfd

.subckt pfd_celem a b en_n both_n vdd vss
* SET WHEN BOTH HIGH
xn_a1 both_n a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the first 60 ps of the reset delay
xn_b1 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xn_a1
xn_b2 both_n b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror stack, so q_up and q_dn see equal loads
xn_a2 n2 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xn_b2
xn_en both_n en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static reset path, speed not needed

* RELEASE WHEN BOTH LOW
xp_a1 both_n a p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ release edge only, slow is fine
xp_b1 p1 b p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xp_a1
xp_b2 both_n b p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror stack
xp_a2 p2 a p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xp_b2
xp_en p0 en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries both stacks

* KEEPER
xn_hold hold both_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, keeper sense only
xp_hold hold both_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ minimum, keeper sense only
xn_keep both_n hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel so the stacks overpower it
xp_keep both_n hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel so the stacks overpower it
.ends pfd_celem

.subckt pfd_phase q rst_b on on_n dummy dummy_n vdd vss
* GATED PULSE
xn_gate_r pulse_n rst_b gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the split inverter and the pass gate
xn_gate_q gate_mid q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xn_gate_r
xp_gate_r pulse_n rst_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ rise matched to the stacked fall
xp_gate_q pulse_n q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as xp_gate_r

* SPLIT INTO ALIGNED PULSE AND COMPLEMENT
xn_split pulse_s pulse_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, delay equals the pass gate
xp_split pulse_s pulse_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, delay equals the pass gate
xn_pass pulse_n vdd pulse_b_s vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ always on, matched to the split inverter
xp_pass pulse_n vss pulse_b_s vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ widened for the rising edge, which lagged by 11 ps at 0.6 um

* BUFFERS
xn_buf1 pulse_1 pulse_s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ taper 1 of 2
xp_buf1 pulse_1 pulse_s vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ taper 1 of 2
xn_buf2 pulse pulse_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two gate inputs and a late inverter
xp_buf2 pulse pulse_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives two gate inputs and a late inverter
xn_buf3 pulse_b_1 pulse_b_s vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as xn_buf1
xp_buf3 pulse_b_1 pulse_b_s vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as xp_buf1
xn_buf4 pulse_b pulse_b_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as xn_buf2
xp_buf4 pulse_b pulse_b_1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xp_buf2

* LATE COPIES
xn_late late pulse_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ its delay is most of the overlap
xp_late late pulse_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ its delay is most of the overlap
xn_late_b late_b pulse vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xn_late
xp_late_b late_b pulse vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as xp_late

* MAIN SWITCH DRIVE
xn_on_t on late_b on_mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked fall matches the NOR stacked rise
xn_on_b on_mid pulse_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the top device
xp_on_t on late_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ rise matches the NOR fall
xp_on_b on pulse_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the other PMOS
xp_onb_t on_n late onb_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ stacked rise matches the NAND stacked fall
xp_onb_b onb_mid pulse vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as the top device
xn_onb_t on_n late vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ fall matches the NAND rise
xn_onb_b on_n pulse vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ same as the other NMOS

* DUMMY SWITCH DRIVE
xn_dm_t dummy late dm_mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked fall matches the NOR stacked rise
xn_dm_b dm_mid pulse vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the top device
xp_dm_t dummy late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ rise matches the NOR fall
xp_dm_b dummy pulse vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the other PMOS
xp_dmb_t dummy_n late_b dmb_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ stacked rise matches the NAND stacked fall
xp_dmb_b dmb_mid pulse_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same as the top device
xn_dmb_t dummy_n late_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ fall matches the NAND rise
xn_dmb_b dummy_n pulse_b vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ same as the other NMOS

* WIRE LOAD
xc_pulse_n pulse_n vss cparasitic c=2f
xc_pulse_s pulse_s vss cparasitic c=2f
xc_pulse_b_s pulse_b_s vss cparasitic c=2f
xc_pulse_1 pulse_1 vss cparasitic c=2f
xc_pulse_b_1 pulse_b_1 vss cparasitic c=2f
xc_pulse pulse vss cparasitic c=2f
xc_pulse_b pulse_b vss cparasitic c=2f
xc_late late vss cparasitic c=2f
xc_late_b late_b vss cparasitic c=2f
.ends pfd_phase

.subckt pfd_input in clock vdd vss
xn_first mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small port load, edge set by the second stage
xp_first mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS for equal edges
xn_second clock mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fanout of two, drives the flip-flop clock
xp_second clock mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for equal edges
xc_mid mid vss cparasitic c=1f
xc_clock clock vss cparasitic c=3f
.ends pfd_input
