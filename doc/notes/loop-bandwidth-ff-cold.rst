Loop: bandwidth above 1.25 MHz at ff_cold
=========================================

At ff_cold the closed loop on the transistor bias, PFD, pump and filter had a -3 dB bandwidth of
1.34 to 1.38 MHz at N = 32, while the ``model`` bench read at most 1.18 MHz at that corner. Every
figure below is from the schematic.

How it was found
----------------

The ``transfer`` bench runs the settling run's deck at the lock point: transistor bias, PFD, pump
and filter as wired in the top, the oscillator and dividers as XSPICE models fitted to the
transistor oscillator at that corner, and the modulator in Icarus. The reference's edges are moved
by two 70 ps tones. The div edge's deviation is integrated from vctrl through the fitted
oscillator's table, and one least-squares fit of both tones beside a quadratic gives the complex
transfer at each tone. The linear loop of the model bench, with the measured filter and varactor
load and the Kvco of the fitted oscillator at the lock point, is fitted to both tones by its pump
gain alone, and gives the bandwidth.

The bench first took tones at 0.9375 and 1.25 MHz over 3.2 us. That run and the model bench's
longer oscillator decks took the clean-clone CI run past CI's 120 minutes (section "CI time"), so it
now takes 1.25 and 1.875 MHz over 1.6 us, which cut each transfer run from about 21 to 14
CPU-minutes. With the first varactor taps (tap1 at 0.675 vdd) it read, at
ff_cold (``signoff sim signoff/wurtx.toml transfer --corner ff_cold``):

.. list-table::
   :header-rows: 1

   * - N
     - Tones
     - Kvco at lock
     - Fitted pump gain, fit error
     - Bandwidth, peaking
   * - 32
     - 0.9375 and 1.25 MHz
     - 91.2 MHz/V
     - 117.6 uA
     - 1.377 MHz, 1.10 dB
   * - 31.25
     - 0.9375 and 1.25 MHz
     - 84.3 MHz/V
     - 110.5 uA
     - 1.236 MHz, 1.08 dB
   * - 32
     - 1.25 and 1.875 MHz
     - 86.3 MHz/V
     - 121.0 uA, 4.0%
     - 1.343 MHz, 1.09 dB
   * - 31.25
     - 1.25 and 1.875 MHz
     - 84.9 MHz/V
     - 111.2 uA, 3.0%
     - 1.254 MHz, 1.07 dB

The first pair was read before the bench took its final form, when its Kvco at lock read 91.2
MHz/V where it now reads 86.3 MHz/V on the same circuit; the second pair is the bench as it stands.
Both fail the row.

Why the model bench read low
----------------------------

- **The kick.** Every oscillator run started from ``.ic`` on the tank alone. The varactors' gate
  nodes take the kick's step through their 860 fF coupling capacitors and lose it through their 42
  kohm bias resistors in about 100 ns. A 5 ns run therefore reads Kvco as if smoothed over about
  +/- 0.13 V: in band 18 near vmid at ff_cold it read 80 MHz/V, against 90 MHz/V after 100 ns. The
  tank is now kicked by 0.8 pC between its sides from the operating point.
