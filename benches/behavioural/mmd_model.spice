.subckt mmd_model div2_d r4_m r3_m r2_m r1_m r0_m div_d
* Down-counter on div2 that reloads from the word when it reaches 1, so the word is retimed
* on the edge that starts each division cycle. The count starts at 16 to place the first edge
* after the first DSM word.
aterminal [count0 ~count1 ~count2 ~count3 ~count4] terminal and_gate
azero2 [~count0 ~count1] zero2 and_gate
azero3 [~count0 ~count1 ~count2] zero3 and_gate
azero4 [~count0 ~count1 ~count2 ~count3] zero4 and_gate
adec0 count0 decrement0 invert
adec1 [count1 ~count0] decrement1 xor_gate
adec2 [count2 zero2] decrement2 xor_gate
adec3 [count3 zero3] decrement3 xor_gate
adec4 [count4 zero4] decrement4 xor_gate
aload0 [terminal r0_m] load0 and_gate
aload1 [terminal r1_m] load1 and_gate
aload2 [terminal r2_m] load2 and_gate
aload3 [terminal r3_m] load3 and_gate
aload4 [terminal r4_m] load4 and_gate
akeep0 [~terminal decrement0] keep0 and_gate
akeep1 [~terminal decrement1] keep1 and_gate
akeep2 [~terminal decrement2] keep2 and_gate
akeep3 [~terminal decrement3] keep3 and_gate
akeep4 [~terminal decrement4] keep4 and_gate
anext0 [load0 keep0] next0 or_gate
anext1 [load1 keep1] next1 or_gate
anext2 [load2 keep2] next2 or_gate
anext3 [load3 keep3] next3 or_gate
anext4 [load4 keep4] next4 or_gate
acount0 next0 div2_d null null count0 null flop_low
acount1 next1 div2_d null null count1 null flop_low
acount2 next2 div2_d null null count2 null flop_low
acount3 next3 div2_d null null count3 null flop_low
acount4 next4 div2_d null null count4 null flop_high
ammd_out terminal div2_d null null div_d null flop_low

* DIGITAL MODELS
.model and_gate d_and rise_delay=1p fall_delay=1p
.model or_gate d_or rise_delay=1p fall_delay=1p
.model xor_gate d_xor rise_delay=1p fall_delay=1p
.model invert d_inverter rise_delay=1p fall_delay=1p
.model flop_low d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model flop_high d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p
.ends mmd_model
