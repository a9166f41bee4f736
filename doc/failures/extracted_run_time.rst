.. ----------------------------------------------------------------------------
.. extracted_run_time.rst  benches too slow on the extracted cores
.. ----------------------------------------------------------------------------

Benches too slow on the extracted cores
=======================================

Symptom
-------

With both cores extracted, the tune and loop benches at tt did not finish
within the 30 minutes that signoff allows a run, where the schematic takes
about 10 minutes (four benches at once on 8 cores). A 12 ns copy of the
main bench took 70 s against 23 s on the schematic.

Cause
-----

Magic extracts every finger as an instance of its own. The two cores grew
from 41 MOS instances to 356 (236 in core_lo, 120 in core_hi), against
155 in the bias, amplitude-loop and follower cells together, and ngspice's
time per step follows the instance count. The extracted wiring capacitance
added about 16% more (47 s for the same run with the capacitors removed).

Fix
---

``make merged`` takes signoff's own extraction of each core (Magic's
netlist from ``signoff extract``, through a configuration without an
extracted key) and rewrites each group of parallel fingers, those on the
same gate, bulk and pair of diffusion nets with one model, w and l, as one
instance with m equal to the count and the fingers' mean diffusion areas
and perimeters (``slatone.fingers``). Every configuration simulates that
netlist through its extracted key, and signoff's pex check holds it to the
schematic and to Magic's capacitance. Each core then has 13 instances.

The kit's model multiplies a single-finger instance by m exactly (16
fingers and one instance with m = 16 gave the same gate capacitance and
drain current in a scratch run), and its mismatch scales with m w l, so
a merged device keeps the spread of its summed fingers. The 12 ns copy of
the main bench took 26 s on the merged netlists, and its outputs matched
the per-finger netlists' within 60 nV over the whole run (tt).

Wider varactor fingers (15 um) and tail fingers (16 um) were tried first
to cut the instance count. The wider varactor fingers took the 12 ns run
to 57 s only, and the wider tail fingers no longer matched the 4.4 um
fingers of the tail line's diode in the bias cell, which raised both
loops' small-signal gain by 11%, so both were dropped.
