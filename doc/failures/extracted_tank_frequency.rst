.. ----------------------------------------------------------------------------
.. extracted_tank_frequency.rst  both tanks low on the extracted cores
.. ----------------------------------------------------------------------------

Both tanks low on the extracted cores
=====================================

Symptom
-------

With the first drawn cores extracted, the main bench at tt put the low
tone at 4.644 GHz and the high tone at 6.199 GHz, against 4.975 and
6.777 GHz on the schematic (-6.7% and -8.5%). The loop bench's zero-phase
frequencies at code 2 moved from 5.023 and 6.845 GHz to 4.733 and
6.350 GHz.

Cause
-----

Magic extracts every finger as a device of its own, and signoff simulates
them so. In the kit's model, 16 single fingers of 4 um by 0.13 um have 27%
more gate capacitance than one device of 16 fingers (111.6 against
87.7 fF at 0.9 V gate and 1.0 V drain, tt), and 80 single varactor fingers
of 5 um have 11% more capacitance than one device of 80 fingers (822
against 743 fF at 0.9 V gate and 0.6 V well). Both figures come from a
scratch ngspice AC run of the devices alone. The wiring adds about 85 fF on
each low drain and 55 fF on each high drain, and 20 and 16 fF on the gates.
Through beta = 1.5, the added gate capacitance weighs about 2.25 times as
much at the drain.

Fix
---

The loop bench's AC search at tt (a scratch copy without its transients)
served as the frequency meter, 15 s a run, on the extracted cores.

1. The low gate MIMs went from 75 to 51 fF, which removed the pair's added
   gate capacitance (low 4.733 to 4.824 GHz).
2. The varactors went from 80 to 72 fingers (low) and from 32 to 29 (high),
   which gives the schematic's varactor capacitance finger by finger (low
   4.900, high 6.448 GHz).
3. The low gate MIMs went on to 29 fF for the gate wiring (low 4.999 GHz).
   The high core has no gate MIM to give back, and a smaller high varactor
   costs tuning range (25 fingers gave only +1.4%).
4. The high drain winding went from 1.2 to 1.06 nH, its gate winding with
   it (beta unchanged), which put both tones within 0.2% of the schematic
   at code 2 (5.015 and 6.858 GHz). The parallel resistance of a winding at
   fixed Q scales with 1/C, so the high tank's Rp falls from 720 to 649 ohm
   whatever the inductance.
5. The high codes then spanned only 7.494 to 6.691 GHz, against the
   schematic's 7.657 to 6.637 GHz, because the bank had become a smaller
   share of the tank. The tune bench at tt covered the high band by 12 MHz
   (schematic 218 MHz). The high bank MIMs were made 25% larger (0.1 and
   0.3 pF), the winding 1.01 nH, and the switches 15 and 30 um (from 10 and
   20 um), so that the larger capacitors keep their Q. The bank alone, with
   the old switches, had cut the high loop's small-signal gain at code 2
   from 5.70 to 4.63, and with the wider switches it was 5.30.
6. The high tail went from 24 to 28 fingers for the lower Rp (note on the
   high tone's start on the extracted cores), which took the gain to 5.78
   (schematic 5.98).
7. The tune bench at tt still covered the high band by only 17 MHz, because
   the added fixed capacitance had cut the tuning range of each high code.
   At code 1 the AC search spanned 6.553 to 7.499 GHz over the tune range,
   13.5% against the schematic's 6.314 to 7.604 GHz (18.6%). The high
   varactors went to 44 fingers and the winding to 0.89 nH, which gives
   6.478 to 7.603 GHz (16.2%) at a small-signal gain of 5.79 to 8.84. With
   52 fingers and 0.86 nH the span was 17.1%, but the gain at tune 0 fell
   to 5.28 (schematic 6.81), so 44 fingers were kept.

The resonance script's competition figure is 0.098 with the extracted
capacitance estimates and the 0.89 nH winding (0.124 on the schematic), and
the high tank's Rp is 556 ohm.

The zero-phase frequencies at tt by code, from the same AC search, are
listed below (GHz, low and high).

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic
     - First extraction
     - Extracted, as built
   * - 0
     - 5.697, 7.657
     - 5.254, 6.931
     - 5.665, 7.646
   * - 1
     - 5.396, 7.375
     - 5.025, 6.737
     - 5.371, 7.404
   * - 2
     - 5.023, 6.845
     - 4.733, 6.350
     - 5.010, 6.932
   * - 3
     - 4.796, 6.637
     - 4.555, 6.200
     - 4.796, 6.750

With the 1.06 nH winding, the main bench at tt put the running tones 1.3%
lower than on the schematic (4.908 and 6.683 GHz), because the AC search
sees the small-signal tank and the running tones the large-signal one. The
high tone's code 2 therefore sits 1.3% over the schematic's in the AC
search as built.
