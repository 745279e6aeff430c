PFD: div reached its flip-flop late
===================================

Cause
-----

The PFD's ``div`` port was the mod output of the second 2/3 cell, an internal node of the MMD with
the cell's own TSPC output stage and the MMD's gates on it, while ``ref`` arrived from a kit buffer.
Both ports went straight to the ``CLK`` pins of the kit flip-flops, so the two clocks inside the
cells saw different edges. In the ``loop`` bench's ten cycles of the last clean-clone CI run the div
edge reached its flip-flop output 21.8 ps (tt), 30.6 ps (ss_hot) and 14.6 ps (ff_cold) after the
reference edge for the same port timing (note "PFD and pump: static phase error baseline"). That is
a static phase offset of the same size.

Fix
---

- The top level places a dedicated ``sg13g2_buf_4`` at the MMD output (``xdiv_buffer``), which drives
  the PFD's ``div`` through 8 fF of wire (``pfd_div``). This is the cell and wire that every bench
  and the system put on ``ref``. The top level's port ``div`` keeps the MMD output for the logic.
- Inside ``pfd`` both ports enter identical two-inverter buffers (``pfd_input``: NMOS 2 um and PMOS
  4 um, then NMOS 4 um and PMOS 8 um, all 0.13 um long) with the same wire. Their outputs
  ``ref_clock`` and ``div_clock`` are the flip-flop clocks.
- Every bench that drives the PFD drives both ports the same way, through ``sg13g2_buf_4`` and 8 fF:
  ``pfd`` (before ``sg13g2_buf_1`` and 5 fF), ``pump_charge`` and ``pump_spur`` (10 fF on div), and the
  fitted decks of ``settle`` and ``loop`` (``sg13g2_buf_2`` and 10 fF on div, no wire on ref).
  ``pump_offset`` keeps the ``div23`` cell with the MMD's loads and now adds the top level's buffer
  and wire after it, as the IP does.
- ``pump_offset`` reads ``input_skew_ps`` at ``ref_clock`` and ``div_clock``. The ``loop`` bench
  prints the same skew from its ten cycles (``ten_cycle_flop_skew_ps``, with its least and largest
  cycle), through ``scripts/flop_skew.py``, which also reads a saved ten-cycle waveform.

Effect
------

``input_skew_ps`` is the ref port to ``ref_clock`` less the div port to ``div_clock``, so a negative
figure is a late div edge. It was measured with the first cut's flip-flops and reset still in place,
before the new core, 20 mismatch samples a corner::

    signoff sim signoff/wurtx.toml pump_offset --corner CORNER -j 1 --out /tmp/pfd-offset-inputs-CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - Baseline
     - Mean
     - Sigma
     - Range of 20 samples
   * - ss_hot
     - 30.6 ps
     - -1.61 ps
     - 1.68 ps
     - -4.52 to +2.04 ps
   * - ff_cold
     - 14.6 ps
     - -0.76 ps
     - 0.86 ps
     - -2.53 to +1.12 ps

The baseline is the size of the skew of the first cut. tt was not run with samples. With the new
flip-flops and generator in place the nominal runs read -0.41 ps at tt, -0.64 ps at ss_hot and
-0.44 ps at ff_cold (``signoff sim signoff/wurtx.toml pump_offset --corner CORNER --samples 0 -j 1``).
Every figure is from the schematic. The skew is under 3 ps in the mean at both corners. Its random part (5.0 ps at 3 sigma at
ss_hot) holds the mismatch of both kit buffers and of the two ``pfd_input`` buffers, and is not in
the static phase error budget yet.

In the same runs the static phase error of the worst window point read a mean of 18.9 ps (sigma
19.9 ps) at ss_hot and 4.8 ps (sigma 9.1 ps) at ff_cold, against 47.6 ps (11.2 ps) and 16.9 ps
(7.3 ps) in the last clean-clone CI run. The sigma holds points of both signs, since each sample
gives its worst point with its sign.

The input buffers add about 12 uA to the PFD (``pfd`` bench, first cut's core: 93.9, 89.4 and
99.2 uA at tt, ss_hot and ff_cold against 81.4, 77.7 and 85.8 uA with ``sg13g2_buf_1`` drivers).
