.. ----------------------------------------------------------------------------
.. model_frequency.rst  model frequency low without the pairs' transcapacitance
.. ----------------------------------------------------------------------------

Model frequency low without the pairs' transcapacitance
=======================================================

Symptom
-------

The first cut of the model put both tones under the extracted cores'
transient at mid-tune, at tt: the low tone 0.39% and the high tone 0.51%
low (4.885 against 4.904 GHz, 6.752 against 6.787 GHz, scratch run of the
model bench). Averaging the varactors' capacitance over their gate swing,
which the model must do, moved them further down, to 0.75% and 0.88% low.
Both were inside the 1.5% of row model_agree, but with a bias of one sign.

Cause
-----

The model splits each core's admittance into a passive part and the pairs'
gain. The first cut kept only the real part of the gain, the
transconductance, and dropped its imaginary part. In the kit's MOS model the
drain-to-gate and gate-to-drain capacitances differ, and this
transcapacitance (about 17 fF a pair on the low core at the tone) is as much
a part of the pairs' response as their transconductance.

Fix
---

The gain is kept complex, and the oscillation is solved for the frequency
and one real scale of the whole gain, det(passive + g gain) = 0. The same
scratch run then gave 0.52% and 0.11% high without the varactors' swing,
and the model bench at tt gives 0.22% and 0.21% with it (model bench, tt,
extracted cores). Keeping the transcapacitance out of the gain and in the
passive part instead, unscaled, gave 1.19% and 0.64% high, so the form
that scales the whole gain was kept. Its scale g is 0.55 to 0.59 at tt:
the describing function of small-signal admittances over static offsets
gives the pairs about 1.7 times the gain that the loss takes, and the
model prints g with every run.
