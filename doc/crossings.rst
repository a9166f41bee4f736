.. ----------------------------------------------------------------------------
.. crossings.rst  figures at the crossing corners
.. ----------------------------------------------------------------------------

=========================
Slatone crossing corners
=========================

1. Corners
==========

The corners of the specification (tt, ss_hot, ss_cold, ff_cold) take slow
transistors at the low supply and fast ones at the high supply, with the
passives following the transistors. The crossing corners pair them the other
way round, and set the passives at one extreme against the transistors at the
other. They hold no row of the specification and are run outside CI.

The crossing corners are listed in the following table.

===============  ===  ===========  ===  ==========  ========  ================================
Corner           MOS  Res and cap  HBT  Supply (V)  Temp (C)  Intent
===============  ===  ===========  ===  ==========  ========  ================================
slow_cold_hv     ss   wcs          wcs  1.32        -20       slow and cold at the high supply
fast_hot_lv      ff   bcs          bcs  1.08        85        fast and hot at the low supply
pass_wcs_mos_ff  ff   wcs          wcs  1.20        27        slow passives, fast transistors
pass_bcs_mos_ss  ss   bcs          bcs  1.20        27        fast passives, slow transistors
===============  ===  ===========  ===  ==========  ========  ================================

2. Running the crossings
========================

The configuration ``signoff/outside_ci/crossings.toml`` includes the macro's
sign-off configuration (``signoff/slatone.toml``) and adds the four crossing corners, each with the tune
range of tt (vtune_max = 1.2 V). Cells, netlists, benches, post scripts,
simulator options and rows are therefore those of the sign-off run, with both
cores extracted and bias, amplitude loops and followers as schematics. The
configuration lies in a folder of its own because CI runs every configuration
directly in ``signoff/``.

``make crossings`` runs the main and loop benches at the four corners with
``signoff sim``, two runs at once, without mismatch samples
(``--samples 0``), into ``build/signoff/crossings``. At the times a corner of
the whole sign-off run (Slatone, section 8, extracted cores), the set takes
about half an hour, most of it in the loop bench. One bench at one corner can
be run alone with the same configuration, for example::

    signoff sim signoff/outside_ci/crossings.toml main --corner slow_cold_hv --samples 0

``python3 -m slatone.crossing_table`` then reads the run folder and writes
``build/signoff/crossings/crossings.rst``, which holds three kinds of table:

- each run with the number of figures it printed and its time, taken from the
  deck's command file to the last file written,
- every figure that each bench printed (run.log and post.log), by corner,
- each row's value by corner from ``spec/values.csv``, with the status that
  ``signoff sim`` gave it in ``spec/table.md``.

Because ``--corner`` replaces each row's own corners, rows that the
specification holds at tt only (concurrent_typ and power) are judged at the
crossing corners as well. ``make crossings`` fails when ``signoff sim`` fails
or the run folder cannot give the tables, and a failed sim still gets its
tables. The tables of a whole run are copied into this document with the name
of their run.

3. Recorded run
===============

The figures below come from the crossings run at commit 1e72d3f (schematic),
which composed its own decks from the same corners, benches and cells before
the crossings ran through ``signoff sim``. Every cell was a schematic in that
run. The crossings have not been run since on the extracted cores.

3.1 Runs
--------

Each run is listed with its wall time. A run fails on an ngspice error, a
failed measure, a post script that exits non-zero or a missing figure, and its
figures are then not used. With up to 2 runs at once the whole set took 1391
s.

===============  =====  =========  ========  ====================================
Corner           Bench  Result     Time (s)  Folder
===============  =====  =========  ========  ====================================
slow_cold_hv     main   completed  91        build/crossings/slow_cold_hv_main
slow_cold_hv     loop   completed  618       build/crossings/slow_cold_hv_loop
fast_hot_lv      main   completed  95        build/crossings/fast_hot_lv_main
fast_hot_lv      loop   completed  617       build/crossings/fast_hot_lv_loop
pass_wcs_mos_ff  main   completed  97        build/crossings/pass_wcs_mos_ff_main
pass_wcs_mos_ff  loop   completed  568       build/crossings/pass_wcs_mos_ff_loop
pass_bcs_mos_ss  main   completed  88        build/crossings/pass_bcs_mos_ss_main
pass_bcs_mos_ss  loop   completed  590       build/crossings/pass_bcs_mos_ss_loop
===============  =====  =========  ========  ====================================

3.2 Figures of the main bench
-----------------------------

The following table holds every figure that the main bench printed. A figure
is held against each row of the specification that names it at every corner,
and is marked met or unmet.

