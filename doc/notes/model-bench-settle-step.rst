Settle: the settling run answers a 51 to 79 ps step, not 100 ps
===============================================================

The settling run is meant to start from a 100 ps phase error. Its phase run finds the mean div edge
from the three reference cycles that follow the modulator's first word, with the pump idle. The
modulator moves the div edge by up to 1.2 ns from cycle to cycle, so a mean over three cycles is not
the long-term mean, and the step that the loop then corrects differs from the one intended.

For a type-II loop the output phase follows a reference phase step completely, so the area of the
frequency error after the step is the step itself, whatever the loop gain. We read it from the
recorded settling run at tt (``signoff sim signoff/wurtx.toml settle --corner tt`` before the
agreement was added, schematic, oscillator and dividers fitted):

.. list-table::
   :header-rows: 1

   * - Span after the PFD is enabled
     - Area of the frequency error
   * - 0 to 1.0 us
     - 64.2 ps
   * - 0 to 2.0 us
     - 61.1 ps
   * - 0 to 2.95 us
     - 59.5 ps

The model given 100 ps from lock read 105.7 ps over the same span, the difference being its own
modulator noise. Compared with the settling run as a 100 ps step, the model's response was 60% too
large at every point of the rise, and the agreement read 67% on 100 ns means.

Fix
---

The settle bench now takes the step from the area of its own response over the whole run
(``agreement_step_ps``) and gives the model exactly that step. The area carries the modulator's
noise of a few picoseconds, about 5% of the step. Both responses are then compared as means over
100 ns, the model running its own modulator sequence.

.. list-table:: ``signoff sim signoff/wurtx.toml settle --corner CORNER``, schematic PFD, pump, filter and bias, oscillator and dividers fitted, against the model
   :header-rows: 1

   * - Corner
     - Step that the settling run answers
     - Agreement
     - CPU of the agreement
   * - tt
     - 60.3 ps
     - 12.6%
     - 2.8 min
   * - ss_hot
     - 79.3 ps
     - 8.3%
     - 2.2 min
   * - ff_cold
     - 50.8 ps
     - 16.5%
     - 2.2 min

At tt and ff_cold the largest difference lies in the settled part of the run, after 2 us, where the
transistor pump's slow wander and the model's own modulator noise differ by up to 26 ppm in a 100 ns
mean. Over the first 500 ns, where the step response lies, the two differ by at most 12.5 ppm of a
158 ppm peak at ff_cold.

The agreement's CPU holds a pump charge run at the preset vctrl (steps of 0.25 and 1.5 ns either
way), the loop filter elements and the model's ``step`` scenario. The settling run's own figures and
decks are unchanged.

The phase run was left unchanged here. It now fits the div phase over 200 idle cycles and the start
leads the mean div edge by 100 ps, so the figures above belong to the old start (note "Settle: the
start from 200 idle cycles, and the varactor load on vctrl"). The answered step then differs from
100 ps by the loop's own lock offset.
