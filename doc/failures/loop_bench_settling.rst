.. ----------------------------------------------------------------------------
.. loop_bench_settling.rst  loop bench gains still moving after 30 ns
.. ----------------------------------------------------------------------------

Loop bench gains still moving after 30 ns
=========================================

Symptom
-------

With the fast tail lines and the new start current, the loop bench stopped
printing gain_min at ff_cold. Its post script refuses a run in which the
starting tone's gain still moves between the last two 4 ns windows of the
30 ns run, and at ff_cold the low tone's gain moved from 0.94 to 0.99
(whole sign-off run, schematic). The row loop_gain was met at every
corner by the first loop (1.79 at ss_hot).

Cause
-----

In the loop bench the starting tone's core sees little of its own tone, so
its loop winds the trim up for the whole run. At ff_cold the start relief
(M58) lets that core start from a small trim, and the integrator's ramp
from there outlasts the 30 ns, so the starting tone's gain is still rising
through one at the end of the run. At ss_cold the running core's envelope
rings once and then drifts for tens of ns, which moved the gain there in
the first two attempts.

Attempts
--------

Each attempt is a whole sign-off run or the loop bench at one corner, on the
schematic.

1. A 1 pF integrator behind 78 kohm, chosen to damp the ring at ss_cold:
   gains still moving at 30 ns at tt, ss_cold and ff_cold.
2. 0.6 pF behind 52 kohm: the bench settled at tt (gain_min 3.31) and
   ss_hot (1.94), but not at ss_cold and ff_cold.
3. The first integrator, 0.15 pF behind 21 kohm, with the fast attack's
   pull-up of the integrator node restored: settled at tt (3.80), ss_hot
   (1.96) and ss_cold (3.09), but not at ff_cold.

Fix
---

Scratch runs of 60 ns at ff_cold showed the running core's loop ringing
by about 5% of gain until about 40 ns, and settled after it. Each run of
the sweep now lasts 45 ns, and the sweep takes four swings (0.6, 1.0, 1.4
and 1.8 V) instead of six, so the bench's simulated time is unchanged.
The loop bench then settles at every corner: gain_min is 3.88 at tt, 1.98
at ss_hot, 3.13 at ss_cold and 6.72 at ff_cold, and the gate-loop
gain is 0.028 to 0.043 (loop bench at each corner, schematic). The
figures of the whole run are in the README.
