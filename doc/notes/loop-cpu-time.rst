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

One run for the phase and the ten cycles
----------------------------------------

The loop bench ran the whole deck twice. A phase run of 62 ns with the PFD off found the
mean div phase against the reference, and the ten-cycle run started again from time zero with the
reference moved to lead that phase by 100 ps. The second run repeated the first 18 ns of the first.
In the last ``signoff run`` the loop bench took about 40 CPU-minutes a corner (12 for the phase run,
22 for the ten cycles, 5 for the oscillator preset), the largest share of the 268 CPU-minutes.

With the pump idle, the div edges do not depend on where the reference sits. At tt the phase run
(reference delay 15 ns) and the old ten-cycle run (12.77 ns) gave the same six div edges up to 53 ns
to within 3 ps. The bench therefore now runs the deck once, with ngspice in pipe mode:

- It runs the idle stretch with the reference at 15 ns, as the phase run did, and stops as soon as
  the div edge nearest each of the first three reference edges after 30 ns is known.
- It takes the mean offset exactly as before and moves the reference source with ``alter`` where the
  old and the new waveform hold the same level, so the reference and the modulator clock keep one
  rising and one falling edge in every cycle. A move of more than 4.7 ns is made in two halves.
- It enables the PFD in the middle of the next cycle of the moved reference and runs the ten cycles.

At tt (schematic, ``signoff sim signoff/wurtx.toml loop --corner tt``) the idle stretch reproduced
the old phase run to 0.1 ps on every div and reference edge, with 21,568 time points to 56.8 ns
against 21,562, and gave the same reference delay, 12.7708 ns. At ss_hot and ff_cold the delay also
came out as before, 12.9204 ns and 12.6877 ns. The start is the same. The ten compared cycles now
begin 40 ns later, at the fifth reference edge of the moved grid instead of the first, because the
phase is only known after the third measured edge. They see another stretch of the modulator's
sequence, so the mean lead and the C2 step differ while the count and the sign do not:

.. list-table::
   :header-rows: 1

   * - tt, schematic
     - two runs (last ``signoff run``)
     - one run
   * - reference delay
     - 12.7708 ns
     - 12.7708 ns
   * - compared reference edges
     - 22.87 to 112.87 ns
     - 62.87 to 152.87 ns
   * - count error, right sign
     - 0, 1
     - 0, 1
   * - mean lead, C2 step
     - 137.9 ps, +0.536 mV
     - 77.4 ps, +0.286 mV
   * - power
     - 16.423 mW
     - 16.429 mW
   * - time points, Newton iterations
     - 70,561, 236,294
     - 60,290, 202,872

At ss_hot and ff_cold the count error is still 0 and the sign right, the power moves by 0.002 mW,
and the mean lead and the C2 step read 76.5 ps and +0.233 mV, and 90.5 ps and +0.417 mV, against
138.3 ps and +0.407 mV, and 141.5 ps and +0.722 mV before (note "Loop: ten-cycle gain against the
filter's response to Icp x lead").

The run stops 101 ns after the PFD is enabled rather than 106 ns, which is the tenth reference edge,
the 5 ns after it that the C2 step is read at, and 1 ns of margin.

The oscillator preset now measures the two end bands in one deck and only the window point on the
side of vmid where the target lies, so the band search and the vctrl refinement are unchanged but six
oscillator points in five decks replace seven in six. ngspice keeps the trtol of 1 that its XSPICE
devices impose, since a larger xtrtol would change the time step of the runs that the rows judge.

CPU time
--------

The runs below are ``signoff sim signoff/wurtx.toml loop --corner C`` (schematic) on a machine with a
load of 7 to 9 from other simulations, against the loop bench of the last ``signoff run``. Newton
iterations do not depend on the load, CPU minutes do:

.. list-table::
   :header-rows: 1

   * - Corner
     - Iterations, two runs
     - Iterations, one run
     - CPU, two runs (preset, phase, ten cycles)
     - CPU, one run (preset, ten cycles)
   * - tt
     - 236,294
     - 202,872
     - 5.2 + 12.5 + 21.7 = 39.4 min
     - 4.2 + 33.3 = 37.5 min
   * - ss_hot
     - 170,740
     - 144,698
     - 4.4 + 9.1 + 17.8 = 31.3 min
     - 4.2 + 21.4 = 25.6 min
   * - ff_cold
     - 281,762
     - 238,925
     - 5.2 + 14.9 + 21.9 = 42.0 min
     - 5.1 + 38.2 = 43.3 min

The single run takes 15% fewer Newton iterations than the two runs at every corner, and the preset
runs one oscillator point and one deck fewer. The CPU time per iteration rose by 23% at tt and 32% at
ff_cold with the load, which hid the saving there. At the last ``signoff run``'s cost per iteration
the bench would take about 34 minutes at tt, 27 at ss_hot and 36 at ff_cold, so it is still over the
aim of 25 minutes a corner. The ten cycles themselves are 101 of the 159 simulated nanoseconds, and
the idle stretch of 58 ns is what the phase measurement needs after the modulator's first word. A
shorter start would need another way to place the reference, which changes the start that the rows
judge.
