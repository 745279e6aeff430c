MMD: state of the fourth cell across range changes
==================================================

With the plain extension (mod input of the third cell = mod_out4 OR NOT
ext, the fourth cell running freely), a cycle-level model of the chain with
random words of 12 to 20 gave 6% wrong periods, all on the first cycle after
a step across 15/16. The free-running fourth cell was in an arbitrary phase
when it was switched back in, and the switch took effect on ``ext`` at the
start of the cycle, while the fourth cell was still finishing the cycle that
it had started.

``mmd_ext`` now keeps a second bit, ``ext_late``, taken on the next read of
the third cell, and stops the clock of the fourth cell right after its read
while both bits are low. The model then gave no wrong period over 900 random
words of 10 to 23, and the ``mmd`` bench confirms it on transistors.
