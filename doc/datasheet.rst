.. ----------------------------------------------------------------------------
.. datasheet.rst  Slatone concurrent dual-band VCO datasheet
.. ----------------------------------------------------------------------------

=================
Slatone datasheet
=================

1. Design
=========

Slatone is a concurrent dual-band LC VCO hard macro in IHP SG13G2, with
sg13_lv MOS on a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). From one
four-winding transformer it holds a 5 GHz link tone and a 7 GHz ranging tone
at once, or either tone alone. Each band has its own NMOS pair, whose gates
are driven from a gate winding wound around its drain winding (gate
feedback, beta = 1.5), with an NMOS tail, a PMOS varactor pair on its own
tune pin and a 2-bit cap_cmim coarse bank. Each band's amplitude loop senses
its own core's drains and trims the tail current, and a pair of source
followers drives the band's two outputs into 50 ohm. A bias block mirrors
the reference current into each band's lines and gates them with the band's
enable.

Both cores are drawn in Magic and extracted (capacitance only). The bias
block, the amplitude loops and the followers are schematics with estimated
wire loads, and the transformer is a lumped model with a winding Q of 12 at
6 GHz.

2. Pins
=======

The macro's pins are listed in the following table.

======================================  ======  ==================================  =====================================================================
Pin                                     Type    Range                               Function
======================================  ======  ==================================  =====================================================================
vdd, vss                                supply  1.08 to 1.32 V                      every block
ibias                                   input   100 uA into the pin, at most 0.6 V  reference current
en_lo, en_hi                            input   CMOS, 1 = on                        band enables, raised at least 120 ns after vdd and ibias (section 3)
cb_lo0, cb_lo1, cb_hi0, cb_hi1          input   CMOS, 1 = capacitor in              coarse codes, code = 2 cb1 + cb0
vtune_lo, vtune_hi                      input   0 to 1.2 V                          varactor wells
out_lo_p, out_lo_n, out_hi_p, out_hi_n  output  DC near 0.6 V                       followers into an AC-coupled 50 ohm load
======================================  ======  ==================================  =====================================================================

Every testbench drives the enables and codes through 200 ohm with 100 ps
edges and each tune pin through 1 kohm, and loads each output with 250 fF
of pad and ESD capacitance and 50 ohm behind a bias tee.

3. Modes
========

The two enables select the mode as listed in the following table.

=====  =====  ==========  ===================================================
en_lo  en_hi  Mode        Outputs
=====  =====  ==========  ===================================================
0      0      off         no tone
1      0      low band    5 GHz tone at out_lo_p and out_lo_n
0      1      high band   7 GHz tone at out_hi_p and out_hi_n
1      1      concurrent  both tones, each at its own band's outputs
=====  =====  ==========  ===================================================

A low enable grounds its band's tail gate and follower sink, which stops the
core and its outputs. The band's gate bias and its amplitude reference keep
running, so an off core's devices carry the same DC stress as a running
core's, and the amplitude detector is settled at the enable edge. Both
enables may rise together, and either band may be enabled while the other
runs. A band added to the running other band starts late (section 11).

The enables must rise only after vdd and ibias have been up for at least
120 ns. An enable held high through the supply ramp, or raised before
ibias arrives, starts later than the 20 ns of the start-up rows (failing),
because the bias levels and the amplitude loops' start values settle for
tens of ns after power-up. With vdd ramped from 0 in 2 ns and the enables
raised 120 ns after the ramp, every start of the three sequences, added
bands included, reached 90% within 7.7 ns at tt and 12.0 ns at ss_cold,
and the lowest bank-switch node was -0.087 V (scratch run of the startup
bench with its supply ramped, codes 2/2, mid-tune, extracted cores; ss_hot
and ff_cold not run).

