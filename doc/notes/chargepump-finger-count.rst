Charge pump: finger count of the cascodes
=========================================

Moving the output cascodes to ng = 2 to halve their drain area turned the tt
mismatch from -0.4% to +2.5% in the ``chargepump`` testbench. The PSP model
takes the finger width for its narrow-width terms, so the output cascodes no
longer matched the ng = 1 cascodes of the reference and PMOS bias branches, and
the unit drain voltages moved apart.

Every cascode (reference, bias branch, outputs and amplifier) now uses the same
ng = 2 layout.
