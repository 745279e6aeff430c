PFD: pulse width error that follows the sign of the phase error
===============================================================

Single phase steps into the PFD with its pump switch loads (8 fF and 5 fF of wire a gate, both
inputs through ``sg13g2_buf_4``) at tt showed that the up pulse less the down pulse was not the
phase error. It was the phase error plus about 27 ps when ``ref`` led and minus 27 ps when it
lagged, and 0 ps in phase. The error rose from 19 ps at a 50 ps step to 27 ps at 200 ps and stayed
there up to 1.5 ns. At 100 uA that is a step of 5.4 fC across zero. The modulator moves the phase
error across zero on most cycles, so the step acts on its sign, which is not noise shaped, and it
lands in the loop band.

Two causes were found by reading the edges of both sides:

- The C-element was driven straight from ``Q``. When the second flip-flop is set, the C-element's
  stacks switch under its ``Q`` and the Miller charge slows its upper swing. The ``NAND(q, rst_b)``
  of that side then started its pulse about 6 ps late, on whichever side was set last.
- The control chain (gate, split, two buffers, late inverter, output gate) takes about 300 ps at
  tt, against a reset pulse of 190 ps on the late side. Both edges of the late pulse were inside the
  chain together, and the slow stages shortened it by about 20 ps.

Fix
---

Each ``Q`` now reaches the C-element through an ``sg13g2_buf_1``, so the flip-flop output sees only
the buffer's input and the gate of its own side. The reset delay inverter moved from 0.13 um to
0.3 um channels, which puts the pulse at 408 ps at tt, 576 ps at ss_hot and 292 ps at ff_cold (pfd
bench, schematic). With the same steps of 50 ps to 500 ps either way, the remaining error is 0.6 ps
at tt, 0.7 ps at ss_hot and 0.5 ps at ff_cold. With the buffers alone and the old delay it was
3 ps, and with a 0.25 um delay 0.8 ps at tt.

The longer pulse keeps both sources in ``out`` for about 400 ps each cycle. A static up and down
mismatch therefore gives twice the phase offset it gave before, and the pump's noise is on for twice
as long. Both are carried in the design review (DR19).
