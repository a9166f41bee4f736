.. ----------------------------------------------------------------------------
.. gate_loop_mode.rst  common-mode gate loop near 21 GHz
.. ----------------------------------------------------------------------------

Common-mode gate loop near 21 GHz
=================================

Symptom
-------

The loop bench's circuit was run as an AC sweep from 12 to 36 GHz with the
pairs' gates driven, once differentially and once in common mode, with the
common-mode ratio taken against the gate winding's centre tap. The
differential ratio of the high core peaks at 0.27 (tt) and 0.35 (ff_cold)
near 21.9 GHz, at a phase of 153 to 156 degrees, and never crosses zero phase
between 15 and 30 GHz. The common-mode ratio of the high core instead holds a
nearly lossless resonance at 20.84 GHz at tt, with a magnitude near 14 where
its phase crosses zero, and crosses zero at 21.9 GHz with 0.31 at ff_cold
(scratch copy of the loop bench, schematic). A line at 3f_lo + f_hi is an
even-order product, so it appears in common mode on the drains, and the
single-ended outputs show it.

Cause
-----

In common mode the gate-winding halves carry no signal coupled from the
drains, so the loop closes through the pair itself. The pair works as a source
follower into the capacitance of its tail node, which gives a negative input
resistance at its gates. With the common-mode inductance of the gate winding
this forms a Colpitts-like loop near 21 GHz that only the winding loss
damps. The tail current source presents a high impedance, so nothing else
loads the tail node at that frequency.

Fix
---

A 1 pF MIM capacitor in series with about 50 ohm of rppd now runs from each
core's tail node to vss. The tail node carries no differential signal, so the
damping leaves the tones' small-signal loop gain and frequencies unchanged
(5.155 and 7.106 GHz, gains 1.55 and 1.67 at tt, schematic). After the change
no ratio crosses zero phase between 15 and 30 GHz at tt or ff_cold. The
largest common-mode ratios are 0.26 (tt) and 0.33 (ff_cold) on the high core
and 0.63 and 0.95 on the low core at 15.0 GHz, at a phase of 46 and 60
degrees.

A series gate resistor damps the same loop but costs tone gain, because it
also loads the gate winding in differential mode. At tt 15 ohm in each gate
lowered the small-signal loop gain from 1.55 to 1.47 (low) and from 1.67 to
1.49 (high), and 40 ohm to 1.33 and 1.25, with the tones 28 and 74 MHz lower
(scratch copy of the loop bench with ideal resistors, schematic).
