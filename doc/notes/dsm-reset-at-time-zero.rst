DSM: reset at time zero in the testbench
========================================

The first ``tests/dsm_tb.sv`` run reported r = x at 1 ns with reset low. ``rst_n`` was declared
with an initial value of 0, which Icarus applies without an event, so the asynchronous reset never
saw a falling edge and the registers stayed unknown until the first clock. The testbench now
drives ``rst_n`` from x to 0 at 0.5 ns, as a power-on reset does, and the design needed no change.

The same run flagged known outputs as unknown, because ``$isunknown`` on a concatenation
misbehaves in Icarus 13. The check now compares the reduction XOR of the outputs with x.
