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
     - 5-step binary search on ``band[4:0]``, one band towards the target (DR3), end count (DR6)
   * - ``freq_monitor``
     - ref rising and both edges of the monitor clock
     - counter shared by the band search (256 and 512 cycles) and the monitor (2^14 cycles)
   * - ``lock_detect``
     - ref falling, div rising
     - lock after 4 windows of exactly 32 div edges, sticky loss of lock (DR4)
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
     - lock, or back to PRESET after 4096 cycles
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

A loss of lock restarts the search from PRESET and leaves ``lock_lost`` set. It is cleared only by
a restart write or by writing 1 to STATUS bit 1.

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
then counts both edges of the monitor clock over 256 reference cycles (512 on the fifth trial).
Both edges of fout/32 over 256 cycles give 16 N counts, 6.25 MHz a count, and the fifth trial gives
32 N, 3.125 MHz a count. Every count is compared with the target in fixed point. A 256-cycle count
shifted left by 15 bits and a 512-cycle count shifted left by 14 bits are both on the scale of
{int_part, frac} = M x 2^20, so the fraction of the target is never dropped. Truncating it to
whole counts would bias each decision by up to one count, about half the reach of a band.

A trial count above the target keeps the trial bit. After the fifth trial, the search moves one band
towards the target when the last count is off by more than 2.5 counts (7.8 MHz). The corners'
tuning tables have band steps of 11.4 to 17.5 MHz, so the band found is within 2.5 counts plus one
count of quantization, 10.9 MHz, of the target at vmid. When all five decisions went the same way,
the band at that end (0 or 31) has not been counted where the target lies. It is counted again over
256 cycles after 64 cycles of settling, with ``preset_sel`` at the window end that faces the target
(vmid + 0.2 V for band 0, vmid - 0.2 V for band 31). The search fails only if the target lies
beyond that count, and the band is then parked at that end. The search takes 16.2 us, and 19.5 us
with the end count.

We work one target at tt through the vco bench's tuning table (schematic) at 3.125 GHz, where
M = 15.625 and the targets are 16 N = 500 and 32 N = 1000 counts.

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
     - 495.9 (16 N)
     - 500
     - slow, clear bit 4
   * - 2
     - 8, 3.2210 GHz
     - 515.4
     - 500
     - fast, keep bit 3
   * - 3
     - 12, 3.1592 GHz
     - 505.5
     - 500
     - fast, keep bit 2
   * - 4
     - 14, 3.1297 GHz
     - 500.7
     - 500
     - fast if the count reads 501, keep bit 1
   * - 5
     - 15, 3.1154 GHz
     - 996.9 (32 N)
     - 1000
     - off by 3 counts, more than 2.5, so band 14

The closed loop then settles at vctrl = 0.546 V, 54 mV below vmid (logic bench at tt, model with
the schematic tuning table). For the end count (DR6) at the top of the tt band set, band 0 reaches
3.3750 GHz at 0.8 V, which counts 540.0. A target of 3.3670 GHz (538.7 counts) takes band 1 on all
five trials, moves to band 0, passes the end count and locks at 0.714 V. A target of 3.3830 GHz
(541.3 counts) fails with the band parked at 0.

Lock detector
-------------

A 6-bit counter clocked by the div clock leaves its domain in Gray code and is sampled through two
flip-flops on the falling reference edge. Every 32 falling edges the detector takes the number of
div edges in that window. A locked div edge lies within the modulator's 1.2 ns of the rising
reference edge, so the falling edge is at least 3.8 ns clear of it and a locked window reads
exactly 32. Four such windows in a row declare lock (1.28 us). A window that reads anything else
clears lock, and if lock was declared it sets the sticky ``lock_lost``.

Frequency monitor and the clock crossing
----------------------------------------

The reference side raises a gate for exactly 256, 512 or 16,384 reference cycles. The gate enters
the monitor domain through two flip-flops on the rising edge and, separately, two on the falling
edge. Each counter clears when its synchronised gate rises and counts while it is high, so each holds
exactly the edges of its polarity inside the reference window, and the sum resolves half a monitor
period. Two rising edges after the rising counter stops, the sum and the rising count are copied
into a holding register and a request is raised. The reference side takes the holding register
when the request arrives through its own two flip-flops, acknowledges, and waits for the request to
drop before it starts another window. A window whose request has not arrived 64 cycles after the
gate fell reads zero, which fails a search and raises the monitor flag.

