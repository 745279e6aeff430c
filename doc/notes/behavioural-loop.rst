Behavioural loop
================

``benches/behavioural/behavioural.sp`` closes the plan's loop around the real modulator, with
every other block replaced by a bench-side model. It is the reference against which the
transistor loop is read, and it checks that the DSM co-simulation, its bridges and the word
drivers work in a loop before any transistor block is involved.

We built the divider path from XSPICE digital models on purpose. A ``d_osc`` oscillator schedules
each edge at its computed time, while an ``adc_bridge`` reports a crossing at the next time point,
which would add up to a time step of jitter at the PFD. A bench check of ``d_osc`` against the
integral of its control voltage gave edge errors of 0.08 ps rms.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Element
     - Model
   * - Reference
     - ``d_osc`` at 100 MHz, run inverted, then a ``dac_bridge`` with 40 ps edges through 100 ohm
       into 10 fF, from which an ``adc_bridge`` clocks the DSM
   * - DSM
     - ``rtl/dsm_cosim.sv`` in Icarus through ``d_cosim``, integer part 15, fraction 655360,
       dither on, reset released at 1 ns
   * - Word drivers
     - ``dac_bridge`` with 50 ps edges, one ``sg13g2_buf_1`` per bit, 5 fF for the ``mmd_ext``
       flip-flop input and its wire, then an ``adc_bridge``
   * - VCO
     - ``d_osc``, 3.125 GHz at vctrl = 0.6 V and 79 MHz/V, linear
   * - Divide by 2
     - ``d_fdiv``
   * - MMD
     - 5-bit down-counter on the divide-by-2 output that loads the word when it reaches 1, so the
       word is taken on the edge that starts each division cycle
   * - PFD
     - two ``d_dff`` reset through a ``d_and`` with 150 ps of delay
   * - Pump
     - B-source of 100 uA driven by the PFD outputs through 20 ps ``dac_bridge`` edges
   * - Filter
     - C1 2.0 pF, R2 17 kohm with C2 120 pF, R3 6.0 kohm, C3 3.0 pF, ideal parts, all nodes
       preset to 0.6 V by ``.ic``

The counter starts at 16, so the first MMD edge comes after the first DSM word, and the
reference reaches the PFD 100 ps after that edge. The run lasts 3 us with a 50 ps maximum step.
After it, ``window_frequency.py`` takes the rising crossings of a view of the VCO and prints the
mean frequency error over whole periods in 2.0 to 2.5 us and 2.5 to 3.0 us, the worse of the two
as ``freq_error_ppm``, and the CPU time of the ngspice process. Its tests are in
``tests/test_window_frequency.py``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Start error
     - 2.0 to 2.5 us
     - 2.5 to 3.0 us
     - End vctrl
     - CPU time
   * - tt
     - 99 ps
     - 3.71 ppm
     - 1.66 ppm
     - 0.60042 V
     - 39 s
   * - ss_hot
     - 99 ps
     - 3.62 ppm
     - 1.68 ppm
     - 0.60045 V
     - 40 s
   * - ff_cold
     - 99 ps
     - 3.55 ppm
     - 1.73 ppm
     - 0.60043 V
     - 44 s

The loop is locked and settling in every case, and both windows are well under the 10 ppm target.
Only the word buffers and bridge levels follow the corner here, so the three runs agree closely.
Repeated tt runs on the shared machine took 39 s to 50 s of CPU time. A 0.5 us run took 8.4 s of CPU
and read -230 ppm and -128 ppm in its last two 125 ns windows. In 0.5 us windows from 0.5 us on, the
ff_cold run read -19.1, 8.0, 3.2, 3.6 and 1.7 ppm, so the error reaches a few ppm only after about
1.5 us.

Note that runs which differ only in their time points (an extra probe bridge, or reltol from
1e-3 to 1e-5) moved the VCO phase by up to 1 ps and the early window by up to 2.5 ppm. A
difference of that size between two runs of this deck is therefore not significant.
