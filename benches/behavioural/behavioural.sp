Behavioural WURTX loop at N = 31.25 with the DSM running in Icarus

.param vdd=1.2
.param fref=100meg
.param kvco=79meg
.param fcentre=3.125g
.param vcentre=0.6
.param icp=100u

* SUPPLY
vsup vdd 0 {vdd}

* DIGITAL CONSTANTS
ahigh logic_one pullup
.model pullup d_pullup

* REFERENCE
* The first MMD edge leaves the counter at 9.763 ns, and the reference reaches the PFD 100 ps later
* after 3 ps of gate delay. d_osc always starts low, so it runs inverted to give a real falling
* edge at 4.86 ns that clocks the first DSM word in time for that MMD edge.
.param ref_phase_deg={360*(1 - (9.763n + 100p - 3p)*fref)}
aref 0 ref_inverse reference
aref_invert ref_inverse ref_d invert
.model reference d_osc cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5
+ init_phase={ref_phase_deg} rise_delay=1p fall_delay=1p

* The PFD takes the reference from 6 ns on, so the high level it starts at is never seen as an edge.
vpfd_enable pfd_enable 0 pwl(0 0 6n 0 6.04n {vdd})
vdsm_reset dsm_rst_n 0 pwl(0 0 1n 0 1.04n {vdd})
aenable_bridge [pfd_enable dsm_rst_n] [pfd_enable_d dsm_rst_n_d] to_logic
agate [ref_d pfd_enable_d] ref_pfd and_gate

* REFERENCE EDGES FOR THE DSM
aref_driver [ref_d] [ref_source] to_analog_ref
.model to_analog_ref dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
rref ref_source ref 100
cref ref 0 10f

* DSM
aref_bridge [ref] [dsm_clk_d] to_logic
adsm [dsm_rst_n_d dsm_clk_d] [r4_d r3_d r2_d r1_d r0_d] dsm_word
.model dsm_word d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dsm_cosim.vvp"]

* RATIO WORD DRIVERS
aword_dac [r4_d r3_d r2_d r1_d r0_d] [r4_dac r3_dac r2_dac r1_dac r0_dac] to_analog_word
.model to_analog_word dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xword_buf4 r4 r4_dac vdd 0 sg13g2_buf_1
xword_buf3 r3 r3_dac vdd 0 sg13g2_buf_1
xword_buf2 r2 r2_dac vdd 0 sg13g2_buf_1
xword_buf1 r1 r1_dac vdd 0 sg13g2_buf_1
xword_buf0 r0 r0_dac vdd 0 sg13g2_buf_1
* Estimated load of one retiming flip-flop input in mmd_ext and its wire.
cword4 r4 0 5f
cword3 r3 0 5f
cword2 r2 0 5f
cword1 r1 0 5f
cword0 r0 0 5f
aword_adc [r4 r3 r2 r1 r0] [r4_m r3_m r2_m r1_m r0_m] to_logic

* VCO
avco vctrl vco_d vco
.model vco d_osc cntl_array=[0 1.2] freq_array=[{fcentre - vcentre*kvco} {fcentre + (1.2 - vcentre)*kvco}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
avco_view [vco_d] [vco] to_analog_view
.model to_analog_view dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p

* DIVIDE BY 2
adiv2 vco_d div2_d halve
.model halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p

* MMD
xmmd div2_d r4_m r3_m r2_m r1_m r0_m div_d mmd_model
.include mmd_model.spice

* PFD
aup logic_one ref_pfd null pfd_reset up_d null flop_low
adn logic_one div_d null pfd_reset dn_d null flop_low
aboth [up_d dn_d] pfd_reset reset_delay
.model reset_delay d_and rise_delay=150p fall_delay=1p

* PUMP
apump_bridge [up_d dn_d] [up dn] to_analog_pump
.model to_analog_pump dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
bpump 0 cp i={icp*(v(up) - v(dn))}

* LOOP FILTER
c1 cp 0 2p
r2 cp zero_node 17k
c2 zero_node 0 120p
r3 cp vctrl 6k
c3 vctrl 0 3p
.ic v(cp)={vcentre} v(zero_node)={vcentre} v(vctrl)={vcentre}

* START PHASE VIEW
astart_view [div_d ref_pfd] [div_view ref_view] to_analog_view

* DIGITAL MODELS
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model and_gate d_and rise_delay=1p fall_delay=1p
.model or_gate d_or rise_delay=1p fall_delay=1p
.model xor_gate d_xor rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model flop_low d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model flop_high d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p

.control
tran 50p 3u
wrdata vco_wave.txt v(vco)
meas tran first_div when v(div_view)=0.5 rise=1
meas tran first_ref when v(ref_view)=0.5 rise=1
let start_phase_error_ps = (first_ref - first_div)*1e12
print start_phase_error_ps
meas tran vctrl_end_v avg v(vctrl) from=2.9u to=3u
shell python3 $ROOT/benches/behavioural/window_frequency.py vco_wave.txt --target 3.125e9 --level 0.5 --edges 2e-6 2.5e-6 3e-6 --names freq_error_early_ppm freq_error_late_ppm --cpu-of ngspice
.endc

.end
