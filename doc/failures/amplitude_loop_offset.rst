.. ----------------------------------------------------------------------------
.. amplitude_loop_offset.rst  regulated amplitude followed the integrator
.. ----------------------------------------------------------------------------

Regulated amplitude followed the integrator node
================================================

Symptom
-------

The first amplitude loop regulated each tone to 0.18 V at ss_hot, 0.23 V at
tt and 0.27 to 0.29 V at ff_cold (drain, single-ended, whole circuit from
off at mid-tune, schematic), a spread of 1.6 to 1 against the window of
0.20 to 0.27 V. A static run of the cell alone, with a sine on the drains
and the integrator node x held by a source, put the balance at 0.20 V with
x at 0.4 V and 0.29 V with x at 0.8 V at tt, and within 4% between the
four corners at any one x.

Cause
-----

The detector and replica currents each carry a standing part about thirteen
times larger than the square-law difference that the loop compares. The
mirrors into x had no cascode, so their output conductance turned the swing
of x, which sets the tail trim and differs by corner, into an error of the
standing part that the loop read as amplitude.

Fix
---

Both mirrors into x and their diodes are now wide-swing cascodes (M4c, M5c,
M13c, M14c), biased from the threshold line. The trim device M8 was widened
so that x stays inside the cascodes' range at every corner. The static
balance now moves by less than 10% over x from 0.4 to 0.6 V, and the
regulated tones at mid-tune are listed in the README.

A first cascode bias fed from the replica current came up in about 20 ns
and let the detector node latch low after the enable. The cascode gates are
now biased from the 25 uA threshold line and held at their safe rail while
the band is off.
