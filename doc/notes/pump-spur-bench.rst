Pump spur bench: the reference spur of the PFD and pump in lock
===============================================================

The ``pump_spur`` bench holds the transistor bias, PFD, pump and loop filter in lock at one corner and
reads the ripple that they leave on vctrl at the reference and its harmonics. The oscillator's gain,
which turns that ripple into sidebands, comes from the bench's own oscillator runs at the same corner.
At each of vmid - 0.2 V, vmid and vmid + 0.2 V it reads the sidebands twice, once in integer lock and
once with the modulator's phase on the div edges. It prints ``ref_spur_dbc``, the worst of both over
the three points, which the rows ``ref_spur`` and ``ref_spur_stretch`` judge. The PFD and pump are
still schematics, so every figure below is from the schematic.

How the bench works
-------------------

- **Band and Kvco.** The model bench's short oscillator runs (tank loaded as in the top, vctrl forced)
  measure bands 0 and 31 at vmid, and the loop bench's band search picks the band nearest 3.125 GHz
  (N = 31.25). In that band, two points 30 mV either side of vmid - 0.2 V, vmid and vmid + 0.2 V give
  Kvco at each point. The lock vctrl is interpolated from the same six points and printed, and the
  bench fails if the band does not reach 3.125 GHz inside the window.
- **Loads.** A 1 MHz run of the same oscillator circuit, the tank at rest, gives the varactor load at
  each vctrl. It sits on vctrl as a capacitor in the pump decks. An AC run of the loop filter with its
  wire loads and that capacitor gives the transfer impedance from ``cp_out`` to vctrl at each harmonic
  (59 to 63 ohm at 100 MHz at tt).
- **Deck.** ``pump_core()`` of the loop bench (bias, PFD, pump, filter and the 0 V probe between pump
  and filter), with the reference and div edges of the ``pump_charge`` bench: PWL sources through
  100 ohm into ``sg13g2_buf_4`` cells, 50 ps edges, 20 ps largest time step, KLU.
- **Lock.** One ngspice session for each vctrl point. The bench stops in the quiet part of a cycle,
  reads the mean net charge of two cycles, moves the div edges by ``alter`` on their PWL source and goes
  on. The offset comes from a Newton step on the pump's gain until readings of both signs are in, and
  from interpolation between the latest of each sign after that. Lock is a net charge under 0.02 fC a
  cycle, about 0.2 ps of offset.
- **Window.** Two cycles after the last move, eight whole cycles are read. The straight line through
  the cycle means of vctrl is taken out, and a Hann window over the whole cycles reads harmonics 1 to
  5. The window's own net charge counts as one more lock reading, and where it is over 0.02 fC the
  offset moves and another window is read.
- **Sidebands.** Each harmonic k of amplitude A_k gives 20 log10(Kvco A_k / (2 k fref)). The worst
  over the five harmonics is the point's integer figure (``ref_spur_integer_<point>_dbc``).
- **Second read.** The same window is read from the pump current as well. Each cycle's integral of the
  current times exp(-j k w t) less its net charge, Hann-weighted, times the filter's transfer impedance,
  gives the ripple without the staircase that a net charge adds on vctrl. The bench fails where the two
  reads of an integer point differ by more than 12% beyond that staircase.
- **Worst.** Each point prints its integer figure and its modulated figure (read from the pump
  current, see below) and which is worse (``ref_spur_<point>_dbc``). The worst over the three points
  is ``ref_spur_dbc``, and the worst of each kind is printed as ``ref_spur_integer_dbc`` and
  ``ref_spur_modulated_dbc``. A point or a run that is missing, or a figure that is not finite, stops
  the bench with an error.

The net charge must be near zero, because a charge left in each cycle steps vctrl up once a cycle. The
straight line takes out the steps' trend, but their sawtooth is a ripple at fref in its own right.
Through the 61 ohm of the filter at tt, 0.1 fC a cycle makes 1.2 uV, or -127 dBc at vmid, as much as
the whole ripple measured there. The lock's 0.02 fC keeps it near -141 dBc.

Floor
-----

The floor is the same deck and the same div edges with the PFD enable held low, read over the same
window the same way. At each point the bench fails unless the floor read from vctrl is at least 10 dB
under the point's integer figure, and the floor read from the pump current at least 10 dB under the
point's modulated figure. The worst of each is printed as ``ref_spur_floor_dbc`` and
``ref_spur_floor_from_current_dbc``. The current read's floor is higher, because with the pump idle
the filter takes a leakage charge of about 0.4 aC a cycle, which the current read places at the
reference edge.

Three things in the deck set the floor or the lock. They were found on the first runs at tt, partly in
scratch runs of the bench's own deck:

