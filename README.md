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
| core_lo, core_hi | `cells/core_lo.sch`, `cells/core_hi.sch` | NMOS pair, NMOS tail with 1 pF and 50 ohm of damping, AC-coupled PMOS varactor pair, 2-bit cap_cmim bank with NMOS switches whose off nodes rest at vbank |
| bias | `cells/bias.sch` | reference diode, one mirror reference a band, gated tail (25 uA floor) and follower-sink lines, gate-bias replicas, varactor bias, bank rest rail vbank (0.7 V), 25 uA amplitude references |
| aac | `cells/aac.sch` | amplitude loop, one instance a band: square-law detector on the own drains, replica at zero swing, cascoded comparison, integrator, tail trim, fast attack and start current |
| buf | `cells/buf.sch` | two NMOS source followers with their sinks, one instance a band |
| xfmr | `spice/xfmr.sp` | lumped four-winding transformer model (Q = 12 at 6 GHz) |
| slatone | `spice/slatone.sp` | assembly, 15 ohm in each drain centre tap, and wire-load estimates of the undrawn cells |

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

The table below gives every row of the specification from the whole
sign-off run of CI on a fresh clone (`signoff run signoff/slatone.toml`,
verdict SIGNOFF OPEN). Every figure is from the schematic, because no cell
is drawn yet. The worst column is the worst of the four corners, or of the
ten mismatch samples. Rows marked unmet stand in `signoff/pending` with
their reasons.

| Row | Limit | tt | Worst (corner) | Status |
| --- | --- | --- | --- | --- |
| concurrent_typ, weaker tone | at least -15 dBm | -8.75 dBm | tt only | met |
| tone_power | at least -15 dBm | -8.75 dBm | -14.34 dBm (ss_hot) | met |
| balance | at most 6 dB | 0.28 dB | 2.63 dB (ff_cold) | met |
| balance_mismatch, 10 samples | at most 6 dB | | 1.17 dB (sample 3) | met |
| imd | at least 20 dB | 34.1 dB | 26.4 dB (ff_cold) | met |
| power | at most 36 mW | 24.5 mW | tt only | met |
| loop_gain | at least 1 | 1.39 | 1.39 (tt) | met |
| startup_lo | at most 20 ns | 6.6 ns | 9.0 ns (ss_hot) | met |
| startup_hi | at most 20 ns | 6.5 ns | 11.9 ns (ss_hot) | met |
| startup_con | at most 20 ns | 78.95 ns | 78.95 ns (every corner) | unmet |
| vgd_peak_startup | at most 1.65 V | 1.47 V | 2.25 V (ff_cold) | unmet |
| vgd_peak | at most 1.65 V | 1.67 V | 2.20 V (ff_cold) | unmet |
| lo_band | at least 0 MHz | -50.6 MHz | -50.6 MHz (tt) | unmet |
| hi_band | at least 0 MHz | 37.1 MHz | -101.8 MHz (ff_cold) | unmet |
| lo_range (stretch) | at least 15% | 29.0% | 24.9% (ff_cold) | met |
| tune_tone_power (own row) | at least -15 dBm | -69.7 dBm | -83.9 dBm (ss_hot) | unmet |
| tune_balance (own row) | at most 6 dB | 64.9 dB | 76.9 dB (ss_hot) | unmet |
| pn_lo, pn_hi, pn_lo_stretch, model_agree | model | | | not built |

At mid-tune and nominal codes the main bench puts the low tone at 5.117 GHz
and the high tone at 6.988 GHz at tt, and the ten mismatch samples spread
them over 5.098 to 5.135 GHz and 6.975 to 7.016 GHz. Every sequence starts
both tones at mid-tune. The low tone added to the running high band is the
slowest (17.8 ns at tt, startup bench). Where the tanks come closest
(vtune_lo at 1.2 V with vtune_hi at 0 V, and the neighbouring tune corners of
the tune bench) the two tones do not coexist: one of them never starts or
dies, which fails startup_con, the band covers and the own tune rows. The
gate-drain peak follows the amplitude, which nothing limits, and exceeds the
rating at the top of a band and at ff_cold.

The start-up envelopes at mid-tune are plotted below (startup bench, tt,
schematic, from the same run).

![Start-up envelopes](doc/startup_tt.png)

The open-loop gains against the other tone's gate swing are plotted below
(loop bench, tt, schematic, from the same run).

![Loop gain against swing](doc/loop_tt.png)

## 4. Design notes

