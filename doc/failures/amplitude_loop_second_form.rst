.. ----------------------------------------------------------------------------
.. amplitude_loop_second_form.rst  attempts of the amplitude loop's second form
.. ----------------------------------------------------------------------------

Amplitude loop, second form
===========================

Design
------

The cell aac is now a hand-written SPICE subcircuit. It keeps the
square-law detector, the replica and the band's reference and replaces
what follows them. The error current (replica minus detector) charges a
200 fF capacitor behind 5 kohm (node vf). vf drives a degenerated NMOS
transconductor whose PMOS mirror feeds the tail line, so the tail device's
gate no longer sets the loop's pole. vf is clamped between vfloor and vtop,
each made by a quarter-size copy of the transconductor at its current, and
is held at vstart, made the same way, from the enable until onset or a
time-out of about 6 ns. Onset is a rise of the detector current above its
value stored while the band was off. While the other band's tone is
detected and this band is held, the tail line gets a raise that is cut at
onset.

Attempts
--------

Every attempt is the startup bench's three sequences at mid-tune on the
extracted cores, run at the four corners with a scratch configuration
(t90 of the low tone alone, the high tone alone and the concurrent case,
then the peak gate-drain voltage).

1. Trim top 0.5 mA into the tail line, start 200 uA, onset at a tenth of
   the replica current, time-out 10 ns. tt 12.8 / 13.7 / 12.6 ns, 1.27 V.
   ff_cold 5.5 / 5.2 / 9.5 ns, 1.66 V. At ss_hot the trim sat at its top
   with 0.115 V of swing, and every start there and at ss_cold was timed
   at the end of its window. The start level moved by 60 mV while the tone
   grew, because the threshold line carried the detector gates' RF.
2. Threshold line, mirror line and start level decoupled, trim top 1 mA,
   start 250 uA, onset at a twentieth of the replica current.
   tt 8.7 / 8.5 / 7.7 ns, 1.30 V. ff_cold 4.8 / 4.3 / 10.2 ns, 1.86 V, with
   first peaks of 0.38 to 0.45 V against 0.30 V regulated. ss_hot 13.7 /
   13.6 / 22.95 ns, ss_cold 12.2 / 12.4 / 22.95 ns, where the low band added
   to the running high band had not settled. Regulated swing 0.195 V
   (ss_hot, trim at 94% of its range) to 0.305 V (ff_cold).
3. The running band restarted on the other band's enable edge (tail cut
   and filter held for about 2 ns), the raise removed, a 4 ns time-out.
   tt 23 / 6.8 / 22.95 ns, 1.47 V, ff_cold 2.12 V. The detector's diode,
   at its standing current, lagged the envelope by 1 to 1.5 ns, so a
   time-out release met the full error and the zero's resistor stepped vf
   by about 0.2 V.
4. As 3, with 25 uA more in both detector-side diodes, a smaller replica
   offset, a trim of 24 and a lower start. tt 23 / 14.5 / 22.95 ns, 1.39 V,
   first peaks 0.31 to 0.49 V at tt and ff_cold, regulated swing down to
   0.15 V at ss_hot and ss_cold.

The detector alone, driven by a 5.1 GHz sine (scratch deck, the four
corners), needs 0.286 V at ff_cold and 0.336 V at ss_hot, with a standing
current of 0.10 to 0.19 of its reading. The spread of the regulated swing
in the macro is therefore set by the trim's range and the other tone's
share, not by the detector.

5. Attempt 2 with the detector-side bias of attempt 4 (25 uA more in both
   diodes) and a replica offset 12% lower. This is the cell as it stands.
   tt 7.5 / 7.8 / 7.4 ns, 1.29 V. ff_cold 4.7 / 4.2 / 10.2 ns, 1.89 V, with
   first peaks of 0.37 to 0.46 V against 0.27 to 0.29 V regulated. ss_hot
   7.8 / 7.8 / 11.8 ns, 1.17 V, regulated 0.154 to 0.163 V with the trim at
   63% of its range. ss_cold 6.7 / 6.9 / 11.5 ns, 1.22 V. tt regulates 0.214
   to 0.231 V.

6. Attempt 5 with a start of about 2.65 uA (xm29 5 um to 3.4 um) and a
   raise of about 50 uA (xm74 96 um to 64 um), to lower the first peak at
   ff_cold. Startup bench, ff_cold: 5.0 / 4.5 / 22.95 ns, 1.84 V. ss_hot:
   8.1 / 8.1 / 22.95 ns, 1.16 V. The low band added to the running high
   band no longer started within its window at either corner, and the peak
   at ff_cold fell by 56 mV only, so attempt 6 was not kept. Its tune bench
   run at ff_cold was stopped before it ended.

