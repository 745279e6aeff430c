Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``wurtx_logic`` as its
top. It runs on the 100 MHz reference: the registers, the sequencer, the band search and the
reference side of the counter on the rising edge, the modulator and the lock detector on the falling
edge. Two more clocks enter. The monitor clock (fout/32 from ``monitor_div``) drives the counter, and
the div clock (the MMD output) drives a Gray-coded edge counter and is sampled once for the loop
closure. Reset is asserted at once in every domain and released by two flip-flops on that domain's
own clock.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Module
     - Clock
     - Function
   * - ``regs``
     - ref rising
     - APB register block without wait states
   * - ``sequencer``
     - ref rising
     - bias, preset, band search, div phase alignment, loop closure, lock, hold, failure
   * - ``band_search``
     - ref rising
     - 5-step binary search on ``band[4:0]``, one band towards the target (DR3, DR26), end count
       (DR6, DR27)
   * - ``freq_monitor``
     - ref rising and both edges of the monitor clock
     - counter shared by the band search (192, 512 and 768 cycles) and the monitor (2^14 cycles)
   * - ``lock_detect``
     - ref falling, div rising
     - lock after 12 windows of exactly 32 div edges, failed acquisition, sticky loss of lock (DR4,
       DR25)
   * - ``dsm``
     - ref falling
     - third-order modulator (``doc/notes/dsm-design.rst``), unchanged

Sequencer
---------

The sequencer leaves OFF on the first cycle after reset, because CONTROL.enable resets to 1. A
write of CONTROL.restart sends it back to BIAS from any state. Clearing CONTROL.enable sends it to
OFF.

.. list-table::
   :header-rows: 1
   :widths: 6 11 37 46

   * - Code
     - State
     - Outputs
     - Leaves when
   * - 0
     - OFF
     - everything off
     - enable is set
   * - 1
     - BIAS
     - ``bias_en``, ``mon_en``, ``preset`` (vctrl driven to vpreset)
     - 100 cycles have passed
   * - 2
     - PRESET
     - as BIAS
     - 32 more cycles have passed, to SEARCH, or to ALIGN with the band override
   * - 3
     - SEARCH
     - as BIAS; ``band`` and ``preset_sel`` from the band search
     - the search is done, to ALIGN, or to FAILED
   * - 4
     - ALIGN
     - as BIAS after a search, preset off after HOLD; modulator off
     - the div edge crosses the rising reference edge, or after 128 cycles
   * - 5
     - CLOSE
     - preset off, modulator on
     - one cycle later
   * - 6
     - ACQUIRE
     - ``pfd_en``, lock detector on
     - lock, or on a failed acquisition back to PRESET, or to FAILED after the second in a row
   * - 7
     - LOCKED
     - as ACQUIRE, frequency monitor on
     - CONTROL.hold is set (to HOLD), or lock is lost (to PRESET)
   * - 8
     - HOLD
     - PFD off with vctrl held by the filter, modulator and monitor on
     - CONTROL.hold is cleared, to ALIGN
   * - 9
     - FAILED
     - ``search_fail``, preset at vmid
     - restart

An acquisition fails when a lock detector window reads other than 32 before lock, or when 4096
cycles pass without lock. The first failure searches again from PRESET. A second in a row ends in
FAILED, since a target that the loop cannot reach would otherwise keep the sequencer going round the
search. A lock, a restart write and OFF clear the count. A loss of lock restarts the search from
PRESET and leaves ``lock_lost`` set. It is cleared only by a restart write or by writing 1 to
STATUS bit 1.

Before the loop closes, the sequencer aligns the div phase. With the modulator off, the MMD runs at
the integer part (fractions of 1/4 and up) or one below it, so the div edge moves ahead of the
reference by 0.25 to 1.25 div2 periods each cycle. The div level is sampled on the rising
reference edge, and a low-to-high change of the sample marks the cycle in which the div edge crossed
that edge. The modulator starts two cycles later and the PFD one cycle after that, so the first PFD
pulses are a few div2 periods long (1 to 2 ns at 3.125 GHz). A closure at a random phase gave pulses of up to 10 ns, and one of them
drove vctrl 60 mV below ground in the model (note "Logic: loop closure at a random phase").

Band search
-----------