The coarse codes are static. A band's code must be changed only while its
enable is low, because a bit turned on while its band runs stays half on for
about 9 ns while its nodes discharge, and can stop the tone. After a bit is
turned off, its nodes return to the bank's rest level through their rest
resistors and the weak pull-up of their inverter, and a band restarted
8 ns after such a change pulled them to -0.27 V at tt (scratch run of the
tune bench, schematic). The time that must pass from a code change to the
enable is given below (``make code-step``: each band runs alone at code 3
and mid-tune, its enable falls, 2 ns later its code goes to 0, and the band
is enabled again once every switch node of the bank is back over half of
vbank, rounded up to a whole ns; four corners, extracted cores, aac, bias
and buf schematic). Bit 0 and bit 1 are the times after the code edge at
which that bit's switch nodes are back over half of vbank, read from the
3 to 0 change, so they stand for a change that turns off bit 0 (3 to 2) or
bit 1 (3 to 1).

=========  ===========  ===========  ===========  ===========
Corner     Low, bit 0   Low, bit 1   High, bit 0  High, bit 1
=========  ===========  ===========  ===========  ===========
tt         19.6 ns      44.9 ns      9.5 ns       26.1 ns
ss_hot     30.5 ns      69.4 ns      15.3 ns      41.6 ns
ss_cold    51.6 ns      114.3 ns     26.1 ns      68.6 ns
ff_cold    16.4 ns      36.7 ns      8.1 ns       21.6 ns
=========  ===========  ===========  ===========  ===========

A host waits at least 115 ns (low band) and 69 ns (high band) from a code
change that turns a bit off to the band's enable. Only changes that turn
bits off were run. With those waits, the lowest switch
node over the release and the restart was -0.151 V (high band, ff_cold),
inside the -0.2 V of the bank-node rows (own rows bank_node_code_step_lo
and bank_node_code_step_hi of the code-step configuration, outside CI). The tune voltages may change while a band runs. The main
and startup testbenches run both bands at mid-tune (0.6 V) with code 2 in
both bands.

4. Results
==========

Every table of this section is generated from one whole sign-off run of the
project's configuration (``signoff run signoff/slatone.toml``) on the
extracted cores, by ``python3 -m slatone.datasheet``, and names that run's
folder. Rows that are unmet or have no figure are described in section 11.

.. include:: datasheet_results.rst
   :start-after: .. begin results
   :end-before: .. end results

.. include:: datasheet_results.rst
   :start-after: .. begin definitions
   :end-before: .. end definitions

The start-up envelopes at mid-tune and the open-loop gains against the other
tone's gate swing are plotted below.

.. figure:: startup_tt.png

   Start-up envelopes at mid-tune (whole sign-off run on the extracted
   cores, startup bench, tt).

.. figure:: loop_tt.png

   Open-loop gain of each tone against the other tone's gate swing (whole
   sign-off run on the extracted cores, loop bench, tt).

5. Concurrent spectrum and isolation
====================================

The spectrum of one output of each band in concurrent mode is shown below.

.. figure:: spectrum_tt.png

   Concurrent output spectrum at out_lo_p and out_hi_p, last 20 ns, line
   power into 50 ohm (whole sign-off run on the extracted cores, main bench,
   tt).

Each follower copies its own core's drains, and both drains carry both modes
of the coupled tank, so every output also carries the other band's tone.

.. include:: datasheet_results.rst
   :start-after: .. begin isolation
   :end-before: .. end isolation

In this run the low tone lies 6.9 to 7.2 dB under the high tone at the
high-band outputs, and the high tone 16.8 to 17.4 dB under the low tone at
the low-band outputs, at every corner. A receiver that uses one tone must
therefore filter the other. The strongest line other than the tones and
their harmonics is their difference near 1.88 GHz (row spur_rejection).

6. Coexistence of frequency pairs
=================================

The tune bench runs each band's codes alone (section 7) and then its best
pair of codes concurrently. That pair is started from off with each tune at
a set point inside its band and is then taken through the four tune corners
in one run of 100 ns (con_1). Where the best low code alone ends above
5.3 GHz, the best high code runs again beside the next low code up, started
from off with both tunes at 0 V and taken through the four tune corners in
74 ns (con_2). Every pair of tones that these runs reached is listed below.

