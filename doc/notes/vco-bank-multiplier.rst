VCO: instance multiplier lost on the bank capacitors
====================================================

The first ``vco`` bench run through signoff at tt printed
``band_order_errors = 15`` and ``band_overlap_pct = -34.6``, while the same
cell read in another order had 32 ordered bands. Each bank bit was a
helper subcircuit placed with ``m = 1, 2, 4, 8, 16``. signoff writes the
helpers ahead of ``vco``, and in that order ngspice passed ``m`` to the
MOS switches but not to the ``cap_cmim`` inside, so every bit added about
one step.

We now write each bit out at its own size (MIM squares of 4.95, 7.02,
9.95, 14.10 and 19.96 um, equal area plus edge capacitance per unit) and
use no ``m`` on a subcircuit that holds a capacitor.