The band search holds vctrl at vmid through the preset and tries codes 16, then 8 or 24, and so
on. Band code 0 is the highest frequency. Each trial waits 8 cycles for the oscillator to settle and
then counts both edges of the monitor clock, over 192 reference cycles on the first four trials and
over 768 on the fifth, the last step. Both edges of fout/32 over W cycles give W M / 8 counts, so a
trial reads 24 M (8.33 MHz a count) and the last step 96 M (2.08 MHz a count). Each count is shifted
onto the scale of {int_part, frac} = M x 2^20 and compared with 3 x {int_part, frac}, so the
fraction of the target is never dropped. Truncating it to whole counts would bias each decision by
up to one count.

A trial count above the target keeps the trial bit. After the last step, the search moves one band
towards the target when the count is off by more than 4.25 counts (8.85 MHz). A threshold T on a
count of q leaves a residual of at most T + q when the band stays and S - T + q when it moves a step
S, and a trial that decided wrongly leaves at most one trial count, 8.33 MHz. The corners' tuning
tables have steps of 11.4 to 18.2 MHz, and a band reaches at least 11.6 MHz at the lowest measured
Kvco of 58 MHz/V. The worst residual, 18.2 - 8.85 + 2.08 = 11.4 MHz, therefore stays inside the
window (DR26).

The last step lands on band 1 only when all four trials went towards the top, and on band 31 only
when all went towards the bottom. When it then moves onto band 0, or past band 31, that end band has
not been counted where the target lies. It is counted over 512 cycles after 64 cycles of settling,
with ``preset_sel`` at the window end that faces the target (vmid + 0.2 V for band 0, vmid - 0.2 V
for band 31). A count lies within one of its exact value, so the count must clear the target by one
count (3.125 MHz). A target beyond the end band then never passes, and one more than 6.25 MHz inside
always does (DR27). A target that does not pass fails the search with the band parked at that end.
The search takes 16.2 us, and 22.1 us with the end count.

We work one target at tt through the vco bench's tuning table (schematic) at 3.125 GHz, where
M = 15.625 and the targets are 24 M = 375 and 96 M = 1500 counts.

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 16 36

   * - Trial
     - Band at vmid
     - Expected count
     - Target
     - Decision
   * - 1
     - 16, 3.0994 GHz
     - 371.9 (24 M)
     - 375
     - slow, clear bit 4
   * - 2
     - 8, 3.2210 GHz
     - 386.5
     - 375
     - fast, keep bit 3
   * - 3
     - 12, 3.1592 GHz
     - 379.1
     - 375
     - fast, keep bit 2
   * - 4
     - 14, 3.1296 GHz
     - 375.6
     - 375
     - slow if the count reads 375, clear bit 1
   * - 5
     - 13, 3.1446 GHz
     - 1509.4 (96 M)
     - 1500
     - off by 9 counts, more than 4.25, so band 14

The logic bench read 371, 387, 380, 375 and 1509, and the closed loop then settles at vctrl = 0.546
V, 54 mV below vmid (logic bench at tt, model with the schematic tuning table). Had the fourth trial
read 376, the last step would have counted band 15 (1495.4). A reading of 1495 moves to band 14, and
one of 1496 stays on band 15, 9.6 MHz from the target, as the relock after the forced slip did
(vctrl 0.714 V). At the top of the tt band set, band 0 reaches 3.3750 GHz at 0.8 V, 1080.0 counts of
the end count. A target 8 MHz inside, 3.3670 GHz (1077.4 counts), passes and locks at 0.714 V. One 1
MHz beyond, 3.3760 GHz (1080.3 counts), fails with the band parked at 0.

Lock detector
-------------

A 6-bit counter clocked by the div clock leaves its domain in Gray code and is sampled through two
flip-flops on the falling reference edge. Every 32 falling edges the detector takes the number of
div edges in that window. A locked div edge lies within the modulator's 1.2 ns of the rising
reference edge, so the falling edge is at least 3.8 ns clear of it and a locked window reads
exactly 32. While the detector is off it follows the count, so its first window starts with the
enable. Twelve such windows in a row declare lock (3.84 us). A window that reads anything else
before lock raises ``slipped``, which fails the acquisition. After lock it clears lock and sets the
sticky ``lock_lost``.

