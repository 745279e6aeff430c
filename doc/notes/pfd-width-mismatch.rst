PFD: width mismatch of the 0.13 um timing devices
==================================================

This note records a sizing pass on the matched PFD that we did not keep. It found which devices carry
the up and down width mismatch, and took it from 8.31 to 7.05 ps sigma at ss_hot, but at a cost that
the loop's linearity cannot pay (last section). The PFD in the netlist keeps the sizes of the "Old"
column below.

Cause
-----

With the matched flip-flops the up and down widths still differed by 8.31 ps sigma at ss_hot over 20
samples (note "PFD: width mismatch of the kit flip-flops and the long control chain"). To find where
it came from we ran the in-phase cycle of the ``pfd`` bench at ss_hot, nominal, once for each device
of the up side with its gate shifted by 10 mV (a series source) and once with its length raised by 2
nm. The decks were copies of the one that ``signoff sim signoff/wurtx.toml pfd --corner ss_hot``
writes (schematic), cut at 34.5 ns and run with ``ngspice -b``. The up less down width of each run,
scaled to one sigma of the kit's mismatch, gives the device's share. The largest shares of the old
sizing were:

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Threshold, 1 sigma (ps)
     - Length, 2 nm (ps)
   * - ``xp_reset`` (``pfd_flop``)
     - 6 / 0.13
     - 0.79
     - 2.09
   * - ``xn_late`` (``pfd_phase``)
     - 1 / 0.13
     - 1.93
     - 0.16
   * - ``xn_on_pre_p`` (``pfd_phase``)
     - 0.7 / 0.13
     - 1.76
     - 0.11
   * - ``xp_out`` (``pfd_flop``)
     - 10 / 0.13
     - 0.46
     - 1.51
   * - ``xn_first`` (``pfd_input``)
     - 2 / 0.13
     - 1.40
     - 0.20
   * - ``xp_second`` (``pfd_input``)
     - 8 / 0.13
     - 0.23
     - 1.07
   * - ``xn_out`` (``pfd_flop``)
     - 5 / 0.13
     - 1.00
     - 0.02
   * - ``xn_hold`` (``pfd_flop``)
     - 3 / 0.13
     - 0.79
     - 0.50

Two kinds of device carry the mismatch:

- Small NMOS on the path, the late inverter, the NOR pull-down at the pulse start and the first input
  stage, through their threshold.
- Wide PMOS on slow stages, through their length. The kit gives every instance 2 nm of length
  mismatch whatever its width, and at 0.13 um the PMOS current follows length steeply. The NMOS at
  0.13 um showed a third or less of this.

The eight devices above add to 4.4 ps for one side as the root of the sum of squares, 6.2 ps for both
sides. The rest of the 8.31 ps is the smaller devices, the mobility and width terms and the bench's
two port buffers.

Sizing tried
------------

Enlarging width and length together at a constant ratio did not keep the drive. A first pass that
took the devices above to 0.195 and 0.26 um lengthened T from 289 to 398 ps at ss_hot, because the
longer devices drive less at the same ratio and load the stage before them with up to four times the
gate. The devices were therefore widened at 0.13 um, and only the two PMOS whose share is mostly
length went to 0.15 um with a wider channel. Faster stages also shrink every share, because a
device's random delay is its relative current error times the delay of its stage.

.. list-table::
   :header-rows: 1

   * - Device
     - Old (um)
     - New (um)
   * - ``xn_first``
     - 2 / 0.13
     - 4 / 0.13
   * - ``xp_second``
     - 8 / 0.13
     - 12 / 0.13
   * - ``xn_clock``, ``xn_arm``
     - 6 / 0.13
     - 9 / 0.13
   * - ``xn_hold`` (flip-flop)
     - 3 / 0.13
     - 6 / 0.13
   * - ``xp_reset``
     - 6 / 0.13
     - 14 / 0.15
   * - ``xn_out``, ``xp_out``
     - 5 / 0.13, 10 / 0.13
     - 7.5 / 0.13, 18 / 0.15
   * - ``xn_q``, ``xp_q``
     - 1 / 0.13, 2 / 0.13
     - 2 / 0.13, 4 / 0.13
   * - ``xn_split``, ``xp_split``, ``xn_pass``, ``xp_pass``
     - 3 / 0.13, 6 / 0.13
     - 4.5 / 0.13, 9 / 0.13
   * - ``xp_pulse``, ``xp_pulse_b``
     - 8 / 0.13
     - 12 / 0.13
   * - ``xn_late``, ``xn_late_b``
     - 1 / 0.13
     - 4 / 0.13
   * - ``xp_late``, ``xp_late_b``
     - 2 / 0.13
     - 6 / 0.13
   * - ``xn_on_pre_p``, ``xn_dm_pre_p``
     - 0.7 / 0.13
     - 3 / 0.13
   * - ``xn_on_pre_l``, ``xn_dm_pre_l``
     - 0.7 / 0.13
     - 1.4 / 0.13
   * - NOR stacked PMOS (four)
     - 4 / 0.13
     - 10 / 0.13
   * - ``xp_onb_pre_p``, ``xp_dmb_pre_p``
     - 1.2 / 0.13
     - 4.8 / 0.13
   * - ``xp_onb_pre_l``, ``xp_dmb_pre_l``
     - 1.2 / 0.13
     - 2.4 / 0.13
   * - NAND stacked NMOS (four)
     - 2 / 0.13
     - 5 / 0.13
   * - C-element NMOS stacks (four)
     - 2 / 0.13
     - 8 / 0.13
   * - ``xr_delay`` (``rppd``)
     - 1 / 1.2
     - 1 / 3.2

