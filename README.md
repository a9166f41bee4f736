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
| aac | `cells/aac.sch` | amplitude loop, one instance a band: square-law detector on the own drains, replica at zero swing, cascoded comparison, integrator, tail trim, fast attack and start current |
| buf | `cells/buf.sch` | two NMOS source followers with their sinks, one instance a band |
| xfmr | `spice/xfmr.sp` | lumped four-winding transformer model (Q = 12 at 6 GHz) |
| slatone | `spice/slatone.sp` | assembly, 15 ohm in each drain centre tap, and wire-load estimates between the cells |

The kit has no thin-oxide varactor model. Each varactor is an sg13_lv_pmos
whose n-well is on the tune pin and whose source and drain are on vss. Its
gate is AC-coupled to the tank through cap_cmim and biased through a poly
resistor from vvar (0.9 V), a level of the bias block that does not follow
vdd. Source and drain sit on vss rather than on the tune pin, because a
PMOS with its junctions on the well inverts at the top of the tune range and
its capacitance turns back up (see the failure notes).

## 2. Pins

The macro's pins are listed below.

| Pin | Type | Range | Function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.08 to 1.32 V | all blocks |
| ibias | input | 100 uA into the pin, at most 0.6 V | reference current |
| en_lo, en_hi | input | CMOS, 1 = on | band enables |
| cb_lo0, cb_lo1, cb_hi0, cb_hi1 | input | CMOS, 1 = capacitor in | coarse codes |
| vtune_lo, vtune_hi | input | 0 to 1.2 V | varactor wells |
| out_lo_p, out_lo_n, out_hi_p, out_hi_n | output | DC near 0.6 V | follower outputs into an AC-coupled 50 ohm load |

## 3. Results

The table below gives every row of the specification and the project's own
rows from one whole sign-off run (`signoff run signoff/slatone.toml`) of the
design as committed here, made before the CI run on a fresh clone. Every
figure is from the schematic, because no cell is drawn yet. The worst column
is the worst of the four corners, or of the ten mismatch samples. Rows
marked unmet stand in `signoff/pending` with their reasons.