- With ``dmy`` forced to vctrl by ``.ic``, as in the ``pump_charge`` deck, the replica amplifier rang
  for about ten cycles and moved up to 0.5 fC a cycle into the filter with the PFD held off. The deck
  now forces only the filter nodes, and the same run moves under 0.001 fC a cycle.
- At ngspice's default reltol the net charge per cycle did not follow the div offset: offsets of -5.0,
  -5.2, -5.4 and -5.6 ps read 0.070, 0.076, 0.079 and 0.072 fC. At reltol 1e-4 they read 0.040, 0.022,
  0.001 and -0.045 fC, so the deck sets reltol to 1e-4. A transient run costs about a tenth more.
- A move of the div offset rings in the pump with a period of about two cycles for about eight cycles
  at tt, and for longer at ff_cold. Each reading is therefore a mean of two cycles taken one cycle
  after the move, and the window's own net charge is checked. At ff_cold, vmid + 0.2 V, the first
  window read 0.031 fC, and its vctrl read was -132.6 dBc against -140.3 dBc from the current. The
  second window, 0.27 ps earlier, read -0.014 fC and -136.2 and -136.0 dBc.

Close to lock the net charge moves by about 0.24 fC per ps of offset at tt, vmid, about 2.5 times the
pump's 96 uA gain over a few picoseconds. The lock therefore interpolates once it has readings of both
signs.

Modulated run
-------------

At N = 31.25 the modulator always runs, so the IP never sits in integer lock, and the modulated
figure lies about 30 dB above the integer one. The rows therefore read the worse of the two at every
window point (design review DR71). An earlier version ran the modulated case only at the lock vctrl
and gave the rows the integer figure.

The modulator of ``rtl/dsm.sv`` runs in Icarus for 65,536 cycles at N = 31.25 with dither, as in the
noise budget, and gives each div edge's phase against an ideal oscillator at 3.125 GHz (450.9 ps rms,
371.4 ps mean absolute). At each window point the div edges follow that sequence about the point's
own integer lock offset, in the deck of that point. The run is 35 cycles, and the figure is read over
the last 32. Every point takes the same stretch of the sequence.

The figure is read from the pump current. Over 32 cycles the modulator's charges leave a net charge of
a few tenths of a fC to a few fC a cycle, whatever the offset, and on vctrl its staircase reads as a
ripple at fref that the loop, which acts on the long-run mean, never makes. An earlier version of the
bench moved the offset by the window's charge less 96 uA times each cycle's phase, which left 2.7 fC a
cycle because a cycle's charge against its own phase rises by only about 72 uA at tt, a share of it
arriving in the next cycles. That run read -91.3 dBc on vctrl against -93.6 dBc from the current (from
its saved waveform, by a scratch script). At the integer offset the runs below leave 0.12 to 0.41 fC a
cycle, and there the vctrl read of the first harmonic comes within 0.2 dB of the current read at every
point and corner.

What the current read measures is the shape of the pulses about the reference edge. A lead of t leaves
a charge of G t about t/2 after the edge, whose phasor less its charge is about -j w G t^2 / 2, so the
figure follows the mean square of the div phase. With the gain of 72.5 uA that the first version
fitted to the window's charges, the window's mean square phase and the filter's 62.0 ohm, that gave
57 uV at tt, at the lock vctrl, against the 64 uV read. With the 93.1 uA that the lock fit now reads
at tt, vmid, and the filter's 61.2 ohm there, it gives 72.5 uV against the 66.7 uV read.

The Hann-weighted mean square of the phase over 32 cycles spreads by about 30% along the sequence, and
the two 16-cycle halves of the earlier run's window read -92.1 and -98.9 dBc from the current. The bench
therefore takes the first stretch whose window holds the long-run mean square within 1% (0.9966 of it).
The figure still depends on that stretch at the level of a decibel or two, and a longer window would
cost about 4 CPU-seconds a cycle.

Modulated lock point
--------------------

The loop locks where the net charge averaged over the modulator's sequence is zero, and not where a
constant phase gives none, so at each point the bench prints the modulated lock offset, the integer
(constant-phase) lock offset and their difference, ``modulated_shift_<point>_ps``, positive where the
modulated lock puts the div edge later (design review DR72).

The net charge of each of the window's 32 cycles is fitted, by least squares, to a constant and to the
lead and lag parts of the div phase of that cycle and of the three before it. The sums of the lead and
of the lag terms are the pump's slopes, and their mean is the gain that the bench prints. Over the
long-run sequence (371.4 ps mean absolute phase) the mean charge is then the constant plus (lead - lag)
x 371.4 ps / 2, and the shift is the move of the offset that brings it to zero. The bench also prints
the shift's standard error from the fit's residual, and fails where either slope is not positive.

