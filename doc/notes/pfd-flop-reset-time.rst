PFD: slow reset of the kit flip-flop
====================================

The first prototype took ``up`` and ``dn`` straight from the ``sg13g2_dfrbp_1`` outputs, reset
through a NAND, a ``sg13g2_dlygate4sd1_1`` and an AND. At tt with in-phase 100 MHz inputs the
``Q`` pulse was 510 ps wide. Without the delay cell it was still 450 ps, because the flip-flop
alone takes about 280 ps from ``RESET_B`` low to ``Q`` low (through its weak 0.42 um master pull-up
and the slave pass gate), on top of 180 ps of reset logic.

The pulse the pump sees is therefore no longer the flip-flop output. Each output is gated by the
reset line itself (``pulse_n = NAND(q, rst_b)``), so the pulse ends one gate after ``rst_b`` falls,
whatever the flip-flop does afterwards. To make the gating safe, the AND is a C-element that holds
the reset until both ``Q`` have fallen, so a flip-flop that resets late can neither re-open the gate
nor be released half reset.
