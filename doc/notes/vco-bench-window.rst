VCO: measurement window of the tuning bench
===========================================

A ``vco`` bench run at ss_hot printed -4.14 GHz for band 31 at the two
lowest vctrl points. At 2.78 GHz the sixth rising crossing after 1.2 ns
fell beyond the 3.6 ns stop time, the failed ``meas`` kept the zero it was
given, and the frequency came out negative.

The window now starts at 1 ns and counts five cycles in a 3.3 ns run,
which fits down to 2.7 GHz. ``tuning.py`` rejects any frequency that is
not positive, so such a point fails the run.
