# Slatone

Slatone is a concurrent dual-band LC VCO hard macro in IHP SG13G2 for a
wearable patch radio. From one four-winding transformer it holds a 5 GHz link
tone and a 7 GHz ranging tone at once, each alone or both together, with
sg13_lv MOS on a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). Each band has a
gate-feedback NMOS core, whose gates are driven from a gate winding wound
around its drain winding (beta = 1.5), and a source-follower buffer into
50 ohm.

## 1. Block diagram

The signal path is shown below.

```
            ibias   en_lo en_hi
              |       |     |
          +---+-------+-----+---+   ntail_lo vg_lo nbuf_lo vvar
          |         bias        |----------------------------+
          +---------------------+   ntail_hi vg_hi nbuf_hi   |
            vamp_lo, vamp_hi |      vbank                    |
          +------------------+--+                            |
          |  aac (lo), aac (hi) |-- tail trim into ntail_lo/hi
          +---------------------+   (senses each core's drains)
                                                             |
 vtune_lo cb_lo[1:0]                    vtune_hi cb_hi[1:0]  |
        |                                      |             |
 +------+------+   drains, gates   +-----------+--+          |
 |   core_lo   |===================|     xfmr     |          |
 +------+------+                   |  4 windings  |          |
        |                          +-----------+--+          |
 +------+------+                   +-----------+--+          |
 |  buf (lo)   |-- out_lo_p/n      |    core_hi   |          |
 +-------------+                   +------+-------+          |
                                          |                  |
                                   +------+------+           |
                                   |  buf (hi)   |-- out_hi_p/n
                                   +-------------+
```

The blocks are listed below.

| Block | Source | Contents |
| --- | --- | --- |
| core_lo, core_hi | `cells/core_lo.sch`, `cells/core_hi.sch`, drawn by `layout/core_lo.tcl` and `layout/core_hi.tcl` | NMOS pair, NMOS tail with 1 pF and 50 ohm of damping, AC-coupled PMOS varactor pair, 2-bit cap_cmim bank with NMOS switches whose off nodes rest at vbank |
| bias | `cells/bias.sch` | reference diode, one mirror reference a band, gated tail (25 uA floor) and follower-sink lines, gate-bias replicas, varactor bias, bank rest rail vbank (0.7 V), 25 uA amplitude references |
| aac | `cells/aac.sp` | amplitude loop, one instance a band: square-law detector on the own drains, replica, loop filter (200 fF behind 5 kohm), degenerated trim transconductor with a x16 mirror into the tail line, vf clamps, start value held until onset or time-out, raise for a band added to the running other band |
| buf | `cells/buf.sch` | two NMOS source followers with their sinks, one instance a band |
| xfmr | `spice/xfmr.sp` | lumped four-winding transformer model (Q = 12 at 6 GHz) |
| slatone | `spice/slatone.sp` | assembly, 15 ohm in each drain centre tap, and wire-load estimates between the cells |

The kit has no thin-oxide varactor model. Each varactor is an sg13_lv_pmos
whose n-well is on the tune pin and whose source and drain are on vss. Its
gate is AC-coupled to the tank through cap_cmim and biased through a poly
resistor from vvar, a level of the bias block that does not follow vdd
(0.98 to 1.03 V over the corners, main bench before the enables, extracted
cores). Source and drain sit on vss rather than on the tune pin, because a
PMOS with its junctions on the well inverts at the top of the tune range and
its capacitance turns back up (see the failure notes).

## 2. Pins

The macro's pins are listed below.

| Pin | Type | Range | Function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V | all blocks |
| ibias | input | 100 uA into the pin, at most 0.6 V | reference current |
| en_lo, en_hi | input | CMOS, 1 = on | band enables, raised at least 120 ns after vdd and ibias are up (datasheet, section 3) |
| cb_lo0, cb_lo1, cb_hi0, cb_hi1 | input | CMOS, 1 = capacitor in | coarse codes |
| vtune_lo, vtune_hi | input | 0 to 1.2 V | varactor wells |
| out_lo_p, out_lo_n, out_hi_p, out_hi_n | output | DC near 0.6 V | follower outputs into an AC-coupled 50 ohm load |

## 3. Results

The table below gives every row of the specification and the project's own
rows from one whole sign-off run (`signoff run signoff/slatone.toml`) of the
design as committed here, on the amplitude loop's second form (cell aac, a
SPICE subcircuit), made before the CI run on a fresh clone. Both cores are
drawn and extracted (capacitance only, section 4), and bias, amplitude loops
and followers are schematic with estimated wire loads. The first-loop column
is the worst figure of the previous landing's whole run, on the same
extracted cores with the first loop, so the two columns give each row's move
from the first loop to the second. A worst column is the worst of the four
corners, or of the ten mismatch samples. Rows marked unmet stand in
`signoff/pending` with their reasons.

