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
     - ``logic`` bench, targets 3.05 to 3.20 GHz with the band tables of all three corners, each
       checked to lock with vctrl inside the window, row ``logic_failures``.
   * - DR4
     - Lock windows bounded by the rising reference edge sit on the locked div edge (+/-1.2 ns of
       modulator wander), so 44 to 50% of windows read 31 or 33, lock takes 9.6 us on average and the
       sticky loss-of-lock trips on a locked loop.
     - blocking
     - Window boundaries on the falling reference edge, 3.5 ns clear of every div edge.
     - ``logic`` bench, lock held for 100 windows at fraction 0.625 and a forced cycle slip, row
       ``logic_failures``.
   * - DR5
     - With Kvco 65 to 95 MHz/V, ff_cold at 1.26 V with N = 30.5 gives 1.295 MHz of bandwidth, and
       1.14 V with bcs passives, Kvco 65 MHz/V and N = 32 gives 1.55 dB of peaking.
     - serious
     - Kvco at lock 70 to 88 MHz/V, filter R2 17 kohm, C2 120 pF, C1 2 pF, R3 6 kohm, C3 3 pF. The
       worst cases are then 0.81 to 1.20 MHz and 1.19 dB.
     - ``vco`` bench prints Kvco at the lock point and its least and greatest over the window.
       ``model`` bench rows ``bandwidth`` and ``peaking`` over N 30.5 to 32 at both window ends.
       Bandwidth is missed at every corner (pending, see DR21).
   * - DR6
     - A target above band 1 makes every decision say "too slow", so band 0 is chosen without being
       counted, and a reachable 3.200 GHz target and an unreachable 3.26 GHz target take the same
       path. The same holds at band 31.
     - serious
     - When all five decisions agree, the end band is counted once more with vctrl preset at the
       window end facing the target, and fail is set only if the target lies beyond it.
     - ``logic`` bench, targets just inside and just outside each end at every corner's band table,
       rows ``logic_unreachable_target`` and ``logic_failures``.
   * - DR7
     - After a 300 ps phase step the slow pole near the 78 to 97 kHz zero leaves a 1.3 us tail, the
       last two 0.5 us windows read 10 to 15 ppm, and 4 mV of preset error pushes them past 20 ppm. A
       5 us run would take about 42 minutes a corner.
     - serious
     - A 100 ps step, vctrl preset within 5 mV of the settled value found from the bench's own
       oscillator measurement, a 45 minute bench limit, and no fault aimed at a loop row.
     - Rows ``lock_transistors_tt`` and ``lock_transistors`` on the ``settle`` bench. The whole
       transistor deck costs about 30 ms of CPU a time point, so 3 us takes 2 to 4 hours a corner,
       and the two-run form serves (DR17). Each bench prints the CPU time of its runs.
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
been seen in a run: the settling run wandered by up to 22 ppm where the ideal loop settles to under
4 ppm, and was mended under DR13.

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
     - ``model`` bench row ``jitter``: the noise budget passes the modulator's own sequence through
       the pump curve that the bench measures at the corner. The model's spur run takes the same
       curve at vmid (row ``frac_spur_stretch``).
   * - DR11
     - Kvco taken only at the lock point can read 79 MHz/V while a peaked varactor gives 55 MHz/V near a
       window end, where another target locks at about 0.7 MHz of bandwidth. Pump mismatch is also
       largest at the window ends, so spur and static phase error can pass at vmid and miss there.
     - serious
     - Measure Kvco, the spur and the static phase error at vmid - 0.2 V, vmid and vmid + 0.2 V, and
       report the worst of each in its row, with bandwidth and peaking over the range of N.
     - ``vco`` bench prints Kvco over the whole window. ``model`` bench takes Kvco and the pump's
       slope at both window ends for ``bandwidth`` and ``peaking``. The pump benches for the spur
       and the static phase error are not built yet (pending).
   * - DR12
     - The reference spur row needs an extracted PFD and pump, yet the plan draws only the pump. Unequal
       wiring inside the PFD can use up the 30 to 50 ps make-before-break overlap on one pair and
       briefly cut off a current source, which a schematic PFD never shows.
     - serious
     - Draw the ``pfd`` cell too, with its own analog configuration, and run the spur bench on both
       extracted netlists. Until they exist the row is judged on the schematic, and the layouts stay
       open items. Sign-off removes a pending row once nothing under it fails, so ``ref_spur`` is not
       listed while the schematic meets it.
     - ``pump_spur`` bench on the schematic at three corners (-119.5 to -124.1 dBc, note "Pump spur
       bench"). Open: ``pfd_layout`` and ``chargepump_layout`` in ``signoff/pending``.

Review of the first loop
------------------------

The first transistor loop was read at a review of its netlists, its loop bench and the settling and
ten-cycle waveforms at three corners. The cases below continue the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - At fraction 0.625 the settling run read +17.8/-14.0 ppm at tt and +20.1/-22.0 ppm at ss_hot in
       its last two 0.5 us windows, against under 4 ppm for the behavioural loop. The transistor PFD
       and pump turned the modulator's phase swings (up to about 1.2 ns) into low-frequency charge.
     - blocking
     - Built. Single phase steps into the transistor PFD, pump and filter found a +/-27 ps pulse width
       error with the sign of the phase error in the PFD, and a 9 to 12 % difference between the
       lead and lag slopes of the pump's charge (notes "PFD: pulse width error that follows the sign
       of the phase error" and "Charge pump: switched-node charge sharing folds the modulator's phase
       swings"). The PFD's C-element now sees buffered copies of Q behind a 400 ps reset, and the pump
       has one small cascode per polarity and a 2 pF dummy reservoir.
     - ``settle`` bench, rows ``lock_transistors_tt`` and ``lock_transistors`` at three corners.
       ``pump_charge`` bench (charge against phase at vmid and both window ends, run with ``make
       pump_charge``). ``model`` bench row ``jitter``, whose budget folds the modulator through the
       curve measured at the corner.
   * - DR14
     - The ten-cycle run proves only the sign of the correction, yet its gain sets the bandwidth and the
       agreement. At tt the C2 step read +0.51 mV where Icp x lead through the filter gives 0.43 to
       0.48 mV.
     - minor
     - Built. The loop bench prints the measured over the expected C2 step, the expected one from the
       exact filter response to each cycle's lead. It reads 1.25, 1.32 and 1.24 at tt, ss_hot and
       ff_cold, and 0.94, 0.89 and 1.05 with the leads taken at the PFD flip-flops, because the div
       edge reached its flip-flop 15 to 31 ps later than the reference edge (note "Loop: ten-cycle gain
       against the filter's response to Icp x lead"). With the dedicated div buffer and the leads
       taken at the PFD's inputs it reads 0.999, 0.880 and 1.092, which follows the pump's own charge
       per unit phase at each corner (clean-clone CI run, schematic).
     - ``loop`` bench figures ``ten_cycle_gain_ratio`` and ``ten_cycle_flop_skew_ps`` at three
       corners.
   * - DR15
     - The MMD covers ratios 8 to 31, but the ``mmd`` bench runs only random 12 to 20 at 3.125 GHz,
       while the tank reaches 3.016 GHz at ff_cold and 3.256 GHz at ss_hot.
     - serious
     - Built. The ``mmd`` bench finds the corner's lowest and highest tank frequency from the clock
       path itself, then checks every static ratio 8 to 31 at the high end, and the random sequence
       and the monitor's divide-by-16 at both ends (note "MMD: checks over the whole tank range").
       No period was wrong at any corner.
     - ``mmd`` bench, row ``mmd_period_errors``, at three corners.
   * - DR16
     - The tank amplitude is set by PMOS clamps that draw most of the oscillator's current, and their
       noise and loading of the tank Q are unknown.
     - serious
     - Built. The noise budget gives the clamp 15 % (tt) to 21 % (ff_cold) of the free-running
       oscillator's phase noise at 1 and 10 MHz. The npn pair is the largest source at every corner,
       so the clamp stays. Setting the amplitude by the pair's bias would save current and waits for
       a review of the changed plan (note "VCO: the amplitude clamp's share of phase noise").
     - ``noise`` bench at three corners (estimate, schematic), ``model`` bench row ``jitter``.
   * - DR17
     - The whole transistor deck costs about 30 ms of CPU a time point, so a 3 us closed-loop run
       takes 3 to 4 hours a corner and the rows that asked for it could not be met in CI.
     - serious
     - Built. The settling run (bench ``settle``) and ten reference cycles of the whole deck (bench
       ``loop``) serve, and the locked rows judge exactly those.
     - Rows ``lock_transistors_tt``, ``lock_transistors``, ``lock_ten_cycles_count`` and
       ``lock_ten_cycles_sign``. The whole deck's 3 us run at tt is a make target outside CI and has
       not been recorded yet (pending).
   * - DR18
     - A bench that includes a block without listing it in ``cell`` (the ``mmd`` bench with ``bias``
       and ``monitor_div``) would keep simulating the schematic after that block is drawn.
     - minor
     - Built for the ``mmd`` bench, which now lists every block it includes. The other benches'
       lists were not read against their includes.
     - Read at the next review.

Review of the PFD and pump change
---------------------------------

The DR13 fix doubles the PFD's reset pulse and changes the pump's output stage, which the plan
fixes, so it went to a reviewer who had no part in it and read only the specification and the
changed plan. The reviewer worked DR19 to DR23 by hand. DR24 came from a later run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - Up and down currents at ss_hot differ by +3.0 % at vmid - 0.2 V and -1.9 % at vmid + 0.2 V
       (schematic, no mismatch). With the 576 ps reset this alone is about 17 ps of static phase
       error, which leaves about 8 ps of the specification's 25 ps for 3 sigma of mismatch, a 3 sigma
       current mismatch of about 1.5 %.
     - blocking
     - Not mended. The static error is the current difference times the reset width at each window
       end and corner. The pump's split and the reset width are to be set against it once the
       offset bench exists.
     - ``pump_offset`` bench at vmid and both window ends at every corner, row
       ``static_phase_error`` (pending).
   * - DR20
     - At 1.14 V and 125 C each current moves about 2 uA across the vctrl window (about 200 kohm),
       and the up current falls at the top of the window, because the shared PMOS cascode and the
       switch drop of about 0.1 V leave little headroom. At vmid + 0.2 V the lead slope of the charge
       curve is under the lag slope by 3.8 % at tt and 9.0 % at ss_hot.
     - serious
     - Not mended. Widening the up side's PMOS and the down side's NMOS switch halves to 8 um
       brought the kink within 1 % at tt (``pump_charge``, schematic), but raised the PFD's
       complement skew to 30 ps at tt and 44 ps at ss_hot with those loads, so the PFD drivers must
       be resized with it.
     - ``chargepump`` bench mismatch figures at the window ends, ``pump_charge`` bench at the window
       ends, and the crossings (pending).
   * - DR21
     - The pump delivers about 92 uA of charge per unit of phase error at an Icp of 101 uA. With that
       gain the plan's worst case (1.14 V, N = 32, Kvco 70 MHz/V, passives 10 % low) gives 0.74 MHz
       of bandwidth, under the specification's 0.75 MHz. The first cut delivered 82 to 87 uA by the
       same measure, so the fault was already there.
     - serious
     - Not mended. The model bench takes the measured gain and Kvco at each corner and both window
       ends, and reads 0.64 to 0.76 MHz at tt and ss_hot and 0.70 to 1.03 MHz at ff_cold. More pump
       gain alone would take ff_cold over 1.25 MHz, so the spread of Kvco and pump gain over the
       window must shrink first.
     - ``model`` bench rows ``bandwidth`` (missed, pending) and ``peaking`` (met).
   * - DR22
     - The make-before-break overlap reads 27.9 ps at ff_cold and 57.5 ps at ss_hot, outside the
       plan's 30 to 50 ps.
     - minor
     - Not mended. Both are positive, so no switch pair opens a gap.
     - ``pfd`` bench at three corners, open item ``pfd_overlap_corners``.
   * - DR23
     - The ``pump_charge`` bench at three vctrl points and three corners costs about 30 CPU-minutes,
       against a sign-off budget of about 200 CPU-minutes with no ledger per bench.
     - serious
     - None needed now. ``signoff run`` runs only the benches that a row uses, so ``pump_charge``
       (no row) runs only with ``make pump_charge``, about 11 CPU-minutes a corner. It enters CI when
       the model takes its curve, and the budget is to be set then.
     - The CPU time of the last ``signoff run`` (README) and the open item ``ci_time``.
   * - DR24
     - Found after the review, by the ``pump_charge`` deck at ff_cold: a kink of 8.8 % at vmid - 0.2 V
       and departures of 3 to 4 % of full scale, with a sign-dependent error of about 2 fC on 0.25 ns
       steps. The settling run at ff_cold still reads within 7 ppm.
     - serious
     - Not mended. Cause not traced.
     - ``pump_charge`` bench at ff_cold, open item ``pump_charge_ff_cold``.

Review of the logic as built
----------------------------

The logic added two states to the plan's sequence (ALIGN, which closes the loop near the div edge,
and HOLD, which opens a locked loop for the monitor's self-test) and fixed the count arithmetic and
the crossings. These changes were reviewed after they were built, not before. A reviewer who had no
part in them read only the specification and the changed logic section of the plan and worked the
cases below by hand. We then read each case against the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - Lock is declared after four windows of exactly 32 div edges, 1.28 us after closure, when a
       12.8 MHz search residual has decayed only to 350 to 385 ppm by a linear estimate. A loop that
       does not pull at all, 3490 ppm off, drifts 4.47 ns over 128 cycles from a 0.5 ns lead and
       crosses no window boundary, so it is declared locked too.
     - serious
     - Mended. Lock after twelve good windows (3.84 us), and a window off 32 before lock fails the
       acquisition at once. A loop that does not pull is caught beyond 780 ppm fast and 1820 ppm
       slow. At the flag the frequency and phase are checked as settled (note "Logic: lock, search
       residual, end count and monitor writes").
     - ``logic`` bench run with the pump at zero and the oscillator 3490 and 2000 ppm either way at
       closure, never locked, and every lock case within 100 ppm and 1.5 ns at the flag.
       ``lock_detect`` unit testbench.
   * - DR26
     - The search may end on the wrong side of a band pair, and its residual (up to 12.8 MHz with the
       2.5-count correction and a 17.5 MHz step) exceeds the reach of a band at the measured lowest
       Kvco, 0.2 V x 58 MHz/V = 11.6 MHz.
     - serious
     - The first part of the case, a correction taken from a band that was not counted last, does not
       arise in the RTL. Mended with trials of 192 cycles and a last step of 768 cycles with a
       4.25-count (8.85 MHz) threshold, which leaves at most 11.4 MHz for steps up to 18.2 MHz in the
       same 16.2 us. The proposed 1024-cycle step would leave 11.9 MHz and add 5.1 us.
     - ``band_search`` unit testbench, 432 targets across every band pair of a stand-in with 11.6 MHz
       of reach and steps of 11.4 to 18.2 MHz, worst 10.38 MHz. ``logic`` bench swept targets.
   * - DR27
     - A target up to one count (6.25 MHz) beyond the end band can pass the 256-cycle end count, so
       the search does not fail, the loop cannot reach it, and the sequencer returns from ACQUIRE to
       PRESET without end and never sets ``search_fail``.
     - serious
     - Mended as proposed, with FAILED after a second failed acquisition in a row on any band.
     - ``logic`` bench targets 1 to 6 MHz outside each end at tt and 8 MHz at every corner, and
       ``band_search`` unit testbench 1 to 6 MHz, all failed with the band parked.
   * - DR28
     - If the lock detector kept running in HOLD, the drift of the held loop would set ``lock_lost``
       and end the self-test before its 2^14-cycle verdict.
     - serious
     - Does not arise. The detector is enabled by ``pfd_en``, which is low in HOLD, and HOLD is left
       only when the hold bit is cleared.
     - ``logic`` bench monitor cases at +400 and -400 ppm held, and the relock after them.
   * - DR29
     - The monitor compares its count with the live integer and fraction registers, so a write that
       moves N by 0.05 during a locked window flags a locked loop (25.6 counts against 3.2).
     - serious
     - Mended as proposed. A count still crossing at the write is discarded too.
     - ``logic`` bench fraction write halfway through a locked window, no flag. ``freq_monitor`` unit
       testbench, writes inside a window and with a count in flight.
   * - DR30
     - A monitor clock period of 10.49 ns at 3.05 GHz can hide a one-cycle low gate between two monitor
       edges, so a window boundary can be lost and a locked loop flagged.
     - serious if the gap is one cycle
     - Does not arise. The gate stays low from the end of one window through the request and
       acknowledge handshake, at least four reference cycles, before the next window opens, and a
       window cut by HOLD is discarded.
     - ``freq_monitor`` unit testbench and the ``logic`` bench locked windows at the corners' tables.


Review of the loop filter change
--------------------------------

The bandwidth row missed at every corner with the plan's filter (0.636 to 1.032 MHz, model bench,
schematic parameters), because Kvco at the window ends reads 58 to 81 MHz/V rather than the plan's
70 to 88 and the pump delivers 0.87 to 0.94 of its DC current as charge per unit phase (note "Loop:
where the bandwidth spread comes from"). We proposed raising the filter's impedance by 20/17 with
every pole and zero kept, and taking the pump gain across the quiet point. A reviewer who had no
part in the proposal read only the specification and the changed loop section, and worked the cases
below with a linear loop of their own. We then built the filter recentred as DR33 asks: R2 19.5
kohm, C2 104.6 pF, C1 1.744 pF, R3 6.88 kohm, C3 2.615 pF. With it and the bench's changes of DR32,
DR33 and DR35 the ``model`` bench reads 0.768 to 1.154 MHz and at most 1.28 dB at the three corners
(``signoff sim``, schematic parameters).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - The twelve worked cases were recomputed with 0.73 pF of varactor load and agree within
       0.004 MHz and 0.01 dB. Unity-gain frequency 0.48 to 0.72 MHz, phase margin 58 to 62 degrees.
     - none
     - None.
     - ``model`` bench rows ``bandwidth`` and ``peaking`` at three corners.
   * - DR32
     - The lock point is not among the worked cases, though the loop spends its time there. At tt,
       N = 30.5, 79 MHz/V and 91 uA give 1.09 MHz, above every window-end case of that corner.
     - serious
     - The ``model`` bench takes, at each N, the lock point in the band nearest the target (Kvco of the
       band table there, pump gain interpolated in vctrl between the three measured curves) besides
       both window ends.
     - ``model`` bench rows ``bandwidth`` and ``peaking``; unit test of the bench's loop cases.
   * - DR33
     - The worked figures leave out the pump's sampling delay. Half a reference period takes the
       ff_cold high end from 1.184 to 1.210 MHz and raises peaking by up to 0.2 dB.
     - serious
     - The linear loop takes half a reference period of delay. The filter impedance is 2.5% under
       the proposal (19.5 rather than 20 kohm), which centres the measured cases at 0.784 to
       1.197 MHz by the reviewer's calculation.
     - ``model`` bench rows ``bandwidth`` and ``peaking``; unit test of the delay's phase.
   * - DR34
     - The specification's crossings are not measured. Cases built from the three corners' figures
       reach 0.742 to 0.75 MHz (fast and hot at low supply) and 1.42 dB (fast transistors with wcs
       passives). With the delay the spread is 1.61 against the 1.667 that the row allows, so no
       filter leaves more than about 1.8% on each side.
     - serious
     - Not mended. Only a change that narrows the Kvco spread over the window, such as a new split of
       the varactor, widens the margin.
     - Open: ``crossings`` and ``bandwidth_crossings`` in ``signoff/pending``.
   * - DR35
     - The mean of the lead and lag slopes is the loop's gain (within 0.2% at a lead to lag ratio of
       1.12 with a third-order modulator's phase sequence), but a difference between the slopes folds
       the modulator's noise into the band, 0.31 ps rms for each 1% at tt.
     - none for the gain, serious for jitter
     - The ``model`` bench prints the lead and lag slopes at each curve. The model and the noise
       budget take the whole measured curve, so its kink folds the modulator's sequence in both.
     - ``model`` bench ``pump_lead_slope_*`` and ``pump_lag_slope_*``; the ``jitter`` row (estimate).
   * - DR36
     - The slope over +/-0.25 ns is 3% above the gain averaged over the modulator's 0.45 ns rms phase
       error at the ff_cold low end.
     - minor
     - Not mended. The ss_hot ends, which hold the lowest bandwidth, keep their margin at 3% less.
     - Open: ``pump_gain_window`` in ``signoff/pending``.
   * - DR37
     - The pump's charge rings for more than 20 cycles at ff_cold and vmid - 0.2 V.
     - serious
     - Not mended. The loop's figures hold with the lowest reading (99.3 uA: 0.790 MHz, 1.29 dB by the
       reviewer's calculation).
     - Open: ``pump_charge_ff_cold`` in ``signoff/pending``.
   * - DR38
     - The impedance from the pump to vctrl at 100 MHz rises by 15% (1.1 dB of reference spur).
     - minor
     - None until the spur is measured.
     - The ``ref_spur`` row, once the ``pump_spur`` bench exists.
   * - DR39
     - Settling and lock time hold. The slow closed-loop pole moves towards the zero and settling to
       1% is 0.3 to 0.4 us faster.
     - none
     - None.
     - ``settle`` bench windows and the ``lock_time`` row.
   * - DR40
     - The modulator's quantization term grows by 1.15 times, not 1.5.
     - none
     - None.
     - The ``jitter`` row (estimate) from the noise budget at tt.
   * - DR41
     - The proposal's text contradicts itself on the low-end Kvco (58 to 60 MHz/V holds at N = 30.5
       only), the pump ratio at ff_cold vmid (0.81), the varactor's share of the last pole, and the
       trim: any trim code other than 100 uA moves the bandwidth by 25% and out of the row.
     - minor
     - The note on the bandwidth spread and the README's register map say so.
     - None; a text fix.
   * - DR42
     - Area holds: 106 pF of MIM, about 72,500 um2.
     - none
     - None.
     - The area report, once the filter is drawn.


Review of the logic, model and corners
--------------------------------------

The landing of the logic, the model and the three corners was read by two reviewers who had no part
in it. One worked the PFD and pump by hand with the kit's mismatch coefficients, and the other read
every bench that a locked row judges, looking for figures that could pass for the wrong reason. The
``jitter`` row is held at every corner since, which is stricter. The changes that the findings asked
of the plan (the static phase error budget, the jitter row at every corner, the CI budget, holding
lock over temperature) went to one more reviewer who read only the specification, the changed plan
and the locked limits, and whose findings are DR51 to DR55.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR43
     - Static phase error at ss_hot, by hand: the currents split by +3.0% at vmid - 0.2 V and -1.9% at
       vmid + 0.2 V, which over the 576 ps reset is 17.3 and 10.9 ps. Random current mismatch adds
       about 14 ps at 3 sigma (one bias-branch unit mirrors into four output units), random PFD width
       mismatch about 17 ps, the replica's offset about 6 ps, and the 15 to 31 ps input skew (div is
       the second 2/3 cell's unbuffered output) takes the total to 43 to 71 ps against 25 ps.
     - blocking
     - Open. The plan's static phase error budget: matched input buffers and a dedicated div buffer
       (3 ps of skew), a reset of at most 300 ps at ss_hot, bias-branch units equal to the output
       units, the split within 1% at the window ends, the timing path sized for matching.
     - ``pump_offset`` bench, row ``static_phase_error``, 20 samples at three corners: mean plus
       3 sigma 54.8 ps at tt, 81.3 ps at ss_hot and 38.9 ps at ff_cold on the present circuit (clean-clone
       CI run, schematic). The nominal split at ss_hot reads +2.94% and -1.84% (note "PFD and pump: static
       phase error baseline"). Open: ``wurtx:spec:static_phase_error`` in ``signoff/pending`` until the
       PFD and pump repair.
   * - DR44
     - The replica amplifier's compensation zero (3.2 kohm, 5.4 pF) sits at 15 MHz, below crossover,
       so its phase margin is about 26 degrees at ff_cold mid-window by a small-signal estimate. Its
       source side carries 50 uA while a lead pulls about 100 uA from the dummy node. It may be why
       the pump's charge rings for more than 20 cycles at ff_cold (DR24, DR37).
     - serious
     - Mended. Rz 0.86 kohm and Cc 6.9 pF, and on the output the pump's source units plus two,
       switched with the trim code (150 uA at tt at the default code, DR74). The loop gain reads 67.0 to 74.3 degrees of phase
       margin at every corner, window point and in preset mode (``chargepump`` bench at tt, ss_hot
       and ff_cold with the pump's cascode amplifiers merged, schematic),
       and at ff_cold, vmid - 0.2 V, 1.71% of a step's charge arrives after six cycles, against
       13% before (note "Pump: replica amplifier loop").
     - ``chargepump`` bench at three corners, row ``replica_phase_margin`` (at least 45 degrees at
       every trim code, three output voltages and in preset mode): AC loop gain of the replica loop
       broken at its output with 1 kH and 1 F, and a 10 uA, 1 ns pulse into the dummy node; ``pump_charge`` fine list at ff_cold, vmid - 0.2 V (run by hand at that point).
   * - DR45
     - ``lock_ten_cycles_sign`` took the sign of the whole C2 change over the ten cycles, which
       includes the idle settling left by the oscillator's start (+0.024 to +0.045 mV, the sign of the
       100 ps lead at every corner). A pump that never reaches the filter, or one at a tenth of its
       current, still read 1.
     - blocking
     - Mended, and later replaced by the per-cycle regression of DR70: each cycle's pump charge,
       from the charge on the filter's capacitors at the quiet points, regressed on that cycle's lead,
       with the slope within 0.5 to 1.5 of Icp. The charge on the capacitors does not move when
       charge only passes between them, so the idle settling drops out.
     - Unit cases of the regression and synthetic waveforms through the bench's own figures
       (settling alone and a tenth of the current read 0). ``loop`` bench, row
       ``lock_ten_cycles_sign``, at three corners.
   * - DR46
     - The noise budget ran at tt only, while the specification draws it on the oscillator and pump at
       the worst corner. The ff_cold pump curve's lead and lag slopes differ by 17%, and the
       reference was computed inside the budget but not reported.
     - serious
     - Mended in the bench. The ``model`` bench runs the noise budget at every corner and prints
       ``jitter_rms_ps``, the reference under its stated profile apart (``jitter_with_reference_ps``)
       and each source's share. At ff_cold the estimate reads 2.13 ps, nearly all of it the modulator
       folded through the vmid pump curve, whose lead slope is 18.7% above its lag slope (DR51).
     - Unit test of the bench's jitter at three corners. ``model`` bench row ``jitter`` at three
       corners (estimate). Open: ``wurtx:spec:jitter`` and ``noise_sources`` in ``signoff/pending``.
   * - DR47
     - The lowest bandwidth is decided at N = 30.5 at a window end, but only band 16 was measured
       inside the window, the deciding band's end slope came from a 7-term fit with no check on its
       error, and the varactor load at vmid served both ends. At ss_hot the row read 0.768 MHz, 2.4%
       above its limit, so a 3% error in the fitted slope could hide a miss.
     - serious
     - Mended. Every band that the loop's cases take (N 30.5 to 32) is measured at vmid +/- 0.2 V and
       +/- 0.15 V, the window-end cases take those slopes and the varactor load measured at that end,
       and every band table takes the measured bands' residuals from the fit. The fit alone missed by
       up to 5.2%. Each measured band held out of the tables must come within 2% of its measured end
       slopes, or the bench fails.
     - Unit tests of the end slopes, the corrected tables, the held-out check and the further deck.
       ``model`` bench rows ``bandwidth`` and ``peaking`` at three corners (held out within 0.86,
       1.16 and 1.51%).
   * - DR48
     - The ``logic`` bench runs on band tables and a linear 92 uA pump recorded from earlier runs, so a
       change to the oscillator, filter or pump that breaks acquisition leaves ``logic_failures`` at 0
       until the tables are regenerated by hand.
     - serious
     - Mended. The bench prints that it runs on recorded band tables and a recorded pump and filter,
       and each table carries a SHA-256 digest of the netlists, corners and constants it stands for.
       The bench stops on a table whose digest is not that of the present sources, and
       ``make model_params`` writes the tables again from the ``vco`` bench at three corners. The
       pump and filter are still constants at every corner.
     - ``tests/test_logic_bench.py``: the recorded tables against the present sources, and an edit to
       each source in a scratch copy caught. ``logic`` bench on the regenerated tables. Open:
       ``logic_recorded_pump`` in ``signoff/pending``.
   * - DR49
     - The settling run's behavioural oscillator put no capacitance on vctrl, while the model adds the
       measured varactor load (0.63 to 0.73 pF against C3 = 2.6 pF), so ``model_agreement`` compared
       unlike loops.
     - minor
     - Mended. The settling deck and its phase runs carry the oscillator's varactor load on vctrl,
       measured in the same bench at the lock band and preset vctrl (0.63 to 0.68 pF), and the model
       is given the same value.
     - ``settle`` bench ``varactor_load_pf`` and row ``model_agreement`` at three corners; unit tests of
       the load and the decks.
   * - DR50
     - CI took 56 minutes and 291 CPU-minutes on 8 cores, and the pump benches with 60 mismatch runs
       are still to come. No check can be dropped to fit a 2-core machine.
     - serious
     - Mended within the new budget of about 420 CPU-minutes and 80 minutes on 8 cores. The oscillator
       presets of ``settle`` and ``loop`` run under KLU with their sources altered in place, and bands
       0 and 31 share one deck. Every KLU deck runs again under the default solver where its KLU run
       fails. The last clean-clone run, with the pump benches and their 60 mismatch runs, took 74
       minutes and 347 CPU-minutes on a machine shared with other simulations for its first 40
       minutes. ``pump_spur`` reached 63% of the 30-minute limit it had then, now 40. The 30-minute aim
       of the specification is not met, and a 2-core machine would need about 175 minutes.
     - The README's CPU table from the last clean-clone run. Unit test of the solver fallback. Open:
       ``ci_time`` in ``signoff/pending``.
   * - DR56
     - The settling run took its start phase from the mean div edge over three cycles of modulator
       wander, so it answered 51 to 79 ps at fraction 0.625, and at other ratios it could start about
       1 ns off, swing vctrl out of the fitted oscillator points and leave the last windows on the
       loop's slow tail.
     - serious
     - Mended. The reference is placed from a weighted line through 200 idle cycles of a behavioural
       phase run, read at the first compared edge, so the start leads the mean div edge as intended
       within a picosecond or two at every corner and at N = 30.5, 31.25 and 31.9. The PFD is enabled
       where the modulator's wander sums to nearly zero, and the oscillator table spans the whole
       window. The loop locks with the div edge 7 to 35 ps ahead (the static phase error of DR43 with
       the modulator running), so a lock offset run of two held pumps either side of the mean div
       edge finds that point first, and the reference leads it by 100 ps. The step answered read
       105.6 to 133.7 ps before and 107.0 ps at ss_hot after.
     - ``tests/test_settle_start.py`` (the estimate at three ratios on the RTL modulator's sequence,
       the lock point of synthetic pumps). ``settle`` bench: the start's lead as the run shows it
       fails the bench more than 15 ps from the intended lead, and the row ``settle_answered_step``
       holds the step answered to 85 to 115 ps at three corners.
   * - DR57
     - At the crossing of ff, 125 C and 1.14 V with bcs passives Kvco at the low window end of band 29
       reads 45.6 MHz/V against 82 MHz/V at lock, and the bandwidth 0.638 MHz at N = 30.5. The loop
       gain spreads 1.9 times over the crossings where the row allows 1.67. At ss, 1.14 V and -40 C
       the ``model`` bench stopped because its oscillator operating point failed under KLU.
     - blocking
     - Open for the tuning: the oscillator's tuning is to be repaired for corners, crossings and
       temperature together. Mended for the solver: every deck that uses KLU runs again under the
       default solver where its KLU run fails.
     - Unit test of the solver fallback. Open: ``crossings`` and ``bandwidth_crossings`` in
       ``signoff/pending``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR51
     - With the jitter row held at every corner, the modulator's phase at the PFD (453 ps rms, 1.28 ns
       peak) folded through lead and lag slopes 17% apart gave the reviewer 4 to 6 ps rms. The
       project's budget with the curve measured at the corner reads 0.975 ps at ff_cold and 0.80 ps at
       ss_hot, because the slopes differ only within about 0.25 ns of zero. The same kink still sets
       the near-integer fractional spur to -37.5 dBc at ff_cold.
     - serious
     - Mended. The kink came from the replica amplifier's ring (DR44). With it repaired the lead less
       lag slope reads -1.85 to +3.66% at every corner and window point, the jitter 0.886, 1.086 and
       1.173 ps and the near-integer spur -52.14, -48.03 and -50.19 dBc at tt, ss_hot and ff_cold
       (``model`` bench, clean-clone CI run, schematic parameters, estimates).
     - ``model`` rows ``jitter`` (estimate) and ``pump_slope_difference`` (project row, 5%) and the
       stretch row ``frac_spur_stretch`` at three corners. Open: ``frac_spur_corners`` in
       ``signoff/pending`` (ss_hot 2 dB short of the stretch row).
   * - DR52
     - Holding lock over temperature was understated. The search's 11.4 MHz residual leaves 0.2 to
       2.9 MHz of reach on one side, and lock needs 17.7 to 20.1 MHz against the 11.6 to 14.3 MHz
       that a band gives. A model case with a centred target would pass with no repair.
     - serious
     - Open. Tracking bias on the varactor units, or a higher Kvco with the filter rescaled, and a
       model case with the target at the worst residual on the drift's side.
     - Open: ``band_temperature_drift`` in ``signoff/pending``.
   * - DR53
     - The kit flip-flops and buffers cannot be sized. Measured at the review (``pfd`` bench, ss_hot,
       20 samples) the up and down widths differ by -1.0 ps mean and 10.4 ps sigma, 31 ps at 3 sigma
       on their own. With the pump's measured split (+2.68% and -2.10% at the window ends) and the
       576 ps reset the present circuit sits near 48 ps before the input skew.
     - blocking
     - Partly mended. Dynamic flip-flops, a C-element reset and four-stage control generators built
       from sized devices read -2.27 ps mean and 8.31 ps sigma at ss_hot (``pfd`` bench, 20 samples,
       schematic). A sizing pass on the devices that carry it read 7.05 ps and was not kept (note
       "PFD: width mismatch of the 0.13 um timing devices"). The pump's split now reads within
       0.13% and 0.83% at 3 sigma (note "Charge pump: up and down currents").
     - ``pfd`` bench with 20 samples at ss_hot; ``pump_offset`` row ``static_phase_error``. Open:
       ``pfd_width_mismatch`` and ``wurtx:spec:static_phase_error`` in ``signoff/pending``.
   * - DR54
     - Matching the two ports' loads does not match their edges: a kit buffer's edge differs about
       two times from a bench source's fixed edge at ff_cold and ss_hot, worth 4 to 8 ps of skew.
     - minor
     - Mended. A dedicated ``sg13g2_buf_4`` and 8 fF at the MMD output drive the PFD's div port as
       every bench drives ref, and both ports enter the PFD through identical two-inverter buffers.
       The skew at the flip-flop clocks reads -0.41, -0.64 and -0.44 ps at tt, ss_hot and ff_cold
       (``pump_offset`` bench, nominal, schematic) against 21.6 to 30.5 ps before.
     - ``pump_offset`` bench (``input_skew_ps``) and the ``loop`` bench's ten cycles
       (``ten_cycle_flop_skew_ps``) at three corners; the random part stays in ``pfd_input_skew``
       in ``signoff/pending``.
   * - DR55
     - A 1.5 times limit on the reset's spread over corners buys nothing, since the offset terms are
       worst at ss_hot anyway.
     - minor
     - Partly mended. The reset is the matched PFD's C-element and a short rppd and cap_cmim delay:
       207.4 ps at tt, 289.3 ps at ss_hot and 154.0 ps at ff_cold, and 277 to 301 ps over 20 samples
       at ss_hot (``pfd`` bench, schematic). The pump's dead zone as the PFD drives it reads about
       225, 231 and 178 ps (``pump_dead_zone`` bench), so T falls short of it at tt and ff_cold
       (DR63).
     - ``pfd`` and ``pump_dead_zone`` benches at three corners. Open: ``pfd_reset_spread`` in
       ``signoff/pending``.

Review of the matched PFD
-------------------------

The PFD built from sized devices leaves the plan's kit-cell PFD, so before it was built the changed
plan for it went to one more reviewer who read only the specification and that plan. The reviewer
worked each case by hand and with small runs of single kit devices and gates, and did not simulate a
whole flip-flop or the PFD.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR58
     - The plan's keeper held ``arm`` high whenever the clock was high without a reset. At zero phase
       error the reset ends about 400 ps after the edges while both clocks stay high for 5 ns, so
       the keeper would re-arm both sides, they would set again, and the reset loop would run at
       about 400 ps, ten extra pulse pairs a cycle.
     - blocking
     - The ``arm`` keeper is a weak inverter driven from ``qb``, so it holds ``arm`` low after a reset
       as well as high after a set.
     - ``pfd`` bench: exactly one up and one down pulse a cycle at zero, +/-300 ps and +/-1.3 ns at
       three corners and in 20 samples at ss_hot, and no pulse when ``en`` is released with both
       clocks high. Row ``pfd_pulse_count`` at three corners in ``signoff run``.
   * - DR59
     - One inverter into 12 fF delays 26 to 29 ps at ff_cold and 53 to 59 ps at ss_hot, a ratio of 2.0
       against the 1.67 that a 30 to 50 ps overlap allows at every corner.
     - serious
     - The overlap is made by logic, so it never opens a gap, and the window is taken as 15 to 70 ps,
       the range over which it only bounds the time that the current is split. Measured 18.6 to
       25.1 ps at ff_cold, 25.0 to 34.0 ps at tt and 34.2 to 48.1 ps at ss_hot (nominal), 26.0
       to 54.4 ps over 20 samples at ss_hot.
     - ``pfd`` bench at three corners and with 20 samples at ss_hot, row ``pfd_overlap`` (at least
       2 ps, one time step of the bench) at three corners. Open against the plan's 30 to 50 ps:
       ``pfd_overlap_corners`` in ``signoff/pending``.
   * - DR60
     - In lock the modulator moves the phase error over about +/-1.28 ns, while the plan's PFD checks
       stop at +/-300 ps. When div leads by more than its own high time, the div side is reset with
       its clock low through another path, and the charge curve bends.
     - serious
     - The ``pfd`` bench runs +/-1.3 ns with a 1 ns div high time, so one reset comes with the div
       clock low. The width error still follows the sign of the phase error by 7.5 to 13.6 ps at
       +/-300 ps.
     - ``pfd`` bench at three corners; the pump curve that the ``model`` bench measures and feeds to
       the jitter and spur rows. Open: ``pfd_sign_width``; the +/-2 ns sweep in 10 ps steps has
       not been run.
   * - DR61
     - The budget's listed terms take 15.2 ps (random terms as a root sum of squares) to 18.5 ps (all
       added) of the 25 ps, which leaves 0.65 to 0.98 fC a cycle at 100 uA for charge injection,
       feedthrough of eight gates that each swing about 9.6 fC, sharing at the dummy node, the
       split during the overlap and the random skew of the two input paths, none of which has a
       line. A sigma from 20 samples carries about 16% error of its own.
     - serious
     - Open. The ``pump_offset`` bench measures the whole offset with every term in it, so no term is
       left out of the row, but the terms are not printed apart. The two input paths alone read
       1.68 to 1.78 ps sigma at ss_hot over 20 samples, over the 1.5 ps at 3 sigma that the
       reviewer proposed.
     - ``pump_offset`` row ``static_phase_error`` at three corners; ``pfd_input_skew`` in
       ``signoff/pending``.
   * - DR62
     - With the reset held and a clock low, the reset NMOS fights the clock PMOS on ``arm``: the reset
       wins at every corner tried (``arm`` at 0.11 to 0.15 V), but each side draws 70 to 150 uA
       while ``en`` is low, and the reset-to-``q`` delay depends on the clock's state.
     - minor
     - A PMOS driven by the reset in series with the clock's precharge PMOS, and the set stack opened
       during the reset. The supply with ``en`` low reads 0.13 to 0.23 uA.
     - ``pfd`` bench: static current with ``en`` low and the clocks stopped and toggling, at three
       corners, row ``pfd_current_en_low`` (at most 1 uA).
   * - DR63
     - With T near 154 ps at ff_cold, the dead zone must stay under about 104 ps, which the
       ``pump_charge`` bench's 50 ps steps cannot resolve.
     - minor
     - A ``pump_dead_zone`` bench drives the pump through the PFD's own control generators with single
       equal pulses of 20 to 360 ps and resolves the dead zone to 20 to 25 ps. It reads about
       225 ps at tt, 231 ps at ss_hot and 178 ps at ff_cold (one point), so T (207, 289 and 154
       ps) falls short of it at tt and ff_cold.
     - ``pump_dead_zone`` bench at three corners. Open: ``pfd_reset_spread`` and ``pump_dead_zone`` in
       ``signoff/pending``.

Review of the repaired PFD and pump and their benches
-----------------------------------------------------

After the PFD and pump repair, the pump benches and the PFD, pump, filter and bias netlists were read
again, with runs on scratch copies of the tree (schematic), and a further reading took the fixes
against the specification and the changed plan. The oscillator tuning plan's findings of that review
enter this table as DR64 to DR68 when the tuning work takes them up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR69
     - A pump that delivers no charge passed the static phase error row. Every CI run is a seeded
       sample, which steered with the programmed 100 uA and stopped after two held offsets, so a dead
       pump read the 25 ps first guess (24.28 and 24.83 ps in two seeded samples at tt with the PFD
       held off).
     - serious
     - Mended. After the crossing every run, seeded or not, swings the reference by the modulator's
       mean phase either side of it, alternating lead and lag cycles, and fails unless both slopes lie
       within 0.5 to 1.5 of Icp. Flanks held one after the other read short by the pump's slow tail
       (note "Pump offset: held flanks and the pump's slow tail").
     - Unit tests of a dead pump and of 10 nA of leak either way (both raise), and of a pump at 0.4 and
       1.6 times Icp on one side. A copy of the tree with the PFD held off failed both seeded samples
       at tt.
   * - DR70
     - The ten-cycle sign read 1 for a pump stuck on, since the pump's part of the C2 step had only a
       floor.
     - serious
     - Mended. Each cycle's pump charge, from the filter's charge at the quiet points, is regressed on
       that cycle's lead at the PFD. The row reads 1 only when the slope lies within 0.5 to 1.5 of Icp,
       and the static offset goes into the intercept.
     - Unit tests of a dead pump, a pump stuck on and one at twice its gain (all read 0), one whose
       zero sits 10 ps off (reads 1), and regressions that cannot be decided (raise). ``loop`` row
       ``lock_ten_cycles_sign`` at three corners.
   * - DR71
     - The reference spur row read integer lock, a state that the IP never runs in, about 30 dB under
       the modulated figure.
     - serious
     - Mended. The modulated run is made at vmid and both window ends from each point's own lock
       offset, and ``ref_spur_dbc`` is the worst of the integer and modulated figures over the points.
     - ``pump_spur`` rows ``ref_spur`` and ``ref_spur_stretch`` at three corners.
   * - DR72
     - The static phase error was found at a constant phase, while the loop locks where the modulated
       charge is zero, several picoseconds away where the lead and lag slopes differ.
     - serious
     - Mended. Each ``pump_offset`` run folds its own lead and lag slopes through the modulator's mean
       absolute phase (371.4 ps at N = 31.25, from the modulator's own sequence), and the row takes the
       worse of the constant-phase and the modulated zero. ``pump_spur`` prints its modulated and
       constant-phase lock offsets at every window point, which checks the fold.
     - Unit test of a two-point swing against the exact zero of unequal currents, both signs.
       ``pump_offset`` row ``static_phase_error`` at three corners; ``pump_spur``'s lock searches.
   * - DR73
     - The pump's bias branch started from a weak device: its amplifier tails and folding sources hung
       on vbp, which only that branch makes, so the pump reached 90% of its current 626 ns (tt) to
       772 ns (ss, 1.14 V, -40 C) after en, against the sequencer's 1 us BIAS state.
     - serious
     - Mended. The tails and folding sources hang on a diode fed from vbn, a detector clamps the pump
       off while iref is absent, a sink pulls vbp down after en until the branch carries its current,
       and a kick in the bias cell brings iref up after en (note "Charge pump: start-up after the supply ramp and after en").
     - ``startup`` rows ``startup_enable`` and ``startup_supply`` at three corners, each at -40 and
       125 C.
   * - DR74
     - The replica amplifier's output source was six units at every trim code while the highest code
       sinks six, so in a full lead at that code its output sink cut off and the dummy node kept
       falling.
     - serious
     - Partly mended. The output source is the pump's units plus two and the output sink is split the
       same way, both switched with the trim groups, so the dummy node turns back within a 10 ns lead
       at every code (note "Pump: replica amplifier at every trim code"). Through a 1.3 ns pulse the
       departure is the pulse's charge on about 3.9 pF of reservoir and Miller capacitor, which no
       amplifier of this kind can answer, so the departure row stays open.
     - ``chargepump`` bench at three corners: 1.3 ns and 10 ns full leads and lags at every code,
       rows ``replica_dummy_departure`` and ``replica_phase_margin``. Open:
       ``wurtx:spec:replica_dummy_departure`` in ``signoff/pending``.
   * - DR75
     - The block checks that this table names for DR44, DR58, DR59 and DR62 lived in benches without
       rows, so ``signoff run`` never judged them.
     - serious
     - Mended. Rows ``replica_phase_margin``, ``pfd_pulse_count``, ``pfd_overlap``,
       ``pfd_current_en_low`` and ``pump_current_en_low`` at three corners.
     - Those rows in ``signoff run``.
   * - DR76
     - A nominal-only modulated row misses the shift that each mismatch sample's own split makes.
     - serious
     - Mended with DR72: every sample folds its own slopes.
     - ``pump_offset`` row ``static_phase_error``.
   * - DR77
     - Full-lead pulses printed with no row would let the top code's dip pass ``signoff run``.
     - serious
     - Rows on the dummy's departure and on the phase margin at every allowed code.
     - ``chargepump`` rows ``replica_dummy_departure`` and ``replica_phase_margin``.
   * - DR78
     - Redrawing the PFD after the layout, the crossings and the whole-deck run would leave them
       describing a cell that no longer exists.
     - serious
     - Open. The last step of the build order redraws and re-extracts the PFD, repeats the crossings
       of ``pfd``, ``chargepump`` and ``startup`` and the whole-deck run, and updates the datasheet.
     - ``pfd_layout``, ``crossings``, ``whole_deck_run`` and ``datasheet`` in ``signoff/pending``.
   * - DR79
     - Over ten cycles the modulator's phase sums to up to +/-1.28 ns-cycles, so a bound on the
       ten-cycle sum fails a perfect pump on some sequences or passes a pump 10 ps off on others.
     - serious
     - Mended with DR70: the per-cycle regression.
     - ``loop`` row ``lock_ten_cycles_sign``.
   * - DR80
     - A start-up keyed on its own bias keeps the pump on with en low, and 90% of a run's own final
       current passes a pump still off at the end.
     - minor
     - Mended. The detector's only input is iref, the 90% point is taken from the pump's operating
       point in the same bench, and time runs from the supply at 95%, with ss at 1.14 V and -40 C in
       CI.
     - ``startup`` row ``startup_off_current`` and the unit test of the operating-point reference.

The same reading found the static phase error row's sign flipping between samples, since each sample
keeps its worst point with its sign. That statistic is stricter than a point-by-point one, so the row
stays, and the README prints each point's mean and 3 sigma beside it. Three comments that contradicted
their netlists (the vmid source in ``bias``, the largest switch gate in ``chargepump`` and the
replica's PMOS input pair) now say what the netlists do, and the ``pump_dead_zone`` bench drives the
PFD's control generators through a copy of the flip-flop's output inverter.

Loop bandwidth at ff_cold
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR81
     - At ff_cold and N = 32 the transistor loop's bandwidth read 1.38 MHz, the model 1.18 MHz.
     - serious
     - Oscillator runs kicked and stepped to read settled Kvco; varactor tap1 lowered to flatten Kvco.
     - ``transfer`` row ``transfer_bandwidth``; ``model`` row ``bandwidth``.
