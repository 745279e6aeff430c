Loop: the ten cycles read div at the PFD's own input
====================================================

The ``loop`` bench sets the reference 100 ps ahead of the mean div edge and then compares the C2 step
of ten cycles with the filter's response to Icp times the lead. The first run with the dedicated div
buffer in the top level (``signoff sim`` of the ``loop`` bench at tt, schematic, matched PFD and
repaired replica amplifier) read a gain ratio of 2.50, against 1.21 in the last clean-clone CI run.

Cause
-----

The bench took div at the top level's ``div`` port, which is the MMD output. The PFD now takes its
div input (``pfd_div``) behind a dedicated ``sg13g2_buf_4`` and 8 fF, as ``ref`` comes from the
bench's own ``sg13g2_buf_4``. At tt the MMD output's edge is slow, and ``pfd_div`` follows it by
107 ps, while each port reaches its flip-flop clock in 68 ps (read from the run's ten-cycle
waveforms). The lead the PFD saw was therefore about 184 ps, not the 77 ps that the bench printed.
The same sequence of modulator words gave per-cycle C2 steps about 0.012 to 0.05 mV larger than in
the CI run, every cycle, whatever the sign of the phase error.

Fix
---

The idle stretch, the start phase and the ten cycles read div at ``xtop.pfd_div``, so the lead is
taken at the two PFD inputs, each behind its own kit buffer and wire. The skew at the flip-flop
clocks is printed from the same node (``ten_cycle_flop_skew_ps``, 0.55 ps in that run). The count is
unchanged, since every MMD edge reaches ``pfd_div``.

The system's reference and the MMD output are not matched by this: a 107 ps delay of the div buffer
against the system's reference buffer would show as a phase offset at the IP's ports. The static
phase error row is judged at the PFD inputs, where the plan's budget puts it.
