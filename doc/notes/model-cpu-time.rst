Model: CPU time of the closed loop
==================================

The first closed-loop runs at tt took 37 CPU-seconds for 120 us, about 0.3 s for each microsecond in
lock, which put the ``monitor`` scenario (about 700 us) near 4 CPU-minutes. Counting the oscillator's
wake-ups showed about 15 for each reference cycle, each costing tens of real-number operations in
``vvp``, and the lock-against-frequency check summed 228 history entries on every reference cycle.

We made these changes, and the vctrl and frequency printed by a 60 us run did not move in their
sixth digit:

- The lock-against-frequency check runs once a microsecond, and the filter refreshes its ``vctrl``
  output every 10 ns instead of every 1 ns (60 us in 14.1 s).
- The MMD edge prediction dropped a safety factor of 10^-6 that forced a second wake-up on almost
  every edge (10.1 s).
- The MMD asks the oscillator for its rising edges only, and its output falls 3 ns later by a plain
  delay, since only the rising edge carries timing. The monitor divider's edges are placed within
  0.01 of a cycle on one sleep, since they are only counted (4.7 s).

``monitor`` now takes 1.2 to 1.4 CPU-minutes, over the aim of about one minute, because it must run
four monitor windows of 163.84 us.
