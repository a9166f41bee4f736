.. ----------------------------------------------------------------------------
.. amplitude_loop_start.rst  start-up overshoot of the amplitude loop
.. ----------------------------------------------------------------------------

Start-up overshoot of the amplitude loop
========================================

Symptom
-------

Started from off, the first loop let each tone reach 0.45 to 0.8 V before
pulling it back, then sagged to the tail floor and recovered in 20 to 30 ns
(whole circuit at mid-tune, tt and ff_cold, schematic). A fast attack that
grounded the tail line on overshoot made the envelope relax on and off every
8 to 10 ns at ff_cold.

Cause
-----

Three effects added up. The band's amplitude reference was gated by its
enable and took about 8 ns to settle, so the replica ran ahead of the
detector and the integrator drove the trim to its top while the tones grew.
The detector's diode and mirrors were wide long devices, about 0.6 pF on
one node, which the detector current charged in 10 ns. A fast attack on
the tail line removed the floor current too, so the tones died and
restarted.

Fix
---

The amplitude references now run whether or not the band is enabled, the
detector and replica mirrors are small (6 um by 0.5 um), and the fast
attack only cuts the trim (M24) and lifts x, so the floor current stays.
The start current is set by a mirror of the threshold line (M20, M10) and
does not follow vdd. The overshoot that remains is listed in the pending
list with its figures.