| Row | Limit | First loop, extracted, worst (previous landing) | Second form, extracted, tt | Second form, extracted, worst (corner) | Status |
| --- | --- | --- | --- | --- | --- |
| concurrent_typ, weaker tone | at least -15 dBm | -9.99 dBm (tt) | -10.08 | tt only | met |
| tone_power | at least -15 dBm | -13.0 dBm (ss_hot) | -10.08 | -13.69 dBm (ss_hot) | met |
| lo_band | at least 0 MHz | 44.3 MHz (ff_cold) | 92.9 | 31.0 MHz (ss_cold) | met |
| lo_range (stretch) | at least 15% | 25.6% (ff_cold), no figure at ss_hot | 27.7% | 25.7% (ff_cold) | printed, met |
| hi_band | at least 0 MHz | 2.72 MHz (ff_cold) | 35.7 | -37.9 MHz (ff_cold), -1.1 MHz (ss_cold) | unmet |
| balance | at most 6 dB | 1.10 dB (ss_cold) | 0.98 | 1.10 dB (ss_cold) | met |
| balance_mismatch, 10 samples at tt | at most 6 dB | 5.88 dB (sample 4) |  | 1.99 dB (sample 8) | met |
| imd | at least 20 dB | 37.2 dB (ff_cold) | 40.6 | 36.0 dB (ff_cold) | met |
| startup_lo | at most 20 ns | 23.0 ns (ss_cold, window end) | 7.47 | 7.81 ns (ss_hot) | met |
| startup_hi | at most 20 ns | 23.0 ns (ss_hot, window end) | 7.78 | 7.85 ns (ss_hot) | met |
| startup_con | at most 20 ns | 22.95 ns (every corner, window end) | 7.45 | 11.84 ns (ss_hot) | met |
| loop_gain | at least 1 | 1.88 V/V (ss_hot) | 2.52 | 1.70 V/V (ss_hot) | met |
| vgd_peak | at most 1.65 V | 1.55 V (ff_cold) | 1.67 | 2.30 V (ff_cold) | unmet |
| vgd_peak_startup | at most 1.65 V | 1.78 V (ff_cold) | 1.29 | 1.89 V (ff_cold) | unmet |
| power | at most 36 mW | 25.8 mW (tt) | 26.16 | tt only | met |
| pn_lo, model | at most -100 dBc/Hz | -110.9 dBc/Hz (ss_hot) | -114.4 | -110.2 dBc/Hz (ss_hot) | met |
| pn_hi, model | at most -97 dBc/Hz | -108.6 dBc/Hz (ss_hot) | -112.1 | -107.8 dBc/Hz (ss_hot) | met |
| pn_lo_stretch (stretch), model | at most -105 dBc/Hz | -110.9 dBc/Hz (ss_hot) | -114.4 | -110.2 dBc/Hz (ss_hot) | printed, met |
| model_agree, model | at most 1.5% | 0.312% (ss_hot) | 0.227 | 0.319% (ss_hot) | met |
| tune_tone_power (own) | at least -15 dBm | -11.4 dBm (ss_hot) | -9.08 | -12.2 dBm (ss_hot) | met |
| tune_balance (own) | at most 6 dB | 1.66 dB (ss_cold) | 1.32 | 1.90 dB (ss_cold) | met |
| tune_imd (own) | at least 20 dB | 31.9 dB (ss_cold) | 37.0 | 31.5 dB (ss_cold) | met |
| bank_node_startup (own) | at least -0.2 V | -0.0885 V (ss_cold) | -0.0895 | -0.100 V (ff_cold) | met |
| hard_startup_lo (own) | at most 20 ns | 23.0 ns (ss_hot, ss_cold, window end) | 5.48 | 23.0 ns (ss_cold, window end) | unmet |
| hard_startup_hi (own) | at most 20 ns | 23.0 ns (tt, ss_hot, window end) | 9.26 | 9.26 ns (tt) | met |
| hard_startup_con (own) | at most 20 ns | 26.1 ns (ss_hot) | 10.9 | 26.5 ns (ss_hot) | unmet |
| hard_startup_add_lo (own) | at most 20 ns | 22.95 ns (every corner, window end) | 22.95 (window end) | 22.95 ns (tt, ss_hot, ss_cold, window end) | unmet |
| hard_startup_add_hi (own) | at most 20 ns | 22.95 ns (every corner, window end) | 22.95 (window end) | 22.95 ns (tt, ss_hot, ss_cold, window end) | unmet |
| vgd_peak_hard (own) | at most 1.65 V | 1.61 V (ff_cold) | 1.61 | 2.28 V (ff_cold) | unmet |
| vgd_peak_hard_add_lo (own) | at most 1.65 V | 1.93 V (ff_cold) | 1.62 | 2.16 V (ff_cold) | unmet |
| vgd_peak_hard_add_hi (own) | at most 1.65 V | 1.45 V (ff_cold) | 1.44 | 1.92 V (ff_cold) | unmet |
| bank_node_hard (own) | at least -0.2 V | -0.0594 V (ss_cold) | -0.0685 | -0.0908 V (ff_cold) | met |
| bank_node_hard_add_lo (own) | at least -0.2 V | -0.0709 V (ff_cold) | -0.0501 | -0.0601 V (ff_cold) | met |
| bank_node_hard_add_hi (own) | at least -0.2 V | -0.0617 V (ss_cold) | -0.0618 | -0.0689 V (ff_cold) | met |
| rect_corner_hard (own) | at least 0 MHz | -35.3 MHz (ss_hot) | 18.1 | -30.5 MHz (ss_hot) | unmet |
| rect_tone_power_hard (own) | at least -15 dBm | -14.4 dBm (ss_hot) | -15.4 | -17.1 dBm (ss_hot) | unmet |
| rect_balance_hard (own) | at most 6 dB | 4.02 dB (ss_hot) | 9.25 | 9.25 dB (tt) | unmet |
| rect_imd_hard (own) | at least 20 dB | 32.0 dB (tt) | 27.2 | 25.5 dB (ff_cold) | met |
| rect_con (own) | at most 20 ns | 25.5 ns (ss_cold) | 8.85 | 13.2 ns (ff_cold) | met |
| rect_corner (own) | at least 0 MHz | 15.5 MHz (ss_hot) | 27.5 | 21.6 MHz (ff_cold) | met |
| rect_tone_power (own) | at least -15 dBm | -13.3 dBm (ss_hot) | -10.3 | -14.0 dBm (ss_hot) | met |
| rect_balance (own) | at most 6 dB | 1.28 dB (ss_cold) | 1.17 | 1.77 dB (ff_cold) | met |
| rect_imd (own) | at least 20 dB | 26.1 dB (ss_hot) | 33.1 | 20.7 dB (ff_cold) | met |
| vgd_peak_rect (own) | at most 1.65 V | 1.58 V (ff_cold) | 1.58 | 2.18 V (ff_cold) | unmet |
| bank_node_rect (own) | at least -0.2 V | -0.0876 V (ss_cold) | -0.0920 | -0.100 V (ff_cold) | met |
| aac_settle_ns (own, hard bench) | at most 5 ns | no figure at any corner | no figure | 0 ns at ff_cold, no figure at the other corners | unmet |
| aac_overshoot_pct (own, hard bench) | at most 10% | no figure at any corner | no figure | 1.86% at ff_cold, no figure at the other corners | unmet |
| aac_trim_margin (own, hard bench) | at least 5% | not built | 7.64 | -1.9% (ff_cold) | unmet |
| aac_settle_mid_ns (own, aac bench) | at most 5 ns | not built | 0 | 0 ns at tt, ss_cold, ff_cold, no figure at ss_hot | unmet |
| aac_overshoot_mid_pct (own, aac bench) | at most 10% | not built | 2.11 | 3.15% (ss_cold), no figure at ss_hot | unmet |
| aac_trim_margin_mid (own, aac bench) | at least 5% | not built | 32.1 | 11.1% (ff_cold) | met |
| bank_node_tune (own) | at least -0.2 V | -0.0767 V (ss_cold) | -0.0725 | -0.103 V (ff_cold) | met |
| tone_power_mismatch_ss_hot (own), 10 samples | at least -15 dBm | not built |  | -14.74 dBm (sample 8) | met |
| balance_mismatch_ss_hot (own), 10 samples | at most 6 dB | not built |  | 2.85 dB (sample 8) | met |
| spur_rejection (own) | at least 20 dB | 22.4 dB (ss_hot) | 25.4 | 22.1 dB (ss_hot) | met |
| gate_loop_gain (own) | at most 0.5 | 0.0572 V/V (ff_cold) | 0.0451 | 0.0574 V/V (ff_cold) | met |

