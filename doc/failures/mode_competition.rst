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

Low tone marginal against the running high tone
================================================

Symptom
-------

With the levels above and the first cell sizes (low pair of 30 fingers of
4 um at 1.5 mA), the main bench met every row at tt, but its ten-sample
mismatch run at tt (schematic) gave a weaker tone between -32.2 and
-11.9 dBm and a tone difference up to 23.9 dB, three samples over 6 dB. The
envelopes showed the low tone still growing 30 ns after the enable edge. The
loop bench at tt (schematic) gave the low tone a gain of 1.08 against the high
tone at its running gate swing of 1.13 V.

Cause
-----

The high tone reaches the low pair's gates at 0.37 of its own gate swing, so
about 0.41 V differential. The wide low pair ran at a small overdrive, which
that swing switches, so the low tone kept little more gain than it needs.

Fix
---

The low pair was cut to 16 fingers and its tail raised to 2.0 mA, which
roughly doubles the overdrive. A 75 fF MIM capacitor on each low gate
restores the gate-winding load that the mode plan needs, which holds the low
tone near 5.1 GHz. In scratch runs of the loop bench at tt (schematic) the
low tone's gain against the running high tone rose to 1.41 and the high
tone's against the running low tone was 1.62. The main bench at tt
(schematic) then gave a weaker tone of -9.4 dBm, a tone difference of
0.21 dB, and over its ten mismatch samples at most 0.52 dB.