.. include:: datasheet_results.rst
   :start-after: .. begin coexistence
   :end-before: .. end coexistence

Both tones held in every segment of this run but one. With low code 0
beside high code 1 at ss_hot, the high tone stopped where the low tune was
at 1.2 V and the high tune at 0 V, the point at which the two tanks come
closest; at tt it held there at -16.3 dBm. Only the segments at the set points lie inside both bands, and the
others gate nothing. The four corners of the in-band rectangle are started
from off by the hard and rect benches (rows rect_corner_hard and
rect_corner).

7. Single-band starts by code
=============================

Each screen of the tune bench runs one code of each band alone, and every
code is applied while its band's enable is low. The high band runs first.
It is enabled from off with its tune at 0 V, and its tone is taken over 14
to 17 ns after the enable. Its tune then rises to 1.2 V while it runs, and
the tone is taken again over 10 to 13 ns after the rise. The low band
follows in the same way. In the first screen the low band then stops, takes
code 3 with its tune back at 0 V (its bits only turn on), and starts from off
again 7 ns later, which finds the bottom of the low range. The first screen
takes code 1 in both bands, and the second the code next to it towards the
band edge with the smaller margin. A tone at tune 0 V is therefore a start
from off, while a tone at 1.2 V was reached by tuning a running band. The
codes run alone in this run are listed below.

.. include:: datasheet_results.rst
   :start-after: .. begin starts
   :end-before: .. end starts

Every code that ran alone started from off at tune 0 V at every corner,
low code 3 included, so row lo_range has a figure at every corner. Low
code 2, high code 0 and high code 3 never ran alone at any corner. Low
code 2 ran only beside high code 1 in the concurrent run con_2 at ff_cold,
where its pull on the high tone sets the high band's cover (row hi_band). Each band alone at mid-tune and
code 2 is also started from off by the startup bench (rows startup_lo and
startup_hi).

A band's tone moves with the other band's code and tune pin even while the
other band is off, because both tanks share the transformer. Each tone of
the table above was taken with the other band as its screen held it: while
the high band ran alone, the low band had that screen's code (1 in the
first screen, 0 in the second) and its tune at 0 V; while the low band ran
alone, the high band had that screen's code and its tune at 1.2 V. High
code 1's cover at ff_cold (6.5567 GHz at tune 0 V) therefore holds with
low code 1 and vtune_lo at 0 V. With vtune_lo at mid-range the high band
alone does not reach 6.6 GHz at ff_cold (failing).

8. Phase noise and model
========================

Phase noise is estimated by the model and is never taken from a transistor
run, because ngspice has no periodic noise analysis and its devices are
silent in transient. Every phase-noise figure of this datasheet is an
estimate (model). The model bench takes every parameter from simulations
that it makes at the corner on the extracted cores, and the model itself
(``slatone.model``) reads as follows.

* The transformer's series resistance, inductance and lead capacitance come
  from the short-circuit admittance of its four windings (AC at 0.5 GHz and
  at both tones).
* Each core's 2 x 2 admittance (drain and gate ports) is measured in the
  assembly, with port sources in place of the transformer and the tail lines
  held at their running levels, over a grid of differential drain and gate
  offsets and against tune for every code (AC).
* The load that each tone sees is the two-tone describing function of those
  admittances over both tones' swings, so the pairs' and varactors'
  large-signal capacitance is included. Each tone's own drain amplitude is
  the level that its amplitude loop holds in the transient, and the mode
  shapes that carry it to the other windings are the model's own.
* Each tone's frequency is where the tank with its pairs is singular,
  det(Y_passive + g Y_gain) = 0, with Y_gain the pairs' non-reciprocal
  transadmittance and g real. The loaded Q is (w0/2) abs(d phase/dw) of the
  passive tank at the tone's own drain, and Rp its impedance there.
* The pairs' DC transfer under both tones gives their transconductance to
  each tone and the third-order products, and those products through the
  passive tank give the model's intermodulation figure.
