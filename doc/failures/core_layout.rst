.. ----------------------------------------------------------------------------
.. core_layout.rst  DRC and LVS failures of the drawn cores
.. ----------------------------------------------------------------------------

DRC and LVS failures of the drawn cores
=======================================

The cores are drawn by ``layout/core.tcl`` from the kit's Magic generators
and judged by the sign-off command's DRC (the kit's KLayout deck) and LVS
(Magic extraction and netgen). The failures met while the script was
written are listed below, each with its cause and fix. Every one was found
by ``signoff run signoff/core_lo.toml --only drc,lvs,pex`` or its core_hi
twin.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Symptom
     - Cause
     - Fix
   * - LVS found no rppd.
     - Magic writes rppd without EXTBlock (111/0), which the kit's
       extraction needs to see a resistor.
     - ``make layout`` adds pSD's outline on 111/0 in every rppd cell of the
       GDS.
   * - LVS counted 14 MIMs in core_lo against 10.
     - The generator's array tabs did not join the units of a coupling MIM.
     - A metal5 sheet under each array and a TopMetal2 comb with TopVia2 on
       every unit.
   * - Slt.c.TM2 on the coupling MIMs.
     - A solid TopMetal2 sheet over an array is wider than 30 um and needs
       slits.
     - 6 um TopMetal2 strips instead of the sheet.
   * - M2.d (262 errors).
     - The generator's gate pads and rppd head pads on metal2 are under the
       minimum area.
     - A metal2 comb beyond each gate row, and longer head pads.
   * - M1.b on every gate row.
     - The generator places the gate pads 0.08 um apart on metal1.
     - A metal1 bar over each row of gate pads.
   * - M2.b notches (352 errors) on the l = 0.5 um devices.
     - A 0.035 um gap between the generator's pads and the metal2 comb.
     - The comb abuts the pads.
   * - Cnt.c and Cnt.g2 at the edge of the substrate ties (1956 on the
       core_lo frame).
     - A 0.5 um pSD contact, or a via1 stacked on it, put cuts at the
       diffusion edge.
     - Ties drawn 0.8 um wide with the contact strip 0.23 um inside, and the
       via stacks moved off the ring.
   * - Cnt.c and M1.c1 on the ties left of the axis.
     - The tie procedure inverted its inset for negative x, so the contact
       grew wider than its diffusion.
     - Coordinates are ordered before the inset is applied.
   * - LU.b at the bank switches.
     - The switch NMOS lay more than 20 um from a pSD tie.
     - Ties beside the switches, the inverters and the tail ends.
   * - M1.b between the dummies and the tie ring.
     - The dummies' metal1 stopped 0.13 um short of the ring's metal1.
     - The dummies' metal1 now overlaps the ring.
   * - M5.c1 at the drain risers.
     - The widened risers left metal5 short of the Via4 end enclosure.
     - Metal5 runs 0.3 um past the vias.
   * - LVS: vbank missing from the inverter PMOS body.
     - The PMOS well ring was not wired to the rail.
     - The vbank metal1 pad overlaps the ring.
