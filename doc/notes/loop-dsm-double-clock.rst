Loop: modulator clocked twice on each falling reference edge
============================================================

The first settling run at tt (transistor PFD, pump, filter and bias, fitted oscillator and dividers)
never locked: vctrl swung between 0.07 V and 1.03 V, and the div edges ran 4.6% fast. Decoding the
ratio word over 150 ns gave a mean of 14.9 instead of 15.625.

The ``adc_bridge`` that clocks the modulator had in_low at 0.4 vdd and in_high at 0.6 vdd. Between the
two it reports an unknown, and Verilog counts both 1 to X and X to 0 as a negative edge, so every
falling reference edge clocked the modulator twice and the loop saw every second output.

The bridge now has one threshold at vdd/2. The same 150 ns run then read a mean word of 15.55 over
eleven cycles, as expected for 0.625 with the modulator's shaped noise.
