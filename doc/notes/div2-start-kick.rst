div2: start-up in simulation
============================

The divider is perfectly symmetric in the netlist, so ngspice finds the
balanced operating point and the outputs stay exactly equal under the
clock (the div2 transient at tt showed 2e-14 V of differential output).
Silicon leaves that point on noise, which the transient does not model.

The ``div2`` and ``mmd`` benches inject one 300 uA pulse of 200 ps into
``out_p`` at 0.2 ns, and any other deck that holds div2 needs the same.
The block itself stays symmetric. The first MMD cell needs no kick because its NOR stages compare
with a reference and are not symmetric.