Every start-up time of the startup bench is within 20 ns at the four
corners with attempt 5. The first peak at ff_cold still passes the stress
budget, and the regulated swing at ss_hot lies under the window's floor of
0.20 V. The whole sign-off run on attempt 5 is described below.

Still open
----------

The start level does not track process and temperature: the holding
level of vf spans 0.42 V (ff_cold) to 0.78 V (ss_hot), about five times
in current, while the start is one current from the bias reference. A
band added to the running other band at ss_hot and ss_cold is not settled
within its window, and the first peak at ff_cold passes the stress budget.

Tune bench at ff_cold
---------------------

The CI job's sign-off run on attempt 5 gave 2.30 V of gate-drain peak at
ff_cold in the tune bench (row vgd_peak). The bench stops the high band
for a tune fall and enables it again 4 ns later, while its tone still rings
at about 0.16 V. The restart is held at the start value with the raise on,
because the low tone is detected, and the high tail line stands at 0.45 to
0.49 V against 0.38 V at its holding level. The tone then grows from 0.19
to 0.64 V single-ended within about 1.5 ns (scratch run of the tune bench
at ff_cold, extracted cores). The start value and the raise are each one
current from the bias reference and do not fall at the fast corner
(design review L1), so they are too strong there. Attempt 6 lowered both
and lost the added band's start at ff_cold and ss_hot.

The same run gave -37.9 MHz of high-band cover at ff_cold (row hi_band).
With the low band at code 2 at the top of its tune, the high tone's lowest
frequency at high code 1 is 6.638 GHz, pulled up by the low tone; high
code 1 alone covers with 43.4 MHz to spare, and the pair of low code 1
beside high code 1 misses by 98 MHz (scratch run of the tune bench at
ff_cold, extracted cores). No attempt on the band cover has been made
with the second form.

7. A target that falls with vdd (design review L2), tried on the tune and
   startup benches only (scratch copies of the whole run's decks, extracted
   cores, not kept). A sink of (vdd - Vgs) / R, an NMOS mirror of a diode
   fed through an rppd resistor from vdd, takes current from each band's
   amplitude reference, whose PMOS source was widened so that the
   reference stays near 25 uA at tt. With 13 and 16 kohm the reference at
   ss_hot, tt and ff_cold was 31 / 24 / 13 uA and 31 / 25 / 16 uA (operating
   point, vamp held at 0.65 V). Tune bench at ff_cold: both tones about 1 dB
   lower (weaker tone -7.75 and -8.05 dBm against -6.81 dBm), high-band
   cover -36.5 and -35.5 MHz against -37.9 MHz, and gate-drain peak 2.51 and
   2.49 V against 2.30 V. Startup bench at ff_cold: t90 9.3 / 8.6 / 9.9 ns
   and a peak of 2.32 V; at tt the starts became faster (4.7 / 4.3 ns) and
   the peak rose to 1.48 V. The amplitude reference also sets the detector's
   threshold line and every level of vf in the cell, so moving it moves the
   start value and the clamps as well as the target. The high band's cover
   at ff_cold is set by the low tone's pull on the high tone, not by the
   level. Not kept.

Whole sign-off run on attempt 5
-------------------------------

One whole `signoff run signoff/slatone.toml` on the cell as it stands
(extracted cores; bias, aac and buf schematic) met startup_lo, startup_hi
and startup_con at every corner (11.8 ns at worst, ss_hot), rect_con (13.2
ns at worst) and hard_startup_hi (9.3 ns at worst). The ss_hot mismatch
samples gave a weaker tone of -13.0 to -14.7 dBm and a tone difference of
0.17 to 2.85 dB. The run also showed these misses, each in the pending
list with its figures:

- The first peak at ff_cold passes the stress rating in every bench that
  starts a band from off or adds one (1.89 to 2.30 V), as attempts 5 and 6
  found in the startup bench.
- At the hardest rectangle corner (low code 0 near 5.3 GHz, high code 2
  near 6.6 GHz) the high tone is 7.6 to 9.2 dB under the low tone at every
  corner (-15.4 dBm at tt, -17.1 dBm at ss_hot), with the high trim at 12
  to 68% of its range, so its loop is not at a limit. The low trim sits at
  7.5% (tt, ss_cold) and at its floor (-1.9%, ff_cold). The first loop held
  this point within 4.0 dB. Each tone's single-ended amplitude on each
  core's drains at the end of the record from off (same run, tt) shows
  the cause: the low tone is 0.342 V on its own drains, against 0.230 V
  at mid-tune, because low code 0 near 5.3 GHz has the tank with the
  least loss (Q 123 with both bits off) and its trim sits near its floor
  (7.6%), so the floor's tail current sets its swing. The low tone is
  0.204 V on the high drains, more than the high tone's own 0.120 V, and
  the high band's detector, which sees both, holds the sum at its target
  by cutting the high tone. ss_hot gives 0.255 / 0.141 / 0.102 V and
  ff_cold 0.421 / 0.250 / 0.165 V in the same order.
