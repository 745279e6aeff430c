PFD: complement skew of the inverter splitter
=============================================

The first splitter made each true and complement pair from one node, with three inverters on one
side and inverter, pass gate, inverter on the other. In the prototype runs at tt the skew between
``up`` and ``up_n`` was 16 to 48 ps and changed sign between the two edges. The last inverters
rise and fall at different speeds, and the pass-gate side arrives with a slower edge, so one sizing
could not match both edges. Weak cross-coupled inverters between the two sides pulled the inner
nodes within 4 ps but left the outputs 16 ps apart and slowed the whole path.

Each output is now a single NAND or NOR driven from the aligned pulse pair. The NOR pull-down
(0.65 um) is sized against the NAND pull-up (1.2 um), and the NOR stacked pull-up (2.4 um) against
the NAND stacked pull-down (1.2 um), which brings the skew to 6 ps on every edge at tt.