The alignment closes the loop with the div edge 0.5 to 2 ns ahead of the reference edge. A loop that
does not pull therefore meets a falling edge within the twelve windows when it is more than 780 ppm
fast or 1820 ppm slow, and is never declared locked (DR25). In every lock case of the logic bench
the mean frequency over the microsecond before the flag is within 100 ppm and the last window's
phase errors within 1.5 ns, so lock is declared at settled phase and frequency.

Frequency monitor and the clock crossing
----------------------------------------

The reference side raises a gate for exactly 192, 512, 768 or 16,384 reference cycles. The gate
enters the monitor domain through two flip-flops on the rising edge and, separately, two on the
falling edge. Each counter clears when its synchronised gate rises and counts while it is high, so
each holds exactly the edges of its polarity inside the reference window, and the sum resolves half
a monitor period. Two rising edges after the rising counter stops, the sum and the rising count are
copied into a holding register and a request is raised. The reference side takes the holding
register when the request arrives through its own two flip-flops, acknowledges, and waits for the
request to drop before it starts another window. A window whose request has not arrived 64 cycles
after the gate fell reads zero, which fails a search and raises the monitor flag.

In LOCKED and HOLD the monitor runs back-to-back windows of 2^14 cycles. The rising count is
compared as count x 2^10 against {int_part, frac}, which is 512 N x 2^10, and the flag is raised
when the difference times 5000 exceeds the target, that is beyond 200 ppm (3.2 counts at
N = 31.25). A locked loop reads within one count, and 400 ppm (6.4 counts) is always flagged.
The flag is cleared while the monitor is off. A closed loop takes out any oscillator offset, so
the self-test opens it with CONTROL.hold, which starts a fresh window with vctrl held. The hold is
set at least 10 us after lock. Just after a lock that followed a search, C2 still lags vctrl, and
an opened loop lets vctrl move to the C2 voltage, which can cancel the offset under test (note
"Logic: a self-test held just after a relock misses its offset").

A write of INTEGER or FRACTION discards the window in progress, or a count still crossing from the
monitor domain, and a fresh window starts against the new target (DR29). Without that, a write that
moves N by 0.05 would be judged up to 1600 ppm off, in proportion to the part of the window counted
before it.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 9 14 9 12 11 45

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Function
   * - 0x00
     - CONTROL
     - 0
     - 1
     - R/W
     - enable: 0 holds the sequencer in OFF
   * -
     -
     - 1
     - 0
     - W
     - restart: writing 1 restarts from BIAS and clears ``lock_lost``; reads 0
   * -
     -
     - 2
     - 1
     - R/W
     - dither enable of the modulator
   * -
     -
     - 3
     - 0
     - R/W
     - band override: skip the search, use BAND and PRESET
   * -
     -
     - 4
     - 0
     - R/W
     - hold: opens a locked loop with vctrl held, for the monitor self-test
   * - 0x04
     - INTEGER
     - 4:0
     - 15
     - R/W
     - integer part of M = N/2
   * - 0x08
     - FRACTION
     - 19:0
     - 655360
     - R/W
     - fraction of M times 2^20
   * - 0x0c
     - BAND
     - 4:0
     - 16
     - R/W
     - band code used with the override
   * - 0x10
     - TRIM
     - 1:0
     - 1
     - R/W
     - pump trim, 75, 100, 125 or 150 uA
   * - 0x14
     - PRESET
     - 1:0
     - 0
     - R/W
     - ``preset_sel`` used with the override (00 vmid, 01 vmid - 0.2 V, 10 vmid + 0.2 V)
   * - 0x18
     - STATUS
     - 0
     - 0
     - R
     - lock
   * -
     -
     - 1
     - 0
     - R/W1C
     - ``lock_lost``, sticky
   * -
     -
     - 2
     - 0
     - R
     - ``search_fail``, set when the search fails or two acquisitions in a row fail
   * -
     -
     - 3
     - 0
     - R
     - monitor flag of the last window
   * -
     -
     - 12:8
     - 16
     - R
     - band code in use
   * -
     -
     - 19:16
     - 0
     - R
     - sequencer state, coded as in the table above
   * - 0x1c
     - COUNT
     - 15:0
     - 0
     - R
     - rising monitor-clock edges in the last monitor window (16,000 at N = 31.25)

