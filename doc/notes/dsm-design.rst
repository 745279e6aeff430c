DSM: modulator and co-simulation
================================

The modulator in ``rtl/dsm.sv`` is a single-loop third-order CIFF structure. Three delaying
integrators feed the quantizer through coefficients 3, 3 and 1, and the input also goes straight
to the quantizer. The signal transfer is then 1 and the noise transfer is exactly (1 - z^-1)^3.
Everything runs in 20-bit fixed point, and the quantizer takes the integer part of the sum.

The integrators only ever hold shaped quantization error, whatever the input does. With
e in (-1, 0], y - u = e[n] - 3 e[n-1] + 3 e[n-2] - e[n-3] lies strictly between -4 and 4, so y
stays within -3 to +4 for every input from 0 to 1 with the dither included. At an integer part
of 15 the ratio R spans 12 to 19, and no clamp is needed in normal use. The states fit in
24 bits and the sum in 26 bits, so nothing can wrap.

Dither is 1 LSB from a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5a3c96) added to the fraction. Its
mean of half an LSB moves the output by 2^-21 of fref x 2, about 95 Hz or 0.03 ppm.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Bits
     - Function
   * - ``clk``
     - in
     - 1
     - reference clock, every register works on its falling edge
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``enable``
     - in
     - 1
     - low gives r = int_part and holds the integrators at zero
   * - ``int_part``
     - in
     - 5
     - integer part of the MMD ratio (15 in use)
   * - ``frac``
     - in
     - 20
     - fraction x 2^20 (655360 for 0.625)
   * - ``dither_en``
     - in
     - 1
     - adds the LFSR bit to the fraction
   * - ``r``
     - out
     - 5
     - R = int_part + y, registered
   * - ``range_error``
     - out
     - 1
     - high for each word whose R fell outside 8 to 31, r then holds the nearer limit

Inputs are sampled on the falling edge and r changes right after that same edge, so the latency
is one clock-to-output delay and no pipeline cycle. A new fraction enters y in the cycle it is
sampled. Under reset r is 15 (parameter ``RESET_RATIO``), which gives the MMD a legal ratio before
the first clock.

Testbench
---------

``tests/dsm_tb.sv`` runs the design against a reference model in error-feedback form,
w = u - 3 e[n-1] + 3 e[n-2] - e[n-3], with its own LFSR. The two structures share nothing but the
quantizer, so equal words on every cycle show that the NTF is (1 - z^-1)^3. Each constant
fraction runs 65,536 cycles from reset. The sum of y - u telescopes to (1 - z^-1)^2 e at the last
cycle, so the bench requires |sum(y) - N frac| < 2, plus up to N LSB when the dither is on.
It also checks every output for x or z from reset on, the clamp and flag at integer parts 2 and
29, the disabled state, and a reset asserted between edges. ``tests/test_dsm.py`` runs it.

.. list-table::
   :header-rows: 1

   * - Fraction
     - Dither
     - Mean of y
     - y seen
   * - 0
     - off
     - 0
     - 0
   * - 0
     - on
     - 0.000015
     - -3 to 3
   * - 0.25
     - on
     - 0.250015
     - -3 to 3
   * - 0.625
     - on
     - 0.625015
     - -3 to 4
   * - 0.625
     - off
     - 0.625000
     - -2 to 3
   * - 1 - 2^-20
     - on
     - 0.999985
     - -2 to 4

Co-simulation
-------------

``rtl/dsm_cosim.sv`` wraps the modulator for ``d_cosim`` with one input vector ``{rst_n, clk}``
and one output vector ``r``, with enable and dither tied high. ``scripts/build_cosim.sh`` compiles
it into ``build/cosim/dsm_cosim.vvp`` with the integer part and fraction set as parameters
(``DSM_INT_PART`` and ``DSM_FRAC`` override 15 and 655360). ngspice supplies ``ivlng.so`` and
``ivlng.vpi`` from its own library folder. d_cosim maps the first node of each vector to its
most significant bit. The lines below are those of the behavioural loop::

    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    aref_bridge [ref] [dsm_clk_d] to_logic
    adsm [dsm_rst_n_d dsm_clk_d] [r4_d r3_d r2_d r1_d r0_d] dsm_word
    .model dsm_word d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dsm_cosim.vvp"]
    aword_dac [r4_d r3_d r2_d r1_d r0_d] [r4_dac r3_dac r2_dac r1_dac r0_dac] to_analog_word
    .model to_analog_word dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
    xword_buf4 r4 r4_dac vdd 0 sg13g2_buf_1

with one ``sg13g2_buf_1`` for each bit. Only one Icarus model can run in an ngspice process, and
a deck must run a single transient, because the simulation can't be restarted.
