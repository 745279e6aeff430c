MMD: design and word latency
============================

The MMD divides the div2 output (1.525 to 1.600 GHz) by R = 8 to 31, where R
is the plain binary word r4..r0. It is a chain of four 2/3 cells with range
extension on the last one. The first cell (``div23_cml``) is CML and the
other three (``div23``) are TSPC CMOS, with ``cml2cmos`` between them.
``mmd_ext`` retimes the word and gates the fourth cell.

Cell logic
----------

Every cell holds three flip-flops on the rising edge of its clock:

- ``out`` takes NOR(out, q2), a divide-by-2 that stretches to 3 when q2 is set;
- ``q2`` takes out AND p AND mod_in, the swallow of one input period;
- ``mod_out`` takes out AND mod_in.

The mod signals run from the last cell towards the first, so each cell
swallows at most once per MMD cycle and R = 8 + 4 r2 + 2 r1 + r0 with three
cells, or 16 + 8 r3 + 4 r2 + 2 r1 + r0 with four. The second cell runs on the
falling edge of the first cell output, which gives its mod pulse a whole
first-cell cycle to reach the first cell (see ``mmd-mod-timing``).

The MMD output ``div`` is the mod output of the second cell. Its rising edge
is the output edge, and the period between rising edges is exactly R input
periods.

Retiming and extension
----------------------

Counted from an output edge, the fourth cell reads r3 six input periods
before the next output edge, the third cell reads r2 two periods before it,
the second cell reads r1 at the edge itself and the first cell reads r0 two
periods after it. ``mmd_ext`` takes the word on the falling edge of ``div``.
That edge is launched by the same first-cell edge that ends the r0 read, about
0.5 ns later, so the word changes after the last read of one cycle and well
before the first read of the next. All five bits change together.

The extension uses two state bits: ``ext`` (the retimed r4) and
``ext_late``, which follows ``ext`` on the next rising edge of the third
cell mod output. The third cell mod input is mod_out4 OR NOT ext_late, so
the third cell stays last until the fourth cell has finished the cycle it
started. The clock of the fourth cell stops right after its read while both
``ext`` and ``ext_late`` are low, and restarts on the first ``out3`` edge
after ``ext`` rises. The enable is latched while ``out3`` is low. We found
this scheme with a cycle-level model of the chain. It gives the right
period for every step within 10 to 23, within 8 to 15 and within 16 to 31.
A step from 8 or 9 to 16 to 23 gives one period 8 input periods long, and
a step from 10 to 15 to 24 to 31 one period 8 short (see
``mmd-full-range``, where the steps 8 to 16 and 15 to 24 show this on
transistors). The DSM never asks for such a step (R stays within 12 to 20),
and the ``mmd`` bench runs them only with ``MMD_RANGE_STEPS=1``.

Latency
-------

A word that is valid at the ``r`` inputs on the falling edge of ``div``
after output edge n sets the period from output edge n + 1 to edge n + 2.
With the DSM, whose word changes about 5 ns after output edge n, that word
sets the period from edge n + 2 to edge n + 3. The ``mmd`` bench checks every
period against this rule.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Level
     - Function
   * - in_p, in_n
     - in
     - CML
     - div2 output
   * - r0 .. r4
     - in
     - CMOS
     - ratio word, r0 is the LSB
   * - div
     - out
     - CMOS
     - MMD output, rising edge every R input periods
   * - ibias
     - in
     - gate bias
     - ``ibias_div`` line, 34 unit devices in all (1.7 mA nominal)
   * - vdd, vss
     - supply
     -
     -

The ``mmd_ext`` ports after ``ext`` are ``mod_out3 mod_out4 out3 mod_in3
clk4``: the mod outputs of the third and fourth cells, the third cell output,
the mod input of the third cell and the gated clock of the fourth cell.

Verification
------------

The ``mmd`` bench checks the chain at the lowest and the highest tank
frequency of the corner (see ``mmd-full-range``). A sine with the
frequency, swing and level that the oscillator reaches there drives div2
through 150 ohm a side, with the real ``bias`` cell and ``monitor_div`` on
the div2 output, and 10 fF on ``div`` for the PFD clock inputs. At the high
end the main run holds every ratio from 8 to 31 for three periods. At both
ends it applies 16 random words of 12 to 20, each 5 ns after its expected
output edge with up to 1.9 input periods of wander either way, and checks
every period of the monitor. The word bits come through 100 ohm with 50 ps
edges. Every period must be R input periods within a quarter of a period,
and the bench prints the errors and the periods checked of every case. It
runs trap at 30 ps (note "MMD bench: CPU time").

.. list-table:: ``mmd`` bench, schematic
   :header-rows: 1

   * - Corner
     - period_errors
     - MMD periods checked
     - Monitor periods checked
     - div2 current
     - MMD current
   * - tt
     - 0
     - 108
     - 123
     - 1.10 to 1.11 mA
     - 1.67 to 1.68 mA
   * - ss_hot
     - 0
     - 108
     - 123
     - 0.83 to 0.87 mA
     - 1.34 to 1.35 mA
   * - ff_cold
     - 0
     - 108
     - 124
     - 1.36 mA
     - 2.04 to 2.05 mA

The figures come from ``signoff sim signoff/wurtx.toml mmd`` at each
corner, and the currents are the averages of the main runs at the two
ends.

Timing hazards
--------------

- The first cell reads ``mod_in`` one input period after it sets ``out``.
  The path through ``cml2cmos``, the second cell and the NAND in the first
  cell must stay within one first-cell cycle.
- While the fourth cell is stopped its flip-flop outputs are dynamic. A
  stop lasts one MMD cycle per ratio below 16, so a long run of such ratios
  at 125 C relies on the leakage staying small against the node charge.