Other addresses read 0. A restart is written together with the other CONTROL bits, so the usual
value is 0x7.

Verification
------------

``tests/test_logic.py`` runs four Icarus testbenches, and ``tests/test_logic_bench.py`` tests the
bench script and ``scripts/model_params.py``.

- ``tests/band_search_tb.sv`` runs the search with the real counter on two stand-ins of 32 bands.
  On bands 15.6 MHz apart that reach 14 MHz either way, it sweeps 68 targets over the whole band
  set (each band found within 11 MHz of its target at vmid), the ends 8 MHz inside and outside,
  targets 1 to 6 MHz outside each end, targets 2 MHz beyond the centres of bands 1 and 31, targets
  far outside, and a search cut short by the sequencer. On bands that reach only 11.6 MHz, the
  lowest measured Kvco, with steps from 18.2 MHz at the top to 11.4 MHz at the bottom, it sweeps
  432 targets 1.1 MHz apart across every band pair and past both ends. Each must settle within the
  reach of its band, fail when beyond an end, and not fail when more than 6.25 MHz inside.
- ``tests/lock_detect_tb.sv`` holds lock for 100 windows with a div clock that wanders +/-1.2 ns
  around lock, declares lock after twelve windows and not before, catches a swallowed and an extra
  div edge, never claims lock 4% off frequency, and never claims it for a loop that does not pull,
  3490 ppm either way from a 0.5 ns lead and 2000 ppm either way from a 2 ns lead.
- ``tests/freq_monitor_tb.sv`` checks every 192, 512 and 768-cycle count within one of its exact
  value from 3.05 to 3.21 GHz, and the monitor with +/-1.2 ns of edge wander through the crossing:
  quiet at 0 and +/-100 ppm, flagged at +/-300 and +/-400 ppm, at N = 31.25 and 32, quiet through a
  target write inside a window and one with a count in flight, and a stopped monitor clock.
- ``tests/logic_reset_tb.sv`` is the reset test. With all three clocks running it applies six resets
  from 0.4 ns to 2 us off the clock grid, checks every output of ``wurtx_logic`` during and for 400
  cycles after each, reads every register address, and prints ``unknown_outputs``.

The ``logic`` bench (``benches/logic/logic.py``, ``signoff sim signoff/wurtx.toml logic --corner tt``)
closes the loop around the real-number model in ``model/`` with ``benches/logic/system_tb.sv``. It
simulates no block. It runs on the recorded band tables, pump and filter of
``tests/cases/model_params_{tt,ss_hot,ff_cold}.txt`` (section "Recorded inputs"). At each corner it
runs targets of 3.05, 3.10, 3.15 and 3.20 GHz and targets 8 MHz inside and outside each end of the
band set. A lock case passes when lock comes within 30 us of the restart write, the mean frequency
over the microsecond before the flag is within 100 ppm and the PFD phase errors of the last window
within 1.5 ns, and vctrl stays inside vmid +/- 0.2 V over 1 us from 3 us after lock, with the mean
frequency within 100 ppm. At tt it adds targets 1 to 6 MHz outside each end and one of 3.6 GHz. At
3.125 GHz it holds lock for 100 windows, keeps the monitor quiet over a whole window and through a
fraction write halfway through one, catches a forced slip and relocks, and flags +400 and -400 ppm
with the loop held 10 us after lock. A fourth run at tt holds the pump at zero (``+pump_scale=0``)
and sets the oscillator 3490 and 2000 ppm either way from the target at each closure. It must never
lock and must end in FAILED. The swallowed div edge leaves the PFD model two reference edges in a
row, and that one report is not counted. Every other assertion of the model counts as a failure.

