Loop: oscillator preset under KLU
=================================

The oscillator preset of the ``loop`` bench, which the ``settle`` and ``noise`` benches also take,
measures the tank frequency at each (band, vctrl) point with vctrl forced. Each point now sets vctrl
and the band bits with ``alter`` on their sources, in place of ``alterparam`` and a ``reset`` that
parsed the deck again, and the deck runs under KLU. It goes through ``ngspice_klu()``, so a deck that
fails under KLU runs again under the default solver. KLU found a singular matrix in this oscillator's
operating point at ss, 1.14 V and -40 C. The measurement is unchanged: crossings 15 to 35 of a 14 ns
run, as in the model bench's preset before it.

Same points, before and after
-----------------------------

We ran ``oscillator()`` of the previous and of the present bench code on the tt corner files of the
``loop`` run below (schematic), one after the other on the shared machine, with four points in one
deck:

.. list-table::
   :header-rows: 1

   * - Band, vctrl
     - Before
     - Now
   * - 15, 0.6747 V
     - 3.125001 GHz
     - 3.125016 GHz
   * - 15, 0.6 V
     - 3.119211 GHz
     - 3.119200 GHz
   * - 15, 0.7 V
     - 3.126963 GHz
     - 3.126963 GHz
   * - 0, 0.6 V
     - 3.362727 GHz
     - 3.362752 GHz
   * - CPU, four points
     - 96.6 s
     - 88.4 s
   * - CPU, the first point alone
     - 23.9 s
     - 18.0 s

At the lock band's 77.6 MHz/V the largest difference near lock, 15 kHz, is 0.2 mV of vctrl. A point
costs about 22 s against 24 s. The saving is smaller than the model bench's (19.2 to 14.4 s), because
these points run for 14 ns rather than 5.4 ns, so the reload is a smaller part of each.

In the bench
------------

In ``signoff sim signoff/wurtx.toml loop --corner tt`` (schematic) the preset took six points: both end
bands in one deck, bands 14 and 15 at vmid, one window point and one Newton step. It found band 15 and
0.67451 V against 15 and 0.6748 V in the last clean-clone ``signoff run``, with a Kvco of 77.63 MHz/V.
The six points took 139 s of wall time, about 23 s each. The bench does not print the preset's CPU
time. The project overview (section "CPU time") gives about 4 to 5 CPU-minutes for it in the CI run,
on a machine with every bench of the run in parallel, so the two are not a like-for-like comparison.

The ``settle`` and ``noise`` benches, which take the same preset, were not run after the change, and
the ``loop`` bench was run at tt only.