In LOCKED and HOLD the monitor runs back-to-back windows of 2^14 cycles. The rising count is
compared as count x 2^10 against {int_part, frac}, which is 512 N x 2^10, and the flag is raised
when the difference times 5000 exceeds the target, that is beyond 200 ppm (3.2 counts at
N = 31.25). A locked loop reads within one count, and 400 ppm (6.4 counts) is always flagged.
The flag is cleared while the monitor is off. A closed loop takes out any oscillator offset, so
the self-test opens it with CONTROL.hold, which starts a fresh window with vctrl held.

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
     - ``search_fail``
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

- ``tests/band_search_tb.sv`` runs the search with the real counter on a stand-in of 32 bands 15.6 MHz
  apart that reach 14 MHz either way. It sweeps 68 targets over the whole band set (each band found
  within 11 MHz of its target at vmid), the ends 8 MHz inside and outside, targets 2 MHz beyond the
  centres of bands 1 and 31, targets far outside, and a search cut short by the sequencer.
- ``tests/lock_detect_tb.sv`` holds lock for 100 windows with a div clock that wanders +/-1.2 ns
  around lock, catches a swallowed and an extra div edge, and never claims lock 4% off frequency.
- ``tests/freq_monitor_tb.sv`` checks every 256 and 512-cycle count within one of its exact value
  from 3.05 to 3.21 GHz, and the monitor with +/-1.2 ns of edge wander through the crossing: quiet at
  0 and +/-100 ppm, flagged at +/-300 and +/-400 ppm, at N = 31.25 and 32, and a stopped monitor clock.
- ``tests/logic_reset_tb.sv`` is the reset test. With all three clocks running it applies six resets
  from 0.4 ns to 2 us off the clock grid, checks every output of ``wurtx_logic`` during and for 400
  cycles after each, reads every register address, and prints ``unknown_outputs``.

The ``logic`` bench (``benches/logic/logic.py``, ``signoff sim signoff/wurtx.toml logic --corner tt``)
closes the loop around the real-number model in ``model/`` with ``benches/logic/system_tb.sv``. Its
parameter files are ``tests/cases/model_params_{tt,ss_hot,ff_cold}.txt``, written by
``scripts/model_params.py`` from the vco bench's tuning tables of the last sign-off run (schematic),
the plan's filter, 1 pF of varactor load and a linear pump of 92 uA x phase error. At each corner it
runs targets of 3.05, 3.10, 3.15 and 3.20 GHz and targets 8 MHz inside and outside each end of the
band set. A lock case passes when lock comes within 30 us of the restart write and vctrl stays inside
vmid +/- 0.2 V over 1 us from 3 us after lock, with the mean frequency within 100 ppm. At tt it adds
a target of 3.6 GHz, and at 3.125 GHz it holds lock for 100 windows and keeps the monitor quiet over
a whole window, catches a forced slip and relocks, and flags +400 and -400 ppm with the loop held.
The swallowed div edge leaves the PFD model two reference edges in a row, and that one report is not
counted. Every other assertion of the model counts as a failure.

Results of ``signoff sim signoff/wurtx.toml logic --corner tt`` (run folder
``build/signoff/wurtx.sim.logic``, real-number model with the schematic tuning tables, 95 CPU-seconds):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``failures``
     - 0 of 34 checks
   * - ``unreachable_target_reported``
     - 1 (7 targets outside the band sets, every one failed with the band parked at its end)
   * - ``unknown_outputs``
     - 0
   * - lock from a restart write, targets 3.05 to 3.20 GHz
     - 19.2 to 19.6 us
   * - lock, targets 8 MHz inside a band-set end
     - 22.5 to 22.8 us
   * - largest vctrl offset from vmid, targets 3.05 to 3.20 GHz
     - -0.102 V (ss_hot, 3.05 GHz)
   * - largest vctrl offset from vmid, end targets
     - +0.127 V (ff_cold, 3.495 GHz)
   * - monitor count at 3.125 GHz, locked
     - 16,000
   * - monitor count, loop held at +400 and -400 ppm
     - 16,010 and 15,989, both flagged

The OpenROAD flow of the logic has not been run yet.
