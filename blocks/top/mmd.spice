.subckt mmd in_p in_n r0 r1 r2 r3 r4 div ibias vdd vss

* FIRST CELL AND CONVERTER
xcell1 in_p in_n div p0 out1_p out1_n mod1 ibias vdd vss div23_cml
xconv out1_n out1_p clk2 ibias vdd vss cml2cmos

* CMOS CELLS
* The second cell runs on the falling edge of out1, so its mod pulse reaches the first
* cell a whole out1 cycle before it is read. Its mod output is the MMD output.
xcell2 clk2 mod3 p1 out2 div vdd vss div23
xcell3 out2 mod_in3 p2 out3 mod3 vdd vss div23
xcell4 clk4 vdd p3 out4 mod4 vdd vss div23

* RETIMING AND EXTENSION
xext r0 r1 r2 r3 r4 div p0 p1 p2 p3 ext mod3 mod4 out3 mod_in3 clk4 vdd vss mmd_ext

* WIRE LOAD
xw_clk2 clk2 vss cparasitic c=5f
xw_out2 out2 vss cparasitic c=4f
xw_out3 out3 vss cparasitic c=4f
xw_div div vss cparasitic c=6f
xw_mod3 mod3 vss cparasitic c=3f
xw_mod4 mod4 vss cparasitic c=3f
xw_p0 p0 vss cparasitic c=4f
xw_p1 p1 vss cparasitic c=3f
xw_p2 p2 vss cparasitic c=3f
xw_p3 p3 vss cparasitic c=3f

.ends mmd
