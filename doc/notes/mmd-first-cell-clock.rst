MMD: clock drive of the first cell
==================================

The first version of ``div23_cml`` took the div2 output through coupling
caps straight onto the clock pairs of its six latches. In the chain
transient at tt (div2 into the MMD, R = 15) the clock reached the gates
with 0.09 V differential peak, the latches never switched fully and the
first cell did not toggle.

The cell now has its own CML buffer (600 uA, 1 kohm loads). Its input is
AC-coupled and biased at 0.72 vdd, and its outputs swing 0.6 V below vdd,
which is the level that the clock pairs need, so they are DC-coupled. The
latch tails went down to 150 uA each to keep the cell under 2 mA.
