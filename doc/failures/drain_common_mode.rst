.. ----------------------------------------------------------------------------
.. drain_common_mode.rst  drain common-mode oscillation at ff_cold
.. ----------------------------------------------------------------------------

Drain common-mode oscillation at ff_cold
========================================

Symptom
-------

With the amplitude loops in place, both bands started from off at ff_cold
and mid-tune ended with the high tone 10 to 15 dB under the low one. The
high drains carried about 0.5 V of common-mode swing at 21.56 GHz in phase
on both sides, and the same line reached the outputs (scratch copy of the
main bench with the drains saved, ff_cold, schematic). It is the line near
22.6 GHz of the first circuit's main bench at ff_cold, which had been read
as 3 f_lo + f_hi.

Cause
-----

The drain windings' centre taps sat directly on vdd. In common mode the two
drain halves, the pairs' drain capacitance and the tail node form a
resonance near 21.5 GHz that only the winding loss damps. At ff_cold the
pairs' negative resistance in common mode sustains it, and its current
starves the high tone.

Fix
---

Each drain centre tap now reaches vdd through 15 ohm of silicided poly
(rsil, 4 um by 8.6 um, in the assembly). The differential tones see no
change because the centre tap carries only the common-mode current. With
the resistors the line was gone from the same run, and the tail damping of
the cores (see the note on the common-mode gate loop) remains as well.
