Charge pump: leakage of unused trim groups
==========================================

At ss_hot the ``chargepump`` testbench read 2.2% more down current than the
unit ratio, and 3.1% mismatch at trim code 00. An unused trim group was switched
off by its cascode gate alone. The unit below stayed on, so the cascode source
sat near 0 V and a 40 um cascode at Vgs = 0 leaked about 0.5 uA at 125 C
(the lv NMOS threshold is near 0.2 V at these densities).

Each unused group now has its unit gate pulled off as well, so the off cascode
sits on an off device. The ss_hot mismatch at vmid dropped from 1.86% to 1.15%.
