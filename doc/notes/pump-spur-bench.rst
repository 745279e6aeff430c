Pump spur bench: the reference spur of the PFD and pump in lock
===============================================================

The ``pump_spur`` bench holds the transistor bias, PFD, pump and loop filter in lock at one corner and
reads the ripple that they leave on vctrl at the reference and its harmonics. The oscillator's gain,
which turns that ripple into sidebands, comes from the bench's own oscillator runs at the same corner.
It prints ``ref_spur_dbc``, which the rows ``ref_spur`` and ``ref_spur_stretch`` judge. The PFD and
pump are still schematics, so every figure below is from the schematic.

How the bench works
-------------------

- **Band and Kvco.** The model bench's short oscillator runs (tank loaded as in the top, vctrl forced)
  measure bands 0 and 31 at vmid, and the loop bench's band search picks the band nearest 3.125 GHz
  (N = 31.25). In that band, two points 30 mV either side of vmid - 0.2 V, vmid and vmid + 0.2 V give
  Kvco at each point, and the lock vctrl is interpolated from the same six points and measured the
  same way.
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
  over the three points and five harmonics is ``ref_spur_dbc``.
- **Second read.** The same window is read from the pump current as well. Each cycle's integral of the
  current times exp(-j k w t) less its net charge, Hann-weighted, times the filter's transfer impedance,
  gives the ripple without the staircase that a net charge adds on vctrl. The bench fails where the two
  reads of an integer point differ by more than 12% beyond that staircase.

The net charge must be near zero, because a charge left in each cycle steps vctrl up once a cycle. The
straight line takes out the steps' trend, but their sawtooth is a ripple at fref in its own right.
Through the 61 ohm of the filter at tt, 0.1 fC a cycle makes 1.2 uV, or -127 dBc at vmid, as much as
the whole ripple measured there. The lock's 0.02 fC keeps it near -141 dBc.

Floor
-----

The floor is the same deck and the same div edges with the PFD enable held low, read over the same
window the same way. It prints ``ref_spur_floor_dbc``, and the bench fails unless it is at least
10 dB under ``ref_spur_dbc``. The current read has a floor of its own (``ref_spur_floor_from_current_dbc``),
which the modulated figure is held to in the same way. It is higher, because with the pump idle the
filter takes a leakage charge of about 0.4 aC a cycle, which the current read places at the reference
edge.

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

The modulated figure is an extra figure and no row reads it. The modulator of ``rtl/dsm.sv`` runs in
Icarus for 65,536 cycles at N = 31.25 with dither, as in the noise budget, and gives each div edge's
phase against an ideal oscillator at 3.125 GHz (450.9 ps rms). The div edges follow that sequence
about the integer lock offset of the nearest vctrl point, at the lock vctrl in the lock band. The run
is 35 cycles, and the figure is read over the last 32.

The figure is read from the pump current. Over 32 cycles the modulator's charges leave a net charge of
a few tenths of a fC to a few fC a cycle, whatever the offset, and on vctrl its staircase reads as a
ripple at fref that the loop, which acts on the long-run mean, never makes. An earlier version of the
bench moved the offset by the window's charge less 96 uA times each cycle's phase, which left 2.7 fC a
cycle because the pump's gain over the modulator's swings is nearer 72 uA. That run read -91.3 dBc on
vctrl against -93.6 dBc from the current (from its saved waveform, by a scratch script). At the integer
offset the final runs leave under 0.5 fC a cycle, and there the vctrl read comes within 0.25 dB of the
current read at every corner.

What the current read measures is the shape of the pulses about the reference edge. A lead of t leaves
a charge of G t about t/2 after the edge, whose phasor less its charge is about -j w G t^2 / 2, so the
figure follows the mean square of the div phase. With the gain of 72.5 uA fitted to the window's
charges, the window's mean square phase and the filter's 62.0 ohm, that gives 57 uV at tt against the
64 uV read.

The Hann-weighted mean square of the phase over 32 cycles spreads by about 30% along the sequence, and
the two 16-cycle halves of the earlier run's window read -92.1 and -98.9 dBc from the current. The bench
therefore takes the first stretch whose window holds the long-run mean square within 1% (0.9966 of it).
The figure still depends on that stretch at the level of a decibel or two, and a longer window would
cost about 4 CPU-seconds a cycle.

