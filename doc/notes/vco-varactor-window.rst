VCO: varactor slope at the top of the vctrl window
==================================================

With NMOS varactors (gate AC-coupled to the tank, source and drain on
vctrl, taps at 0.75, 0.87 and 1.0 vdd), the ``vco`` bench at tt read slopes
of 76, 84, 82 and 70 MHz/V across the window in band 14. The body effect
raises the threshold with vctrl, so even the unit biased at vdd is near
depletion at vmid + 0.2 V.

We moved to sg13_lv_pmos with the well tied to the coupled node, which has
no body effect, and set the taps to 0.675 and 0.835 vdd. With the final
clamp, band 14 reads 74, 86, 86 and 76 MHz/V. The edges of the window stay
about 12% below its centre, so over bands and corners Kvco spans 66 to
97 MHz/V, not 70 to 88.
