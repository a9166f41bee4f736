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
With seven steps, one bench running both added-band sequences after the
search took 628 s at ss_hot, so each sequence now runs in a bench of its
own (hard_add_lo and hard_add_hi, 450 to 490 s at ss_hot and ff_cold).

The design as it stands keeps attempt 2. The row rect_corner_hard stays in
the pending list while it misses at tt. Aiming the high band further
beyond its edge than the low band, to allow for the late rise, would take
the high tone out of the strip at ss_hot.
