.. ----------------------------------------------------------------------------
.. band_cover_cold.rst  band covers short at the bottom at ff_cold
.. ----------------------------------------------------------------------------

Band covers short at ff_cold
============================

Symptom
-------

With the codes applied from off, the tune bench at ff_cold missed both
covers: the low band by 26.5 MHz and the high band by 100.6 MHz, each at the
bottom of the band (schematic). The high code that covered its band alone by
35 MHz rose to 6.70 GHz at tune 0 when the low tone was tuned to its top.

Cause
-----

Two effects add at the bottom of each band. The varactor gate sits at vvar,
0.85 V at ff_cold against 0.90 V at tt, so at tune 0 the varactor is not
fully in accumulation. An AC run of the high core's varactor at 7 GHz gave
578 fF at tune 0 at ff_cold against 671 fF at tt and 709 fF at ss_hot, with
about 247 fF at 1.2 V at every corner. Second, the two modes of the coupled
tank repel. With the low tank tuned up and the high tank tuned down, the
high tone rises by about 130 MHz and the low tone falls by about 20 MHz, and
the cover is taken as the worst over the other band's tune ends.

Fix
---

The upper tap of the varactor-bias divider (R3 in bias) grew from 4.1 to
7.4 kohm, which raises vvar by about 0.16 V and keeps the varactors in
accumulation at tune 0 at every corner. Bit 0 of the low bank dropped from
0.25 to 0.21 pF, so that code 1 keeps the top of the band at ss_cold with
the high tune at 0, and bit 0 of the high bank from 0.12 to 0.08 pF, so
that code 1 sits on the high band. Each code now spans 24 to 34% of its
centre (lo_range).

Attempts
--------

The high band's cover is still missed after the three attempts below (tune
bench, schematic).

1. vvar raised by 0.08 V and bit 0 of the high bank raised to 0.14 pF: low
   band +78 MHz and high band -32 MHz at ff_cold, low band 6 MHz short at
   the top at ss_cold.
2. vvar raised by 0.16 V, with the same banks: both bands covered at
   ff_cold (+150 and +31 MHz), but at ss_cold and ss_hot the high tone
   faded in some windows, so the high cover was undecided there.
3. The design as it stands: the high band is covered by 99 MHz at ss_cold
   and 109 MHz at ss_hot in a bench run, and misses by 3 MHz at ff_cold in
   the whole sign-off run. At tt and ss_hot in that run the high tone
   stopped with the low tune at its top (5.40 and 5.35 GHz) and the high
   tune at 0, so the cover was undecided. Those two tones lie 1.24 apart,
   the ratio of the rectangle's hardest corner, with the low tone outside
   its band.

The cover takes the other band's code that suits it, but the tune bench
ran only the pair of the two best single-band codes. Where the best low
code alone ends above 5.3 GHz, the bench now also runs the best high code
beside the next low code up, whose tune range ends lower and keeps the two
tones further apart. In single-corner runs of the tune bench (schematic)
that pair, low code 2 with high code 1, covers the high band by 218.0 MHz
at tt, 223.2 MHz at ss_hot, 173.0 MHz at ss_cold and 84.1 MHz at ff_cold.
Beside low code 1 the high cover stays undecided at tt and ss_hot, and the
margin is 98.9 MHz at ss_cold and -3.0 MHz at ff_cold.