Results of ``signoff sim signoff/wurtx.toml logic`` (run folder ``build/signoff/wurtx.sim.logic``,
logic simulation on the real-number model, 89 CPU-seconds). Its tables were generated again from vco
bench runs of the present blocks at tt, ss_hot and ff_cold (``signoff sim``, schematic), and their
band, pump and filter lines came out unchanged. The figures this table held before were run with the
earlier filter (R2 17 kohm, C2 120 pF).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``failures``
     - 0 of 51 checks
   * - ``unreachable_target_reported``
     - 1 (19 targets outside the band sets, every one failed with the band parked at its end)
   * - ``unknown_outputs``
     - 0
   * - lock from a restart write, targets 3.05 to 3.20 GHz
     - 21.44 to 21.66 us
   * - lock, targets 8 MHz inside a band-set end
     - 21.50 to 21.63 us at the bottom, 27.29 to 27.42 us at the top
   * - at the lock flag, mean frequency error and largest phase error
     - -45 to +61 ppm, 0.63 to 1.20 ns
   * - largest vctrl offset from vmid, targets 3.05 to 3.20 GHz
     - -0.102 V (ss_hot, 3.05 GHz)
   * - largest vctrl offset from vmid, end targets
     - +0.127 V (ff_cold, 3.495 GHz)
   * - pump at zero, 3490 and 2000 ppm either way at closure
     - never locked, FAILED after 36 to 41 us
   * - monitor count at 3.125 GHz, locked
     - 16,000
   * - monitor count, fraction written from 0.625 to 0.65 inside a locked window
     - no flag, next window 16,025 (512 N = 16,025.6)
   * - monitor count, loop held at +400 and -400 ppm
     - 16,006 and 15,994, both flagged

``model/run_model.py lock_time`` with the model bench's parameter files of the last CI run (block
measurements, schematic) reads 21.84, 21.70 and 21.62 us at tt, ss_hot and ff_cold, and
``run_model.py monitor`` with the same files reads no missed and no false flag at each corner.

The OpenROAD flow of the logic has not been run yet.

Recorded inputs
---------------

The logic bench runs on recorded figures, not on the blocks. ``scripts/model_params.py`` writes
``tests/cases/model_params_{tt,ss_hot,ff_cold}.txt`` from three sources:

- the band table of the corner, the tuning table of a vco bench run at that corner (schematic),
  whose folder the file's first line names,
- the filter as netlisted in ``blocks/loopfilter.spice`` (R2 19.5 kohm, C2 104.6 pF, C1 1.744 pF,
  R3 6.88 kohm, C3 2.615 pF) with 1 pF of varactor load, a constant of the script,
- a linear pump of 92 uA x phase error from -2 to +2 ns, the gain the pump_charge bench read at tt
  (schematic, design review DR21), also a constant of the script.

Only the band tables follow the corner. The model bench measures the pump's gain at 73 to 111 uA
across the corners and window ends, with lead and lag slopes up to 17% apart (model bench,
schematic, design review DR33 and DR35). The logic bench sees none of that spread, so its lock times
and vctrl offsets are those of a nominal pump.

Each generated file carries a SHA-256 digest in a comment line (``# digest sha256`` and 64 hex
digits), which the model's reader and the bench's own reader skip. It is taken over the exact text
of the files below, the corners of ``signoff/wurtx.limits.toml``, and the script's filter, pump,
window and reference constants.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Why it is in
   * - ``benches/vco/vco.sp``
     - the band tables' deck, with its loads on the tank and on vctrl
   * - ``blocks/vco.spice``
     - the band tables
   * - ``blocks/top/coil.spice``
     - the tank inductor of the band tables
   * - ``blocks/bias.spice``
     - the oscillator's tail current, and the pump's reference current
   * - ``blocks/loopfilter.spice``
     - the filter constant
   * - ``blocks/chargepump.spice``
     - the pump gain constant
   * - ``blocks/pfd.spice``
     - the pump gain constant, through the pulse widths that drive the pump

The kit's device models are not in the digest. The bench prints its recorded inputs and the digest
at the top of its log, and stops with an error when a file's digest is not that of the present
sources. ``tests/test_logic_bench.py`` fails in the same case. A change to any of these files, a
comment included, therefore asks for new tables. ``make model_params`` runs the vco bench at tt,
ss_hot and ff_cold by ``signoff sim`` (run folder ``build/signoff/wurtx.sim.vco``) and then the
script with ``--runs build/signoff/wurtx.sim.vco``. Without ``--runs`` the script reads
``build/signoff/wurtx``, the folder of ``signoff run``. The digest shows which sources were present
when the script ran, not which sources the runs it read were made from, so the runs and the script
are run together.
