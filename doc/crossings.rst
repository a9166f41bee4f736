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

The tables below are copied from build/signoff/crossings/crossings.rst of
one run of the commands of ``make crossings`` (``signoff sim`` with eight
runs at once instead of two, then ``python3 -m slatone.crossing_table``),
on the cells of the README's whole sign-off run: both cores extracted, the
amplitude loop's second form, and bias, aac and buf as schematics. The
command's status column says "on the schematic" for every row because
bias, aac and buf are netlists with no layout; the cores in this run are
the extracted ones. The set took about 11 minutes of wall time with eight
runs at once. Every run completed, and every row met its limit at the four
crossing corners; concurrent_typ and power, which the specification holds
at tt only, are judged here as well.

Runs
----

=====  ===============  =======  ========  =================================================
Bench  Corner           Figures  Time (s)  Folder
=====  ===============  =======  ========  =================================================
loop   slow_cold_hv     34       630       build/signoff/crossings/spec/loop/slow_cold_hv
loop   fast_hot_lv      34       623       build/signoff/crossings/spec/loop/fast_hot_lv
loop   pass_wcs_mos_ff  34       625       build/signoff/crossings/spec/loop/pass_wcs_mos_ff
loop   pass_bcs_mos_ss  34       632       build/signoff/crossings/spec/loop/pass_bcs_mos_ss
main   slow_cold_hv     10       124       build/signoff/crossings/spec/main/slow_cold_hv
main   fast_hot_lv      10       129       build/signoff/crossings/spec/main/fast_hot_lv
main   pass_wcs_mos_ff  10       128       build/signoff/crossings/spec/main/pass_wcs_mos_ff
main   pass_bcs_mos_ss  10       121       build/signoff/crossings/spec/main/pass_bcs_mos_ss
=====  ===============  =======  ========  =================================================

Figures of the loop bench
-------------------------

======================  ============  ===========  ===============  ===============
Figure                  slow_cold_hv  fast_hot_lv  pass_wcs_mos_ff  pass_bcs_mos_ss
======================  ============  ===========  ===============  ===============
f_lo_zero               4.958e+09     5.13e+09     4.913e+09        5.194e+09
gain_lo_small           4.581         3.055        3.819            3.825
f_hi_zero               6.909e+09     7.08e+09     6.844e+09        7.167e+09
gain_hi_small           4.584         3.059        3.803            3.849
f_lo_loop_hz            4.958e+09     5.13e+09     4.913e+09        5.194e+09
f_hi_loop_hz            6.909e+09     7.08e+09     6.844e+09        7.167e+09
gain_hi_at_0p6          1.636         1.39         1.627            1.429
gain_lo_against_hi_0p6  3.932         2.699        3.36             3.268
gain_hi_at_1p0          1.051         0.9287       1.038            0.9573
gain_lo_against_hi_1p0  2.926         2.073        2.56             2.446
gain_hi_at_1p4          0.8071        0.705        0.7734           0.7493
gain_lo_against_hi_1p4  2.296         1.606        1.947            1.943
gain_hi_at_1p8          0.6595        0.569        0.6151           0.6195
gain_lo_against_hi_1p8  1.905         1.36         1.623            1.643
swing_hi_v              1.075         0.9266       1.05             0.9565
gain_lo_running_hi      2.808         2.188        2.483            2.535
gain_lo_at_0p6          1.554         1.343        1.539            1.383
gain_hi_against_lo_0p6  4.206         2.867        3.562            3.524
gain_lo_at_1p0          1.042         0.908        1.011            0.947
gain_hi_against_lo_1p0  3.556         2.464        3.07             2.962
gain_lo_at_1p4          0.8028        0.686        0.7589           0.7344
gain_hi_against_lo_1p4  2.858         2.021        2.503            2.391
gain_lo_at_1p8          0.6433        0.548        0.6017           0.5927
gain_hi_against_lo_1p8  2.467         1.73         2.129            2.073
swing_lo_v              1.063         0.9015       1.015            0.9424
gain_hi_running_lo      3.446         2.563        3.049            3.043
gain_min                2.808         2.188        2.483            2.535
gate_loop_gain          0.04889       0.04165      0.04052          0.04969
gate_loop_ghz           26.25         27.85        26.98            27.2
gate_loop_mag           0.1151        0.09147      0.09447          0.1106
gate_loop_deg           64.87         62.91        64.6             63.31
gate_loop_peak          0.8095        0.804        0.7265           0.9647
gate_loop_peak_ghz      21.38         12           12               12
gate_loop_peak_deg      178.7         128.7        118.3            125.5
======================  ============  ===========  ===============  ===============

Figures of the main bench
-------------------------

=================  ============  ===========  ===============  ===============
Figure             slow_cold_hv  fast_hot_lv  pass_wcs_mos_ff  pass_bcs_mos_ss
=================  ============  ===========  ===============  ===============
idd                -0.02166      -0.02223     -0.0241          -0.01979
vsupply            1.32          1.08         1.2              1.2
power_mw           28.59         24           28.92            23.74
f_lo_ghz           4.856         5.012        4.813            5.074
f_hi_ghz           6.762         6.916        6.696            7
weaker_tone_dbm    -9.221        -11.04       -9.128           -10.92
tone_diff_db       1.03          0.9133       0.9395           1.055
imd_rejection_db   36.53         42.45        38.55            40.56
spur_rejection_db  25.97         25.24        25.78            25.76
spur_ghz           1.905         1.903        1.884            1.926
=================  ============  ===========  ===============  ===============

Rows
----

==============  ================  ============  ===========  ===============  ===============  ====================
Row             Limit             slow_cold_hv  fast_hot_lv  pass_wcs_mos_ff  pass_bcs_mos_ss  Status (signoff)
==============  ================  ============  ===========  ===============  ===============  ====================
concurrent_typ  at least -15 dBm  -9.221        -11.04       -9.128           -10.92           met on the schematic
tone_power      at least -15 dBm  -9.221        -11.04       -9.128           -10.92           met on the schematic
balance         at most 6 dB      1.03          0.9133       0.9395           1.055            met on the schematic
imd             at least 20 dB    36.53         42.45        38.55            40.56            met on the schematic
loop_gain       at least 1 V/V    2.808         2.188        2.483            2.535            met on the schematic
power           at most 36 mW     28.59         24           28.92            23.74            met on the schematic
spur_rejection  at least 20 dB    25.97         25.24        25.78            25.76            met on the schematic
gate_loop_gain  at most 0.5 V/V   0.04889       0.04165      0.04052          0.04969          met on the schematic
==============  ================  ============  ===========  ===============  ===============  ====================
