Model bench: the measured loop falls short of 0.75 MHz at the window ends
=========================================================================

The ``model`` bench measures the blocks at its corner, writes the model's parameter file and judges
the bandwidth and peaking of the linear loop built from those same parameters. It measures:

- the oscillator, loaded as in the top, in a short kicked run for each point: band 16 at five vctrl
  points across vmid +/- 0.2 V, bands 0 and 31 at both window ends, and bands 8 and 24 at vmid;
- each loop filter element alone at the corner, and the varactor load on vctrl by an AC analysis at
  1 MHz with the tank at rest;
- the charge of the PFD and pump against the phase error with the pump_charge deck, six steps from
  -1.5 to +1.5 ns at vmid and one step either way at each window end.

Every band comes from a fit of 1/f^2 in the band code (with a square term) and in vctrl (to the third
power, with a term in both), which gives the model nine points a band. The fit is checked against
bands 8 and 24, which are held out of it. The loop takes, for each N from 30.5 to 32 and each window
end, the band nearest the target at vmid, the Kvco of that band's end segment as the model
interpolates it, and the pump's slope about zero measured at that end.

Results
-------

.. list-table:: ``signoff sim signoff/wurtx.toml model --corner CORNER``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band fit error on held-out bands
     - 0.42 MHz
     - 0.44 MHz
     - 0.44 MHz
   * - Pump slope about zero, low end / vmid / high end
     - 89.7 / 89.8 / 83.8 uA
     - 72.5 / 75.8 / 79.0 uA
     - 103.8 / 88.5 / 114.4 uA
   * - Kvco of the lock band, low end / lock point / high end
     - 62.2 / 76.0 / 69.3 MHz/V
     - 63.6 / 77.6 / 65.2 MHz/V
     - 60.5 / 78.7 / 76.8 MHz/V
   * - Varactor load on vctrl (at rest)
     - 0.67 pF
     - 0.63 pF
     - 0.73 pF
   * - Bandwidth, lowest and highest
     - 0.691 and 0.763 MHz
     - 0.636 and 0.755 MHz
     - 0.699 and 1.032 MHz
   * - Peaking, highest
     - 1.21 dB
     - 1.11 dB
     - 1.39 dB
   * - Lock time, worst of three targets (model)
     - 19.37 us
     - 19.74 us
     - 19.36 us
   * - Monitor misses and false flags (model)
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Near-integer fractional spur (model, stretch row)
     - -52.7 dBc
     - -48.5 dBc
     - -37.9 dBc
   * - Integrated jitter, 10 kHz to 50 MHz (noise budget, an estimate)
     - 0.651 ps
     - not run
     - not run
   * - CPU of the whole bench
     - 14.8 min
     - 11.1 min
     - 10.7 min

The lowest bandwidth comes at N = 30.5 at the low window end at every corner, where the Kvco of the
band in use is 58 to 60 MHz/V. The plan's loop assumed 70 to 88 MHz/V and 100 uA. The varactor's three
offset units flatten its slope at both ends of the window, and the pump delivers 72 to 114 uA of
charge per unit phase error over the corners and the window, so the bandwidth row is missed at all
three corners. At ff_cold the pump's slope about zero is lower at vmid (88.5 uA) than at either end,
in line with the sign-dependent error near zero that the pump_charge bench reports there.

With the Kvco of the middle 0.1 V of the same bands, the loop gives 0.85 to 0.90 MHz at tt, 0.81 to
0.86 MHz at ss_hot and 0.75 to 0.79 MHz at ff_cold. Raising every pump gain by a quarter (the next
trim step, if the charge scales with it) gives 0.87 to 0.95 MHz at tt and 0.80 to 0.93 MHz at ss_hot,
but 0.88 to 1.28 MHz at ff_cold, over the upper limit. A higher gain alone therefore does not meet the
row. The spread of Kvco over the window and of the pump's gain over vctrl must both shrink. These
figures are calculations from each corner's parameter file, and no bench has been run at another trim.

The varactor load is taken from an AC analysis with the tank at rest, and the swing changes it. Any
value from 0 to 1.6 pF moves the lowest bandwidth at tt by 2% and its peaking by 0.13 dB.

The jitter is printed at tt alone, as the specification states it there. It is the noise budget's
estimate from simulated sensitivities and device noise, not a measured random jitter. The CPU at tt
includes about 3 minutes of the noise budget. The rest splits into about 3.6 minutes of oscillator
runs, 5.5 of pump runs and 2 of the model's scenarios.
