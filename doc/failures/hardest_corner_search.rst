.. ----------------------------------------------------------------------------
.. hardest_corner_search.rst  tune search short of the hardest corner
.. ----------------------------------------------------------------------------

Tune search short of the hardest corner
=======================================

Symptom
-------

The hard benches start both bands at the rectangle's hardest corner (5.3
with 6.6 GHz), found by a tune search inside the deck. In the whole run
before this note the search stopped short of that corner by 43.9 MHz at
tt, 130.6 MHz at ss_hot and 8.7 MHz at ff_cold, and reached 6.9 MHz beyond
it only at ss_cold (hard bench, schematic).

Cause
-----

Near the corner the high tone is close to losing the competition. With the
low tone near 5.3 GHz it stops once it is pulled below about 6.54 GHz at
ss_hot and 6.5 GHz at tt, so the tones coexist only in a strip some
40 MHz wide. Between search steps near a high tune of 0.3 V the high tone
moved by 2 to 6 GHz per volt of its own tune while the low tone also moved
by up to 140 MHz (search steps at tt and ss_hot), so a step's effect on the
high tone cannot be told apart from the pull of the low tone. Three further
effects made the search miss the strip.

1. The search kept the point nearest its aim, even where a point beyond
   the corner in both bands had been found, so a point 22 MHz short could
   win over one 17 MHz beyond.
2. A lost high tone sent only the high band back, while the low band went
   on towards its aim, so the next point lost the tone again.
3. The search's look ends 20 to 32 ns after the start, and the high tone
   then still rises by up to 40 MHz until the record's end (tt), which
   moves a point found inside the strip towards the corner.

Attempts
--------

Each attempt is the hard bench at the corners named, on the schematic.

1. Points at or beyond the corner in both bands score ahead of every
   point short of it. Reached at tt (+14.4 MHz) and ss_cold (+6.9 MHz),
   still short at ss_hot (-130.6 MHz) and ff_cold (-8.7 MHz).
2. As 1, and a lost tone sends both bands halfway back to the last point
   that held both tones, the aim beyond each edge is cut from 45 to
   25 MHz, and the search takes seven steps instead of five. Reached at
   ss_hot (+2.1 MHz), ss_cold (+27.7 MHz) and ff_cold (+5.7 MHz), short at
   tt (-14.5 MHz), where the high tone rose from 6.575 GHz at the look to
   6.615 GHz in the record.
3. The search runs once in the hard bench, which then makes every record
   at its point. It takes five steps instead of seven, and each look
   counts crossings over 4 ns instead of 6 ns, from 16 to 28 ns instead of
   20 to 32 ns. A look waits until each tone's swing and frequency hold
   still between the halves of its span (within 3% and 5 MHz). A point
   found near is taken only when a second look at the record's end, 20 ns
   later, still finds both tones near, and otherwise the search goes on
   from that second look. Crossings are counted on a band-pass copy of
   each drain pair (two resonators of Q 5 at the corner edge), because
   with the amplitude loop's second form the low tone's share on the high
   drains steered the count at ss_hot and the high tone was taken for
   missing at every step. The first guess moved to low code 0, where the
   search had ended at tt on the extracted cores.

The runs of attempt 3 are listed in the following table (hard bench, one
``signoff sim`` run a corner, extracted cores).

============  ==========  =====  ========  ==========  ===========  =========
Loop          Corner      Steps  Found     f_lo, f_hi  Margin       Bench
                                           (GHz)       (MHz)        time (s)
============  ==========  =====  ========  ==========  ===========  =========
first         tt          3      yes       5.334,      +17.1        570
                                           6.583
first         ss_hot      5      no        5.313,      -139.5       684
                                           6.739
second form   tt          3      yes       5.323,      +23.2        768
                                           6.575
============  ==========  =====  ========  ==========  ===========  =========

At tt both loops reach the corner in three steps, and the second look
held the point (5.3319 and 6.5825 GHz at the look, 5.3338 and 6.5829 GHz
in the record with the first loop). One point at tt with the first loop
was refused by its second look at 9.9 MHz beyond the low edge, against
the 10 MHz that near asks for. At ss_hot with the first loop the high
tone started from off only at a high tune of 0.525 V (6.734 GHz) and was
missing at 0.229 and 0.377 V, so the strip in which it starts lies
narrower than the search's steps there. Each look of the first loop ran
to 28 ns, because its envelopes never held still earlier.

The same hard bench at tt with seven steps and looks up to 32 ns took
443 s for its search and record from off alone (+33.1 MHz). The search,
record from off included, took 247 s at tt and 382 s at ss_hot with the
first loop, and 324 s at tt with the second form, whose runs are about
40% slower a nanosecond.

The design as it stands keeps attempt 3. The row rect_corner_hard stays in
the pending list while it misses at ss_hot. Aiming the high band further
beyond its edge than the low band, to allow for the late rise, would take
the high tone out of the strip at ss_hot.
