Loop filter: resistor end contacts
==================================

Sizing R2 and R3 from 260 ohm/sq plus 70 ohm of end contacts gave 16.90 kohm and
5.95 kohm at tt in a DC check of the two rppd devices. The contact term of the
kit model at w = 1 um is smaller than assumed.

We lengthened R2 to 65.9 um and R3 to 23.1 um, which read 17.00 kohm and
6.00 kohm at tt.