The cycles before each one are in the fit because a share of each cycle's charge arrives in the next
ones. On the saved waveforms of the ff_cold run, a line through each cycle's charge against its own
phase alone left 4.0 to 6.4 fC a cycle, read a gain of 76 to 80 uA, and gave shifts with a standard
error of 9 to 15 ps. With the three cycles before, the same waveforms leave 0.3 to 0.5 fC, read 107.5
to 110.9 uA (the ``model`` bench reads up to 111.1 uA of charge per unit phase), and give a standard
error of 0.6 to 0.9 ps. With one to five cycles before, the shift moved by under 0.9 ps at ss_hot and
ff_cold. The split between the lead and lag slopes, however, moved by more than its own size with the
number of cycles, so 32 cycles do not resolve it, and the bench does not print it.

For a pump of slope lead above the constant-phase zero and lag below it, the mean charge over the
sequence is zero at a shift of -(lead - lag) / (lead + lag) times the mean absolute phase, to first
order. The table compares the measured shift with that fold, taking the lead less lag slopes that the
``model`` bench read over steps of 0.25 ns either side of the quiet point in the clean-clone CI run of
59eee48 (-1.85, +2.88 and +2.57% at tt, -2.83, +2.14 and +3.66% at ss_hot, -0.48, +0.43 and +1.40% at
ff_cold, at vmid - 0.2 V, vmid and vmid + 0.2 V, schematic). The circuits are the same in both runs.

.. list-table:: Modulated less constant-phase lock offset, ps, schematic
   :header-rows: 1

   * - Corner, point
     - Measured, with its standard error
     - Folded from the 0.25 ns slopes
   * - tt, vmid - 0.2 V
     - +2.88 +/- 0.86
     - +3.44
   * - tt, vmid
     - -1.50 +/- 0.98
     - -5.35
   * - tt, vmid + 0.2 V
     - +4.47 +/- 1.26
     - -4.77
   * - ss_hot, vmid - 0.2 V
     - +3.77 +/- 1.16
     - +5.26
   * - ss_hot, vmid
     - -2.65 +/- 1.49
     - -3.97
   * - ss_hot, vmid + 0.2 V
     - +3.57 +/- 1.67
     - -6.80
   * - ff_cold, vmid - 0.2 V
     - +1.45 +/- 0.77
     - +0.89
   * - ff_cold, vmid
     - -1.05 +/- 0.63
     - -0.80
   * - ff_cold, vmid + 0.2 V
     - +2.60 +/- 0.87
     - -2.60

The tt and ss_hot shifts are the bench's own. The ff_cold run was made before the fit took in the
cycles before each one, and its shifts come from the same fit applied to that run's saved waveforms
by a scratch script. Its line alone had printed +1.50, -1.86 and +3.57 ps at the same points.

At vmid - 0.2 V and vmid the fold has the measured sign and lies within 1.5 ps of the measured shift,
except at tt, vmid, where it is 3.9 ps larger. At vmid + 0.2 V it has the wrong sign at every corner
and lies 9.2, 10.4 and 5.2 ps from the measured shift, at least six of its standard errors. There the
measured shift has the sign that a lag slope above the lead slope over the modulator's swings would
give, while over 0.25 ns the lead slope is the larger. We have not traced the cause. The open item on
the top of the window, where long lead pulses deliver a short charge at vmid + 0.2 V, points the same
way. A fold from slopes taken within a few hundred picoseconds of the quiet point therefore does not
give the modulated zero at the top of the window, not even its sign. The measured shifts, at most
4.5 ps, stay within the 6.6 ps that the budget carries.

Figures
-------

Every figure below is from ``signoff sim signoff/wurtx.toml pump_spur --corner CORNER --samples 0`` on
the schematic (bias, PFD, pump and filter as transistors, the oscillator for Kvco and the varactor
load). The bench as committed ran at tt and ss_hot. ff_cold ran with an earlier state of the same
change, whose lock fit took each cycle's own phase alone and whose other figures come from the same
code. tt ran with both and printed the same sidebands, offsets and floors.