The wider pull-down at the pulse start alone pushed the overlap to 89 ps at the start and 120 ps at
the end at ss_hot, so the late inverters and the stacked NOR and NAND devices were widened with it
to bring it back to about 40 ps. The NAND gates keep their ratio to the NOR gates for complement
skew. With every gate faster T fell to about 205 ps at ss_hot. The wider C-element and the longer
resistor then set it back to 281.1 ps. The RC now makes about a quarter of T, and it varies less over
the corners than the gates, so T is longer than before at tt and ff_cold.

Effect
------

``pfd`` bench, nominal, schematic (``signoff sim signoff/wurtx.toml pfd --corner CORNER -j 1``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, old / new
     - ss_hot, old / new
     - ff_cold, old / new
   * - T (``up_width_ps``)
     - 207.4 / 214.7
     - 289.3 / 281.1
     - 154.0 / 165.3
   * - ``overlap_min_ps`` to ``overlap_max_ps``
     - 25.0 to 34.0 / 29.4 to 30.9
     - 34.2 to 48.1 / 40.6 to 43.0
     - 18.6 to 25.1 / 21.0 to 21.8
   * - ``skew_max_ps``
     - 17.1 / 21.3
     - 28.0 / 30.6
     - 12.8 / 15.6
   * - ``edge_max_ps``
     - 40.7 / 34.0
     - 59.5 / 50.3
     - 28.8 / 23.4
   * - ``idd_ua``
     - 154.8 / 249.9
     - 145.6 / 233.4
     - 165.2 / 267.9
   * - Up less down width less the phase error, 300 ps lead
     - 9.7 / 16.2
     - 13.6 / 22.4
     - 7.5 / 13.0

``pulse_count_error`` and ``short_swing_count`` read 0 at every corner, and ``idd_en_low_static_ua``
reads 0.23, 0.34 and 0.19 uA (tt, ss_hot, ff_cold).

With 20 mismatch samples at ss_hot (``signoff sim signoff/wurtx.toml pfd --corner ss_hot --samples 20
-j 4``, 28.9 CPU-minutes, schematic):

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples at ss_hot
     - Old
     - New
   * - ``width_mismatch_ps``, mean
     - -2.27 ps
     - -1.46 ps
   * - ``width_mismatch_ps``, sigma
     - 8.31 ps
     - 7.05 ps
   * - Mean -/+ 3 sigma
     - -27.2 to +22.7 ps
     - -22.6 to +19.7 ps
   * - T (``up_width_ps``, ``dn_width_ps``), range
     - 277 to 301 ps
     - 271.4 to 290.6 ps
   * - ``overlap_min_ps`` to ``overlap_max_ps``, range
     - 26.0 to 54.4 ps
     - 36.9 to 49.3 ps
   * - ``skew_max_ps``, largest
     - 35.4 ps
     - 38.0 ps

A first sampled run of the same sizing without the ``xn_clock``, ``xn_arm``, split and pass gate
changes (resistor 1 / 3.6 um) read 7.29 ps sigma and -1.40 ps mean (same command, 27.0 CPU-minutes).

The width difference is still about 21 ps at 3 sigma against 8 ps, so this sizing does not close the
budget. The cost is about 60% more supply current (0.23 to 0.27 mA), a larger complement skew and a
width error with the sign of the phase error that grew by about 6 to 9 ps. In a sensitivity pass of
the first sampled sizing, the largest shares left were ``xp_reset`` (1.7 ps, most of it length, and
its threshold share grew with the slower ``rst_b`` edge of the longer RC) and ``xp_out`` (1.2 ps). The
next step is to drive ``rst_b`` through a buffer after the RC, so that ``xp_reset`` sees a sharp edge.

Decision
--------

We did not take this sizing. The width error that follows the sign of the phase error bends the
pump's charge curve across zero, and that bend is what folds the modulator's noise into the band and
sets the near-integer fractional spur. With the old sizing, the ``model`` bench read the near-integer
spur at -50.19 dBc at ff_cold (``signoff sim signoff/wurtx.toml model --corner ff_cold``, schematic),
just inside its -50 dBc stretch row, and the sizing's 6 to 9 ps more of that error would spend the
margin. The 15% lower sigma does not bring the static phase error inside its row either. The next
step stays the buffer after the RC, with the late inverters and the NOR pull-downs widened alone.