* Phase noise follows Leeson, L = 2 F k T / Ps (1 + (f0 / (2 QL df))^2) at
  df = 1 MHz. Ps is the power that Rp takes at the regulated drain
  amplitude. F is the noise current across the tank from a .noise run at
  the operating point over 4kT/Rp, so the pairs, varactors, bank switches
  and every resistor on the tank count, while the tail's and the loops'
  noise, which reach the tank only as common mode at that point, do not.
  The 1/f^3 region is left out, because ngspice gives no upconversion of
  flicker noise. The estimate also leaves out the low-frequency noise of
  the varactor bias (the vvar generator and each varactor gate's bias
  resistor), which the varactors turn directly into frequency noise, so it
  is not a bound on the macro's phase noise.

Row model_agree compares the model's frequencies at mid-tune with the
transient on the extracted cores. The model's figures at every corner are
listed below.

.. include:: datasheet_results.rst
   :start-after: .. begin model
   :end-before: .. end model

The estimated phase noise against offset and the model's frequency against
tune for every code are plotted below. The markers of the tune curves are
the tune bench's single-band transients on the extracted cores.

.. figure:: phase_noise.png

   Estimated phase noise against offset, both tones at every corner (model
   estimate, Leeson, whole sign-off run on the extracted cores, model
   bench).

.. figure:: tune.png

   Frequency against tune for every code of both bands at every corner
   (model, whole sign-off run on the extracted cores, model bench), with the
   tune bench's single-band transients (extracted cores).

9. Supply and junction capacitance
==================================

The 1.2 V supply sets the swing. Each pair's gate is biased through its gate
winding's centre tap, and the gate-drain voltage of a core device is the DC
difference vdd - vg plus both tones' swings on drain and gate, which lie in
antiphase. The levels that the bias block sets are listed in the following
table (main bench at t = 0 with both enables low, extracted cores, whole
sign-off run).

=======  ========  =========  =========  ========  =========  ============
Corner   vdd (V)   vg_lo (V)  vg_hi (V)  vvar (V)  vbank (V)  vdd - vg_lo
=======  ========  =========  =========  ========  =========  ============
tt       1.200     0.995      0.981      1.028     0.676      0.205
ss_hot   1.080     0.973      0.965      0.985     0.648      0.107
ss_cold  1.080     0.989      0.982      0.985     0.648      0.091
ff_cold  1.320     0.972      0.957      0.980     0.644      0.348
=======  ========  =========  =========  ========  =========  ============

At 1.32 V the DC term takes 0.35 V of the sg13_lv rating of 1.65 V, so the
design budget of 1.55 V at ff_cold leaves each tone about 0.27 V of
single-ended drain amplitude when both are equal. With followers of gain
about 0.43 into the pad and 50 ohm, a weaker tone 3 dB over the tone-power
limit at ss_hot needs about 0.2 V a tone, while the first whole circuit
without regulation spanned 0.15 to 0.76 V over the corners (startup bench at
mid-tune, schematic). Each band's amplitude is therefore
regulated by its own loop, and rows vgd_peak, vgd_peak_startup and the hard
and rect benches' stress rows hold the peak over every core device,
varactors and switches included. The supply shaped the varactor and bank
biasing as well.

* The varactors' gates are AC-coupled through 6 pF (low) and 3 pF (high)
  of cap_cmim and biased from vvar, a level that does not follow vdd, so
  their gate oxide stays within its rating at tune 0 V and 1.32 V. The
  upper tap of vvar's divider is 7.4 kohm, which keeps the varactors in
  accumulation at tune 0 V at ff_cold.
* The off nodes of the bank switches rest at vbank through inverters
  supplied from vbank, which also does not follow vdd. An inverter on vdd
  would overstress the switches at 1.32 V, and a rest level at vss would
  let an off switch turn on at the negative swing. The bank-node rows hold
  every switch node above -0.2 V.

