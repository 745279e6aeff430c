Logic: lock, search residual, end count and monitor writes
==========================================================

The review of the logic as built left four findings open. We mended each in the RTL and added a
case that fails on the previous RTL. Figures marked "logic bench" come from the real-number model
with the schematic tuning tables in ``tests/cases/model_params_*.txt``, run by
``signoff sim signoff/wurtx.toml logic --corner tt``.

Lock declared too early (DR25)
------------------------------

Four windows of exactly 32 div edges only showed that the div edge had stayed between two falling
reference edges for 128 cycles. A loop that does not pull at all drifts less than the 5 ns that
takes, even 3490 ppm off. The logic bench with the pump at zero confirmed it. The previous RTL
declared lock in all four cases below, 19.2 to 20.7 us after the restart write.

The detector now asks for twelve good windows (3.84 us). A window that reads other than 32 before
lock raises ``slipped``, lock can no longer be declared in that acquisition, and the sequencer leaves
ACQUIRE at once. While disabled, the detector follows the div count, so its first window starts with
the enable and no window is spent priming.

After the alignment the div edge leads the reference by 0.5 to 2 ns (1.9 ns on the first PFD cycle
at 3.125 GHz, tt, logic bench). A loop that does not pull meets a falling edge within twelve windows
when it is more than 3 ns / 3.84 us = 780 ppm fast or 7 ns / 3.84 us = 1820 ppm slow. Closer than
that, no count of div edges over a few microseconds tells it from a loop that pulls. The monitor in
LOCKED still flags it beyond 200 ppm, one 2^14-cycle window later.

At the flag, each lock case of the logic bench now checks the mean frequency over the last
microsecond (within 100 ppm) and every PFD phase error of the last window (within 1.5 ns). All 18
lock cases read -56 to +71 ppm and 0.63 to 1.21 ns, so the lock time taken at the flag is taken at
settled phase and frequency.

Cases. The logic bench run ``tt_no_pump`` holds the pump at zero (``+pump_scale=0``) and moves the
oscillator to +3490, -3490, +2000 and -2000 ppm from the 3.125 GHz target at each closure. None
shows lock, and each ends in FAILED after two failed acquisitions, 36 to 41 us after the restart
write. ``tests/lock_detect_tb.sv`` runs the same four errors from leads of 0.5 and 2 ns.

Search residual against the lowest Kvco (DR26)
----------------------------------------------

For a last window of W cycles, one count is q = 16 fref / W, and a threshold T leaves a residual of
at most T + q when the band stays and S - T + q when it moves to a neighbour a step S away. A trial
decided wrongly leaves at most one trial count. The largest step in the corners' tables of the last
CI run is 18.2 MHz (ss_hot, bands 0 and 1), and a band reaches 11.6 MHz at the lowest measured Kvco
of 58 MHz/V. Both bounds fit under 11.6 MHz only if 2q is at most 23.2 - 18.2 = 5.0 MHz, that is for
a last window of 640 cycles or more.

- The previous 512-cycle step with 2.5 counts (7.8 MHz) leaves up to 18.2 - 7.8 + 3.1 = 13.5 MHz.
- The proposed 1024-cycle step with 5 counts leaves 18.2 - 7.8 + 1.6 = 11.9 MHz, and its 5.1 us
  would take a target near the top of the band set past 30 us to lock.
- We count the four trials over 192 cycles (one count 8.3 MHz) and the last step over 768 cycles
  (2.08 MHz), with a threshold of 4.25 counts (8.85 MHz). That leaves at most
  max(8.85 + 2.08, 18.2 - 8.85 + 2.08, 8.33) = 11.4 MHz. The search still takes 16.2 us, because
  the trials give back the 2.56 us that the last step adds. 192 and 768 cycles give 24 M and 96 M
  counts, which are compared with 3 x {int_part, frac}.

The end band is now counted only when the last step moves onto band 0 or past band 31.

Cases. ``tests/band_search_tb.sv`` sweeps 432 targets 1.1 MHz apart over a stand-in whose steps run
from 18.2 MHz at the top to 11.4 MHz at the bottom, with 11.6 MHz of reach at every band. Every
target more than 6.25 MHz inside the band set settles within reach, the worst 10.38 MHz off. A
sweep 0.25 MHz apart (1904 targets, run by hand in the same testbench) reads 10.45 MHz, and the
previous RTL on it 11.58 MHz. A count that reads a whole count off next to the threshold is rare, so
the sweep shows the margin, and the bound above is what covers the worst case.

End count and endless retries (DR27)
------------------------------------

The 256-cycle end count was compared with the target without margin, and a count lies within one
(6.25 MHz) of its exact value. The previous RTL passed 6 of the 12 unit cases 1 to 6 MHz beyond the
ends, after which the acquisition timed out and the sequencer searched again without end.

The end count now runs for 512 cycles and must clear the target by one count (3.125 MHz), so a
target beyond the end band never passes and one more than 6.25 MHz inside always does. The
sequencer also ends in FAILED on the second failed acquisition in a row, on any band, so no target
can keep it going round the search. ``search_fail`` now means that the search or the acquisition
failed.

Cases. The logic bench runs targets 1 to 6 MHz beyond each end at tt and 8 MHz beyond at every
corner, and ``tests/band_search_tb.sv`` runs 1 to 6 MHz on its stand-in. Every one fails with the
band parked at its end. The four cases of DR25 reach FAILED through the second failed acquisition.

Monitor against a written target (DR29)
---------------------------------------

The monitor compared its count with the live INTEGER and FRACTION registers, so a write inside a
locked window judged a count of the old frequency against the new target. The register block now
raises ``target_write`` for one cycle after a write of either, and the monitor discards the window
in progress, or a count still crossing from the monitor clock, and starts afresh.

Cases. The logic bench writes the fraction from 0.625 to 0.65 (N up by 0.05) halfway through a
locked window at 3.125 GHz. Nothing flags, lock holds, and the next window counts 16,026 against
512 N = 16,025.6. ``tests/freq_monitor_tb.sv`` writes inside a window and while a count is in flight.
With the discard taken out, both flag.

Lock time
---------

``model/run_model.py lock_time`` with the model bench's parameter files of the last CI run (block
measurements, schematic) reads 21.84, 21.70 and 21.62 us at tt, ss_hot and ff_cold, against 19.37,
19.74 and 19.36 us before and the 30 us limit. The logic bench locks 21.45 to 21.67 us after the
restart write across 3.05 to 3.20 GHz, and 27.27 to 27.42 us for targets 8 MHz inside the top end.
