Charge pump: iref port left open
================================

The first ``chargepump`` testbench run at tt read 0.4 uA of supply current and
no output current. The reference branch had been drawn on an internal net
(``vcn``) instead of the ``iref`` port, so the bias current never reached the
pump and every gate line sat at a rail.

The reference net is now the port itself (``iref``), which also serves as the
NMOS cascode gate line.
