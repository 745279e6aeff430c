.subckt loopfilter in out vss
xc1 in vss cap_cmim w=36.46u l=36.46u                            $ C1 2.0 pF
xr2 in n2 vss rppd w=1u l=65.9u                                  $ R2 17 kohm, 65.5 squares at 260 ohm/sq
xc2 n2 vss cap_cmim w=57.68u l=57.68u m=24                       $ C2 120 pF as 24 units of 5.0 pF, 83,200 um2 of MIM with C1 and C3
xr3 in out vss rppd w=1u l=23.1u                                 $ R3 6.0 kohm, 23.0 squares at 260 ohm/sq
xc3 out vss cap_cmim w=44.67u l=44.67u                           $ C3 3.0 pF
xp_n2 n2 vss cparasitic c=5f                                     $ estimated wire load
.ends loopfilter
