Design review
=============

Before design work the plan was read against the specification by readers who had no part in it, and
each fault below came with a worked case. We keep each one with its fix and the test or run that covers
it. A fault whose test belongs to a part that is not built yet stands in ``signoff/pending`` until that
part lands.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The modulator word changes on the reference's falling edge, 5.9 to 9.7 input periods into a
       12 to 20 period cycle, while the 2/3 cells read their bits one by one over the last 8 to 16
       periods. A 17 followed by a 13 then executes as 21 periods (2.56 ns at the PFD). With r4
       toggling on 77% of cycles at 15.625, jitter rises from about 0.5 ps to about 60 ps rms, and an
       ideal divider in the model would hide it.
     - blocking
     - ``mmd_ext`` retimes the 5-bit word on the MMD output edge, and the extension gate takes the
       retimed r4, so every bit changes together at the start of a cycle.
     - ``mmd`` bench, row ``mmd_period_errors``: a random 12 to 20 sequence changed at the falling
       reference edge with +/-1.9 input periods of wander, every executed period checked, at tt,
       ss_hot and ff_cold.
   * - DR2
     - With about 88% of the tank following the cap corner, a typical range of 2.93 to 3.32 GHz
       leaves 3.07 GHz as the lowest frequency at ff_cold and 3.18 GHz as the highest at ss_hot.
     - blocking
     - Coarse range 2.88 to 3.38 GHz at tt with a step under 18 MHz.
     - ``vco`` bench, rows ``range_low``, ``range_high`` and ``band_overlap`` at three corners.
       The passives-against-transistors crossing is not run yet (pending).
   * - DR3
     - A 256-cycle count resolves 12.5 MHz, about one band step, so the binary search always ends on
       one side. At tt with a 3.200 GHz target the search ends on band 7, 18.4 MHz high, which needs
       vctrl 0.23 to 0.28 V from vmid, beyond the window and near the pump's compliance.
     - blocking
     - Count both monitor edges (3.1 MHz on the 512-cycle last step), step one band towards the target
       when the last count is off by more than half a step, preset at vmid, window vmid +/- 0.2 V,
       Kvco at least 70 MHz/V.
     - ``logic`` bench, targets swept over the range with each corner's block figures. Not built yet
       (pending).
   * - DR4
     - Lock windows bounded by the rising reference edge sit on the locked div edge (+/-1.2 ns of
       modulator wander), so 44 to 50% of windows read 31 or 33, lock takes 9.6 us on average and the
       sticky loss-of-lock trips on a locked loop.
     - blocking
     - Window boundaries on the falling reference edge, 3.5 ns clear of every div edge.
     - ``logic`` bench, lock held for 100 windows at fraction 0.625 and a forced cycle slip. Not
       built yet (pending).
   * - DR5
     - With Kvco 65 to 95 MHz/V, ff_cold at 1.26 V with N = 30.5 gives 1.295 MHz of bandwidth, and
       1.14 V with bcs passives, Kvco 65 MHz/V and N = 32 gives 1.55 dB of peaking.
     - serious
     - Kvco at lock 70 to 88 MHz/V, filter R2 17 kohm, C2 120 pF, C1 2 pF, R3 6 kohm, C3 3 pF. The
       worst cases are then 0.81 to 1.20 MHz and 1.19 dB.
     - ``vco`` bench prints Kvco at the lock point and its least and greatest over the window. Rows
       ``bandwidth`` and ``peaking`` need the model (pending).
   * - DR6
     - A target above band 1 makes every decision say "too slow", so band 0 is chosen without being
       counted, and a reachable 3.200 GHz target and an unreachable 3.26 GHz target take the same
       path. The same holds at band 31.
     - serious
     - When all five decisions agree, the end band is counted once more with vctrl preset at the
       window end facing the target, and fail is set only if the target lies beyond it.
     - ``logic`` bench, targets just inside and just outside each end, row
       ``logic_unreachable_target``. Not built yet (pending).
   * - DR7
     - After a 300 ps phase step the slow pole near the 78 to 97 kHz zero leaves a 1.3 us tail, the
       last two 0.5 us windows read 10 to 15 ppm, and 4 mV of preset error pushes them past 20 ppm. A
       5 us run would take about 42 minutes a corner.
     - serious
     - A 100 ps step, vctrl preset within 5 mV of the settled value found from the bench's own
       oscillator measurement, a 45 minute bench limit, and no fault aimed at a loop row.
     - Row ``lock_transistors_tt``, still open. The whole transistor deck costs about 30 ms of CPU a
       time point, so 3 us takes 2 to 4 hours a corner. The ``loop`` bench runs the two-run form at
       every corner instead, and prints the CPU time of each run.
   * - DR8
     - "Each band over 40 MHz wide" needs 100 MHz/V over 0.4 V, which contradicts the Kvco window, and
       the unity-gain frequency is 0.62 MHz, not 0.68 MHz.
     - minor
     - Band width taken as 0.4 V x Kvco (28 to 35 MHz) and the loop table recomputed.
     - None needed.

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification, with no simulation. We read
each one against the plan as it stands and found nothing in the plan that prevents it. Only DR10 has
been seen in a run so far: the settling run of the ``loop`` bench wanders by up to 22 ppm where the
ideal loop settles to under 4 ppm.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - A band chosen at -40 C and 1.14 V can be left with about 2 MHz of reach after the search
       residual (12.1 MHz of 14 MHz). If the junction then warms to 125 C, a varactor threshold shift
       of about 0.1 V is worth about 8 MHz, vctrl leaves its window and the loop can drop lock while
       the link runs. Every row starts and ends at one temperature, so none shows it.
     - serious
     - Not chosen yet. A band must cover the search residual plus the measured drift over the junction
       range, which may need a larger Kvco with Icp x R2 lowered in proportion. That changes the loop
       design and is reviewed before it is built.
     - A row that holds one band code from -40 to 125 C. Not built yet (pending).
   * - DR10
     - Unequal up and down currents fold modulator noise. At 5% mismatch the charge error is 2.5% of
       the instantaneous phase error, about 7 ps rms from cycle to cycle, and about 1.4 ps of it passes
       the loop, so the total jitter reaches about 1.6 ps while a linear-pump budget still prints
       0.7 ps.
     - serious
     - The model passes the modulator sequence through the pump's measured charge-against-phase curve
       before it computes jitter and the fractional spur, and the pump gets a matching target derived
       from that result.
     - Row ``jitter`` in the model. Not built yet (pending).
   * - DR11
     - Kvco taken only at the lock point can read 79 MHz/V while a peaked varactor gives 55 MHz/V near a
       window end, where another target locks at about 0.7 MHz of bandwidth. Pump mismatch is also
       largest at the window ends, so spur and static phase error can pass at vmid and miss there.
     - serious
     - Measure Kvco, the spur and the static phase error at vmid - 0.2 V, vmid and vmid + 0.2 V, and
       report the worst of each in its row, with bandwidth and peaking over the range of N.
     - ``vco`` bench prints Kvco over the whole window. The pump benches and the model are not built
       yet (pending).
   * - DR12
     - The reference spur row needs an extracted PFD and pump, yet the plan draws only the pump. Unequal
       wiring inside the PFD can use up the 30 to 50 ps make-before-break overlap on one pair and
       briefly cut off a current source, which a schematic PFD never shows.
     - serious
     - Draw the ``pfd`` cell too, with its own analog configuration, and keep ``ref_spur`` pending until
       the spur bench uses both extracted netlists.
     - ``pump_spur`` bench on both extracted cells. Not built yet (pending).