At mid-tune and nominal codes the main bench puts the low tone at 4.90 GHz
and the high tone at 6.79 GHz at tt. The second form meets every start-up
row of the startup bench at every corner (11.8 ns at worst, the low band
added to the running high band at ss_hot), where the first loop ended three
of them at their windows. The added band uses the raise keyed on the other
tone being detected, cut at onset (the cut form; no restart of the running
band is kept, see the failure note on the second form). Its start at
ff_cold and ss_hot is given in the table below (startup bench, mid-tune,
same run): t90 of each tone, and its first peak and regulated level as
single-ended drain amplitude.

| Sequence | ff_cold t90 | ff_cold first peak / regulated | ss_hot t90 | ss_hot first peak / regulated |
| --- | --- | --- | --- | --- |
| low band alone | 4.74 ns | 0.397 / 0.293 V | 7.81 ns | 0.189 / 0.163 V |
| high band alone | 4.24 ns | 0.373 / 0.278 V | 7.85 ns | 0.178 / 0.154 V |
| both from off | 5.02 / 9.00 ns (low / high) | 0.401 / 0.290 V, 0.401 / 0.279 V | 8.19 / 6.83 ns | 0.181 / 0.167 V, 0.173 / 0.155 V |
| low added to the running high | 10.21 ns (the running high tone 7.14 ns) | 0.457 / 0.286 V | 11.84 ns (the running high tone never dips under 90%) | 0.162 / 0.161 V |
| high added to the running low | 8.14 ns (the running low tone 5.83 ns) | 0.422 / 0.272 V | 6.75 ns (the running low tone never dips under 90%) | 0.160 / 0.154 V |

The regulated single-ended drain amplitude of each tone (low / high, same
run, startup bench at mid-tune) is 0.230 / 0.215 V at tt, 0.161 to 0.167 /
0.154 to 0.155 V at ss_hot, 0.203 to 0.206 / 0.189 to 0.190 V at ss_cold and
0.286 to 0.293 / 0.272 to 0.279 V at ff_cold, 1.9 to 1 over the corners
against 1.6 to 1 with the first loop and 5 to 1 open loop. The window of
0.20 to 0.27 V is missed at ss_hot, on the high core at ss_cold and at
ff_cold (pending item amplitude_window). The first peak at ff_cold is 1.3
to 1.6 times the regulated level, so every bench that starts or adds a band
at ff_cold passes the 1.65 V gate-drain rating (1.89 to 2.30 V), and the
tune bench passes it at tt as well (1.67 V).

The ss_hot mismatch samples hold a weaker tone of -13.0 to -14.7 dBm and a
tone difference of 0.17 to 2.85 dB (main bench, ten samples), where the
first loop gave six of twenty samples under -15 dBm. Whether a clamp of vf
acts in the tt samples has not been read from the runs.

