Loop: the whole transistor deck is far over its CPU budget
==========================================================

The plan budgeted the 3 us transistor loop run at 25 minutes a corner (470,000 steps, at most 450
devices). We timed the whole deck at tt with every block as transistors (668 PSP MOS devices, 59 rppd,
3 npn13G2) and the modulator in Icarus:

- 30 ns of closed loop took 147 s of analysis, 4,764 time points at 3.0 Newton iterations each,
  so 31 ms a time point. The machine was running five other ngspice jobs at the time.
- Without the modulator and its bridges, 10 ns took 22 to 30 s (14 to 19 ms a time point).
- A bench of 200 idle sg13_lv_nmos devices gave 6.7 us of model load per device per iteration,
  against 1.0 us for an rppd and under 0.1 us for a cap_cmim. The PSP devices set the cost.

At 50 steps a VCO cycle the 3 us run therefore needs about 2 to 4 hours of CPU a corner, five to ten
times the bench's 45 minute limit. Halving the MOS count would still leave it over an hour.

Two benches now run the two-run form of the specification at every corner. The ``loop`` bench runs
ten reference cycles of the whole transistor deck from the 100 ps phase error (count and sign of the
correction), and the ``settle`` bench a 3 us settling run with the transistor PFD, pump, filter and
bias around an oscillator and dividers fitted to its own oscillator measurement at that corner. Each
figure names its run, and the locked rows judge exactly those two runs. The whole deck's 3 us run
is a make target outside CI (``WURTX_LOOP=full``).
