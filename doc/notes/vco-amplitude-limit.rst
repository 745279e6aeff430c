VCO: swing limit of the tail-less pair
======================================

The first cell had the pair emitters at vss and no clamp. A one-band run
of the ``vco`` bench at tt swung the tank from 0 V to 2.8 V (1.4 V
single-ended peak) and drew 7 mA. With AC-coupled bases on a stiff replica
bias the emitters follow the base peaks, so the current grows with the
swing and only saturation stops it.

We put 28 ohm of rppd in each emitter (560 ohm in the replica) and an
npn13G2 diode pair (Nx = 4) across the tank, which gave 0.49 V peak in
band 0 and 0.53 V at ff_cold. The diode knee is too high, so we replaced it
with two diode-connected sg13_lv_pmos (80 um, well on the source). Band 0
at tt then read 0.41 V and 7.8 mA instead of 0.49 V and 8.9 mA.