The second form also brought new misses. At the hardest rectangle corner
(low code 0 near 5.3 GHz with high code 2 near 6.6 GHz) the high tone lies
7.6 to 9.2 dB under the low tone at every corner, -15.4 dBm at tt and
-17.1 dBm at ss_hot, with the high trim at 12 to 68% of its range, so its
loop is not at a limit; the first loop held this point within 4.0 dB. The
low band at code 0 has the tank with the least loss and works near its
trim's floor there (at it at ff_cold, aac_trim_margin -1.9%), so it swings
0.342 V at tt; its tone lies at 0.204 V on the high drains, over the high
tone's own 0.120 V, and the high detector, which sees both, cuts the high
tone. A lower floor mended the balance (3.85 dB at tt, 5.82 dB at ss_hot,
scratch runs of the hard bench) but slowed the added bands' starts. A band
added to the running other band at the hardest corner is not settled within
its window at tt, ss_hot and ss_cold. The high band's cover is short by
37.9 MHz at ff_cold and 1.1 MHz at ss_cold, where the low tone at the top
of low code 2 pulls the high tone's lowest frequency at high code 1 up to
6.638 GHz (tune bench). High code 1 alone covers with 43.4 MHz to spare
with the low band off at code 1 and vtune_lo at 0 V, as the tune bench's
first screen holds it; an off band's code and tune pin still move the other
band's tone, and with vtune_lo at mid-range the high band alone does not
reach 6.6 GHz at ff_cold (failing). At ss_hot the aac bench's ibias step
moves the regulated envelopes by 2.2 to 2.8% only, too little to judge its
2% band. The failure note on the second
form gives these figures and its sixteen attempts.

The aac bench's settling after a 10 uA ibias step at mid-tune is 0 ns
(the envelope never leaves the 2% band after the span) with 2.1 to 3.2% of
overshoot at tt, ss_cold and ff_cold. The hard bench's steps at the hardest
corner gave a figure only at ff_cold (0 ns, 1.86%).

The model bench (section 6.1) estimates phase noise at 1 MHz of -110.2 to
-117.4 dBc/Hz for the low tone and -107.8 to -115.4 dBc/Hz for the high
tone over the corners (model, on the extracted cores, same run), and
agrees with the transistors' frequencies at mid-tune within 0.32%. The
estimate lies at least 10.2 dB inside rows pn_lo and pn_hi; that margin is
the Leeson estimate's, not the macro's, because the estimate leaves out the
varactor bias's low-frequency noise (section 6.1).

The coarse bank's differential admittance was run once with each bit off
and on (`make bank-q`, tt, schematic, on the cells of this release). The
capacitance and Q seen between each core's drains are listed below.

| Code | core_lo at 5.1 GHz | core_hi at 6.9 GHz |
| --- | --- | --- |
| 0 (both bits off) | 355 fF, Q 123 | 218 fF, Q 72 |
| 1 (bit 0 on) | 454 fF, Q 33 | 261 fF, Q 37 |
| 2 (bit 1 on) | 590 fF, Q 18 | 356 fF, Q 16 |

An on bit adds its capacitance at a branch Q near 9 (low core, bit 0), so
its switch, not the winding, sets the tank's loss at the lower codes. The
schematic's devices are the drawn cores' (72 low and 44 high varactor
fingers, the larger high bank), without the extraction's wiring and
finger-by-finger gate capacitance.

The start-up envelopes at mid-tune are plotted below (startup bench, tt,
extracted cores, from the same run).

![Start-up envelopes](doc/startup_tt.png)

The open-loop gains against the other tone's gate swing are plotted below
(loop bench, tt, extracted cores, from the same run).

![Loop gain against swing](doc/loop_tt.png)

## 4. Layout

Both cores are drawn in Magic by `layout/core_lo.tcl` and `layout/core_hi.tcl`,
which share `layout/core.tcl` and take every device size from the cores'
schematic netlists, so a changed schematic is drawn again by `make layout`.
The pair is common-centroid (dummy, M1, M2, M2, M1, dummy) inside a
substrate tie ring, with the two tail halves on either side of it. The bank,
coupling MIMs, varactors and their resistors are mirrored about the tank's
axis, p side left. The drain and gate terminals end on TopMetal2 at the top
edge, where the transformer lands, 6 um wide for the drains and 4 um for the
gates. Every port and the nets that the benches probe (tail, vgate_p,
vgate_n, b0_p, b0_n, b1_p, b1_n) are labelled on metal in the top cell.

The figures of each drawn core are listed below (`signoff run
signoff/core_lo.toml --only drc,lvs,pex` and its core_hi twin, on the cells
of this release, extracted).

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
| --- | --- | --- | --- | --- | --- |
| core_lo | 169.9 x 150.1 um | 25,513 um2 | 744.5 fF | no violation | 44 devices, 12 ports match |
| core_hi | 132.9 x 131.7 um | 17,506 um2 | 516.6 fF | no violation | 32 devices, 12 ports match |

Each core's configuration of kind analog also holds its tone's open-loop
gain against the running other tone on the extracted core, at every corner.
Both configurations gave SIGNOFF PASS in the CI job on a fresh clone of this
release, with the figures below (loop_lo and loop_hi benches, extracted).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| loop_gain_lo (core_lo) | at least 1 | 3.72 | 1.88 | 2.99 | 6.11 |
| loop_gain_hi (core_hi) | at least 1 | 4.37 | 2.07 | 3.48 | 7.29 |

The planted layout fault (`tests/faults/pair_gate_both_bars.patch`, one
inner half of the pair with its top gate pads also on the g_p bar) is
caught by core_lo's LVS.

The wiring capacitance is signoff's extraction total (capacitance only).
Density and antenna rules are not run by the sign-off command on these
cells. Magic extracts each finger as its own device, and the kit's model
gives 16 single fingers of the pair 27% more gate capacitance than the
schematic's 16-finger device. The cores were resized for that and for the
wiring (failure note on the tanks of the extracted cores).

![core_lo layout](doc/core_lo_layout.png)

![core_hi layout](doc/core_hi_layout.png)

## 5. Design notes

