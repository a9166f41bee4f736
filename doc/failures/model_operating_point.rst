.. ----------------------------------------------------------------------------
.. model_operating_point.rst  model bench DC sweep failing at ss_cold
.. ----------------------------------------------------------------------------

Model bench DC sweep failing at ss_cold
=======================================

Symptom
-------

With the amplitude loop's second form in place, the model bench gave no
figure at ss_cold in the whole sign-off run (rows pn_lo, pn_hi, pn_lo_stretch
and model_agree). The pair-transfer sweep (model_dc, 61 operating points on
the extracted cores) failed at its fifth point after gmin and source
stepping, and ngspice's fallback transient ended with "timestep too small"
on node ibias. Every earlier point of the sweep already needed gmin
stepping. The other corners and the AC runs of the same bench converged.

Cause
-----

The onset sample of the amplitude loop (gate of xm42 on its capacitor) is
left floating at DC once its switch opens with the enable high. Only the
switch's junction leakage holds it, which is smallest at ss_cold, so the
Newton matrix is nearly singular there.

Fix
---

Every control block of the model bench sets ``rshunt=1e12``, 1 Tohm from
each node to ground. The sweep at ss_cold then converges at all 61 points
(scratch copy of the bench's deck), and the pair currents of the first
four points moved by under 1 ppm against the run without it. The loop
cell is unchanged, since in a transient the sample is held by its
capacitor as intended.
