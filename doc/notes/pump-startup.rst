Charge pump: start-up after the supply ramp and after en
========================================================

The ``startup`` bench holds the bias cell, the pump and the loop filter in the sequencer's BIAS
state (preset high, PFD disabled) through a 1 us supply ramp with en high, then 2 us with en low,
then en high again. The pump's on current is its own operating point in the same run.

Cause
-----

The pump's amplifier tails and folding sources hung on vbp, which only the bias branch that they
drive makes, so after the ramp the branch rested near 0.3 uA and climbed on sub-threshold current
(design review DR73). The bench showed three more causes.

- With en low only iref went away. vbn and vbp then decayed as slowly as the diodes' sub-threshold
  current could empty their lines, so after 2 us the pump still drew 13 to 73 uA through its
  devices on vbp, which sat 0.47 V below vdd at tt (node voltages of the bench's run).
- After en the bias cell's 7 uA amplifier tail slewed pgate and the mirror gates for about 300 ns
  before iref flowed (bench waveforms at tt, old netlists).
- iref alone charges the sink gates on vbn, and the branch's 100 uA alone discharges the source
  gates on vbp. From the slopes at tt we estimate 30 pF and 50 pF. The supply current follows vbp
  steeply, so its 90% point needs vbp within a few millivolts.

Fix
---

- The tails and folding sources take vtail, a diode fed from vbn, so they run as soon as iref does.
- A detector (running) mirrors vtail against a weak device. With iref gone an always-on pull-up
  takes vtail to vdd, and running clamps vbp to vdd, opens the branch's series switches, and holds
  gb high and gp low. Only iref can raise running, so no start-up device keeps the pump on with en
  low (design review DR80).
- A second detector compares a small source on vbp with a small sink on vbn. While vbp is still
  high after en it switches in a sink of about 0.5 mA, gated by vcn, that pulls vbp down. The sink
  on vbn carries under 0.4 of the source at every corner, so the boost is off at the operating
  point.
- The bias cell pulls pgate down after en until vx passes about 0.4 V, and clamps iref_cp to vss
  with en low, as the other gate lines already were. The pull-down is now enabled only for about
  0.5 us after en rises, because enabled by en itself it broke the operating point of the
  oscillator decks (note "Bias: the start-up kick and the operating point", which gives the rows'
  figures with that cell). The figures below are from the first cut.

Two cuts failed on the way, both at ff_cold and 125 C. With the vtail pull-up switched by running,
the detector's mirror leaked enough to hold running high with iref gone, and the pump drew 5.09% of
its on current with en low (``startup`` bench). With a 12 um sink against the vbp sensor the two
differed by 4% at the operating point, and the boost stayed on there (the bench's deck run by
hand). The pull-up is now always on, and the sink is 6 um.

The kick overshoots. The reference current (vx) peaks at 1.8 to 1.9 times its value and stays
above 1.1 times it for 275 to 355 ns after en (the ``startup`` deck run by hand with vx saved, same
netlists, at the six points below), and the pump's supply current peaks at 1.9 to 2.5 times its on
value (``startup_enable_peak_pct``). The overshoot is what charges vbn in time, and
the BIAS state holds the pump in preset while it passes. The ``bias`` bench's ``startup_ns``, now
the last time iref lies more than 1% from its final value on either side, reads 352.7 ns at tt
against 537.0 ns before (schematic).

Trap rang on the kit's stiff internal nodes after the kick, by 3% of iref at tt in the ``bias``
bench and by 7% of the pump's supply current at ss, 1.14 V and -40 C in the ``startup`` bench, from
one step to the next. Both decks now set xmu to 0.49, which damps it. At ss, 1.14 V and -40 C it
moved the two start times by 0.04 and 0.21 ns.

Results
-------

``startup`` bench, ``signoff sim --samples 0``, schematic, before and after the fix. The limits
are 1%, 200 ns and 200 ns.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Off current, % of on
     - From en, ns
     - From 95% of vdd, ns
     - Peak after en, % of on
   * - tt, -40 C
     - 2.78 / 0.007
     - 665 / 99.7
     - 392 / 40.2
     - 110 / 227
   * - tt, 125 C
     - 6.84 / 0.28
     - 686 / 108
     - 309 / 92.6
     - 107 / 211
   * - ss_hot (1.14 V), -40 C
     - 2.71 / 0.006
     - 842 / 131
     - 627 / 141
     - 108 / 191
   * - ss_hot (1.14 V), 125 C
     - 4.78 / 0.27
     - 859 / 137
     - 493 / 150
     - 107 / 190
   * - ff_cold (1.26 V), -40 C
     - 2.56 / 0.012
     - 540 / 77.9
     - 252 / 0
     - 112 / 254
   * - ff_cold (1.26 V), 125 C
     - 11.2 / 0.50
     - 543 / 76.5
     - 160 / 30.7
     - 104 / 234

At ff_cold and -40 C the current is already above 90% when the supply reaches 95%, so that time
reads 0. The ``chargepump`` bench at tt reads the same currents, split, tracking and loop as before
within 0.04 mV and 0.03 degrees, and 578.2 uA of supply current against 564.6 uA, for vtail's
diode and pull-up and the two detectors.