The transformer model has drain windings of 1.0 nH (low) and 0.89 nH (high),
differential, with gate windings 5.33 times larger (beta = 1.5), k_dd = 0.3,
k_dg = 0.65 and k_gg = 0.1, and Q = 12 at 6 GHz and 27 C with the top-metal
temperature coefficient. `python3 -m slatone.resonance` prints its four modes
(5.07, 7.05, 10.8 and 21.6 GHz with capacitance estimates for the extracted
cores, model), the mode ratios at both cores, and a competition figure. The
plan's levels (1.0 and 0.6 nH) gave a figure of 1.88 and only the high tone
ever ran. The levels above give 0.098. The high winding was 1.2 nH on the
schematic and was shortened to 0.89 nH when the extracted high tank came out
7% low, with a larger high bank and varactor that keep the codes' spread and
the tuning range (failure note on the tanks of the extracted cores). The history is
kept in the design review and the failure notes under `doc/`.

The 1.2 V supply sets the swing. The pair's gate sits near 1.0 V through its
gate-winding centre tap, so only 0.2 V of the gate-drain rating goes to DC,
and the rest must hold the sum of both tones on drain and gate in antiphase.
The bulk junction capacitance of the wide low pair and of the bank switches
is part of the tank. When the low pair was cut from 30 to 16 fingers to raise
its overdrive against the high tone, the gate winding lost about 75 fF a
side, which moved the low tone up by 300 MHz (loop bench at tt, schematic) and
changed the mode shapes, so a MIM capacitor on each low gate restores that
load. It was 75 fF on the schematic and is 29 fF on the drawn core, because
the extracted pair, simulated finger by finger, carries 24 fF more gate
capacitance a side and the gate wiring about 20 fF. For the same reason the
low varactors have 72 fingers of 5 um, where the schematic had 80. The high
varactors grew from 32 to 44 fingers, because the drawn core's fixed
capacitance had cut the high band's tuning range.

Each band's amplitude loop (cell aac, a hand-written SPICE subcircuit) is
the loop's second form. A square-law detector on its own core's drains,
through 0.8 of the drain swing on coupling capacitors, is compared with a
replica held at vamp and at a threshold line from rppd, so the detector's
threshold drops out. The error current (replica minus detector) charges a
200 fF capacitor behind 5 kohm (node vf), and vf drives a degenerated NMOS
transconductor whose PMOS mirror feeds the band's tail line sixteen times
over, up to about 1 mA. The tail device's gate therefore no longer sets the
loop's pole. vf is clamped between vfloor and vtop, each made by a
quarter-size copy of the transconductor at its current, and is held at
vstart, made the same way at 3.9 uA, from the enable until onset or a
time-out of about 6 ns. Onset is a rise of the detector current above its
value sampled while the band was off, so the other band's tone on this
band's drains does not release the hold. While the other band's tone is
detected and this band is held, the tail line gets a raise of about 75 uA
that is cut at onset: that is the form chosen for a band added to the
running other band (failure note on the loop's second form, which also
records the restart of the running band that was tried and dropped). The
references run whether or not the band is enabled, so the detector is
settled at the enable edge.