.. list-table:: ``pump_spur`` bench, schematic
   :header-rows: 1

   * - Corner
     - Band, lock vctrl
     - Kvco at vmid - 0.2 V, vmid, vmid + 0.2 V (MHz/V)
     - Integer lock offset at vmid - 0.2 V, vmid, vmid + 0.2 V (ps)
     - Integer sideband at the same points (dBc)
     - Modulated sideband at the same points (dBc)
     - ``ref_spur_dbc``
     - Worst floor, from vctrl and from the current (dBc)
   * - tt
     - 15, 0.6781 V
     - 60.3, 74.9, 66.5
     - +7.99, -4.93, -1.97
     - -122.87, -124.10, -130.78
     - -96.60, -92.04, -93.78
     - -92.04
     - -233.5, -168.3
   * - ss_hot
     - 7, 0.5512 V
     - 62.3, 76.0, 64.4
     - +9.81, -9.34, -4.36
     - -122.08, -122.80, -129.25
     - -99.62, -95.31, -97.52
     - -95.31
     - -212.3, -147.8
   * - ff_cold
     - 24, 0.7037 V
     - 58.2, 74.8, 71.0
     - +8.26, -0.94, -1.25
     - -122.76, -123.78, -131.42
     - -94.30, -89.38, -89.72
     - -89.38
     - -225.9, -160.6

The modulated sideband is worse than the integer one at every point, by 22.5 to 41.7 dB. The worst
is the first harmonic at vmid at every corner, -89.38 dBc at ff_cold, 44.4 dB inside the
specification's -45 dBc and 39.4 dB inside the stretch row's -50 dBc. The plan's hand estimate was
near -85 dBc, and the hand check of design review DR71 gives -93 dBc. The pump's gain over the
modulator's swings reads 93.8, 93.1 and 89.6 uA at tt, 76.5, 75.3 and 72.2 uA at ss_hot and 110.9,
109.4 and 107.5 uA at ff_cold (vmid - 0.2 V, vmid, vmid + 0.2 V), and the window's mean net charge
0.12 to 0.41 fC a cycle.
The worst integer figure and the worst floor read from vctrl equal those of the clean-clone CI run
of 59eee48 at every corner. Every floor lies at least 48 dB under the figure it guards, the least at
ss_hot, vmid - 0.2 V, where the current read's floor is -147.8 dBc against -99.6 dBc.

The solver's share was checked at tt, vmid, with the bench's first version and the pump before its
repair, with ``integer_lock()`` run from a scratch script on the same corner files and the deck
changed:

.. list-table:: Sideband at tt, vmid, first harmonic, schematic
   :header-rows: 1

   * - Deck
     - Read from vctrl
     - Read from the current
     - Net charge in the window
   * - bench (reltol 1e-4, 20 ps step)
     - -126.73 dBc
     - -126.66 dBc
     - -0.0018 fC
   * - reltol 1e-5
     - -127.30 dBc
     - -127.85 dBc
     - +0.0126 fC
   * - 10 ps largest step
     - -126.86 dBc
     - -127.74 dBc
     - +0.0197 fC

The figure moves by about 1 dB with the solver's settings, far less than its margin, which we take as
the bench's accuracy at tt.

CPU
---

The bench ran one corner at a time on a machine shared with other simulations. The same tt
simulations took 12.9 CPU-minutes in one run and 18.1 in the other, so the load alone moves the
figure by about 40%.

.. list-table:: CPU-minutes of the ``pump_spur`` bench
   :header-rows: 1

   * - Corner
     - Oscillator and filter
     - Locks at vmid - 0.2 V, vmid, vmid + 0.2 V
     - Floors at the same points
     - Modulated at the same points
     - Whole bench
   * - tt, earlier state
     - 1.24
     - 1.19, 1.06, 1.01
     - 0.94, 0.93, 0.72
     - 1.90, 2.02, 1.89
     - 12.92
   * - tt, as committed
     - 1.87
     - 1.64, 1.74, 1.29
     - 1.31, 1.21, 1.11
     - 2.92, 2.70, 2.29
     - 18.10
   * - ss_hot, earlier state
     - 1.45
     - 1.57, 2.12, 1.57
     - 1.23, 1.54, 1.39
     - 2.84, 2.24, 2.92
     - 18.89
   * - ss_hot, as committed
     - 1.60
     - 1.92, 2.08, 2.30
     - 1.86, 1.25, 1.49
     - 2.19, 1.79, 2.05
     - 18.54
   * - ff_cold, earlier state
     - 1.52
     - 1.46, 1.42, 0.99
     - 1.03, 1.48, 0.91
     - 2.39, 2.37, 2.58
     - 16.17

The three modulated runs cost 1.8 to 2.9 CPU-minutes each, against one such run before, so the bench
now takes 12.9 to 18.9 CPU-minutes a corner against 7.7 to 9.5 in the clean-clone CI run of 59eee48.
Its limit is 40 minutes, so it runs at up to 47% of it. A transient cycle of the pump deck costs about
3.5 CPU-seconds at a 20 ps step, and the floors cost about as much as the locks, because the reference
and div buffers and the PFD's flip-flop clocks keep the step short with the pump idle.
