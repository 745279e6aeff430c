Model bench: CPU time a corner
==============================

In the last clean-clone ``signoff run`` the ``model`` bench took 15.9 CPU-minutes at tt, 12.0 at
ss_hot and 12.4 at ff_cold, against an aim of about 10. We timed each part, cut what could be cut
without moving the figures, and kept the three pump charge runs, which take over half of the time.

Where the time goes
-------------------

The bench now prints its CPU time by part. Before the changes, at tt
(``signoff sim signoff/wurtx.toml model --corner tt``, schematic), it read:

- 3.04 min for the eleven oscillator points. Each point paid for a reload of the deck, since
  ``alterparam`` needs a ``reset``, and for an operating point that needs dynamic gmin stepping
  (about 4.5 s). The 5.4 ns transient itself took about 10 s.
- 0.14 min for the passives and 6.25 min for the three pump charge runs. The pump runs hold 42,000
  time points, and 91% of their steps sit at the 20 ps maximum step.
- 0.23 min for the lock time scenario, 1.13 min for the monitor scenario and 0.21 min for the
  fractional spur, all in Icarus.
- 2.24 min for the noise budget, of which 1.64 min were the 20 kicks and 0.36 min the separate PFD
  run for the reset pulse. The KLU solver on the kick run and a faster sort of the device noise names
  had already landed when this run reached the noise budget, so its noise figure is lower than the
  true starting point. The old sort compared every name with every other and took about 16 s over
  the 16 bias points.

Changes
-------

- The oscillator, the kick run of the noise budget and the pump charge runs use KLU. None of them
  runs ``.noise``, which KLU breaks. The ``pump_charge`` bench shares the deck, and we did not rerun
  it.
- The oscillator points set their sources with ``alter`` and skip the reset.
- The pump run at vmid saves the up and down controls. The noise budget takes the reset pulse from
  its quiet cycles after the first, where the divider edges trail the reference by 1 ps, as in the
  separate PFD run. The bench prints it as ``pfd_reset_ps``.
- The noise budget in this bench runs 8 kicks and 8 bias points, the fewest it accepts. The
  oscillator makes about a tenth of the estimate's variance at tt.
- The sort of the device noise names looks each prefix up in a set. It gives the same devices.
- We tried checking one quiet window after lock in the monitor scenario instead of two, which saved
  about a third of its time, and kept two, because the row asks for a locked loop over several
  windows.

These same-condition comparisons, run side by side or back to back on the shared machine, show what
each change saves:

.. list-table::
   :header-rows: 1

   * - Part, tt
     - Before
     - After
   * - One oscillator point (band 16, 0.4 V)
     - 19.2 s
     - 16.9 s with KLU, about 14.4 s with KLU and ``alter``
   * - Pump run at vmid - 0.2 V (9,701 points)
     - 86.8 s
     - 76.1 s, every charge equal to four digits
   * - Monitor scenario
     - 1.84 min (two quiet windows)
     - 1.18 min (one)
   * - PFD reset pulse
     - 21.3 s
     - none, 400.0 ps from the pump run as from the PFD run
   * - Sort of the device names, one bias point
     - 0.97 s
     - 0.02 s

Figures
-------

The bench's figures against the last clean-clone ``signoff run``, all schematic. Two runs of
``signoff sim signoff/wurtx.toml model --corner tt,ss_hot`` after the changes gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt, now
     - ss_hot, CI
     - ss_hot, now
   * - bandwidth_mhz
     - 0.6911, 0.7631
     - 0.6918, 0.7657
     - 0.6360, 0.7554
     - 0.6360, 0.7554
   * - peaking_db
     - 1.209
     - 1.208
     - 1.114
     - 1.114
   * - lock_time_us
     - 19.37
     - 21.84
     - 19.74
     - 21.70
   * - monitor_missed, monitor_false_flags
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - frac_spur_dbc
     - -52.66
     - -52.88
     - -48.52
     - -48.82
   * - jitter_rms_ps (estimate)
     - 0.648
     - 0.656
     - not run
     - not run

The bandwidth moves by at most 0.34%, through the oscillator points, which now differ from the
default solver's by a few ppm. The pump gains are unchanged. The lock time and the spur moved with
the logic in the working tree, which declares lock after twelve good windows. The run before the
changes, in the same tree, gave 21.84 us and -52.88 dBc at tt. The jitter estimate moved by 1.2%
with the fewer kicks and bias points. We did not run ff_cold.

CPU time after
--------------

The machine ran five to seven other simulations throughout, and the same work took up to 60% more
CPU time from one run to the next. The two runs after the changes read:

.. list-table::
   :header-rows: 1

   * - Part (CPU-minutes)
     - tt, before
     - tt, after
     - ss_hot, CI
     - ss_hot, after
   * - Oscillator
     - 3.04
     - 3.13, 2.87
     - 3.38
     - 2.42, 2.55
   * - Passives
     - 0.14
     - 0.17, 0.24
     - 0.23
     - 0.23, 0.18
   * - Pump charge runs
     - 6.25
     - 5.93, 6.11
     - 6.29
     - 6.36, 5.73
   * - Lock time, monitor, spur
     - 0.23, 1.13, 0.21
     - 0.18, 0.80, 0.26 and 0.21, 1.28, 0.33
     - 2.08 together
     - 0.20, 0.79, 0.34 and 0.18, 1.10, 0.44
   * - Noise budget
     - 2.24
     - 1.33, 1.78
     - not run
     - not run
   * - Whole bench
     - 13.26
     - 11.79, 12.83
     - 11.98
     - 10.36, 10.18

The bench therefore still takes 11.8 to 12.8 CPU-minutes at tt on this machine. Over half of it is
the pump charge runs.

Cheaper runs that we did not take
---------------------------------

Each of these cuts CPU time but moves a figure by more than its bound, or removes one. All are at tt
on the schematic.

- A 40 ps maximum step in the pump run at vmid - 0.2 V took 58 s instead of 76 s and raised the
  gain from 89.69 to 93.06 uA (3.7%). The quiet charge rose from 0.48 to 1.33 fC a cycle.
- A trtol of 1 with a 100 ps maximum step took 55 s, with the gain at 89.93 uA and the quiet charge
  at 0.60 fC. With a 50 ps step the gain read 90.26 uA. The gain moves by up to 0.6% and not
  monotonically with the step, so we kept the pump_charge bench's own setting.
- The window-end runs with the lagging step alone, the only step that their gain reads, took 59 s
  instead of 76 s. Without the leading step's late charge in its window the gains read 91.35 and
  85.00 uA against 89.69 and 83.82 (1.8% and 1.4%).
- The curve at vmid without the 1.5 ns steps would save 12 of its 40 cycles. The lock time did not
  move and the spur moved by 0.22 dB (0.25 dB at ff_cold), but the jitter estimate rose from 0.648
  to 0.692 ps (6.8%), because the modulator's phase errors reach past 0.75 ns.
- Recording the spur over 40 us instead of 80 us moved it by 2.6 dB at tt and 2.3 dB at ff_cold.
- Dropping the two check bands from the oscillator fit moved the bandwidth by 0.56% and would lose
  the held-out fit error.
- Node sets from a first operating point did not make the oscillator points cheaper. A single
  transient that steps vctrl across band 16 saved about 11 s of 70, too little to change how the
  points are measured.