| Row | Limit | tt | Worst (corner) | Status |
| --- | --- | --- | --- | --- |
| concurrent_typ, weaker tone | at least -15 dBm | -10.24 dBm | tt only | met |
| tone_power | at least -15 dBm | -10.2 | -13.0 dBm (ss_hot) | met |
| lo_band | at least 0 MHz | 96.5 | 51.0 MHz (ss_hot) | met |
| lo_range (stretch) | at least 15% | 34.6% | 30.2% (ff_cold) | met |
| hi_band | at least 0 MHz | 217.9 | 84.1 MHz (ff_cold), low code 2 beside high code 1 | met |
| balance | at most 6 dB | 1.38 | 1.5 dB (ss_cold) | met |
| balance_mismatch, 10 samples | at most 6 dB | | 5.39 dB (sample 2) | met |
| imd | at least 20 dB | 36.6 | 33.0 dB (ff_cold) | met |
| startup_lo | at most 20 ns | 11.8 ns | 11.8 ns (tt) | met |
| startup_hi | at most 20 ns | 12.6 ns | 12.6 ns (tt) | met |
| startup_con | at most 20 ns | 22.95 ns (window end) | 22.95 ns (tt, ss_cold, ff_cold) | unmet |
| loop_gain | at least 1 | 3.88 | 1.98 (ss_hot) | met |
| vgd_peak | at most 1.65 V | 1.45 | 1.66 V (ff_cold) | unmet |
| vgd_peak_startup | at most 1.65 V | 1.31 | 1.74 V (ff_cold) | unmet |
| power | at most 36 mW | 25.4 mW | tt only | met |
| pn_lo, pn_hi, pn_lo_stretch, model_agree | model | | | not built |
| tune_tone_power (own) | at least -15 dBm | -9.57 | -11.2 dBm (ss_hot) | met |
| tune_balance (own) | at most 6 dB | 1.3 | 1.3 dB (tt) | met |
| tune_imd (own) | at least 20 dB | 34.6 | 30.4 dB (ss_cold) | met |
| bank_node_startup (own) | at least -0.2 V | -0.0739 | -0.0819 V (ss_cold) | met |
| hard_startup_lo (own) | at most 20 ns | 8.62 | 23.0 ns (ss_cold) | unmet |
| hard_startup_hi (own) | at most 20 ns | 23.0 ns (window end) | 23.0 ns (tt, ss_hot) | unmet |
| hard_startup_con (own) | at most 20 ns | 16.7 | 23.2 ns (ss_hot) | unmet |
| hard_startup_add_lo (own) | at most 20 ns | 22.95 ns (window end) | 22.95 ns (every corner) | unmet |
| hard_startup_add_hi (own) | at most 20 ns | 22.95 ns (window end) | 22.95 ns (every corner) | unmet |
| vgd_peak_hard (own) | at most 1.65 V | 1.29 | 1.61 V (ff_cold) | met |
| vgd_peak_hard_add_lo (own) | at most 1.65 V | 1.48 | 1.87 V (ff_cold) | unmet |
| vgd_peak_hard_add_hi (own) | at most 1.65 V | 1.28 | 1.49 V (ff_cold) | met |
| bank_node_hard (own) | at least -0.2 V | -0.0565 | -0.0773 V (ss_cold) | met |
| bank_node_hard_add_lo (own) | at least -0.2 V | -0.0661 | -0.0791 V (ss_cold) | met |
| bank_node_hard_add_hi (own) | at least -0.2 V | -0.0587 | -0.0695 V (ss_cold) | met |
| rect_corner_hard (own) | at least 0 MHz | -14.5 | -14.5 MHz (tt) | unmet |
| rect_tone_power_hard (own) | at least -15 dBm | -11.7 | -14.7 dBm (ss_hot) | met |
| rect_balance_hard (own) | at most 6 dB | 3.07 | 3.93 dB (ss_hot) | met |
| rect_imd_hard (own) | at least 20 dB | 33.5 | 32.0 dB (ff_cold) | met |
| rect_con (own) | at most 20 ns | 13.3 | 39.0 ns (ss_cold) | unmet |
| rect_corner (own) | at least 0 MHz | 23.1 | 17.0 MHz (ff_cold) | met |
| rect_tone_power (own) | at least -15 dBm | -10.5 | -13.3 dBm (ss_hot) | met |
| rect_balance (own) | at most 6 dB | 1.65 | 1.76 dB (ss_cold) | met |
| rect_imd (own) | at least 20 dB | 27.2 | 27.2 dB (tt) | met |
| vgd_peak_rect (own) | at most 1.65 V | 1.34 | 1.64 V (ff_cold) | met |
| bank_node_rect (own) | at least -0.2 V | -0.0671 | -0.0834 V (ss_cold) | met |
| aac_settle_ns (own) | at most 5 ns | no figure | no figure at any corner | unmet |
| aac_overshoot_pct (own) | at most 10% | no figure | no figure at any corner | unmet |
| bank_node_tune (own) | at least -0.2 V | -0.0706 | -0.0773 V (ss_cold) | met |
| spur_rejection (own) | at least 20 dB | 26.3 | 25.2 dB (ss_cold) | met |
| gate_loop_gain (own) | at most 0.5 | 0.034 | 0.044 (ff_cold) | met |

At mid-tune and nominal codes the main bench puts the low tone at 4.975 GHz
and the high tone at 6.777 GHz at tt. Both bands start from off at the other
three rectangle corners at every process corner, and at the hardest corner
(5.3 with 6.6 GHz) the search reaches it at ss_hot, ss_cold and ff_cold
(2.1 to 27.7 MHz beyond it) and falls 14.5 MHz short at tt. A band added to the running other band at the
hardest corner starts late at every corner, and its overshoot at ff_cold
exceeds the rating. No sequenced start was built. The strongest line other
than the tones and their harmonics sits 25.2 to 26.3 dB under the weaker
tone at any output (main bench). With the high tune at 0 and the low tune
at its top the high tone stops beside low code 1, the best single-band low
code, at tt and ss_hot. The high cover therefore takes low code 2 beside
the best high code 1, where the tones stay further apart (tune bench).

The coarse bank's differential admittance was run once with each bit off
and on (`make bank-q`, tt, schematic, on the cells of this release). The
capacitance and Q seen between each core's drains are listed below.

| Code | core_lo at 5.1 GHz | core_hi at 6.9 GHz |
| --- | --- | --- |
| 0 (both bits off) | 387 fF, Q 148 | 166 fF, Q 53 |
| 1 (bit 0 on) | 486 fF, Q 36 | 201 fF, Q 29 |
| 2 (bit 1 on) | 623 fF, Q 19 | 277 fF, Q 13 |

An on bit adds its capacitance at a branch Q near 9 (low core, bit 0), so
its switch, not the winding, sets the tank's loss at the lower codes.

The start-up envelopes at mid-tune are plotted below (startup bench, tt,
schematic, from the same run).

![Start-up envelopes](doc/startup_tt.png)

The open-loop gains against the other tone's gate swing are plotted below
(loop bench, tt, schematic, from the same run).

![Loop gain against swing](doc/loop_tt.png)

## 4. Design notes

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

