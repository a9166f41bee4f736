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

Attempts 1 to 10 were made on that form with a 200 fF capacitor behind
5 kohm, a start and a floor each one current from the band's reference,
and a fixed 75 uA in each tail line from the bias block. Attempts 11 to
16 changed those; none was kept, and attempt 5 is the cell as it stands.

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

Open after attempt 6
--------------------

The start level did not track process and temperature: the holding
level of vf spans 0.42 V (ff_cold) to 0.78 V (ss_hot), about five times
in current, while the start was one current from the bias reference
(attempt 14, not kept, made it fall with vdd). A band added to the
running other band at ss_hot and ss_cold was not settled within its
window, and the first peak at ff_cold passed the stress budget.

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
code 1 alone covers with 43.4 MHz to spare with the low band off at code 1
and vtune_lo at 0 V, and the pair of low code 1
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

One whole `signoff run signoff/slatone.toml` on attempt 5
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

Attempts 11 to 16
-----------------

Attempts 11 to 16 were run as scratch copies of the cells on the extracted
cores with `signoff sim` (startup, hard, tune and aac benches, one corner a
run). Each builds on the one before.

11. The fixed 75 uA of each tail line in bias removed (bias XM6 and XM12),
    so that the trim's floor (96 uA) is the line's least current, and the
    start raised to keep its total (xm29 5 um to 6.5 um). Hard bench: tone
    difference at the hardest corner 5.93 dB at tt, 6.33 dB at ss_hot,
    4.94 dB at ss_cold and 7.07 dB at ff_cold (weaker tone -13.3, -16.7,
    -14.2 and -12.1 dBm); aac_settle 0 ns and 7.6% at tt; trim margin 3.4%
    at ff_cold. But the startup bench at ff_cold left the low band alone,
    the low band added and both from off unsettled (22.95 to 23 ns), and the
    hard bench the low band alone at tt and ss_cold and the high band alone
    at ff_cold. Tune bench at ff_cold: 2.23 V, hi_band -37.7 MHz. A scratch
    record of the startup bench's first sequence at ff_cold with the filter
    node saved showed why: with no fixed part the trim no longer sits on its
    floor clamp at ff_cold, and the loop rings at about 170 MHz (vf 0.385 to
    0.476 V, the envelope 0.114 to 0.185 V at the load) for more than 20 ns.
    The same record with the error mirrors doubled, or the capacitor halved,
    rang more; with the capacitor doubled or made four times larger, and
    with the resistor halved as well, the ringing died within one period.
12. Attempt 11 with 0.8 pF behind 2.5 kohm (xc3 23 um square, xr5 9.5 um).
    Startup bench: every start met at ff_cold (5.4 / 4.7 / 8.1 ns, 1.785 V)
    and at tt (8.4 / 8.8 / 8.5 ns), but at ss_hot the high band alone, both
    from off and both added bands were still creeping up at their windows'
    ends, because the start lies under the holding level there and the
    larger capacitor integrates up more slowly. Hard bench: every start met
    at ff_cold; tone difference 5.82 dB at tt, 5.87 dB at ss_hot, 4.84 dB
    at ss_cold and 7.07 dB at ff_cold, where the low trim sat at 3.4%.
    Tune bench at ff_cold: 1.93 V.
13. Attempt 11 with the capacitor doubled only (xc3 16.3 um square): at
    ss_hot both from off and the high band added still unsettled (startup
    bench); not run further.
