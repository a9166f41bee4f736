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
accumulation at tune 0 at every corner. The bank step of the low band's bit
0 was cut from 0.25 to 0.21 pF, so that its code 1 keeps the top of the band
at ss_cold with the high tune at 0.

A first step of 0.08 V on vvar, with bit 0 of the high bank raised to
0.14 pF, brought the misses at ff_cold to +78 MHz (low) and -32 MHz (high),
and left ss_cold with the low band 6 MHz short at the top.