Each band's amplitude loop (cell aac) compares a square-law detector on its
own core's drains with a replica held at vmid plus and minus a threshold
from a 25 uA line through rppd, so the detector's threshold drops out and
the balance lies where the gate swing is sqrt(2) times the threshold. The
drains reach the detector through a cap_cmim divider of one half, so the
other tone's share on the drains enters squared. The difference current
charges an integrator (0.15 pF behind a 21 kohm zero) that sets a PMOS trim
current into the band's tail line on top of a 75 uA floor (0.3 mA of
tail). The tail line's diode is wide and carries no decoupling capacitor, so
the line follows the trim in about 1 ns. The trim is limited to 36 times the
replica current. While the fast-attack comparator sees the detector 2%
over the replica, the trim is cut and the integrator node is pulled up. When the band is enabled
the trim starts from a mirror of the threshold line (100 uA into the start
diode), less the current of a PMOS biased from vamp that conducts only at
high supply, because the fast corner needs less start current. The
references run whether or not the band is enabled, so the detector is
settled at the enable edge.

The regulated drain amplitudes at mid-tune with both bands started from
off are listed below (scratch copy of the main bench with the drains saved,
40 ns, on the design as committed, schematic; single-ended, over the last
2 ns).

| Corner | Low core | High core | First circuit open loop, low and high (startup bench) |
| --- | --- | --- | --- |
| tt | 0.237 V | 0.212 V | 0.28 and 0.38 V |
| ss_hot | 0.183 V | 0.167 V | 0.15 and 0.20 V |
| ss_cold | 0.207 V, still falling slowly | 0.185 V | not recorded |
| ff_cold | 0.269 V | 0.243 V | 0.51 and 0.76 V |

The spread is 1.5 to 1 against 5 to 1 open loop. At ss_hot the trim reaches
its limit, so both tones sit under the 0.20 V floor of the plan's window.
At ss_cold the envelopes ring once after the start and then drift for tens
of ns. The high tone sits under the low one at every corner because the low
tone's share on the high drains adds to the high detector's reading.

## 5. Verification

Each bench is a plain ngspice deck in `benches/`, fed through real source
impedances (200 ohm CMOS drivers, a 1 kohm tune DAC, a supply with 0.2 ohm
and 1 nH of bond wire), with 250 fF of pad and ESD load and 50 ohm behind a
bias tee on each output, and no initial condition. ngspice devices make no
noise in transient, so a seeded trrandom current across each tank stands in
for its thermal noise, with sigma = sqrt(4kT/Rp / (2 ts)) for ts = 10 ps and
Rp of 323 ohm (low) and 556 ohm (high) from the winding loss. A Python post
script in `slatone/post/` reads each raw file and prints the figures.

The benches are listed below.

| Bench | Runs | Figures |
| --- | --- | --- |
| main | concurrent from off, both tunes 0.6 V, nominal codes, 50 ns | weaker_tone_dbm, tone_diff_db, imd_rejection_db, spur_rejection_db, power_mw, f_lo_ghz, f_hi_ghz |
| tune | up to three screens, each band alone at tune 0 and tune max with its codes applied while the band is off; then the best pair from off at an in-band set point and through the four tune corners, 100 ns; where the best low code alone ends above 5.3 GHz, the best high code beside the next low code up, from off at both tunes 0 through the four tune corners, 74 ns | lo_cover_mhz, hi_cover_mhz, lo_range_pct, vgd_peak_v, tune_weaker_tone_dbm, tune_tone_diff_db, tune_imd_rejection_db, bank_node_low_v, pairs used, coexistence table |
| startup | mid-tune: low then high added at 24 ns, high then low added, both from off, 47 ns a run | t90_lo_ns, t90_hi_ns, t90_con_ns, vgd_peak_v, bank_low_v |
| hard | the hardest rectangle corner (5.3 with 6.6 GHz) reached by a tune search of up to seven short looks, then both bands from off there | corner_margin_mhz, weaker_tone_dbm, tone_diff_db, imd_rejection_db, t90_con_ns, vgd_peak_v, bank_low_v |
| hard_add_lo | the same search, then high alone and low added at 24 ns at the point found, 47 ns | t90_hi_ns, t90_con_ns, vgd_peak_v, bank_low_v |
| hard_add_hi | the same search, then low alone and high added at 24 ns, 47 ns | t90_lo_ns, t90_con_ns, vgd_peak_v, bank_low_v |
| rect | the other three rectangle corners, each searched and started from off | t90_con_ns, corner_margin_mhz, weaker_tone_dbm, tone_diff_db, imd_rejection_db, vgd_peak_v, bank_low_v |
| aac | both bands running at mid-tune and at the hardest corner, ibias stepped by 10 uA at its pin at 50 ns and back at 71 ns, 99 ns | settle_ns, overshoot_pct, per-edge figures |
| loop | each pair's gates driven with the loop opened and both amplitude loops on, each tone at 50 mV against the other swept through its running swing at 0.6 to 1.8 V in four steps, 45 ns a run; AC return ratio of the gate loop at 12 to 30 GHz | gain_min, gate_loop_peak, gate_loop_gain |
| loop_lo, loop_hi | the loop bench's sweep of one tone against the running other, for the configurations of the drawn cores (`signoff/core_lo.toml`, `signoff/core_hi.toml`), with the other blocks included by the deck | gain_lo_running_hi or gain_hi_running_lo |