The schematics carry the kit's junction areas and perimeters for every MOS,
which the netlist build checks against the kit's values for each width and
finger count, and the extraction gives every drawn finger its own. The
drain and source junctions of the pairs, tails, bank switches and varactors
are therefore part of the tanks in every run. Their capacitance, the gate
capacitance and the wiring set the following sizes and gate loads.

* The low pair was cut from 30 to 16 fingers of 4 um and its tail current
  raised, which roughly doubles its overdrive. With 30 fingers the high
  tone on the low pair's gates, about 0.41 V differential, switched it, and
  the low tone's gain against the running high tone was 1.08 (loop bench at
  tt, schematic, first cell sizes). The cut took about 75 fF a side off the
  gate winding's load, which moved the low tone up by 300 MHz and changed
  the mode shapes (loop bench at tt, schematic). A MIM capacitor on each low
  gate restores that load. It was 75 fF on the schematic and is 29 fF on
  the drawn core, because the extracted pair carries 24 fF more gate
  capacitance a side and the gate wiring about 20 fF.
* Magic extracts each finger as a device of its own. In the kit's model 16
  single fingers of the pair have 27% more gate capacitance than one device
  of 16 fingers, and 80 single varactor fingers 11% more capacitance than one
  varactor of 80 fingers (scratch AC run of the devices alone, tt). Through
  beta = 1.5 the gate capacitance weighs about 2.25 times as much at the
  drain.
* The wiring adds about 85 fF on each low drain and 55 fF on each high
  drain. The low varactors were cut from 80 to 72 fingers of 5 um. The high
  varactors grew from 32 to 44 fingers, and the high drain winding was
  shortened from 1.2 to 0.89 nH, because the drawn core's fixed capacitance
  had cut the high band's tuning range.
* At fixed winding Q the high tank's parallel resistance falls with its
  capacitance, from 720 ohm on the schematic to 556 ohm on the drawn core.
  The regulated tone then needs more tail current, so the high tail grew
  from 24 to 28 fingers of 4 um.
* An on bit adds its capacitance at a branch Q near 9 (low core, bit 0,
  bank admittance run at tt, schematic), so its switch sets the tank's loss
  at the lower codes. The switches are 20 and 40 um (low) and 15 and 30 um
  (high), with an on resistance near 33 ohm (low bit 0) and 45 ohm (high
  bit 0) at 1.2 V.

The core devices are listed in the following table (schematic sizes, which
the drawn cores take).

==========================  =====================================  =====================================
Device                      core_lo                                core_hi
==========================  =====================================  =====================================
pair, each side             16 fingers of 4 um, l = 0.13 um        12 fingers of 4 um, l = 0.13 um
tail                        40 fingers of 4 um, l = 0.5 um         28 fingers of 4 um, l = 0.5 um
varactor, each side         72 fingers of 5 um, l = 0.5 um         44 fingers of 5 um, l = 0.5 um
varactor coupling, each     6 pF, nine 21.08 um squares            3 pF, four 22.36 um squares
bank switch, bit 0 and 1    20 and 40 um, l = 0.13 um              15 and 30 um, l = 0.13 um
gate load, each side        29 fF cap_cmim                         none
tail damping                1 pF and about 50 ohm of rppd          1 pF and about 50 ohm of rppd
==========================  =====================================  =====================================

10. Layout
==========

Both cores are drawn in Magic from the kit's device generators by scripts
that read every size from the cores' schematic netlists. The pair is
common-centroid with dummies inside a substrate-tie ring, the tank devices
are mirrored about the tank's axis, and the drain and gate terminals end on
TopMetal2 at the top edge, where the transformer lands. The drawn cores are
listed in the following table (DRC, LVS and extraction by the sign-off
command, extracted).

=======  ==================  ==========  ==================  ============  ==========================
Cell     Size                Area        Wiring capacitance  DRC           LVS
=======  ==================  ==========  ==================  ============  ==========================
core_lo  169.9 x 150.1 um    25,513 um2  744.5 fF            no violation  44 devices, 12 ports match
core_hi  132.9 x 131.7 um    17,506 um2  516.6 fF            no violation  32 devices, 12 ports match
=======  ==================  ==========  ==================  ============  ==========================

