Monitor divider: AC-coupled input lost most of the swing
========================================================

The first cut AC-coupled div2 into the amplifier through 14 fF of cap_cmim with 40 kohm to a
0.75 vdd divider. The ``monitor_div`` bench at ss_hot passed, but showed 0.115 V peak-to-peak on
the gate for 0.3 V from the source, because the gate and its Miller capacitance from amp_out were
larger than the coupling cap. The same deck with the source amplitude halved (0.16 V peak-to-peak
a side) gave no output edges.

A larger coupling cap would break the 15 fF load limit, so the input is now DC-coupled (see
``monitor_div-input-headroom.rst``). div2 has rppd loads on vdd, so its common mode stays near
vdd - 0.15 V.