- A band added to the running other band at the hardest corner is not
  settled within its window at tt, ss_hot and ss_cold; both from off at
  ss_hot takes 26.5 ns.
- At ss_hot the aac bench's 10 uA ibias step moves the regulated envelopes
  by 2.2 to 2.8% only, because the second form holds the swing near its
  target, so the 2% settling band cannot be judged there.
- The planted half-size low amplitude reference is no longer caught by
  pn_lo, because the second form holds the low tone at a lower swing
  (-107.1 dBc/Hz at ss_hot) instead of letting it collapse.

The replica's offset over the detector's standing current, read at the
operating point with no tone (scratch deck of bias and one aac cell, the
four corners), is 20.5 uA at tt, 14.5 uA at ss_hot, 20.6 uA at ss_cold and
27.8 uA at ff_cold. Divided by the square of the regulated low-tone
amplitude of the whole run, that gives 387, 539, 490 and 331 uA/V2. The
spread of the regulated level (1.9 to 1) is therefore set about equally by
the replica's offset, a fixed 0.136 V between vamp and vminus taken through
one device's transfer, and by the detector's gain in the macro, which
differs from the detector alone because each detector also sees the other
tone on its drains. Attempts 8 to 10 follow from it. Each was run on the startup bench
(and where named the aac bench) as scratch copies of the whole run's decks
on the extracted cores, and none was kept.

8. The replica's offset made a constant: the replica device at vamp
   removed, and a 25 uA copy of the band reference (a new PMOS beside the
   amplitude reference in bias, an NMOS mirror of 4 um by 2 um in aac)
   sunk at the replica's node, so that the offset no longer takes one
   device's transfer of the 0.136 V step (its operating point was not
   read).
   Regulated low / high amplitude: tt 0.239 / 0.224 V, ss_hot 0.179 /
   0.167 V, ss_cold 0.204 / 0.189 V, ff_cold 0.286 / 0.273 V; peak 1.90 V
   at ff_cold; every t90 within 11.7 ns. The level at ff_cold did not
   fall, because there the trim sits close to its floor and the floor's
   tail current, not the target, sets the swing.
9. Attempt 8 with the floor level at about 0.5 uA instead of 1.5 uA
   (xm36 2 um to 0.7 um). ff_cold regulates 0.223 to 0.242 V with first
   peaks of 0.36 to 0.44 V and a peak of 1.82 V, but every start there is
   still moving by 3 to 12% in its last 3 ns (t90 timed at the window's
   end), because the transconductor near its new floor has little gain.
   tt 0.236 / 0.221 V, t90 8.5 ns; ss_hot 0.178 / 0.166 V, and the low
   band added to the running high band not settled. aac bench at ff_cold:
   trim at 13% of its range, 0 ns and 3.3% after the ibias step.
10. Attempt 8 with the fixed part of each tail line halved (bias XM6 and
    XM12, 12 um to 6 um) and the floor as it was. ff_cold 0.253 to
    0.274 V, peak 1.83 V; ss_hot 0.158 to 0.170 V; the low band added to
    the running high band is not settled within its window at ss_hot,
    ss_cold and ff_cold. aac bench: trim at 12% (ff_cold) and 73% (ss_hot)
    of its range.

Attempts 9 and 10 were also run on the hard bench at tt and ss_hot
(scratch copies, extracted cores), where the low band at code 0 works at
its floor. Attempt 9 brought the hardest corner's tone difference to
3.85 dB at tt and 5.82 dB at ss_hot (weaker tone -11.7 and -15.5 dBm; low
tone 0.272 and 0.241 V on its own drains), but the low band alone at tt
was not settled within its window, both added bands were timed at their
windows' ends at both corners, and both from off took 15.6 and 24.1 ns.
Attempt 10 gave 6.60 and 7.13 dB (weaker tone -13.3 and -16.5 dBm), with
the same added-band misses. A lower floor therefore mends the balance at
the hardest corner, and its slow loop near the floor is what must be
mended with it.

Lowering the swing at ff_cold needs less tail current at the trim's
floor, and each way of giving it tried here (a lower floor, a smaller
fixed part) slowed the starts that need the trim to move fast from its
start value. The first peak at ff_cold fell by 70 to 80 mV at most (1.82
to 1.83 V), so the stress rows would not have been met by these changes
alone either.
