Model bench: the band fit misses the window-end slopes
======================================================

The ``model`` bench builds every band table from one fit of 1/f^2 to eleven oscillator points, and
only band 16 is measured inside the window. The bandwidth and peaking rows are decided at the window
ends, where the model and the linear loop take the slope of the table's end segment (design review
DR47). We now measure every band that the loop's cases take at vmid - 0.2 V, vmid - 0.15 V,
vmid + 0.15 V and vmid + 0.2 V in one more oscillator deck, and the bench fails when a fitted end
segment differs from the measured slope over the same 50 mV by more than 2%.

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

Effect on the rows
------------------

The linear loop's window-end cases now take the measured slopes and the varactor load measured at
that end (0.78 pF low and 0.57 pF high against 0.67 pF at vmid, tt).

- The lowest bandwidth rose from 0.821 to 0.842 MHz at tt, from 0.768 to 0.789 MHz at ss_hot and
  from 0.853 to 0.867 MHz at ff_cold, since the measured slopes at the deciding ends are higher than
  the fit's. The heavier varactor load at the low end takes back part of it.
- ff_cold's highest rose from 1.154 to 1.157 MHz, with band 18's measured high-end slope of
  80.64 MHz/V (80.50 fitted) and the lighter load at that end (0.63 against 0.73 pF).
- The lock-point cases still take the fitted table. The highest bandwidth at tt and ss_hot is a lock
  point, where the fit's slope has not been checked.

Fix
---

Not made. The model's parameter file still holds the fitted tables, so its lock time, monitor and
spur runs see end slopes that are up to 5% off. Either the fit needs terms that follow the ends,
which needs more measured points inside the window, or the tables of the case bands take their end
segments from the measured points. Until then the bench fails by its own check, and every row of the
``model`` bench reads as not measured at every corner.
