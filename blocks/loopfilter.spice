.subckt loopfilter in out vss
xc1 in vss cap_cmim w=34.04u l=34.04u                            $ C1 1.744 pF, C2/60 as before, so the poles stay put
xr2 in n2 vss rppd w=1u l=75.63u                                 $ R2 19.5 kohm, loop gain for 0.78 to 1.2 MHz at the measured pump gain and Kvco
xc2 n2 vss cap_cmim w=53.85u l=53.85u m=24                       $ C2 104.6 pF keeps the 2.04 us zero; 24 units of 4.36 pF, 72,500 um2 of MIM with C1 and C3
xr3 in out vss rppd w=1u l=26.52u                                $ R3 6.88 kohm, with C3 the same pole as before
xc3 out vss cap_cmim w=41.70u l=41.70u                           $ C3 2.615 pF
xp_n2 n2 vss cparasitic c=5f                                     $ estimated wire load
.ends loopfilter
