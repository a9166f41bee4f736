.. ----------------------------------------------------------------------------
.. mode_competition.rst  the high tone won every start order
.. ----------------------------------------------------------------------------

High tone suppressed the low tone
=================================

Symptom
-------

The first concurrent runs at tt, with ideal tail currents and the plan's
impedance levels (Ld of 1.0 nH low and 0.6 nH high, pair widths of 24 and
32 um), gave the high tone alone. It won from off, with the low band started
30 ns first, and with 4 mA in the low tail against 2 mA in the high one. The
low band alone oscillated at 5.05 GHz.

Cause
-----

At these levels the two modes of the coupled tank are strongly mixed. In the
high mode the low pair's gates carry 1.8 times the high drain swing, and the
low pair feeds the high mode with a gate-to-drain ratio near 3. The high tone
therefore takes gain from both pairs while it switches the low pair. The
competition figure of ``slatone.resonance`` is 1.88 at this point.

Fix
---

Impedance levels and gate loads were chosen by scanning the competition
figure together with the tuning sensitivity of each mode. At Ld of 1.0 nH
low and 1.2 nH high, with gate loads near 80 fF and 40 fF differential, the
figure is 0.12 and the hand runs started both tones from off, in either added
order and in each single band.
