.. ----------------------------------------------------------------------------
.. bias_settling.rst  gated bias lines settled too slowly
.. ----------------------------------------------------------------------------

Gated bias lines settled too slowly
===================================

Symptom
-------

In the first bias block each gated line (ntail_lo, ntail_hi, nbuf_lo,
nbuf_hi) was joined to the reference diode's gate by a transmission gate.
In whole-circuit runs at tt (schematic) the lines took 8 to 13 ns to come
within 10% of their final value after the enable edge, and up to 24 ns to
come within 2%. Enabling one band pulled the running band's lines down by up
to 35%, and the startup bench timed each band alone at about 23 ns against a
limit of 20 ns.

Cause
-----

The 100 uA reference had to charge the gates of the tail and the two
follower sinks of a band, several picofarads, through the shared diode
node. The same node fed the other band, so every edge disturbed it.

Fix
---

Each band now has its own PMOS reference, mirrored off the ibias diode, and
each line has its own diode fed by a PMOS mirror of 150 uA (tail lines) or
300 uA (sink lines) through a transmission gate. In scratch whole-circuit
runs (schematic) every line came within 10% in at most 3.3 ns and within 2%
in at most 5.0 ns at tt, ss_cold and ff_cold, and the other band's lines
moved by at most 0.34% (1 ns average). The bias block draws 1.29 mA at tt
with both bands on. The sign-off run at tt then timed the low band alone at
6.6 ns and the high band alone at 6.5 ns (startup bench, schematic).
