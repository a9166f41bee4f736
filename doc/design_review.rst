.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
Slatone design review
=====================

1. Findings
===========

The plan was reviewed before design work by readers who had no part in it.
The table below keeps each finding with the case that showed it, the fix now
in the design and the test or run that covers it. Severity is S (serious) or
M (minor).

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - D1
     - Gate-drain peak taken as (vdd - vg) + 2.5 A, without the real gate
       ratio or the other tone. Low core concurrent at ff_cold reached 2.3 V.
     - S
     - Peak budgeted as a sum over both tones from the mode ratios, within
       1.55 V at ff_cold.
     - Rows vgd_peak (tune bench) and vgd_peak_startup; mode-ratio table of
       ``slatone.resonance``.
   * - D2
     - A disabled core's gate bias pulled to vss puts 2.0 to 2.2 V across its
       oxide while the other band runs.
     - S
     - A low enable grounds only the tail gate and the follower sink; vg_lo
       and vg_hi hold their value.
     - vgd_peak in the tune bench's single-band segments, off core included.
   * - D3
     - A tone added to a running band cannot start, because the running tone
       switches its pair.
     - S
     - Impedance levels and gate loads chosen with the competition figure of
       ``slatone.resonance`` (section 2).
     - Rows loop_gain and startup_con (both added cases and both from off).
   * - D4
     - Varactor gate oxide overstressed at vtune 0 and ff_cold, and its
       window follows vdd.
     - S
     - Varactor gate AC-coupled through cap_cmim and biased from vvar.
     - vgd_peak includes the varactors; tune bench at every corner.
   * - D5
     - Tune margins measured with the other tune at 0.6 V hide pulling of up
       to 108 MHz.
     - S
     - Each band's codes swept with the other code nominal; margin is the
       worst over the other band's tune ends and single-band mode.
     - Rows lo_band and hi_band.
   * - D6
     - Followers not class A with -6 dBm, and no pad load.
     - S
     - 4 mA sinks, -10 dBm target, 250 fF pad and ESD load in every bench.
     - Rows imd, tone_power and power; the bench harness.
   * - D7
     - Intermodulation budget used the windings' Q, not the loaded tank.
     - S
     - Budget at the loaded Q; at least 26 dB targeted at typical.
     - Row imd at every corner.
   * - D8
     - CI budget left out the fault reruns.
     - S
     - Faults aimed at short benches; transients counted.
     - CI run time recorded in the README.
   * - D9
     - Kind models has no DRC, LVS or extraction.
     - S
     - Each drawn core gets its own configuration of kind analog.
     - ``signoff/core_lo.toml`` and ``signoff/core_hi.toml``: DRC, LVS,
       extraction and the loop row on each extracted core at every corner;
       the planted layout fault pair_gate_both_bars, caught by LVS.
   * - D10
     - Leeson's tank power overstated; one follower bias line for both bands;
       fast process never meets 1.08 V in the corner set.
     - M
     - Tank power (2/pi) I A; one follower line a band; crossing runs outside
       CI.
     - Model bench: Ps from the tank's loss at the regulated amplitude,
       printed beside (2/pi) I A, and pn rows with at least 10.9 dB in hand
       at every corner; bias schematic; crossing runs of the previous
       release (Slatone crossing corners, section 1), not run again.
   * - R1
     - With k_dd = 0.3 the modes cannot sit at 5.3 and 6.6 GHz together
       (ratio 1.245), so nominal codes that cover both bands at once do not
       exist.
     - S
     - None yet. Each band is judged at its best code with the other code
       nominal, and the tune bench prints every frequency pair it reached.
       At tt the tones do not coexist where the tanks come closest
       (section 3).
     - Rows lo_band, hi_band, tune_tone_power and tune_balance, listed as
       unmet.
   * - R2
     - Power, balance and intermodulation are judged at mid-tune only; a tone
       that fails at a tune corner passes the main bench.
     - S
     - Own rows tune_tone_power, tune_balance and tune_imd hold the weaker
       tone, the tone difference and the intermodulation over every
       concurrent segment of the tune bench whose two tones lie in their
       bands. The hard bench starts both bands from off and adds each band
       at the rectangle's hardest corner, found once a corner.
     - Rows tune_tone_power, tune_balance, tune_imd and startup_con; own
       rows of the hard and rect benches.
   * - R3
     - The varactor range budget of 12.7% leaves out pulling, so a corner can
       miss the high band at every code.
     - S
     - The cover margin of each code includes pulling, because it is the
       worst over the other band's tune ends and single-band mode. The
       varactor bias was raised so that the varactors reach accumulation at
       tune 0 at ff_cold, and bit 0 of each bank re-centres code 1 on its
       band. The failure note on the band covers at ff_cold gives the runs.
     - Rows lo_band and hi_band at every corner.
   * - R4
     - The amplitude is unregulated, 0.15 V at ss_hot to 0.76 V at ff_cold,
       so the weaker tone is marginal hot and the pairs are overstressed cold.
     - S
     - An amplitude loop a band (cell aac) with a mean-square detector and a
       replica at zero swing, acting both ways on a fast tail line through
       a trim current over a 75 uA floor, with a fast attack that cuts the
       trim and a start current relieved at high supply. Its references run
       whether or not the band is enabled.
     - Rows tone_power, vgd_peak and vgd_peak_startup at every corner; aac
       bench; start-up envelopes of the startup and hard benches.
   * - R5
     - Off bank switches rest at vss and turn on at the negative swing.
     - S
     - An off switch's nodes rest at vbank (about 0.7 V from the bias block)
       through an inverter a bit supplied from vbank. The bank's admittance
       was run in both states once (``make bank-q``, tt, schematic) and is
       given in the README.
     - Own rows bank_node_tune, bank_node_startup and bank_node_rect.
   * - R6
     - A line near 22.6 GHz reaches 4 dB under the tone at ff_cold.
     - S
     - The line was the drains' common-mode resonance, now damped by 15 ohm
       in each drain centre tap. The tail node carries 1 pF with 50 ohm to
       vss against the common-mode gate loop. Both are failure notes.
     - Own rows spur_rejection (main bench) and gate_loop_gain (loop bench);
       the rectangle corners' spectra of the rect and startup benches.
   * - R7
     - A start from off ends with one tone where two running tones hold.
     - S
     - The loops oppose competition, each detector seeing its own tone.
       The sequenced start was not built.
     - Startup bench sequences at mid-tune, the three hard benches at the
       hardest rectangle corner, rect bench at the other three corners.
   * - R8
     - The benches judge pairs outside the bands.
     - S
     - Concurrent rows hold over the in-band rectangle, each reached by a
       tune search inside the deck, and each band's cover takes the other
       band's best code and prints the pair.
     - Rows lo_band, hi_band and startup_con; own rect and tune rows.
   * - R9
     - Each output carries the other tone; some codes never start; the tune
       bench is the longest path; tank noise from the resonance script.
     - M
     - The datasheet states the isolation and the codes that start. The
       tune bench applies each code with its band off and screens codes in
       runs of at most 100 ns. The start-up records are split between the
       startup bench (mid-tune) and the hard bench (hardest corner). The
       tank noise sources are sized
       from the model bench's .noise run at the operating point.
     - Datasheet sections 5 and 7; run times in the README; the model
       bench's tank-noise and poly-noise figures.
   * - S1
     - A peak detector on both tones starves the high tone.
     - S
     - Square-law detection of the own core's drains, a reference a band.
     - Rows balance and tone_power; aac bench with the other tone running.
   * - S2
     - A cut-only loop of 3 to 1 cannot span the corners.
     - S
     - The trim adds to a 75 uA line floor, up to 36 times the replica
       current, over 5 to 1 of tail current.
     - Rows tone_power, vgd_peak and vgd_peak_startup at every corner.
   * - S3
     - Start-up overshoots before the loop acts.
     - S
     - A fast attack cuts the trim, the tail line settles in about 1 ns,
       and the start current is a mirror of the threshold line relieved at
       high supply. The overshoot of a band added to the running other
       remains and is listed.
     - Rows vgd_peak_startup and startup_lo, startup_hi, startup_con.
   * - S4
     - An off-switch level from an inverter on vdd overstresses at 1.32 V.
     - S
     - The inverters run from vbank, which does not follow vdd.
     - vgd_peak and the bank-node rows at 1.08 and 1.32 V.
   * - S5
     - A larger start-up tail could pull loop_gain under one.
     - S
     - The loop bench runs with both loops on and 45 ns to settle. The
       starting tone's loop sees little of its own tone and drives its trim
       to the top, which is the current an added band starts with.
     - Row loop_gain at every corner.
   * - S6
     - Rectangle corners, reference step, code changes while running,
       spur sweep, per-tone window, CI estimate.
     - M
     - Searches inside the decks, an ibias step at its pin, codes changed
       with the band off, spur rows at the rectangle corners, CI run time
       in the README. A code change while running was not simulated.
     - Startup, hard, rect, tune and aac benches; README run times.
   * - T1
     - Every start waited for the first loop's integrator, the 1 pF gate
       of the trim device fed by microamperes. At ff_cold the low band
       added to the running high band started near 36 ns.
     - S
     - The loop's second form. The error current charges 200 fF behind
       5 kohm, and a degenerated transconductor with a x16 mirror feeds
       the tail line, so the tail device's gate no longer sets the pole.
       The filter is held at a start value from the enable until onset or
       a time-out of about 6 ns.
     - Rows startup_lo, startup_hi, startup_con, hard_startup_*, rect_con,
       aac_settle_ns and aac_settle_mid_ns at every corner.
   * - T2
     - A band added to the running other band grew to 0.43 V single-ended
       before its detector moved, 1.744 V gate-drain at mid-tune and
       1.872 V at the hardest corner (ff_cold).
     - S
     - The added band gets a raise while the other tone is detected and
       its filter is held, cut at onset. The restart of the running band
       was tried and dropped (failure note on the loop's second form,
       attempts 3 and 4).
     - Rows vgd_peak_startup, vgd_peak_hard_add_lo, vgd_peak_hard_add_hi,
       startup_con, hard_startup_add_lo and hard_startup_add_hi.
   * - T3
     - At ss_hot the first loop sat at its trim's top, and main-bench
       mismatch samples fell to -22.8 dBm and 11.3 dB of balance.
     - S
     - The trim's top raised to about 1 mA of tail line. The hard and aac
       benches report the trim's position before each step.
     - Own rows tone_power_mismatch_ss_hot and balance_mismatch_ss_hot
       (ten samples at ss_hot), aac_trim_margin and aac_trim_margin_mid.
   * - T4
     - The hardest-corner search looked while the envelopes still drifted,
       so the record from off lay 40 MHz from the searched point.
     - S
     - One search a corner in the hard bench, five steps with a 4 ns
       counting window taken after the loops settle.
     - Own rows rect_corner_hard and rect_corner at every corner.
   * - T5
     - CI took 46 minutes, with four benches searching the same corner.
       The crossing runs drove ngspice from the project's own script.
       vgd_peak missed by 10 mV. The time from a code change to the
       enable was not given.
     - M
     - One hard bench makes every record at the searched point. The
       crossing corners are a configuration run by ``signoff sim``
       (``make crossings``). The code-step bench gives the time from a
       code change to the enable.
     - README run times and pending row ci_run_time; Slatone crossing
       corners; row vgd_peak; datasheet section 3.
   * - L1
     - A start value at the trim's top heads for about 0.7 V single-ended
       at ff_cold, past the stress budget within 0.4 ns.
     - S
     - The start value is a quarter-size copy of the transconductor at
       3.9 uA, and vf is clamped between vfloor and vtop made the same
       way. The start does not track process and temperature, so the
       first peak at ff_cold still passes the budget.
     - Row vgd_peak_startup at ff_cold and the startup bench's first-peak
       figure.
   * - L2
     - Raising the added band's start to the level that starts against
       the other tone recreates an overshoot to 0.43 V. The window's top
       of 0.27 V was worked for the low core only.
     - S
     - The raise is cut at onset, well under the target. The window per
       core and a target that falls with vdd were not built.
     - Rows vgd_peak_startup, vgd_peak_hard_add_lo, vgd_peak_hard_add_hi
       and vgd_peak_rect at ff_cold; pending row amplitude_window.
   * - L3
     - A trim top sized for the window's floor is railed at ss_hot before
       and after the ibias step.
     - S
     - Top of about 1 mA. The aac bench reports the trim's margin before
       each step and fails where it sits at a limit.
     - Rows aac_trim_margin, aac_trim_margin_mid, aac_settle_ns and
       aac_overshoot_pct at ss_hot.
   * - L4
     - With no tone the detector reads 0.9 of the replica, so a fixed
       onset threshold either releases on the other tone or never
       releases.
     - S
     - Onset is a rise of the detector current by a twentieth of the
       replica above its value stored while the band was off. A time-out
       releases in every case, and the raise is keyed on the other band's
       onset flag (port tone to port other).
     - Rows startup_con and the hard add rows; the startup bench's
       sequences.
   * - L5
     - A fast path that stops at the holding level fights the filter or
       returns the 7.0 dB spread.
     - S
     - One comparison only, the filter's own error current. The
       detector's standing current is 0.10 to 0.19 of its reading at the
       target (detector alone, scratch deck, four corners).
     - Row balance_mismatch at tt and the own ss_hot mismatch rows.
   * - L6
     - Regrouped searches save minutes only. The holding level differs
       between one band and both. The low tone's share on the high drains
       is about 0.46 at the hardest corner.
     - M
     - The search was shortened and its time measured. The holding levels
       are given in the failure note on the loop's second form.
     - README run times; own row rect_balance_hard.
   * - P1
     - Enables held high through the supply ramp start after 20 ns; the
       benches began at the operating point.
     - M
     - Enables rise at least 120 ns after vdd and ibias (datasheet).
     - Startup bench with ramped supply, scratch run, tt and ss_cold.

