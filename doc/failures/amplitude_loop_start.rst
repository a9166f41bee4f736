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
8 to 10 ns at ff_cold. With the second loop the startup bench still peaked at
2.23 V gate-drain at ff_cold and timed most tones at the end of their window.

Cause
-----

Four effects added up.

1. The band's amplitude reference was gated by its enable and took about
   8 ns to settle, so the replica ran ahead of the detector and the
   integrator drove the trim to its top while the tones grew.
2. The tail line was a 25 uA diode behind 0.5 pF of decoupling and the
   tail device's 0.7 pF of gate, so it took 2 to 3 ns to follow the trim.
   The fast attack could cut the trim, but the line, and the tail current
   with it, came down only after the tone had overshot.
3. The start current was the same at every corner. It was too large at
   ff_cold, where the tone grows in 2 ns, and too small at ss_hot, where the
   integrator then wound up while the tone was still absent.
4. The fast attack also reset the integrator node x hard, so every
   overshoot was followed by an undershoot to the tail floor.

Fix
---

The amplitude references run whether or not the band is enabled. The
tail-line diodes and floors are three times wider and carry no decoupling
capacitor, so a line settles in about 1 ns. The trim, its limit and the
start current scale with them. The fast attack cuts the trim and pulls x
up through a 1 um by 1 um PMOS. A PMOS from vdd, biased from vamp (M58),
takes part of the start current away at high supply, where the fast corner
needs less, and is off at 1.08 V. The integrator keeps its first values
(0.15 pF behind 21 kohm), because larger ones that damped the envelope ring
at ss_cold left the loops unsettled in the loop bench.

Results, and what is still missed, are listed in the README and in the
pending list. Both bands from off now settle without the undershoot, and the
gate-drain peak of the mid-tune sequences is below the rating at tt. A band
added to the running other band still starts late and overshoots, because
the running tone on its gates raises the current at which it can start, and
the integrator winds up until it does.

Attempts
--------

Each attempt was a scratch copy of the main bench (both bands from off at
mid-tune, 40 ns), of the startup sequences or a bench at one corner, on the
schematic. Attempts 1 to 3 were made with the first loop, 4 to 7 with the
present one.

1. A single-stage integrator with a clamp on the tail line that tripped 8%
   over the replica. The tones relaxed on and off every 8 to 10 ns at
   ff_cold, with peaks of 0.75 V.
2. A cascoded comparison, with the fast attack pulling x and the
   integrator's capacitor to vdd. The envelope overshot to 0.45 to 0.8 V,
   sagged to the tail floor (0.08 V at tt) and came back after 20 to 30 ns.
3. References kept on, small detector mirrors, trim cut on fast attack, a
   start mirror and a trim limit. First peak 0.29 V at tt, 0.42 V at
   ff_cold, but the startup bench peaked at 1.67 V at tt and 2.23 V at
   ff_cold gate-drain.
4. Other controls on the same loop, each rejected. A soft start from the
   tail floor left ss_hot below 0.06 V after 20 ns. A proportional sink on
   the tail line, fed by the detector's excess over the replica, made the
   tones relax on and off at ff_cold for every gain from 10 to 60. An onset
   comparator that sped up the integrator until the tone appeared could not
   be set, because the detector's standing current leaves it at 0.9 of the
   replica with no tone at all. Switches on the drain side of the trim
   kicked x down on every enable and fast attack.
5. The fast tail line with the old start current. At ff_cold the first peak
   fell from 0.42 to 0.35 V, but ss_hot then took more than 40 ns to reach
   its amplitude.
6. The fast tail line, four times the start current and the relief at high
   supply, with a 1 pF integrator behind 78 kohm.
   Startup bench, schematic: at ff_cold the low and high tones alone settle
   in 9.5 and 12.7 ns (23 ns before) and the hardest corner is reached
   (+5 MHz, -68 MHz before), with a peak of 1.85 V from the low band added
   at the hardest corner. At tt the mid-tune peak is 1.47 V (1.67 V before).
7. A buffer between the fast-attack comparator and the trim switch, whose
   gate had grown to about 85 fF with the trim. At ff_cold from off the
   envelope settled within 2% by 20 ns instead of 24 ns, but the added band
   still peaked at 0.40 V, and at ss_cold a band alone relaxed on and off
   by 6 to 10 dB after each tune step (tune bench), so the buffer was
   removed. The 1 pF integrator of attempt 6 left the loop bench's gains
   still moving after 30 ns at three corners, and 0.6 pF behind 52 kohm
   still at ss_cold and ff_cold, with the main bench's ten mismatch samples
   spread to 6.5 dB (whole sign-off runs). The design as it stands keeps the
   first integrator, 0.15 pF behind 21 kohm. Without the pull-up of x on
   fast attack, which attempts 5 and 6 had dropped, the main bench's ten
   mismatch samples at tt spread to 7.0 dB against 5.4 dB with it, because
   the pull-up caps a loop whose integrator balance mismatch has moved
   above the fast-attack threshold (scratch sign-off runs of the main bench
   with samples).

8. The fast-attack comparator's mirrors four times wider (M17 24 um, M18
   8.16 um), so that its output slews four times faster into the trim
   switch's gate. The low band added to the running high band at mid-tune
   then trips the fast attack about 1 ns sooner, but the envelope still
   peaks at 0.44 V against 0.44 V before (scratch copy of the startup
   bench's hi_then_lo sequence at ff_cold, schematic). The low tone only
   starts once its tail line has ramped from 0.31 to 0.41 V against the
   running high tone, about 0.07 V over what holds it once it runs, and it
   then grows from 0.1 to 0.43 V in 2.5 ns, before the detector's output
   has moved. The overshoot is set by that start hysteresis rather than
   by the comparator, so the mirrors were left as they were.
9. The integrator's charging mirrors four times wider on both sides (M5
   and M5c, M14 and M14c), so that the trim ramps four times faster. The
   same sequence then starts the low tone 4 ns after its enable instead of
   11 ns, but the envelope peaks at 0.54 V and then rings with a period of
   about 8 ns to the end of the 23 ns window (scratch copy of the startup
   bench's hi_then_lo sequence at ff_cold, schematic). The mirrors were
   left as they were.

A band added to the running other band at the hardest corner is the case
still out of reach. A start sequenced by band, or a start current that rises
while the other band runs, are the next steps.
