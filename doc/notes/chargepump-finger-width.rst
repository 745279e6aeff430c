Charge pump: current of wide single-finger devices
==================================================

The first cut of the cascode amplifiers (note "Charge pump: up and down currents") drew 37 to 44 uA
in each tail and folding source, where about 5 uA was meant. Their PMOS devices were 16 to 20 um wide
on ``vbp``, scaled by width from the 80 um source unit.

The kit's lv models do not scale current with the width of one finger. At ss_hot models, with the
gate at ``vbp`` (0.50 V) and 0.24 V across the device, a 1 um long PMOS carried 2.6 uA per um at
5 um wide, 2.2 at 20 um, 0.70 at 40 um and 0.27 at 80 um. The 80 um unit with two fingers carried
2.6 times as much as with one. A 2 um long NMOS at ``vbn`` went the other way, from 0.27 uA per um
at 5 um to 0.74 uA per um at 80 um. These are single operating points of bare devices, run by hand
with ngspice.

Every device that must carry a set fraction of a unit's current is therefore built of copies of the unit, and
the amplifiers' tails and folding sources were sized by simulation at each corner (2 to 10 um
wide, 4 to 10 uA).
