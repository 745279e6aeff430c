vco tuning curves, 32 bands by five vctrl points
.include ../../blocks/top/coil.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
r_en en vdd 1k
r_psel0 psel0 0 1k
r_psel1 psel1 0 1k
xbias en psel0 psel1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias

* Gate loads stand in for the pump reference diode and the CML tails on the unused lines.
x_load_cp iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
x_load_div ibias_div_d ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_load_out ibias_out_d ibias_out 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_load_mon ibias_mon_d ibias_mon 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
v_tail_div ibias_div_d 0 0.4
v_tail_out ibias_out_d 0 0.4
v_tail_mon ibias_mon_d 0 0.4

* OSCILLATOR AND COIL
* The oscillator and its coil have their own supply source, so their current can be read alone.
v_dd_vco vdd_vco 0 {vdd}
xvco tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias_vco vdd_vco 0 vco
xcoil tank_p tank_n vdd_vco 0 coil

* These 60 fF a side stand in for the div2 and outbuf inputs until those cells are placed.
x_load_p tank_p 0 cparasitic c=60f
x_load_n tank_n 0 cparasitic c=60f

* CONTROL VOLTAGE
* The source sits behind the loop filter's last pole (6 kohm, 3 pF).
v_ctrl ctrl_source 0 0.6
r_ctrl ctrl_source vctrl 6k
c_ctrl vctrl 0 3p

* BAND CODE
v_b0 b0_source 0 0
v_b1 b1_source 0 0
v_b2 b2_source 0 0
v_b3 b3_source 0 0
v_b4 b4_source 0 0
r_b0 b0_source b0 1k
r_b1 b1_source b1 1k
r_b2 b2_source b2 1k
r_b3 b3_source b3 1k
r_b4 b4_source b4 1k

* START KICK
* A 100 ps differential current pulse puts about 0.3 V on the tank, close to the final swing.
i_kick tank_n tank_p pulse(0 8m 20p 20p 20p 100p 1)

* A looser truncation error limit keeps the step near the 6.4 ps ceiling. It moves the
* frequency by about 0.04%.
.option trtol=20

.control
set num_threads=1
op
setplot const
let vdd_value = op1.v(vdd)
let vmid_value = vdd_value / 2
echo "band vctrl_v freq_ghz amp_v supply_ma" > vco_table.txt
destroy all

* BAND AND VCTRL SWEEP
let band = 0
while band < 32
  let rest = band
  let bit = 0
  while bit < 5
    let level = vdd_value * (rest - 2 * floor(rest / 2))
    alter v_b$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  let point = 0
  while point < 5
    let vctrl_value = vmid_value + 0.1 * (point - 2)
    alter v_ctrl dc = $&vctrl_value
    tran 6.4p 3.3n 0 6.4p

    * The swing settles within 1 ns of the kick. Five cycles from 1 ns give the frequency.
    let vdiff = v(tank_p) - v(tank_n)
    let t_first = 0
    let t_last = 0
    let v_high = 0
    let v_low = 0
    let supply_a = 0
    meas tran t_first when vdiff=0 rise=1 td=1n
    meas tran t_last when vdiff=0 rise=6 td=1n
    meas tran v_high max v(tank_p) from=1n
    meas tran v_low min v(tank_p) from=1n
    meas tran supply_a avg i(v_dd_vco) from=1n

    * A failed meas keeps the zero set above, so the point is written with frequency 0 and
    * tuning.py fails the run.
    let freq_ghz = 0
    if t_first >= 1e-9
      if t_last > t_first
        let freq_ghz = 5 / (t_last - t_first) / 1e9
      end
    end
    let amp_v = (v_high - v_low) / 2
    let supply_ma = -1000 * supply_a
    echo "$&band $&vctrl_value $&freq_ghz $&amp_v $&supply_ma" >> vco_table.txt
    destroy all
    let point = point + 1
  end
  let band = band + 1
end
.endc
.end
