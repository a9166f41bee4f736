.. ----------------------------------------------------------------------------
.. extracted_high_start.rst  high tone's start on the extracted cores
.. ----------------------------------------------------------------------------

High tone's start on the extracted cores
========================================

Symptom
-------

On the re-centred extracted cores (1.06 nH high winding, schematic bank),
the startup bench at tt gave startup_hi = 22.999 ns, the end of the high
band's 23 ns window, against 12.6 ns on the schematic. The high tone alone
rose to 80 mV at the output by 12 ns and then crept on to 105 mV, so its
envelope still moved by 2.74% in the last 3 ns of the window, over the
2.5% that the start-up timer takes as settled.

Cause
-----

The extracted capacitance lowers the high tank's parallel resistance at
fixed winding Q (Rp scales with 1/C), from 720 to 649 ohm, and to 556 ohm
on the core as built with its larger high varactor. The regulated tone then needs more tail current, so the first
amplitude loop's start value lies further under the level that holds the
tone, and its slow integrator takes longer to close the gap (finding T1 of
the design review).

Attempts
--------

All three were run in the startup bench at tt on the extracted cores.

1. As re-centred, 1.06 nH winding and the schematic's high bank: the
   envelope moved by 2.74% in the last 3 ns, 22.999 ns.
2. High bank 25% larger, switches of 15 and 30 um and a 1.01 nH winding
   (kept for the codes' spread, note on the tanks of the extracted cores):
   3.54%, 22.999 ns, because the loop's gain at code 2 fell to 5.30.
3. The high tail from 24 to 28 fingers of the 4 um unit, which raises the
   tail current for a given tail line by 17%: 12.49 ns, with the envelope
   settled. This is kept. The amplitude loop itself is unchanged.

With the 44-finger high varactor and the 0.89 nH winding of the core as
built, the same bench gave 13.17 ns at tt and 10.48 ns at ff_cold.
