Output buffer: tail starved by the input bias level
===================================================

The first cut biased the pair gates at 0.7 vdd from an rppd divider, as in div2. The ``outbuf``
bench at tt showed the tail node at 0.10 V and a supply current of 1.7 mA for a 2.5 mA tail,
because the 12 um pair needs about 0.73 V of gate drive at 0.75 mA a side.

The bias resistors now go straight to vdd and the divider is gone. The tail sits at 0.34 V at tt
(about 0.25 V at ss_hot), and the pair runs briefly in triode at the input peaks, which costs little
swing when the buffer is switching.
