Loop: transistor pump and PFD leave about 20 ppm of slow wander
===============================================================

The behavioural loop (ideal PFD and pump) reads 3.7 ppm and 1.7 ppm in the last two 0.5 us windows at
tt. The settling run of the loop bench, with the same fitted oscillator and dividers but the transistor
PFD, pump, filter and bias, reads in ``signoff run`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
     - settled vctrl against preset
   * - tt
     - +17.8 ppm
     - -14.0 ppm
     - 0.67430 V against 0.67478 V
   * - ss_hot
     - +20.1 ppm
     - -22.0 ppm
     - 0.54386 V against 0.54473 V
   * - ff_cold
     - +21.5 ppm
     - -9.6 ppm
     - 0.70417 V against 0.70455 V

The loop is locked, but vctrl wanders by about 2 mV (about 40 ppm) over a few hundred nanoseconds. The
modulator moves the div edge by up to 1.2 ns each cycle, and any up and down mismatch or width error of
the pump turns that into charge that the loop sees at low frequency, which is the folding of design
review DR10. The bench of the pump reads 0.4% to 1.2% up and down mismatch at vmid.

Mended
------

Phase steps into the transistor PFD, pump and filter traced the wander to two faults: a pulse width
error of +/-27 ps with the sign of the phase error in the PFD, and charge shared between the pump's
switched nodes and ``out`` in proportion to the phase error. Together they made the lead and lag
slopes of the charge against phase differ by 7 to 12 % at tt (notes "PFD: pulse width error that follows the sign of the
phase error" and "Charge pump: switched-node charge sharing folds the modulator's phase swings").
With both mended, the ``settle`` bench of ``signoff run`` (schematic) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
   * - tt
     - -0.2 ppm
     - -1.6 ppm
   * - ss_hot
     - -2.2 ppm
     - -0.2 ppm
   * - ff_cold
     - +1.8 ppm
     - -6.6 ppm

The model must still take the pump's measured charge curve before the jitter row can be judged.