- **The time step.** At 50 steps a cycle Kvco over 50 mV still read 2 to 3% high and moved by 2%
  with the stretch of the run that was read. At 100 it held within 0.3% from 2 to 37 ns after the
  kick (bands 18 and 20 at the window's low end, ff_cold). The model bench's oscillator runs now
  take 100 steps a cycle.
- **The lock point's Kvco** came from the tables' 50 mV segments. It is now measured over +/- 25 mV
  about each case's lock point.
- **The pump gain** is 0.7 to 1.5% under the loop's at N = 31.25 and 6 to 8% under it at N = 32,
  by the tone plan. At integer N about half the modulator's phase errors lie within 25 ps of zero,
  where the PFD's pulse width steps with the sign of the phase error, so the loop's gain grows as
  the phase error's spread shrinks. A pair of pumps 50 ps either side of the lock point read 133.7
  uA, 100 ps either side 126.5 uA, and the tones 117.6 to 121.0 uA (first varactor taps). No single gain of a linear model follows that, so this stays an
  open item (``model_integer_n_gain``) and the transfer row holds ff_cold.

Cause and fix
-------------

With the kick and time step mended, Kvco of band 16 across vmid +/- 0.2 V read 65 to 85 MHz/V at
tt and 62 to 95 MHz/V at ff_cold, peaked near vmid, where the band search puts the lock point. Each
varactor unit alone shows a broad plateau of slope. The lowest unit's plateau ran from below the
window to past vmid and the top unit's rose across the whole window, so both added to the slope at
vmid and only one at each end.

We lowered tap1 so that the lowest unit's slope falls away across the window as the top unit's
rises. Variants of the model bench's oscillator deck at 50 steps a cycle, band 16:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_hot
     - ff_cold
   * - tap1 0.675 vdd (first)
     - 64.8 to 85.0 MHz/V
     - 62.2 to 79.0 MHz/V
     - 62.5 to 95.4 MHz/V
   * - units 100, 35, 100 um, tap1 0.675 vdd
     - 63.1 to 80.5 MHz/V
     - 58.9 to 73.2 MHz/V
     - 60.9 to 91.8 MHz/V
   * - tap1 0.60 vdd
     - 65.7 to 73.2 MHz/V
     - 61.7 to 66.1 MHz/V
     - 66.5 to 83.8 MHz/V
   * - tap1 0.58 vdd (built)
     - 64.1 to 69.3 MHz/V
     - 60.5 to 64.1 MHz/V
     - 67.2 to 79.7 MHz/V
   * - tap1 0.55 vdd
     - 62.0 to 67.8 MHz/V
     - 56.3 to 63.9 MHz/V
     - 64.4 to 79.6 MHz/V

Resizing the units did not move the ends, because each unit's slope is broad. The filter, the pump
and every other block are unchanged.

Figures after the fix
---------------------

``signoff sim`` at each corner, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``model`` bandwidth, lowest and highest
     - 0.863 and 0.986 MHz
     - 0.829 and 0.953 MHz
     - 0.862 and 1.066 MHz
   * - ``model`` peaking, highest
     - 1.12 dB
     - 1.03 dB
     - 1.28 dB
   * - ``transfer`` bandwidth, N = 32 and 31.25
     - not run
     - not run
     - 1.139 and 0.964 MHz
   * - ``model`` jitter (estimate)
     - 0.796 ps
     - 1.017 ps
     - 1.013 ps

The ``vco`` bench reads 3.020 GHz as the lowest frequency (ff_cold), 3.257 GHz as the highest
(ss_hot) and 38.4% as the least band overlap (ss_hot), against 45.5% before. At tt the ``settle``, ``loop``, ``pump_spur``, ``mmd``, ``outbuf`` and ``logic`` benches met their
rows (-7.96 and +3.86 ppm, count 0 and the right sign, 16.78 mW, -92.96 dBc). At the crossing of ff,
125 C and 1.14 V with bcs passives the ``model`` bench reads 0.707 MHz, against 0.638 MHz with the
first taps; that crossing stays open (``bandwidth_crossings``).

The ``transfer`` figures are those of the 1.25 and 1.875 MHz tones (fit within 2.6 and 2.9%); the
0.9375 and 1.25 MHz tones had read 1.119 and 0.971 MHz.

CI time
-------

A clean-clone CI run of the first fix did not end within CI's 120 minutes. Run locally on 8 cores,
it had finished only the ``vco`` and ``pump_spur`` benches and the 60 ``pump_offset`` samples after
62 minutes; the samples alone took 202 CPU-minutes. The ``model`` bench, whose oscillator decks now
take twice the steps and a third deck, took 25 minutes at ff_cold, and the ``transfer`` bench, with
two preset and phase-run sequences and two 3.9 us runs, came last. Besides the shorter tones, the
``model`` bench now runs its filter and pump decks beside its oscillator decks, and at ss_hot, where
every oscillator deck failed under KLU after 80 to 204 s and ran again, the later decks go straight
to the default solver. At ss_hot that took the bench from about 35 to 25 minutes of wall time with
the same figures.

The clean-clone CI run of f842370, with these changes, ended SIGNOFF OPEN after 116 minutes and 840
CPU-minutes on 8 cores, within 4 minutes of CI's limit; the same benches took about twice the CPU
time that they took on this machine in earlier clean-clone runs, so CI time stays an open item
(``ci_time``).