The gate-loop gain is the largest real part of the differential gate-loop
return ratio over 12 to 30 GHz, with both amplitude-loop states. It equals
the gain where the locus crosses zero phase, and bounds it from above where
the locus never reaches zero phase.

The sign-off command `signoff` is a tool that the project needs. It runs
every bench at the four corners of the specification (tt, ss_hot, ss_cold,
ff_cold), the main bench over ten fixed-seed mismatch samples at tt, and the
planted fault, and holds each figure to its row. Only a last line of
SIGNOFF PASS is a sign-off. Every row, cell and fault that is not met yet
stands in `signoff/pending`, with its reason and best figure, and CI prints
that list.

## 6. Getting started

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
benches at four crossing corners and writes `doc/crossings.rst`, and
`make bank-q` prints the coarse bank's admittance with each bit off and on.

The datasheet plots are made from a sign-off run folder, and the layout
pictures from the built GDS:

```
python3 -m slatone.plots startup build/signoff/slatone/spec/startup/tt doc/startup_tt.png
python3 -m slatone.plots loop build/signoff/slatone/spec/loop/tt doc/loop_tt.png
python3 -m slatone.layout_plot build/layout/core_lo.gds doc/core_lo_layout.png --title "core_lo, drawn (layout/core_lo.tcl)"
python3 -m slatone.layout_plot build/layout/core_hi.gds doc/core_hi_layout.png --title "core_hi, drawn (layout/core_hi.tcl)"
```

## 7. Run time

The seconds for each bench and corner below come from the whole sign-off run
of section 3 on 8 cores, one ngspice thread a run, with every bench and
corner in one pool of runs.

| Bench | Transient at one corner | Seconds a corner |
| --- | --- | --- |
| tune | up to three screens and two concurrent runs, at most 100 ns each | 559 to 609 |
| aac | search looks, then two points with an ibias step, 99 ns each | 514 to 534 |
| loop | AC sweeps and eight 45 ns runs | 486 to 498 |
| hard_add_lo | search looks and one sequence of 47 ns | 377 to 434 |
| hard_add_hi | search looks and one sequence of 47 ns | 367 to 424 |
| hard | search looks and one record from off | 330 to 445 |
| rect | three corners, each searched and started | 324 to 370 |
| startup | three sequences of 47 ns | 191 to 205 |
| main | one 50 ns run, and 10 mismatch samples at tt | 87 to 95, samples 88 to 108 |

The spec check took 1985 s and the planted fault's rerun 89 s, 34 min 34 s
in all, which is over the 30 minutes that CI may take on 8 cores, and the
tune bench at ff_cold passes the 10 minutes that one bench may take at one
corner. The CI job on a fresh clone of the same design ran slower, 39 min
30 s in all with a spec check of 2187 s, and its tune bench took 606 to
657 s at every corner. Its figures match those of section 3, and its last
line was:

```
SIGNOFF OPEN slatone (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
``` Both stand in `signoff/pending`. The seven-step searches of the
three hard benches and the tune bench's second pair added about 3 min. The
aac bench's own search of the hardest corner, about 390 s a corner, is the
largest share that could move into the hard bench's record.

## 8. Open items

`signoff/pending` lists what is not met or not built: the rows above marked
unmet, the model bench and its rows, the drawn and extracted cores with their
configurations of kind analog, the model and layout faults, the amplitude
window at ss_hot, and the run times of CI and of the tune bench (section 7).
The crossing runs of `make crossings` and the bank
admittance of `make bank-q` were run again on the cells of this release.
The main open design problem is a band added to the running other band at
the hardest rectangle corner, which starts late and overshoots (failure note
on the amplitude loop's start-up). The tank-noise sources are sized from the
tanks' parallel resistance in the resonance script, not from a .noise run,
which has not been made yet. A coarse code changed while its band runs has
not been simulated. After a bit is turned off with its band off, its nodes
take tens of ns to return to vbank, and a restart 8 ns later pulled them to
-0.27 V at tt (scratch run of the tune bench), so the tune bench turns bits
only on within a run.