The regulated drain amplitudes at mid-tune are listed below (startup
bench's three sequences at the four corners in the whole sign-off run of
section 3, extracted cores; single-ended, the differential drain envelope
halved, mean of the last 3 ns of each sequence; the first peak is the
envelope's largest value in any sequence).

| Corner | Low tone, regulated | High tone, regulated | First peaks, low and high | First circuit open loop, low and high (startup bench, schematic) |
| --- | --- | --- | --- | --- |
| tt | 0.230 to 0.231 V | 0.214 to 0.216 V | 0.304 and 0.287 V | 0.28 and 0.38 V |
| ss_hot | 0.161 to 0.167 V | 0.154 to 0.155 V | 0.189 and 0.178 V | 0.15 and 0.20 V |
| ss_cold | 0.203 to 0.206 V | 0.189 to 0.190 V | 0.261 and 0.236 V | not recorded |
| ff_cold | 0.286 to 0.293 V | 0.272 to 0.279 V | 0.457 and 0.422 V | 0.51 and 0.76 V |

The spread is about 1.9 to 1 against 5 to 1 open loop. The start value is
one current from the bias reference and does not track process and
temperature, while the holding level of vf spans about five times in
current over the corners, so the first peak at ff_cold passes the
gate-drain rating (section 9). At ss_hot both tones, and at ss_cold the
high tone, sit under the 0.20 V floor of the plan's window, and at ff_cold
both lie over its 0.27 V top (pending item amplitude_window). In the aac
bench at mid-tune the low trim sits at 12 to 63% of its range and the high
trim at 11 to 63% over the corners.

## 6. Verification

Each bench is a plain ngspice deck in `benches/`, fed through real source
impedances (200 ohm CMOS drivers, a 1 kohm tune DAC, a supply with 0.2 ohm
and 1 nH of bond wire), with 250 fF of pad and ESD load and 50 ohm behind a
bias tee on each output, and no initial condition. ngspice devices make no
noise in transient, so a seeded trrandom current across each tank stands in
for the noise of every device there, with sigma = i_n sqrt(1 / (2 ts)) for
ts = 10 ps. i_n is the noise current across each tank from the model bench's
.noise run at the operating point (tt, extracted cores): 12.4 pA/rtHz low and
10.3 pA/rtHz high, so sigma is 2.77 and 2.30 uA. The previous release sized
it from the windings' loss alone (4kT/Rp with Rp of 323 and 556 ohm), 1.60
and 1.22 uA. A Python post script in `slatone/post/` reads each raw file and
prints the figures.

The benches are listed below.

| Bench | Runs | Figures |
| --- | --- | --- |
| main | concurrent from off, both tunes 0.6 V, nominal codes, 50 ns | weaker_tone_dbm, tone_diff_db, imd_rejection_db, spur_rejection_db, power_mw, f_lo_ghz, f_hi_ghz |
| tune | up to three screens, each band alone at tune 0 and tune max with its codes applied while the band is off; then the best pair from off at an in-band set point and through the four tune corners, 100 ns; where the best low code alone ends above 5.3 GHz, the best high code beside the next low code up, from off at both tunes 0 through the four tune corners, 74 ns | lo_cover_mhz, hi_cover_mhz, lo_range_pct, vgd_peak_v, tune_weaker_tone_dbm, tune_tone_diff_db, tune_imd_rejection_db, bank_node_low_v, pairs used, coexistence table |
| startup | mid-tune: low then high added at 24 ns, high then low added, both from off, 47 ns a run | t90_lo_ns, t90_hi_ns, t90_con_ns, vgd_peak_v, bank_low_v |
| hard | the hardest rectangle corner (5.3 with 6.6 GHz) reached once a corner by a tune search of short looks taken after the loops settle; at the point found, both bands from off, then the low band alone with the high band added at 24 ns and ibias stepped by 10 uA at its pin and back, then the high band alone with the low band added | corner_margin_mhz, weaker_tone_dbm, tone_diff_db, imd_rejection_db, t90_lo_ns, t90_hi_ns, t90_con_ns, add_lo_t90_con_ns, add_hi_t90_con_ns, vgd_peak_v and bank_low_v of each record, settle_ns, overshoot_pct, trim_margin_pct |
| rect | the other three rectangle corners, each searched and started from off | t90_con_ns, corner_margin_mhz, weaker_tone_dbm, tone_diff_db, imd_rejection_db, vgd_peak_v, bank_low_v |
| aac | both bands running at mid-tune, ibias stepped by 10 uA at its pin at 50 ns and back at 71 ns, 99 ns | settle_ns, overshoot_pct, trim_margin_pct (the trim's position before each step), per-edge figures |
| loop | each pair's gates driven with the loop opened and both amplitude loops on, each tone at 50 mV against the other swept through its running swing at 0.6 to 1.8 V in four steps, 45 ns a run; AC return ratio of the gate loop at 12 to 30 GHz | gain_min, gate_loop_peak, gate_loop_gain |
| model | the model's own block runs through the corner's header and netlist (AC of the transformer model, AC of the assembly with port sources in place of the transformer over drain and gate offsets and over tune and code, DC transfer of each pair, .noise at the operating point) and one concurrent transient at mid-tune, 50 ns (`slatone.model`, section 6.1) | pn_lo_dbchz, pn_hi_dbchz, f_error_pct, loaded Q, noise factor, signal power, imd_rejection_db (model), tank noise current, poly share |
| code_step_lo, code_step_hi | outside CI (`make code-step`, four corners): the band alone at code 3, its enable falls, its code goes to 0 2 ns later, and the band is enabled again once its switch nodes are back over half of vbank | recharge time of each bit, code_to_enable_ns, lowest switch node over the release and the restart |
| loop_lo, loop_hi | the loop bench's sweep of one tone against the running other, for the configurations of the drawn cores (`signoff/core_lo.toml`, `signoff/core_hi.toml`), with the other blocks included by the deck | gain_lo_running_hi or gain_hi_running_lo |

The gate-loop gain is the largest real part of the differential gate-loop
return ratio over 12 to 30 GHz, with both amplitude-loop states. It equals
the gain where the locus crosses zero phase, and bounds it from above where
the locus never reaches zero phase.

The sign-off command `signoff` is a tool that the project needs. It runs
every bench at the four corners of the specification (tt, ss_hot, ss_cold,
ff_cold), the main bench over ten fixed-seed mismatch samples at tt, and the
planted faults, and holds each figure to its row. Only a last line of
SIGNOFF PASS is a sign-off. Every row, cell and fault that is not met yet
stands in `signoff/pending`, with its reason and best figure, and CI prints
that list.

The planted faults are patches that the sign-off command applies to a copy
of the project. They are listed below.

| Fault | Slip | Caught by |
| --- | --- | --- |
| `tests/faults/crossed_follower_taps.patch` | each follower taps the other band's tank | concurrent_typ (main bench) |
| `tests/faults/half_amplitude_reference.patch` | the low band's amplitude reference mirror drawn at 2 um instead of 4 um | pn_lo (model bench), not caught on the second form: in the whole sign-off run of section 3 the fault moved pn_lo at ss_hot from -110.16 to -107.13 dBc/Hz only, because the second form holds the low tone at a lower swing (pending item); with the first loop, scratch runs of the model bench on a patched copy held the low tone at 2 mV or less at every corner |
| `tests/faults/pair_gate_both_bars.patch` | one inner half of the low pair with its top gate pads also on the g_p bar | LVS of core_lo |

### 6.1 Model

The model (`slatone/model/`) reads like its equations, and the model bench
(`python3 -m slatone.model.bench`, a command bench of the sign-off
configuration) takes every parameter from simulations that it makes at the
corner, through the corner's header and netlist with both cores extracted.

| Part | Simulation | Equation |
| --- | --- | --- |
| transformer | AC of the four windings at 0.5 GHz and at both tones | Y = (R + jwL)^-1 + jwC_lead |
| tank loads | AC of the assembly with port sources in place of the transformer, tail lines held at their running levels through 1 H: each core's 2 x 2 admittance over a 9 x 9 grid of drain and gate offsets, and against tune from -0.45 to 1.65 V for every code | two-tone describing function <Y(v) 2 sin^2 theta>, the varactors read through their gate swing |
| frequency | the above | det(Y_passive + g Y_gain) = 0 for real w and g, Y_gain the pairs' non-reciprocal transadmittance |
| loaded Q, Rp | the above | (w0/2) abs(d phase/dw) and abs(Z) of the passive tank at the own drain |
| intermodulation | DC transfer of each pair, differential drain current against differential gate voltage | two-tone lines of the transfer, products through the passive tank |
| phase noise | .noise at the operating point, noise current across each tank | L = 2FkT/Ps (1 + (f0/(2 QL df))^2), F = i_n^2 / (4kT/Rp), Ps = A^2/(2Rp) |
| reference | one concurrent transient at mid-tune and nominal codes, 50 ns | tones, regulated amplitudes, operating point |

Each tone's drain amplitude is the level that its amplitude loop holds in
the transient, and the mode shapes that carry it to the other windings are
the model's own eigenvectors. The pairs' transcapacitance stays in the gain
(failure note on the model's frequency). Every phase-noise figure is an
estimate: the 1/f^3 region is left out, because ngspice gives no
upconversion of flicker noise, and the tail's and the loops' noise reach
the tank only as common mode at the operating point, so .noise does not
count them. The estimate also leaves out the low-frequency noise of the
varactor bias (the vvar generator and each varactor gate's bias resistor),
which the varactors turn directly into frequency noise, so it is not a
bound on the macro's phase noise. The bench also prints the power bound (2/pi) I A of a pair that
switches its whole tail current, and the share of the cores' poly
resistors in the tank noise, which must not be zero.

The model's figures of the whole sign-off run of section 3 are listed
below (model, on the extracted cores).

| Corner | f_lo model / transient (GHz) | f_hi model / transient (GHz) | QL lo, hi | F lo, hi | Ps lo, hi (uW) | Bound (2/pi) I A lo, hi (uW) | pn_lo, pn_hi (dBc/Hz) | imd model / main bench (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 4.915 / 4.904 | 6.773 / 6.787 | 10.0, 12.3 | 2.65, 2.36 | 381, 257 | 573, 367 | -114.6, -112.4 | 37.1 / 40.5 |
| ss_hot | 4.863 / 4.848 | 6.727 / 6.735 | 7.6, 9.0 | 2.37, 2.09 | 298, 207 | 506, 328 | -110.9, -108.6 | 34.1 / 38.2 |
| ss_cold | 4.885 / 4.873 | 6.746 / 6.757 | 10.3, 12.4 | 2.58, 2.32 | 285, 194 | 447, 290 | -114.5, -112.1 | 37.4 / 39.2 |
| ff_cold | 5.012 / 5.002 | 6.867 / 6.886 | 13.0, 16.3 | 2.87, 2.62 | 376, 250 | 522, 335 | -117.0, -114.9 | 39.9 / 37.2 |

The noise current across the tanks is 10.3 to 14.7 pA/rtHz (low) and 8.6
to 12.4 pA/rtHz (high) over the corners. The windings take 28 to 37% of it,
the cores' poly resistors 0.3 to 0.6%, and the pairs, varactors and bank
switches most of the rest. The describing-function gain of the pairs is
1.4 to 2.3 times what the tank's loss takes (g of 0.44 to 0.74), which the
bench prints as gain_share. The curves of the model, frequency against tune
for every code and phase noise against offset, are in the datasheet.

## 7. Getting started

A fresh machine needs two commands, run from the project's root:

```
bash .ci/run            # installs, builds the netlists, runs the tests and the whole sign-off
python3 -m pytest -q    # the measurement tests alone
```

`.ci/run` installs make and patch (apt) where they are missing and the
Python packages of `requirements.txt` (numpy, scipy, matplotlib, spicelib,
pytest, klayout, pillow), and needs ngspice, xschem, magic, klayout, netgen
and `signoff` on the PATH. It runs `signoff run` on every configuration in
`signoff/`, one after another, and prints each one's time. `make` builds three things
into `build/`:

| Target | Output | Contents |
| --- | --- | --- |
| netlists | `build/cells/*.spice` | leaf-cell netlists from the xschem schematics; fails on a missing symbol, a wrong port order, a device outside the kit or stale junction areas |
| layout | `build/layout/core_lo.gds`, `core_hi.gds` | the drawn cores from their Magic scripts, which read every size from the cores' netlists; fails on any Magic error |
| merged | `build/merged/core_lo.spice`, `core_hi.spice` | signoff's extraction of each core with each group of parallel fingers as one instance (`slatone.fingers`), which every configuration simulates |

Raw files are read with spicelib. One bench at one corner runs with
`signoff sim signoff/slatone.toml BENCH --corner tt`, and a drawn core's
DRC, LVS and extraction with
`signoff run signoff/core_lo.toml --only drc,lvs,pex`. Two runs
outside CI have make targets: `make crossings` runs the main and loop
benches at four crossing corners and writes build/signoff/crossings/crossings.rst, and
`make bank-q` prints the coarse bank's admittance with each bit off and on.

The datasheet (`doc/datasheet.rst`) takes its results tables from
`doc/datasheet_results.rst`, which `make datasheet` writes from a whole
sign-off run folder (`RUN`, by default `build/signoff/slatone`) with
`python3 -m slatone.datasheet`, together with the plots of the spectrum,
frequency against tune, phase noise, start-up and loop gain. The layout
pictures come from the built GDS:

```
make datasheet
python3 -m slatone.layout_plot build/layout/core_lo.gds doc/core_lo_layout.png --title "core_lo, drawn (layout/core_lo.tcl)"
python3 -m slatone.layout_plot build/layout/core_hi.gds doc/core_hi_layout.png --title "core_hi, drawn (layout/core_hi.tcl)"
```

## 8. Run time

The seconds for each bench and corner below are the times of the whole
sign-off run of section 3 on 8 cores, one ngspice thread a run, with every
bench and corner in one pool of runs, on the extracted cores with their
fingers merged (section 7) and nothing else running. Each is taken from its
run folder, from the deck's command file (for the model bench, its first
file) to the last file written.

| Bench | Transient at one corner | Seconds a corner |
| --- | --- | --- |
| loop | AC sweeps and eight 45 ns runs | 603 to 691 |
| hard | search looks at the hardest corner, then the record from off, each band added and the ibias steps | 555 to 671 |
| tune | up to three screens and two concurrent runs, at most 100 ns each | 625 to 663 |
| rect | three corners, each searched and started | 423 to 493 |
| startup | three sequences of 47 ns | 216 to 238 |
| aac | two points at mid-tune with an ibias step | 204 to 217 |
| model | one 50 ns run and its block runs (about 300 AC points, 61 DC points, two .noise runs) | 151 to 158 |
| main | one 50 ns run, and 10 mismatch samples at tt and 10 at ss_hot | 105 to 108, samples 98 to 124 (tt) and 103 to 113 (ss_hot) |

The spec check took 1836 s and the planted faults' reruns 210 s, 34 min
6 s in all for slatone's configuration, against 2788 and 205 s in the
previous landing's whole run under a loaded machine. The hard bench now
makes the search of the hardest corner once a corner for every record
that needs its point, so the hard_add_lo and hard_add_hi benches and the
aac bench's own search are gone. That is still over the 30 minutes that CI
may take on 8 cores, and the loop, hard and tune benches pass the 10
minutes that one bench may take at one corner (the hard and tune benches
are given 60 minutes a run in the configuration, so that a loaded machine
does not end them). Both stand in `signoff/pending`. The drawn cores add
their own configurations (section 4), whose loop benches run one sweep
each.

The CI job (`.ci/run`) ran once on a fresh clone of this release's
circuits, benches and model, with HOME set to an empty folder, and took
55 min 47 s in all on 8 cores: the tests 107 s (585 passed), core_hi's
configuration 401 s and core_lo's 470 s (each SIGNOFF PASS), and slatone's
2357 s (spec 2160 s, faults 197 s). Its values.csv is identical to that of
the whole run of section 3. Slatone's configuration held open only the
items of `signoff/pending`, and its last line was:

```
SIGNOFF OPEN slatone (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

After that run no circuit, bench or configuration changed. Only text
changed: this paragraph, section 9's paragraph on attempts 11 to 16, the
pending list's reasons (CI time, the cause of the hardest corner's
imbalance, and the figures of attempts 9 to 16), the failure note on the
second form and the sentences of the README and the datasheet that give
that cause. The whole run on attempt 15, which was not kept, is described
in section 9.

## 9. Open items

`signoff/pending` lists what is not met: the rows of section 3 marked
unmet, the planted half-size amplitude reference that pn_lo no longer
catches on the second form, the amplitude window at ss_hot, on the high
core at ss_cold and at ff_cold, and the run times of CI and of three
benches (section 8).

The main open design problems of the second form are three. Its start
value and raise are each one current from the bias reference and do not
fall at the fast corner, so every start or added band at ff_cold passes the
gate-drain rating (1.89 to 2.30 V). At ff_cold the trim works near its
floor, so the floor's tail current, not the target, sets the swing there;
a lower floor or a smaller fixed part of the tail line brought the swing
into the window but slowed the starts (attempts 8 to 10 in the failure
note on the second form, scratch runs, not kept). At the hardest rectangle corner the
high tone lies 7.6 to 9.2 dB under the low tone, because the low band at
code 0 works at its trim's floor and its tone on the high drains makes the
high loop cut the high tone, and an added band there is not settled within
its window at three corners. The high band's cover at ff_cold is short
by 37.9 MHz, because the low tone at the top of low code 2 pulls the high
tone's lowest frequency up; a target falling with vdd lowered the level by
about 1 dB and moved the cover by 1.4 MHz only (failure note on the second
form, attempt 7), so the cover needs the high bank or tune range rather
than the level. The aac bench's 10 uA ibias step is too small to judge a 2%
band at ss_hot, where the second form holds the swing within 2.2 to 2.8%.

Attempts 11 to 16 of the second form (failure note on the second form,
scratch runs on the extracted cores, none kept) removed the fixed 75 uA of
each tail line so that the trim's floor can reach the hardest corner's
low-loss tank, damped the loop that then rang at about 170 MHz at ff_cold
with 0.8 pF behind 2.5 kohm, and made the start and the floor fall with
vdd through a sink of (vdd - 2 Vgs) / 10 kohm. One whole sign-off run on
attempt 15 in the working tree met every start of the startup bench, the
hardest corner's tone difference (5.73 dB at worst), the trim margins and
the amplitude window at ff_cold, lowered the peaks at ff_cold to 1.77 to
2.11 V and caught the planted half-size amplitude reference again. It was
not kept, because without the fixed part the tail line runs short at
ss_hot: the loop bench's starting tone there had a gain of 0.998 (row
loop_gain without a figure), four of the ten ss_hot samples fell under
-15 dBm (-15.55 dBm at worst) and rect_tone_power fell to -15.15 dBm.
The next attempt is a fixed part of the tail line that falls with vdd.

The bank admittance of `make bank-q` was run again on the cells of an
earlier landing (schematic), and the cores have not changed since. A coarse
code changed while its band runs has not been simulated; the time from a
code change to the enable is given in the datasheet (section 3, code-step
benches). After a bit is turned off with its band off, its nodes take tens
of ns to return to vbank, so the tune bench turns bits only on within a run.

Two things in the extraction of the drawn cores are left as they are. One
p-side varactor finger of each core is given the whole vss substrate-tie
diffusion as its source area (about 1810 um2 and 3.2 mm of perimeter in
core_lo, 1450 um2 and 2.3 mm in core_hi),
which puts a p+ to n-well junction between vss and vtune that the layout
does not have; it loads only the tune pin, which the benches hold static.
The body capacitance of each rppd lands on a node of its own that the
extraction holds with 1e15 ohm, so it is lost from the resistor's ends
(about 7 fF at most).