The transformer model has drain windings of 1.0 nH (low) and 1.2 nH (high),
differential, with gate windings 5.33 times larger (beta = 1.5), k_dd = 0.3,
k_dg = 0.65 and k_gg = 0.1, and Q = 12 at 6 GHz and 27 C with the top-metal
temperature coefficient. `python3 -m slatone.resonance` prints its four modes
(5.10, 6.91, 10.7 and 21.2 GHz with the design's capacitance targets, model), the mode
ratios at both cores, and a competition figure. The plan's levels (1.0 and
0.6 nH) gave a figure of 1.88 and only the high tone ever ran. The levels
above give 0.12. The history is kept in the design review and the failure
notes under `doc/`.

The 1.2 V supply sets the swing. The pair's gate sits near 1.0 V through its
gate-winding centre tap, so only 0.2 V of the gate-drain rating goes to DC,
and the rest must hold the sum of both tones on drain and gate in antiphase.
The bulk junction capacitance of the wide low pair and of the bank switches
is part of the tank. When the low pair was cut from 30 to 16 fingers to raise
its overdrive against the high tone, the gate winding lost about 75 fF a
side, which moved the low tone up by 300 MHz (loop bench at tt, schematic) and
changed the mode shapes, so
a 75 fF MIM capacitor on each low gate restores that load.

## 5. Verification

Each bench is a plain ngspice deck in `benches/`, fed through real source
impedances (200 ohm CMOS drivers, a 1 kohm tune DAC, a supply with 0.2 ohm
and 1 nH of bond wire), with 250 fF of pad and ESD load and 50 ohm behind a
bias tee on each output, and no initial condition. ngspice devices make no
noise in transient, so a seeded trrandom current across each tank stands in
for its thermal noise, with sigma = sqrt(4kT/Rp / (2 ts)) for ts = 10 ps and
Rp of 330 ohm (low) and 720 ohm (high) from the winding loss. A Python post
script in `slatone/post/` reads each raw file and prints the figures.

The benches are listed below.

| Bench | Runs | Figures |
| --- | --- | --- |
| main | concurrent from off, both tunes 0.6 V, nominal codes, 50 ns | weaker_tone_dbm, tone_diff_db, imd_rejection_db, power_mw, f_lo_ghz, f_hi_ghz |
| tune | each low code with the high code nominal and each high code with the low code nominal, concurrent at the four tune corners, then each band alone at both tune ends, 133 ns a run | lo_cover_mhz, hi_cover_mhz, lo_range_pct, vgd_peak_v, tune_weaker_tone_dbm, tune_tone_diff_db, per-code margins, frequency table |
| startup | low then high added, high then low added, both from off, at mid-tune and at the closest tune pair, 80 ns a run | t90_lo_ns, t90_hi_ns, t90_con_ns, vgd_peak_v, per-case times |
| loop | each pair's gates driven with the loop opened, each tone at 50 mV against the other tone swept to past its running swing | gain_min, gain against swing |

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
pytest), and needs ngspice, xschem and `signoff` on the PATH. `make` builds the leaf-cell
netlists from the xschem schematics into `build/cells` and fails on a
missing symbol, a wrong port order, a device outside the kit or stale
junction areas. Raw files are read with spicelib. One bench at one corner
runs with `signoff sim signoff/slatone.toml BENCH --corner tt`.

The datasheet plots are made from a sign-off run folder:

```
python3 -m slatone.plots startup build/signoff/slatone/spec/startup/tt doc/startup_tt.png
python3 -m slatone.plots loop build/signoff/slatone/spec/loop/tt doc/loop_tt.png
```

## 7. Run time

The seconds per transient below come from the same CI run, with the four
corners of each bench running side by side on 8 cores (one ngspice thread a
run).

| Bench | Transients a corner | Length | Seconds each |
| --- | --- | --- | --- |
| main | 1, and 10 mismatch samples at tt | 50 ns | 36 to 54 |
| tune | 7 | 133 ns | 92 to 119 |
| startup | 6 | 80 ns | 53 to 94 |
| loop | 20 | 8 ns | 4 to 9 |

CI counts 67 transients of 50 to 133 ns (the main bench at 4 corners, its
10 samples and one fault rerun, and tune and startup at 4 corners) and 80
short loop runs. The plan's budget of 70 transients holds, but the tune
runs are longer than its 80 ns. The whole `.ci/run` took 14 min 17 s
(sign-off 826 s), within the 30 minutes planned. The tune bench is the
longest path, because its seven runs share one deck.

## 8. Open items

`signoff/pending` lists what is not met or not built: the rows above marked
unmet, the model bench and its rows, the drawn and extracted cores with their
configurations of kind analog, the model and layout faults, intermodulation
at the tune corners, and the crossing runs outside CI. The tank-noise
sources are sized from the tanks' parallel resistance in the resonance
script, not from a .noise run, which has not been made yet.