=================  ================  ==============  ============  ===========  ===============  ===============
Figure             Limit             Row             slow_cold_hv  fast_hot_lv  pass_wcs_mos_ff  pass_bcs_mos_ss
=================  ================  ==============  ============  ===========  ===============  ===============
weaker_tone_dbm    at least -15 dBm  tone_power      -9.412 met    -10.95 met   -8.673 met       -11.84 met
tone_diff_db       at most 6 dB      balance         1.463 met     1.177 met    1.334 met        1.402 met
imd_rejection_db   at least 20 dB    imd             33.23 met     40.44 met    32.6 met         36.36 met
power_mw           none              none            27.85         23.28        28.63            22.66
f_lo_ghz           none              none            4.88          5.066        4.811            5.156
f_hi_ghz           none              none            6.696         6.842        6.578            6.977
spur_rejection_db  at least 20 dB    spur_rejection  26.33 met     26.68 met    26.11 met        26.88 met
idd                none              none            -0.0211       -0.02156     -0.02386         -0.01889
vsupply            none              none            1.32          1.08         1.2              1.2
spur_ghz           none              none            11.58         11.91        11.39            12.13
=================  ================  ==============  ============  ===========  ===============  ===============

The row concurrent_typ (weaker_tone_dbm) holds at tt only, so it is not
applied here. The row power (power_mw) holds at tt only, so it is not applied
here.

3.3 Figures of the loop bench
-----------------------------

The following table holds every figure that the loop bench printed. A figure
is held against each row of the specification that names it at every corner,
and is marked met or unmet.

======================  ===============  ==============  ============  ===========  ===============  ===============
Figure                  Limit            Row             slow_cold_hv  fast_hot_lv  pass_wcs_mos_ff  pass_bcs_mos_ss
======================  ===============  ==============  ============  ===========  ===============  ===============
gain_min                at least 1 V/V   loop_gain       5.194 met     2.756 met    3.713 met        3.924 met
gate_loop_gain          at most 0.5 V/V  gate_loop_gain  0.03565 met   0.03241 met  0.03063 met      0.03716 met
f_lo_zero               none             none            4.915e+09     5.13e+09     4.86e+09         5.209e+09
gain_lo_small           none             none            7.345         3.967        5.73             5.376
f_hi_zero               none             none            6.742e+09     6.938e+09    6.662e+09        7.043e+09
gain_hi_small           none             none            8.012         4.322        6.184            5.917
f_lo_loop_hz            none             none            4.915e+09     5.13e+09     4.86e+09         5.209e+09
f_hi_loop_hz            none             none            6.742e+09     6.938e+09    6.662e+09        7.043e+09
gain_hi_at_0p6          none             none            1.637         1.544        1.777            1.337
gain_lo_against_hi_0p6  none             none            6.588         3.477        5.127            4.608
gain_hi_at_1p0          none             none            0.9964        0.9496       1.101            0.8185
gain_lo_against_hi_1p0  none             none            5.184         2.67         4.041            3.453
gain_hi_at_1p4          none             none            0.7179        0.6953       0.8011           0.598
gain_lo_against_hi_1p4  none             none            3.796         1.973        2.953            2.557
gain_hi_at_1p8          none             none            0.5621        0.5506       0.6287           0.4782
gain_lo_against_hi_1p8  none             none            2.97          1.6          2.337            2.048
swing_hi_v              none             none            0.9971        0.9575       1.121            0.8368
gain_lo_running_hi      none             none            5.194         2.756        3.713            3.924
gain_lo_at_0p6          none             none            1.632         1.466        1.773            1.291
gain_hi_against_lo_0p6  none             none            7.006         3.806        5.516            5.016
gain_lo_at_1p0          none             none            1.01          0.9292       1.118            0.807
gain_hi_against_lo_1p0  none             none            6.104         3.266        4.827            4.247
gain_lo_at_1p4          none             none            0.7596        0.6879       0.8275           0.6065
gain_hi_against_lo_1p4  none             none            5.046         2.657        4.029            3.399
gain_lo_at_1p8          none             none            0.6192        0.5481       0.6579           0.4944
gain_hi_against_lo_1p8  none             none            4.188         2.236        3.338            2.882
swing_lo_v              none             none            1.013         0.9356       1.148            0.8176
gain_hi_running_lo      none             none            6.069         3.353        4.531            4.598
gate_loop_ghz           none             none            26.77         28.5         27.48            27.93
gate_loop_mag           none             none            0.09336       0.07665      0.07808          0.09081
gate_loop_deg           none             none            67.55         64.99        66.91            65.85
gate_loop_peak          none             none            1.289         0.6951       1.039            0.8899
gate_loop_peak_ghz      none             none            20.43         12           20.07            21.15
gate_loop_peak_deg      none             none            -170.7        121.9        -168.2           -173.6
======================  ===============  ==============  ============  ===========  ===============  ===============

3.4 Open points
---------------

Every run completed, and every figure with a row met it.
