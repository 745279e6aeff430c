Pump offset: held flanks and the pump's slow tail
=================================================

The ``pump_offset`` bench takes the pump's lead and lag slopes about each crossing, so that a dead
pump fails and so that the modulated zero can be folded from their difference (design review DR69,
DR72). The first form of that step held the offset 300 ps before the crossing and then 300 ps after
it, leaving one cycle out after each move and measuring three, as the steering does.

The fault
---------

The pump's charge after a move keeps arriving for several cycles. In the nominal run of the first
form at tt, a single 317 ps lead step at vmid was followed by 8.4%, 3.9% and 0.6% of its charge in
the next three cycles (schematic). A held flank therefore reads short until the tail has run out,
and the second flank, entered from the first across 600 ps, reads short by about twice as much. In
that run the three held cycles of the lead flank at vmid read 27.11, 28.26 and 28.61 fC, still
rising, and the slopes came out at 93.36 and 88.36 uA, a split of 5.5%.

At ff_cold the tail is slower. In a design run with each flank held for ten cycles (one mismatch
sample, schematic), the charge at vmid went on growing by 0.1 to 0.3 fC a cycle up to the tenth
cycle, and the split from the fourth and fifth cycles of each hold fell by 1.6 to 1.8 points by the
ninth and tenth cycles, at vmid and at vmid + 0.2 V, still falling. No settle that a sample run can
afford would remove it.

The fix
-------

The offset alternates cycle by cycle between a lead and a lag of equal size. The tail is then
driven by the sum of a lead and a lag charge, which is small, so the sum of one lead and one lag
cycle reads the whole charge of both, tail included, within a few cycles. The swing opens with half
a lead, which leaves that sum short only by the change of the tail from one cycle to the next. The
swing's size is the modulator's mean phase, so that the held offset's charge drops out of the
modulated zero.

The difference of a lead and a lag cycle reads the tail with alternating signs, so the swing's
slopes lie under the held ones (77.97 and 76.64 uA at vmid at tt). That overstates the shift and
never understates it. At tt and vmid the swing reads a split of 1.72% and a shift of 3.19 ps
(nominal, schematic), where ``pump_spur``'s lock searches read 3.2 ps in the review's clean-clone
run (design review DR72).
