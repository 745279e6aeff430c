MMD: mod path into the first cell
=================================

With the second cell clocked on the rising edge of the first cell output,
the mod pulse of the second cell (which is also the MMD output ``div``)
had to reach the first cell within one MMD input period (640 ps). The
chain transient at tt showed 603 ps from the input edge to the fall of
``swallow_n``: 112 ps in the CML flip-flop, 243 ps in ``cml2cmos``,
169 ps in the TSPC flip-flop and 79 ps in the NAND. The first cell missed
its swallow.

The second cell now runs on the falling edge of the first cell output
(``cml2cmos`` inputs crossed in ``blocks/top/mmd.spice``). Its mod pulse is
launched as the first cell leaves its read state and is read one whole
first-cell cycle later (at least 1.28 ns). A cycle-level model of the chain
shows the same ratio and the same word latency with this clocking.
