PFD: cross-coupled latch too slow for the overlap
=================================================

The first control generator made the overlap with a cross-coupled NAND pair per switch pair, the
usual make-before-break latch. In the prototype run at tt its loop alone gave 64 to 104 ps of
overlap at the latch nodes, and 65 to 111 ps at the outputs, against the 30 to 50 ps we want.
Once the pulse was gated to about 150 ps, the latch could no longer flip at all: the dummy node
dipped only to 0.3 V and ``up_dmy`` never left the rail.

We replaced it with an open-loop generator. An aligned pulse and complement, and a copy of each
one inverter later, feed one NAND or NOR per output. The dummy falls on the late copy and the main
switch falls on the late complement, so the order is fixed by logic and the overlap is one
inverter delay plus the stacked-versus-single difference of the output gates (37 to 50 ps at tt).
