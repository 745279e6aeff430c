PFD: dummy pulse lost on short resets
=====================================

The dummy switch is off for the pulse width less twice the overlap, so a short reset delay starves
it first. In the ``pfd`` bench at tt with the reset delay inverter at 0.5 um / 0.7 um, the in-phase
pulse was 160 ps and the lagging-side pulse 105 ps. On the lagging side the dummy outputs never
crossed mid-rail, four edge measurements failed, and the overlap and skew figures that were
built on them came out as nonsense without any error.

The delay inverter is now 0.38 um / 0.52 um (pulses of 198 ps in phase and 181 ps on the lagging
side at tt). The bench presets every edge time to -1 and stops with an error when one is missing.