14. Attempt 12 with a start that falls with vdd: 11.3 uA from the
    reference (xm29 14.5 um) less 0.4 of a supply sink, (vdd - 2 Vgs) /
    10 kohm, which carries 5.8 uA at ss_hot, 4.95 uA at ss_cold, 11.0 uA at
    tt and 19.5 uA at ff_cold (scratch DC sweep of the sink alone at each
    corner, its lower diode 1 um wide where the cell's is 2.5 um),
    so the start is about 9 uA at 1.08 V and 3.5 uA at ff_cold. Startup
    bench: tt 7.2 / 7.1 / 7.3 ns, ss_hot 9.8 / 10.1 / 9.9 ns, ff_cold 5.6 /
    4.9 / 8.2 ns with 1.80 V; no start unsettled.
15. Attempt 14 with a floor that falls with vdd the same way: 1.84 uA from
    the reference (xm36 2.45 um) less 0.06 of the sink, so about 1.5 uA at
    1.08 V and 0.7 uA at ff_cold. Startup bench: ff_cold 5.7 / 5.1 / 9.3 ns
    with 1.76 V, ss_cold 10.3 / 11.3 / 8.8 ns. Hard bench, tone difference at
    the hardest corner 3.76 dB at tt, 5.72 dB at ss_hot, 4.28 dB at ss_cold
    and 3.76 dB at ff_cold, weaker tone -12.2, -16.3, -13.9 and -11.0 dBm,
    trim margin 8.0% at ff_cold; peak gate-drain 2.10 V at ff_cold (from
    off), 2.03 V (low band added) and 1.66 V (high band added). Still
    missed there: each added band at tt and ss_cold, the low band added at
    ss_hot and the high band added at ff_cold (22.95 ns), both from off at
    ss_hot (23.4 ns) and ss_cold (20.1 ns), the high band alone at ss_cold
    and the low band alone at ff_cold (moving by 2.6% in the last 3 ns), and
    rect_corner_hard at ss_hot (-147 MHz). Tune bench at ff_cold: 1.91 V,
    hi_band -33.3 MHz. aac bench at ss_hot: trim at 70% of its range and no
    settling figure (the step moves the envelopes too little).
16. Attempt 15 with a fast attack from the filter's own error: the excess
    of the detector current over the replica's, taken by a diode where a
    copy of each meets, sunk from vf twice over, so that the filter falls
    three times as fast as it rises. Startup bench at ff_cold: every start
    unsettled (the envelopes still moving by 6 to 16% in their last 3 ns,
    peak 1.73 V), a ring that the one-sided gain sustains; ss_hot met
    (9.5 / 9.9 / 10.6 ns). Not kept; its hard, tune and tt runs were
    stopped before they ended.

Whole sign-off run on attempt 15
--------------------------------

Attempt 15 (bias without the fixed part of the tail lines; aac with 0.8 pF
behind 2.5 kohm and a start and a floor that fall with vdd) was run once
with `signoff run signoff/slatone.toml` in the working tree (extracted
cores; bias, aac and buf schematic; 50 min of spec runs and 5 min of
faults). It met every start of the startup bench (11.3 ns at worst,
ss_cold; peak 1.77 V at ff_cold), the tone difference at the hardest
corner (3.76 to 5.73 dB), the trim margins (8.0% at worst, ff_cold) and
the amplitude window at ff_cold (0.236 to 0.238 V low, 0.220 V high). Its
peaks at ff_cold fell to 1.91 V (tune), 2.11, 2.02 and 1.65 V (hardest
corner: from off, low band added, high band added) and 2.03 V (rect), and
the planted half-size amplitude reference was caught again. It was not
kept, because it lost rows at ss_hot that attempt 5 meets:

- loop_gain and gate_loop_gain: the loop bench's starting tone, whose
  trim runs to its top, had a gain of 0.998 at ss_hot, so its curve never
  falls through one and the bench gave no figure (1.70 with attempt 5).
- tone_power_mismatch_ss_hot: four of ten samples under -15 dBm (-15.55
  dBm at worst, sample 7); rect_tone_power -15.15 dBm at ss_hot; the
  nominal weaker tone at ss_hot -14.62 dBm against -13.69.
- The regulated amplitude at ss_hot fell to 0.132 to 0.146 V (startup
  bench), and each band alone sat lower than with the other running,
  so at ss_hot the tail line's current, not the target, set the level.
  The trim's vf stood 26 to 30% of its span under its top clamp there
  (hard and aac benches), so the limit is in the transconductor and mirror at 1.08 V,
  which the fixed 75 uA had covered.

It also left hard_startup_hi (22.999 ns at ss_cold), hard_startup_con
(23.3 ns at ss_hot, 20.1 ns at ss_cold), the low band added at the hardest
corner (22.95 ns at tt, ss_hot and ss_cold), the high band added there
(22.95 ns at tt and ff_cold), hi_band (-33.2
MHz at ff_cold), rect_corner_hard (-146.9 MHz at ss_hot) and the aac
settling rows without a figure where attempt 5 leaves them. The next
attempt follows from it: a fixed part of the tail line that falls with
vdd, from the same supply sink, so that ss_hot keeps its top while the
hardest corner at tt and ff_cold keeps the lower floor.
