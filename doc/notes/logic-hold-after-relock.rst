Logic: a self-test held just after a relock misses its offset
=============================================================

With the lock detector at twelve windows, the logic bench at tt held the loop for the +400 ppm
monitor case 0.1 us after the relock that follows the forced slip. The held window counted 16,001
instead of about 16,006 and did not flag.

The relock came from a fresh search, so the loop had just moved vctrl 114 mV away from vmid, and
C2 (120 pF behind R2, 2 us) still lagged it by 17 mV. Opening the loop lets vctrl settle to the C2
voltage within a few hundred nanoseconds, and at the held vctrl of 0.714 V that took the oscillator
about 400 ppm down, which cancelled the offset under test. Whether the earlier runs passed depended
only on how far C2 had caught up when the hold was written.

The bench now waits 10 us, five times R2 C2, before each hold. The held window then counts 16,007
and 15,994 at +400 and -400 ppm, and both flag. A production self-test must wait as long after lock
before it sets CONTROL.hold, and ``doc/logic.rst`` says so.