2. Impedance levels after the first run
=======================================

The first whole-circuit run with the plan's values (Ld of 1.0 and 0.6 nH,
gate loads near 25 and 30 fF differential) failed D3 in every start order.
The competition figure of ``slatone.resonance`` is 1.88 there, so the two
modes cannot coexist. The design moved to Ld of 1.0 and 1.2 nH with gate loads
near 80 and 40 fF, where the figure is 0.12 and both modes start in every
order. The low gate-loop mode then lies at 10.7 GHz, below the plan's 18 GHz
rule, which had been set to limit the other tone's boost on the gates. The
competition figure and the loop bench judge that boost directly, so the rule
is dropped. The note on mode competition in the failure notes gives the runs.

3. Status at typical
====================

The figures below are from the whole sign-off run of the README, on the
extracted cores, with the amplitude loop's second form in place (bias, aac
and buf schematic).

D1. The peak gate-drain voltage is 1.67 V in the tune bench and 1.29 V in
the startup bench at tt. At ff_cold it reaches 2.30 V in the tune bench,
1.89 V in the startup bench, 2.18 V in the rectangle's starts and 1.92 to
2.28 V at the hardest corner, because the loop's start value and raise do
not fall at the fast corner and the regulated level there is 0.27 to 0.29 V.
Rows vgd_peak, vgd_peak_startup, vgd_peak_rect and the three vgd_peak_hard
rows are listed.

D3. The loop bench gives the starting tone a gain of 2.52 at tt, 1.70 at
ss_hot, 2.15 at ss_cold and 3.25 at ff_cold against the other tone at its
running swing. Each band added to the running other band at mid-tune
starts within 11.8 ns at every corner (startup_con); at the hardest corner
the added band is not settled within its window at tt, ss_hot and ss_cold
(hard_startup_add_lo and hard_startup_add_hi, listed).

D9. Both cores are drawn, pass the kit's DRC deck and LVS, and every bench
runs on their extracted netlists. The extraction moved both tanks down by
7 to 8%, and the cores were resized for it (failure note on the tanks of
the extracted cores).

R6. The strongest other line is the tones' difference near 1.9 GHz, 22.1
dB or more under the weaker tone at every corner (main bench). The
gate-loop gain, taken as the largest real part of the return ratio in 12
to 30 GHz, is 0.037 to 0.057 at the four corners (loop bench).
