Behavioural loop: reference placed from a guessed MMD edge
==========================================================

The first ``signoff sim signoff/wurtx.toml behavioural --corner tt`` run read 19.2 ppm and 13.2 ppm
in the last two windows. The reference phase had been set from a first MMD edge estimated at
10.24 ns, but a trace of the divider output put it at 9.77 ns, so the loop started 579 ps late
instead of 100 ps.

We set the reference phase from the measured edge. A later deck change that moves the first MMD
edge (the initial count, the VCO phase or a gate delay) must move ``ref_phase_deg`` with it.
The deck now prints ``start_phase_error_ps`` from the first MMD and reference edges at the PFD
(99 ps at tt), so every run shows where it started.
