Model: late MMD edge during acquisition
=======================================

The first ``frac_spur`` run stopped with one MMD edge 1.2·10^-4 of a divide-by-2 cycle (75 fs) late,
at 19.0 us, while the loop was still pulling in. The oscillator predicted the edge time from the
higher of the frequencies now and at the estimated edge. Just after a pump pulse vctrl rises and then
falls back within one MMD cycle, so the frequency peaked between the two points and the phase reached
the edge before the predicted time.

The prediction now also takes the frequency halfway, and uses the highest of the three. The phase is
carried exactly in either case, so a late edge never moves the next one, but the runner counts any
edge more than 10^-4 of a cycle late as a failure of the model. No run since has reported one.
