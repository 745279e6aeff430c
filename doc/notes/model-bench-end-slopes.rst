Model bench: the band fit misses the window-end slopes
======================================================

The ``model`` bench builds every band table from one fit of 1/f^2 to eleven oscillator points, and
only band 16 is measured inside the window. The bandwidth and peaking rows are decided at the window
ends, where the model and the linear loop take the slope of the table's end segment (design review
DR47). We now measure every band that the loop's cases take at vmid - 0.2 V, vmid - 0.15 V,
vmid + 0.15 V and vmid + 0.2 V in one more oscillator deck, and the bench fails when a fitted end
segment differs from the measured slope over the same 50 mV by more than 2%.
The first form of that check failed at every corner, so the tables now take the measured points.

What we saw
-----------

The fit misses at every corner (``signoff sim signoff/wurtx.toml model --corner CORNER``, schematic):

.. list-table:: Fitted end segment less the measured slope, in percent of the measured, over the seven case bands
   :header-rows: 1

   * - Corner
     - Low end
     - High end
   * - tt
     - -3.05 to -2.01
     - -0.24 to +0.90
   * - ss_hot
     - -3.29 to -1.36
     - -5.03 to -2.59
   * - ff_cold
     - -5.20 to -1.53
     - -0.18 to +2.83

So the bench prints its figures and then exits with an error at all three corners. The measurement
repeats exactly. Band 16 at both window ends read the same frequency to eleven digits in both decks
at tt.

The first version measured only the bands of N = 30.5 and N = 32. At tt and ss_hot the lowest
bandwidth then moved to N = 30.75 (0.830 MHz at tt, 0.780 MHz at ss_hot), whose band still took the
fitted slope, which is low there by about 3%. Every band that a window-end case takes is therefore measured, at 28 oscillator points, 3.9 to
4.9 CPU-minutes a corner.

Cause
-----

The fit is cubic in vctrl with one term in vctrl times the band code. The varactor's offset units
flatten its slope at both ends of the window (note "VCO: varactor slope at the top of the vctrl
window"), and the cubic does not follow the bend in the last 50 mV. The fit's largest residual on
its own points is 0.38 to 0.41 MHz, about an eighth of what a band moves over 50 mV at the ends.

Fix
---

Every band table now takes the measured bands' residuals from the fit at the four measured offsets.
A band between two measured bands takes their residuals interpolated in the band code, a band beyond
the outermost takes that band's, and between the offsets the residual is interpolated in vctrl. A
measured band's table then passes through its own points, and the model's parameter file holds these
tables. Where the corrected tables move a case to a band not yet measured (ss_hot and ff_cold), a
further deck measures it.

The check now holds each measured band out: its table is built from the other measured bands alone
and its end segments are compared with its measured slopes, so it tests the tables where the model
uses them between measured bands. Worked on the points of the three failing runs above, interpolating
the residual between bands predicted a held-out band's end slope within 0.86 to 1.56%, where a fit
of 1/f^2 with terms up to the fifth power of vctrl and cross terms in the band code still missed by
2.9 to 4.4% held out.

Effect on the rows
------------------

The ``model`` bench after the fix (``signoff sim signoff/wurtx.toml model --corner CORNER``,
schematic blocks, model with parameters from them):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Held-out end slope less measured, largest
     - +0.86%
     - -1.16%
     - +1.51%
   * - Bandwidth, lowest (before DR47's change)
     - 0.842 MHz (0.821)
     - 0.789 MHz (0.768)
     - 0.867 MHz (0.853)
   * - Bandwidth, highest (before)
     - 1.044 MHz (1.035)
     - 0.988 MHz (0.991)
     - 1.157 MHz (1.154)
   * - Peaking, highest
     - 1.136 dB
     - 1.055 dB
     - 1.279 dB
   * - Varactor load, low end, vmid, high end
     - 0.780, 0.671, 0.571 pF
     - 0.732, 0.628, 0.536 pF
     - 0.842, 0.732, 0.625 pF
   * - End-slope decks, CPU of the whole bench
     - 1, 9.7 min
     - 2, 9.8 min
     - 2, 10.0 min

The lowest bandwidth rose at every corner, since the measured slopes at the deciding ends are higher
than the fit's, and the heavier varactor load at the low end takes back part of it. The lowest case
is N = 30.5 at every corner (band 20 low end at tt, band 12 high end at ss_hot, band 29 low end at
ff_cold), so ss_hot keeps 5.2% of margin above 0.75 MHz.
