VCO: the amplitude clamp's share of phase noise
===============================================

Design review DR16 asks for the share of the PMOS diode clamp across the tank in the oscillator's phase
noise at 1 MHz and 10 MHz offset. The noise budget (doc/noise.rst) gives it from the oscillator's
impulse sensitivity and ``.noise`` at 16 frozen bias points a cycle, on the schematic with the real
tank loads, at the band and vctrl of lock. The figures are estimates, free-running, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Corner (noise bench, 20 kicks)
     - npn pair, 1 / 10 MHz
     - clamp, 1 / 10 MHz
     - tank loss, 1 / 10 MHz
     - bias, 1 / 10 MHz
     - clamp's share, 1 / 10 MHz
   * - tt
     - -119.6 / -140.1
     - -125.5 / -146.1
     - -125.9 / -145.9
     - -127.8 / -148.3
     - 15.3% / 14.7%
   * - ss_hot
     - -116.2 / -137.5
     - -126.3 / -147.4
     - -123.1 / -143.1
     - -126.0 / -146.4
     - 6.8% / 6.6%
   * - ff_cold
     - -121.4 / -141.5
     - -125.4 / -145.6
     - -127.2 / -147.2
     - -128.1 / -148.6
     - 20.9% / 20.6%

The plot run at ff_cold (40 kicks, 32 bias points) gave -121.4 / -141.5 for the pair, -125.5 / -145.7
for the clamp, and a clamp share of 20.0% / 19.7%.

The clamp is not the largest single source at any corner. The npn pair is, by 4 to 10 dB. The clamp
conducts only near the peaks of the swing, where the impulse sensitivity is close to zero, so most of
its noise does not reach the phase. Its flicker noise does not show at 1 MHz either, since its term
falls 20 dB a decade like the white terms.

The clamp still costs the oscillator its current: it draws most of the 7 to 8 mA at tt against the
plan's 4 mA, and it loads the tank at the peaks. We therefore propose, for review before any change,
to set the amplitude by the pair's bias instead.

- A peak detector on the tank (two npn13G2 emitter followers into a small hold capacitor) is compared
  with a reference near 0.3 V of single-ended peak.
- An amplifier sets the replica current on ``ibias_vco``, and with it the pair's current, so that the
  swing sits at the reference. The PMOS diodes go.
- The control loop is kept well below the PLL's 1 MHz bandwidth and its output is filtered at the
  replica, because its noise moves the amplitude and through the varactors the phase.

The change touches the oscillator's architecture and its start-up, so it goes to review first. The
noise budget would then give the pair's and the new loop's shares at the same offsets.
