.. ----------------------------------------------------------------------------
.. amplitude_loop_step.rst  slow envelope after an ibias step
.. ----------------------------------------------------------------------------

Slow envelope after an ibias step
=================================

Symptom
-------

The aac bench steps ibias from 100 to 110 uA with both bands running at
mid-tune. At tt the low tone's envelope rises by about 2.5% within 2 ns of
the step, dips, and then climbs for another 20 to 30 ns towards its new
value, 5.6% over the old one, so it still moves by 45% of the step in the
last 5 ns of the 21 ns span and the post script gives no settling figure.
At ss_hot the step moves the envelope by only 0.28%, too little to judge a
2% band (aac bench, schematic).

Cause
-----

The reference of each loop scales with ibias, so the step is a step of
the loop's set point. The loop is close to a single integrator whose
capacitance is mostly the gate of the tail trim device M8 (216 um by
0.5 um, about 1 pF), charged by the difference of two mirrored detector
currents of a few microamperes, so its closed-loop time constant at tt is
of the order of 10 ns. At ss_hot the trim sits at its limit, so the loop
does not regulate and the envelope follows only the tail floor's share of
the step.

Attempts
--------

Each attempt is the aac bench at tt, or a scratch copy of one startup
sequence, on the schematic.

1. The integrator's charging mirrors twice as wide on both sides (M5 and
   M5c, M14 and M14c): 36% of the step still moving in the last 5 ns,
   against 45%.
2. The gate-bias filter capacitors of the bias block cut from 3.0 to
   0.6 pF, which shortens the settling of vg after the step from about
   18 ns to 4 ns (scratch run of the bias block alone): still 45%, so the
   gate bias is not what the envelope follows.
3. The same mirrors four times as wide: in the start-up of a band added to
   the running other band at ff_cold the envelope peaks at 0.54 V and
   rings with a period of about 8 ns (attempt 9 of the note on the
   amplitude loop's start-up).

None of these was kept. The rows aac_settle_ns and aac_overshoot_pct stay
in the pending list. A loop that settles within 5 ns needs its gain raised
by about an order of magnitude together with a second control path that
keeps the start-up from ringing, which is a change of the loop's
structure. The likely form is a small integrating capacitor with a series
resistor for the zero, isolated by a buffer from the trim device's gate,
so that the gate no longer sets the loop's dominant pole.
