Loop: ten-cycle sign from the pump's part of the C2 step
========================================================

The row ``lock_ten_cycles_sign`` judges the ten transistor reference cycles of the ``loop`` bench. It
reads 1 when the pump moves the charge on C2 in the direction that cancels the phase error: up for a
leading reference and down for a lagging one.

The fault
---------

The bench used to take the sign of the whole change of the C2 voltage over the ten cycles times the
mean lead. That change holds the idle settling as well as the pump's work. When the PFD is enabled,
``cp_out`` and ``vctrl`` sit about 1 mV above C2 from the oscillator's start, and that charge keeps
moving onto C2 during the ten cycles. In the runs of the note "Loop: ten-cycle gain against the
filter's response to Icp x lead" it made +0.024 to +0.045 mV of the step (schematic), with the sign of
the bench's +100 ps lead at every corner. A pump that never reached the filter, a PFD that was never
enabled or a pump at a tenth of its current would therefore still have read 1 (design review DR45).

The check
---------

The bench already computes two responses of the filter from the state that the idle stretch leaves:
the idle settling alone, and the expected step with an ideal pump of Icp over each cycle's lead. Both
are taken less the same settling:

- The pump part of the measured step is the C2 step less the idle settling
  (``ten_cycle_pump_step_mv``).
- The expected pump part is the expected step less the idle settling
  (``ten_cycle_expected_pump_mv``).

The row reads 1 when the pump part has the sign of the mean lead and at least a quarter of the size of
the expected pump part, and 0 otherwise. A pump at a tenth of its current gives about a tenth of the
expected part, while in the gain note's runs with the earlier filter the pump part read 1.28 to 1.37
times the expected one (schematic). A quarter leaves a wide margin on both sides.

The decision is ``right_sign()`` in the bench, and ``pump_figures()`` computes the filter's figures
that it takes. The bench now prints the sign last, after the load on ``vctrl``, the idle settling, the
expected step and the gain ratio. If any of these cannot be computed, or if the expected pump part is
not finite or does not itself follow the lead, the bench prints an error line, exits non-zero and
prints no sign, so the row fails instead of reading 0 or 1.

Unit cases
----------

The bench's unit tests hold two groups of cases. The first drives ``right_sign()`` with the
figures of the tt run of the gain note (+0.036 mV of settling, +0.194 mV of expected pump part) and with
a case where the settling is half the expected pump part:

.. list-table::
   :header-rows: 1

   * - Pump part, of the expected one
     - Lead
     - Sign
   * - 1, 2 and 0.3
     - leading or lagging
     - 1
   * - 0.2, 0.1 and 0 (settling alone)
     - leading or lagging
     - 0
   * - -1 (wrong sign)
     - leading or lagging
     - 0
   * - expected part zero, against the lead, or a figure not finite
     - leading
     - error

The second builds the waveforms of ``div``, ``ref``, C2, ``cp_out`` and ``vctrl`` from ``network_step``:
a filter with a 0.5 pF varactor load, settling from 1.2 mV on ``cp_out`` and ``vctrl``, and an ideal
pump over ten modulator-like leads with a mean of 100 ps. They run through ``ten_cycles()`` itself,
with only the ngspice runs replaced, and the printed figures are read back:

.. list-table::
   :header-rows: 1

   * - Waveform
     - Sign
     - Also checked
   * - working pump, reference leading
     - 1
     - lead within 0.5 ps, load within 2%, gain ratio within 0.02 of 1, pump part within 3% of the
       expected one
   * - working pump, reference lagging
     - 1
     - pump part negative and within 3% of the expected one
   * - settling alone, once and five times over
     - 0
     - the whole C2 step still has the lead's sign
   * - a tenth of the pump current, with either settling
     - 0
     - the whole C2 step still has the lead's sign
   * - pump of the wrong sign
     - 0
     -
   * - ``vctrl`` that does not move
     - error
     - no sign printed

The bench before the change read 1 on the settling and tenth-current waveforms. Each case was also run
against altered forms of ``right_sign()``: a half or an eighth in place of the quarter, the sign
swapped, the settling left in the pump part or taken twice, the quarter taken of the whole expected
step, and no size test. Each alteration failed at least one case.

Run at tt
---------

``signoff sim signoff/wurtx.toml loop --corner tt`` after the change (schematic), against the last
clean-clone ``signoff run`` at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - CI run
     - This run
   * - Band, preset vctrl
     - 15, 0.6748 V
     - 15, 0.67451 V
   * - Count error
     - 0
     - 0
   * - Mean lead
     - 80.4 ps
     - 80.9 ps
   * - C2 step
     - +0.33 mV
     - +0.332 mV
   * - Idle settling
     - not recorded
     - +0.0406 mV
   * - Expected step
     - not recorded
     - +0.273 mV
   * - Gain ratio
     - 1.22
     - 1.214
   * - Pump part, expected pump part
     - not printed
     - +0.2915 mV, +0.2329 mV
   * - Sign
     - 1 (whole step)
     - 1 (pump part)
   * - Power
     - 16.43 mW
     - 16.429 mW
   * - Ten-cycle CPU
     - 32.5 min
     - 21.7 min

The pump part is 1.25 times the expected pump part, so the row reads 1 with a wide margin, and the
idle settling is an eighth of the step. The figures that the CI run also printed moved by 0.5 ps of
lead and by less than 0.01 in the gain ratio. The ten-cycle run took 65,950 time points and 202,578
iterations, against 66,175 and 202,872 in the run with the earlier filter in the note "Loop and settle
benches: CPU time against time step tolerance", so its lower CPU time comes mostly from a less loaded
machine. The preset moved by -0.29 mV (note "Loop: oscillator preset under KLU").

The run was made at tt only. The ss_hot and ff_cold ten-cycle runs of the present filter have not
been run with the new sign.
