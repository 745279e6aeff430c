Logic: loop closure at a random phase
=====================================

The first sequencer closed the loop by enabling the PFD a few cycles after the band search, at
whatever phase the div clock had against the reference. In the logic bench at tt the first PFD
pulse was then anywhere up to 10 ns long. With C1 at 2 pF one such pulse moves the pump output by
up to 0.46 V. After an open-loop hold at 3.125 GHz the loop closed at a bad phase and vctrl fell to
-0.06 V, which the model's rail assertion reported.

The sequencer now aligns the div phase first (state ALIGN). With the modulator off, the MMD runs at
the integer part, or one below it for fractions under 1/4, so the div edge moves ahead of the
reference by 0.25 to 1.25 div2 periods a cycle. The div level is sampled on the rising reference
edge, and when the sample goes from low to high the div edge has just crossed that edge. The
modulator starts two cycles later and the PFD one cycle after that. At 3.125 GHz and tt the first
three pulses were then 0.9 to 1.8 ns, and the whole logic bench ran without a rail assertion.