.. figure:: core_lo_layout.png

   core_lo, drawn (Magic script of the low core, built GDS).

.. figure:: core_hi_layout.png

   core_hi, drawn (Magic script of the high core, built GDS).

11. Open items
==============

The sign-off run of section 4 leaves the following rows unmet or without a
figure. Each one stays in the project's pending list with its best figure
and the attempts made on it.

* Every start or added band at ff_cold passes the 1.65 V gate-drain
  rating: 1.89 V in the startup bench (low band added to the running high
  band), 2.28 and 2.16 V from off and with the low band added at the
  hardest rectangle corner, 1.92 V with the high band added there, 2.18 V
  in the rectangle's starts and 2.30 V where the tune bench re-enables the
  high band 4 ns after a stop; the tune bench gives 1.67 V at tt (rows
  vgd_peak, vgd_peak_startup, vgd_peak_hard, vgd_peak_hard_add_lo,
  vgd_peak_hard_add_hi, vgd_peak_rect). The amplitude loop's start value
  and raise do not fall at the fast corner, and the first peak there is
  1.3 to 1.6 times the regulated level.
* At the hardest rectangle corner the high tone lies 7.6 to 9.2 dB under
  the low tone, -17.1 dBm at ss_hot (rect_tone_power_hard,
  rect_balance_hard), because the low band at code 0 works at its trim's
  floor and its tone on the high drains makes the high loop cut the high
  tone, a band added to the running other band is not
  settled within 20 ns at tt, ss_hot and ss_cold (hard_startup_add_lo,
  hard_startup_add_hi), both bands from off take 26.5 ns at ss_hot
  (hard_startup_con), and the low band alone at ss_cold is not settled
  within its window (hard_startup_lo). The low trim sits at its floor
  there at ff_cold (aac_trim_margin -1.9%).
* The high band's cover is short by 37.9 MHz at ff_cold and 1.1 MHz at
  ss_cold, where the low tone at the top of low code 2 pulls the high
  tone's lowest frequency at high code 1 up (hi_band).
* The tune search of the hard bench ends 30.5 MHz short of the hardest
  rectangle corner at ss_hot (rect_corner_hard).
* The settling and overshoot after an ibias step at the hardest corner
  have a figure at ff_cold only (aac_settle_ns, aac_overshoot_pct), and
  at mid-tune none at ss_hot, where the step moves the regulated envelope
  by 2.2 to 2.8% only (aac_settle_mid_ns, aac_overshoot_mid_pct).
* The regulated single-ended drain amplitude lies under the 0.20 V floor
  of the amplitude window at ss_hot (0.161 to 0.167 V low, 0.154 to
  0.155 V high) and on the high core at ss_cold (0.189 to 0.190 V), and
  over its 0.27 V top at ff_cold (0.272 to 0.293 V), while tone power
  holds at every corner (startup and main benches, extracted cores).
* A code changed while its band runs has not been simulated.
* A loop with no fixed part in the tail lines, a damped filter and a start
  and floor that fall with vdd met the hardest corner's tone difference
  and lowered the peaks at ff_cold to 1.77 to 2.11 V, but lost loop_gain
  and four ss_hot samples' tone power, so it was not kept (whole run in
  the working tree, attempt 15 of the failure note on the loop's second
  form).
* The whole sign-off run of the macro's configuration took 34 min 6 s on
  8 cores, and the CI job on a fresh clone 55 min 47 s in all, over the 30
  minutes that CI may take, and the loop, hard and
  tune benches each took over 10 minutes at some corner (whole sign-off
  run on the extracted cores).

The drawn cores' extraction gives one p-side varactor finger of each core
the whole vss substrate-tie diffusion as its source area. That puts a p+ to
n-well junction between vss and the tune pin that the layout does not have,
which loads only the tune pin, held static by the testbenches. The body
capacitance of each rppd is lost from the resistor's ends (about 7 fF at
most).
