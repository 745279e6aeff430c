MMD: first cell at ss_hot (open)
================================

With div2 fixed for ss_hot (see ``div2-ss-hot-gain``), the ss_hot warm-up of
the ``mmd`` bench showed the first cell toggling at 1278 ps (divide by 2) but
never swallowing. Its output swing was 0.11 V instead of 0.4 V, so the NOR
stages had only 0.07 V against ``vref`` and barely decided. The
``cml2cmos`` output then reached only 0.76 V, because ``amp`` stayed
between 0.41 and 0.97 V, and the TSPC cells ran at mid levels.

Two changes were tried and withdrawn. Latch tails of 200 uA on 2 kohm loads
with 4 um clock pairs left the first cell stuck with a positive output. A
second inverter after ``amp`` restores the CMOS level but cannot help while
the first cell does not switch. The cell is back at the version that passes
at tt.

The likely way out is more gain in the first cell latches (wider pairs at
lower current density, as in div2) and a reference for the NOR stages that
does not shrink with the output swing. This is not done yet, so the ss_hot
corner of ``mmd_period_errors`` is not met.
