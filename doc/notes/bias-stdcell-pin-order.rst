Bias: standard-cell pin order
=============================

The first ``bias`` testbench run at tt read vmid at 0.572 V instead of 0.600 V.
The enable and preset-select inverters had been instantiated with the input
first, but the kit cells list the output first (``sg13g2_inv_1 Y A VDD VSS``).
The enable inverter therefore drove the ``en`` input, the ladder switch sat
half on and its drop pulled vmid down.

We swapped the pins on every inverter and checked the ``nor2`` cells
(``Y A B VDD VSS``). The next run read vmid at 0.5994 V.