Figures
-------

Every figure below is from ``signoff sim signoff/wurtx.toml pump_spur --corner CORNER -j 1`` on the
schematic (bias, PFD, pump and filter as transistors, the oscillator for Kvco and the varactor load).

.. list-table:: ``pump_spur`` bench, schematic
   :header-rows: 1

   * - Corner
     - Band, lock vctrl
     - Kvco at vmid - 0.2 V, vmid, vmid + 0.2 V, lock vctrl (MHz/V)
     - Div offset in lock at vmid - 0.2 V, vmid, vmid + 0.2 V (ps)
     - Sideband at vmid - 0.2 V, vmid, vmid + 0.2 V (dBc)
     - ``ref_spur_dbc``
     - ``ref_spur_floor_dbc``, from the current
     - ``ref_spur_modulated_dbc``
   * - tt
     - 15, 0.6781 V
     - 60.3, 74.9, 66.5, 76.6
     - -5.33, -5.44, -1.07
     - -120.4, -126.7, -130.4
     - -120.42
     - -228.8, -168.3
     - -92.27
   * - ss_hot
     - 7, 0.5512 V
     - 62.3, 76.0, 64.4, 75.9
     - -18.74, -13.31, +2.10
     - -124.1, -136.3, -124.6
     - -124.12
     - -208.5, -147.9
     - -94.86
   * - ff_cold
     - 24, 0.7037 V
     - 58.2, 74.8, 71.0, 78.9
     - -1.17, -2.04, -0.27
     - -119.5, -123.5, -136.2
     - -119.54
     - -222.0, -160.6
     - -87.75

The worst sideband is the first harmonic at vmid - 0.2 V at every corner, 74.5 to 79.1 dB inside the
specification's -45 dBc and 69.5 to 74.1 dB inside the stretch row's -50 dBc. The plan's hand estimate
put the integer figure below -100 dBc. The floor lies 84 to 108 dB under the figure. The bands are those
that the ``loop`` bench's preset took in the last clean-clone CI run (15, 7 and 24), and the lock vctrl
lies within 7 mV of that preset. The current read agrees with the vctrl read within 0.5 dB at all nine
points.

The modulated figure, -87.8 to -94.9 dBc at the lock vctrl, is 28 to 32 dB above the integer one and
42.8 dB inside -45 dBc at its worst (ff_cold). The plan's hand estimate was near -85 dBc. Its offset is
the integer lock offset. Fitted to the window's charges against the phase, the modulated lock offset
reads -4.91 ps at tt, -19.06 ps at ss_hot and +3.96 ps at ff_cold, 0.5 to 6 ps from the one used, which
moves the mean square of the pulse widths by well under 0.1%.

The solver's share was checked at tt, vmid, with ``integer_lock()`` run from a scratch script on the
same corner files and the deck changed:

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

The bench as committed ran once at each corner with ``-j 1``, on a machine shared with one to three
other simulations. Earlier versions ran at tt five times and at ss_hot and ff_cold twice each while the
bench was built, and the last of them printed the same figures.

.. list-table:: CPU-minutes of the ``pump_spur`` bench
   :header-rows: 1

   * - Corner
     - Oscillator and filter
     - Locks at vmid - 0.2 V, vmid, vmid + 0.2 V
     - Floors at the same points
     - Modulated
     - Whole bench
   * - tt
     - 1.92
     - 0.84, 1.32, 1.21
     - 0.66, 1.02, 0.92
     - 2.38
     - 10.28
   * - ss_hot
     - 1.87
     - 0.95, 1.29, 1.22
     - 0.62, 0.97, 0.93
     - 1.91
     - 9.76
   * - ff_cold
     - 1.96
     - 1.08, 0.74, 1.63
     - 0.81, 0.61, 1.14
     - 2.21
     - 10.19

The bench's limit is 30 minutes, so it runs at 33 to 34% of it, and at up to 55% if CI runs it 1.6
times as slowly as the last clean-clone CI run ran the other benches. A transient cycle of the pump deck
costs about 3.5 CPU-seconds at a 20 ps step, and the floors cost about as much as the locks, because
the reference and div buffers and the PFD's flip-flop clocks keep the step short with the pump idle.
