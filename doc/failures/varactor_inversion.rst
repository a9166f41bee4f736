.. ----------------------------------------------------------------------------
.. varactor_inversion.rst  tuning turned over near the top of vtune
.. ----------------------------------------------------------------------------

Varactor tuning turned over
===========================

Symptom
-------

With the varactor's source, drain and well all on the tune pin, the high
tone moved from 6.30 GHz at vtune 0 to 6.95 GHz at 0.6 V and back to
6.60 GHz at 1.2 V (hand run at tt, schematic).

Cause
-----

The gate sits near vvar (0.9 V), so at vtune 1.2 V the gate is 0.3 V below
the well and the PMOS inverts. Its source and drain supply the holes, so the
capacitance rises again. An AC run of one varactor (10 um by 0.5 um) gave
24 fF at 1.2 V against 16 fF with the source and drain held at vss.

Fix
---

The source and drain are tied to vss and only the well is on the tune pin.
Inversion would then need the gate below vss, so the capacitance falls
monotonically from 42 fF to 16 fF over vtune 0 to 1.2 V.
