Logic: a closed loop hides an oscillator offset from the monitor
================================================================

The logic bench first checked the monitor by adding 400 ppm to the model oscillator's frequency
with the loop locked. The loop moved vctrl until the output was back on target, so the monitor
counted 16,000 and never flagged, although its arithmetic was right (unit bench at +/-400 ppm).

The monitor's job in production test is to see a wrong output frequency, and a locked loop shows
one only through a fault in its own path. We added an open-loop hold (CONTROL bit 4). It disables
the PFD, leaves the filter holding vctrl at its locked value, keeps the modulator running and starts
a fresh monitor window, so an offset applied with the hold is seen in full. Clearing the bit aligns
the div phase and closes the loop again. The bench now flags +400 and -400 ppm with the loop held
(counts 16,010 and 15,989) and stays quiet over a whole window with the loop locked (16,000).
