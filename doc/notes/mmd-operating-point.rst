MMD: operating point at ss_hot
==============================

The first ``mmd`` bench run at ss_hot stopped before the transient: gmin and
source stepping failed and the transient operating point ended with
"timestep too small". The same deck without the MMD converged. In DC the
TSPC clocks sit at a mid level, every flip-flop of the CMOS cells becomes a
chain of half-on inverters, and the loops through ``out`` and ``q2`` have no
unique solution.

The bench now holds the TSPC clocks and outputs of the MMD low with ``.ic``
for the operating point only (``clk2``, ``out2`` to ``out4``, ``clk4``,
``div``, ``mod3``, ``mod4``). The operating point then converges by dynamic
gmin stepping at ss_hot. Any deck that holds the MMD (the loop included)
needs the same lines.
