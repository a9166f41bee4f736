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

Attempts
--------

The start-up rows (vgd_peak_startup, vgd_peak, startup_lo, startup_hi,
startup_con) are still missed after the three attempts below, each a
scratch copy of the main bench from off at mid-tune (schematic).

1. A single-stage integrator with a clamp on the tail line that tripped 8%
   over the replica. The tones relaxed on and off every 8 to 10 ns at
   ff_cold, with peaks of 0.75 V.
2. A cascoded comparison, with the fast attack pulling x and the
   integrator's capacitor to vdd. The envelope overshot to 0.45 to 0.8 V,
   sagged to the tail floor (0.08 V at tt) and came back after 20 to 30 ns.
3. The design as it stands: references kept on, small detector mirrors,
   trim cut on fast attack, a start mirror and a trim limit. The first peak
   is 0.29 V at tt, 0.42 V at ff_cold and 0.17 V at ss_hot, settling by
   about 20 ns, but the startup bench's peaks are 1.67 V at tt and 2.23 V
   at ff_cold gate-drain.

The rest of the overshoot comes from the integrator winding up while a tone
waits for the other to let it start. A loop that starts each band from a
current matched to its corner, or a start sequenced by band, are the next
steps.
