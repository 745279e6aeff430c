Charge pump: sink units out of saturation
=========================================

With 20 um by 2 um sink units and a 0.12 V drop on ``xr_n``, the ``chargepump``
testbench at tt showed 2.0% up/down mismatch at vmid + 0.2 V and a down current
rising 0.5% per 100 mV. The unit drains sat at 0.13 V against a saturation
voltage of 0.16 V, so each cascode saw about 12 kohm below it. The PMOS units were
worse, at 0.10 V.

We raised W/L to 20 (NMOS 40 um by 2 um, PMOS 80 um by 1 um), made the PMOS
cascodes 160 um wide, and set the drop to 0.17 V (``xr_n`` and ``xr_p`` at 26 um).
The tt mismatch over the window then stayed within 0.9%.
