.. ------------------------------------------------------------
.. crossings.rst  Shortest benches at the specification's crossings
.. ------------------------------------------------------------

==========================
drystep-vga crossing runs
==========================

1. Design situation
===================

The specification asks that each block's shortest bench be run once, outside CI, at the crossings
that its ranges allow, before the corners count as closed. The five locked corners tie the slow
process to 2.375 V and the fast process to 2.625 V, and they move the resistors, capacitors and
npn13G2 together with the MOS process. The sign-off therefore never sees the fast process hot at
the low supply or the transistors against the passives, and it does not run the block benches at
all. This document gives those runs.

The shortest bench of vga_bias is ``benches/blocks/bias_stb.sp`` and that of vga_cmota is
``benches/blocks/cmota_stb.sp``. The cells vga_core, vga_buf and eq_in are judged only inside the
whole amplifier, whose shortest benches are ac, stb and op of ``signoff/drystep.toml`` with their
post scripts. The configuration ``benches/crossings/crossings.toml`` includes the sign-off
configuration whole, so cells, benches and rows are those of the sign-off, and it adds the
crossings as corners of its own. The locked corners are not changed.

A row of the locked limits or of the sign-off configuration is judged wherever its bench ran. Some
rows carry their own supply or input common mode, so signoff runs their bench there as well, and
those runs appear as lines of their own. The block benches have no rows, and their figures stand
for comparison between crossings. A figure that could not be read is written as missing and counts
as a miss. Stretch rows gate nothing and are only noted.

Every figure comes from the transistor-level schematic with estimated wire loads and no layout.
The document is written by ``tools/crossings_table.py`` from the lines that ``signoff sim``
printed and from its ``spec/values.csv``, and ``make crossings`` runs both again.

2. Crossings
============

The table below lists every corner and input common mode that was run, with the file that
defines the corner. Slow and cold at 2.375 V is the locked corner slow itself, run here for the
block benches, which the sign-off does not run.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 22 12 10 26

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives and HBT
     - Input common mode
     - Run
     - Defined in
   * - slow
     - ss
     - 2.375 V
     - 0 C
     - res wcs, cap wcs, hbt wcs
     - bench default
     - corners
     - ``signoff/drystep.limits.toml``
   * - fast_hot_low
     - ff
     - 2.375 V
     - 85 C
     - res bcs, cap bcs, hbt bcs
     - bench default
     - corners
     - ``benches/crossings/crossings.toml``
   * - hbt_wcs_rc_bcs
     - tt
     - 2.5 V
     - 27 C
     - res bcs, cap bcs, hbt wcs
     - bench default
     - corners
     - ``benches/crossings/crossings.toml``
   * - hbt_bcs_rc_wcs
     - tt
     - 2.5 V
     - 27 C
     - res wcs, cap wcs, hbt bcs
     - bench default
     - corners
     - ``benches/crossings/crossings.toml``
   * - typ
     - tt
     - 2.5 V
     - 27 C
     - typical
     - 1.50 V
     - input_cm
     - ``signoff/drystep.limits.toml``
   * - typ
     - tt
     - 2.5 V
     - 27 C
     - typical
     - 1.60 V
     - input_cm
     - ``signoff/drystep.limits.toml``
   * - slow_hot
     - ss
     - 2.375 V
     - 85 C
     - res wcs, cap wcs, hbt wcs
     - 1.50 V
     - input_cm
     - ``signoff/drystep.limits.toml``
   * - slow_hot
     - ss
     - 2.375 V
     - 85 C
     - res wcs, cap wcs, hbt wcs
     - 1.60 V
     - input_cm
     - ``signoff/drystep.limits.toml``
   * - fast_cold
     - ff
     - 2.625 V
     - 0 C
     - res bcs, cap bcs, hbt bcs
     - 1.50 V
     - input_cm
     - ``signoff/drystep.limits.toml``
   * - fast_cold
     - ff
     - 2.625 V
     - 0 C
     - res bcs, cap bcs, hbt bcs
     - 1.60 V
     - input_cm
     - ``signoff/drystep.limits.toml``

3. Runs
=======

The runs below were made by ``make crossings``, at most three simulations at once, one ngspice
thread each. The command signoff sim exits with status 1 when a row misses.

.. list-table::
   :header-rows: 1
   :widths: 8 56 14 8 6

   * - Run
     - Command
     - Start (UTC)
     - Run time
     - Exit status
   * - corners
     - ``signoff sim benches/crossings/crossings.toml bias_stb cmota_stb ac stb op --corner slow,fast_hot_low,hbt_wcs_rc_bcs,hbt_bcs_rc_wcs -j 3 --out build/crossings/corners``
     - 2026-12-20T22:02:43Z
     - 336 s
     - 1
   * - input_cm
     - ``signoff sim benches/crossings/crossings.toml bias_stb cmota_stb ac stb op --corner typ,slow_hot,fast_cold --at vicm=1.50,1.60 -j 3 --out build/crossings/input_cm``
     - 2026-12-20T22:08:19Z
     - 339 s
     - 1

4. Results
==========

Each table has one line a crossing, named as signoff names the place. Its first line gives the
limit of each figure and the rows that hold it. A value in the state column is the row's value
at that place. Where the input common mode is set for a whole run, signoff judges every row
there, so a row without an input common mode of its own is judged at that value too.

4.1 Whole amplifier, gain and bandwidth (ac)
--------------------------------------------

The table below gives the gain error, step error, smallest bandwidth and largest peaking over the eight codes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_err_db
     - step_err_db
     - bw_ghz
     - peak_db
     - State
     - Run
   * - Limit
     - at most 0.3 dB (gain_code) and at most 0.3 dB at vicm=[1.5, 1.6] (gain_code_input_cm) and at most 0.3 dB at vdd=[2.375, 2.625] (gain_code_supply)
     - at most 0.3 dB (gain_step) and at most 0.3 dB at vicm=[1.5, 1.6] (gain_step_input_cm) and at most 0.3 dB at vdd=[2.375, 2.625] (gain_step_supply)
     - at least 6 GHz (bandwidth) and at least 8 GHz (bandwidth_stretch, stretch) and at least 6 GHz at vicm=[1.5, 1.6] (bandwidth_input_cm) and at least 6 GHz at vdd=[2.375, 2.625] (bandwidth_supply)
     - no row
     - 
     - 
   * - slow
     - 0.2153
     - 0.05498
     - 5.008
     - 1.202
     - missed bandwidth (5.008), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - fast_hot_low
     - 0.3152
     - 0.09071
     - 4.871
     - 1.004
     - missed gain_code (0.3153), bandwidth (4.871), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 0.3675
     - 0.07532
     - 4.924
     - 0.7397
     - missed gain_code (0.3675), bandwidth (4.924), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 0.2946
     - 0.05815
     - 6.301
     - 2.04
     - met, stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - slow vicm=1.5
     - 0.4172
     - 0.09223
     - 5.245
     - 1.195
     - missed gain_code_input_cm (0.4172), bandwidth_input_cm (5.246)
     - corners, 2026-12-20
   * - slow vicm=1.6
     - 0.233
     - 0.05078
     - 4.813
     - 1.203
     - missed bandwidth_input_cm (4.813)
     - corners, 2026-12-20
   * - fast_hot_low vicm=1.5
     - 0.5521
     - 0.1357
     - 5.136
     - 0.9968
     - missed gain_code_input_cm (0.5521), bandwidth_input_cm (5.136)
     - corners, 2026-12-20
   * - fast_hot_low vicm=1.6
     - 0.1456
     - 0.05024
     - 4.647
     - 1.007
     - missed bandwidth_input_cm (4.647)
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vicm=1.5
     - 0.694
     - 0.1428
     - 5.319
     - 0.7302
     - missed gain_code_input_cm (0.694), bandwidth_input_cm (5.319)
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vicm=1.6
     - 0.1237
     - 0.01525
     - 4.603
     - 0.7438
     - missed bandwidth_input_cm (4.603)
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vicm=1.5
     - 0.1262
     - 0.02965
     - 6.836
     - 2.024
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vicm=1.6
     - 0.6031
     - 0.1299
     - 5.866
     - 2.05
     - missed gain_code_input_cm (0.6031), bandwidth_input_cm (5.866)
     - corners, 2026-12-20
   * - slow vdd=2.375
     - 0.2153
     - 0.05498
     - 5.008
     - 1.202
     - missed bandwidth_supply (5.008)
     - corners, 2026-12-20
   * - slow vdd=2.625
     - 0.5005
     - 0.1096
     - 6.551
     - 1.354
     - missed gain_code_supply (0.5005)
     - corners, 2026-12-20
   * - fast_hot_low vdd=2.375
     - 0.3152
     - 0.09071
     - 4.871
     - 1.004
     - missed gain_code_supply (0.3153), bandwidth_supply (4.871)
     - corners, 2026-12-20
   * - fast_hot_low vdd=2.625
     - 0.6888
     - 0.1494
     - 6.301
     - 1.182
     - missed gain_code_supply (0.6888)
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vdd=2.375
     - 0.5095
     - 0.1301
     - 4.597
     - 0.665
     - missed gain_code_supply (0.5095), bandwidth_supply (4.597)
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vdd=2.625
     - 0.7319
     - 0.1505
     - 5.835
     - 0.8049
     - missed gain_code_supply (0.7319), bandwidth_supply (5.835)
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vdd=2.375
     - 0.3695
     - 0.06649
     - 5.636
     - 1.94
     - missed gain_code_supply (0.3695), bandwidth_supply (5.636)
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vdd=2.625
     - 0.2482
     - 0.07746
     - 7.716
     - 2.136
     - met
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 0.3426
     - 0.07593
     - 6.039
     - 1.332
     - missed gain_code (0.3426), gain_code_input_cm (0.3426), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 0.2995
     - 0.0659
     - 5.198
     - 1.351
     - missed bandwidth (5.198), bandwidth_input_cm (5.198), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 1.602
     - 0.3122
     - 4.922
     - 0.6778
     - missed gain_step (0.3122), gain_code (1.602), bandwidth (4.922), gain_code_input_cm (1.602), gain_step_input_cm (0.3122), bandwidth_input_cm (4.922), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 1.248
     - 0.2592
     - 4.528
     - 0.684
     - missed gain_code (1.248), bandwidth (4.528), gain_code_input_cm (1.248), bandwidth_input_cm (4.528), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 0.5179
     - 0.1459
     - 8.531
     - 1.894
     - missed gain_code (0.5179), gain_code_input_cm (0.5179)
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 0.4234
     - 0.08802
     - 6.865
     - 1.916
     - missed gain_code (0.4233), gain_code_input_cm (0.4233), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - typ vdd=2.375 vicm=1.5
     - 0.2546
     - 0.06728
     - 5.348
     - 1.247
     - missed bandwidth_supply (5.348)
     - input_cm, 2026-12-20
   * - typ vdd=2.375 vicm=1.6
     - 0.1785
     - 0.05742
     - 4.855
     - 1.258
     - missed bandwidth_supply (4.855)
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.5
     - 0.9041
     - 0.2101
     - 7.498
     - 1.408
     - missed gain_code_supply (0.9041)
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.6
     - 0.06399
     - 0.02194
     - 6.107
     - 1.433
     - met
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.375 vicm=1.5
     - 1.602
     - 0.3122
     - 4.922
     - 0.6778
     - missed gain_code_supply (1.602), gain_step_supply (0.3122), bandwidth_supply (4.922)
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.375 vicm=1.6
     - 1.248
     - 0.2592
     - 4.528
     - 0.684
     - missed gain_code_supply (1.248), bandwidth_supply (4.528)
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.5
     - 1.675
     - 0.3241
     - 6.374
     - 0.8109
     - missed gain_code_supply (1.675), gain_step_supply (0.3241)
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.6
     - 1.002
     - 0.1837
     - 5.356
     - 0.8321
     - missed gain_code_supply (1.002), bandwidth_supply (5.356)
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.375 vicm=1.5
     - 0.6034
     - 0.1159
     - 5.703
     - 1.673
     - missed gain_code_supply (0.6034), bandwidth_supply (5.703)
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.375 vicm=1.6
     - 1.111
     - 0.2314
     - 5.122
     - 1.686
     - missed gain_code_supply (1.112), bandwidth_supply (5.122)
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.5
     - 0.5179
     - 0.1459
     - 8.531
     - 1.894
     - missed gain_code_supply (0.5179)
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.6
     - 0.4234
     - 0.08802
     - 6.865
     - 1.916
     - missed gain_code_supply (0.4233)
     - input_cm, 2026-12-20

4.2 Whole amplifier, loop margins (stb)
---------------------------------------

The table below gives the phase margins of the common-mode loop and the VGON replica loop, the smaller of codes 0 and 7.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_deg
     - replica_pm_deg
     - State
     - Run
   * - Limit
     - at least 55 deg (cm_phase_margin)
     - at least 55 deg (replica_phase_margin)
     - 
     - 
   * - slow
     - 76.63
     - 65.24 to 67.44
     - met
     - corners, 2026-12-20
   * - fast_hot_low
     - 76.29
     - 79.71 to 80.65
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 77.22
     - 72.46 to 74.11
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 76.82
     - 67.41 to 69.48
     - met
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 77.65
     - 69.81 to 71.68
     - met
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 76.44
     - 70.11 to 71.98
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 77.81
     - 78.12 to 79.2
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 77.12
     - 86.75 to 87.03
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 77.72
     - 68.37 to 70.35
     - missed converter_phase_margin (41.62), converter_phase_margin (48.41)
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 76.58
     - 68.45 to 70.48
     - missed converter_phase_margin (41.54), converter_phase_margin (54.5)
     - input_cm, 2026-12-20

4.3 Whole amplifier, collector-emitter voltage and tail margin (op)
-------------------------------------------------------------------

The table below gives the largest Vce of any npn13G2 and the smallest tail margin, quiescent at every code and over full swing at codes 0 and 7.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vce_max_v
     - tail_margin_v
     - State
     - Run
   * - Limit
     - at most 1.5 V at vdd=2.625 (vce_max)
     - at least 0 V (tail_margin)
     - 
     - 
   * - slow
     - 1.425
     - 0.1949
     - met
     - corners, 2026-12-20
   * - fast_hot_low
     - 1.281
     - 0.1855
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 1.352
     - 0.1608
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 1.387
     - 0.1578
     - met
     - corners, 2026-12-20
   * - slow vdd=2.625
     - 1.41
     - 0.1451
     - met
     - corners, 2026-12-20
   * - fast_hot_low vdd=2.625
     - 1.297
     - 0.1489
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vdd=2.625
     - 1.36
     - 0.1431
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vdd=2.625
     - 1.394
     - 0.1417
     - met
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 1.364
     - 0.1111
     - met
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 1.374
     - 0.2077
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 1.272
     - 0.1623
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 1.284
     - 0.2586
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 1.398
     - 0.09536
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 1.409
     - 0.1921
     - met
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.5
     - 1.371
     - 0.09438
     - met
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.6
     - 1.381
     - 0.191
     - met
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.5
     - 1.32
     - 0.101
     - met
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.6
     - 1.311
     - 0.1973
     - met
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.5
     - 1.398
     - 0.09536
     - met
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.6
     - 1.409
     - 0.1921
     - met
     - input_cm, 2026-12-20

4.4 vga_bias, replica loop (bias_stb)
-------------------------------------

The table below gives the replica loop's margin and gain, its on-resistance error, the room left above VGON and its start-up from both rails.

.. list-table::
   :header-rows: 1

   * - Crossing
     - replica_pm_deg
     - loop_gain_db
     - ron_err_pct
     - vgon_room_v
     - start_settle_ns
     - start_err_mv
     - State
     - Run
   * - Limit
     - no row
     - no row
     - no row
     - no row
     - no row
     - no row
     - 
     - 
   * - slow
     - 61.7
     - 72.53
     - -5.231
     - 0.3997
     - 336.9
     - 0
     - no row
     - corners, 2026-12-20
   * - fast_hot_low
     - 78.3
     - 47.5
     - -4.899
     - 0.2479
     - 595.6
     - 0
     - no row
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 69.83
     - 69.97
     - -5.304
     - 0.4739
     - 440.4
     - 0
     - no row
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 64.13
     - 74.77
     - -5.301
     - 0.5236
     - 375.4
     - 0
     - no row
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 66.81
     - 73.09
     - -5.314
     - 0.5598
     - 404
     - 0
     - no row
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 67.16
     - 71.41
     - -5.293
     - 0.4428
     - 401.3
     - 0
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 76.28
     - 49.86
     - -4.231
     - 0.2578
     - 544.2
     - 0
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 86.28
     - 35.3
     - -4.035
     - 0.1411
     - 628.3
     - 0
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 65.27
     - 75.11
     - -6.156
     - 0.789
     - 399.7
     - 0
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 65.42
     - 75.44
     - -6.136
     - 0.6724
     - 395.8
     - 0
     - no row
     - input_cm, 2026-12-20

4.5 vga_cmota, common-mode loop (cmota_stb)
-------------------------------------------

The table below gives the VTOP loop's margin and gain, the collector common-mode error and the start-up from both rails.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_deg
     - loop_gain_db
     - vcm_err_mv
     - settle_low_ns
     - settle_high_ns
     - State
     - Run
   * - Limit
     - no row
     - no row
     - no row
     - no row
     - no row
     - 
     - 
   * - slow
     - 78.04
     - 53.03
     - -0.2207
     - 82.79
     - 79.37
     - no row
     - corners, 2026-12-20
   * - fast_hot_low
     - 78.58
     - 53.72
     - 0.08107
     - 114.1
     - 61.8
     - no row
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 77.85
     - 63.88
     - 0.269
     - 76.33
     - 55.85
     - no row
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 77.8
     - 58.96
     - -0.07546
     - 88.21
     - 69.91
     - no row
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 77.77
     - 64.72
     - -4.735
     - 77.17
     - 60.42
     - no row
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 77.77
     - 57.96
     - 4.875
     - 88.86
     - 65.05
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 78.71
     - 55.69
     - -5.062
     - 96.83
     - 82.54
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 82.58
     - 44.38
     - 4.287
     - 137.9
     - 103.8
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 78.22
     - 70.6
     - -4.471
     - 80.21
     - 45.83
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 77.79
     - 65.51
     - 5.196
     - 81.18
     - 49.38
     - no row
     - input_cm, 2026-12-20

5. Misses
=========

36 of 88 lines miss a row or lack a figure. They are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - State
   * - slow
     - ac
     - missed bandwidth (5.008), stretch not met bandwidth_stretch
   * - fast_hot_low
     - ac
     - missed gain_code (0.3153), bandwidth (4.871), stretch not met bandwidth_stretch
   * - hbt_wcs_rc_bcs
     - ac
     - missed gain_code (0.3675), bandwidth (4.924), stretch not met bandwidth_stretch
   * - slow vicm=1.5
     - ac
     - missed gain_code_input_cm (0.4172), bandwidth_input_cm (5.246)
   * - slow vicm=1.6
     - ac
     - missed bandwidth_input_cm (4.813)
   * - fast_hot_low vicm=1.5
     - ac
     - missed gain_code_input_cm (0.5521), bandwidth_input_cm (5.136)
   * - fast_hot_low vicm=1.6
     - ac
     - missed bandwidth_input_cm (4.647)
   * - hbt_wcs_rc_bcs vicm=1.5
     - ac
     - missed gain_code_input_cm (0.694), bandwidth_input_cm (5.319)
   * - hbt_wcs_rc_bcs vicm=1.6
     - ac
     - missed bandwidth_input_cm (4.603)
   * - hbt_bcs_rc_wcs vicm=1.6
     - ac
     - missed gain_code_input_cm (0.6031), bandwidth_input_cm (5.866)
   * - slow vdd=2.375
     - ac
     - missed bandwidth_supply (5.008)
   * - slow vdd=2.625
     - ac
     - missed gain_code_supply (0.5005)
   * - fast_hot_low vdd=2.375
     - ac
     - missed gain_code_supply (0.3153), bandwidth_supply (4.871)
   * - fast_hot_low vdd=2.625
     - ac
     - missed gain_code_supply (0.6888)
   * - hbt_wcs_rc_bcs vdd=2.375
     - ac
     - missed gain_code_supply (0.5095), bandwidth_supply (4.597)
   * - hbt_wcs_rc_bcs vdd=2.625
     - ac
     - missed gain_code_supply (0.7319), bandwidth_supply (5.835)
   * - hbt_bcs_rc_wcs vdd=2.375
     - ac
     - missed gain_code_supply (0.3695), bandwidth_supply (5.636)
   * - typ vicm=1.5
     - ac
     - missed gain_code (0.3426), gain_code_input_cm (0.3426), stretch not met bandwidth_stretch
   * - typ vicm=1.6
     - ac
     - missed bandwidth (5.198), bandwidth_input_cm (5.198), stretch not met bandwidth_stretch
   * - slow_hot vicm=1.5
     - ac
     - missed gain_step (0.3122), gain_code (1.602), bandwidth (4.922), gain_code_input_cm (1.602), gain_step_input_cm (0.3122), bandwidth_input_cm (4.922), stretch not met bandwidth_stretch
   * - slow_hot vicm=1.6
     - ac
     - missed gain_code (1.248), bandwidth (4.528), gain_code_input_cm (1.248), bandwidth_input_cm (4.528), stretch not met bandwidth_stretch
   * - fast_cold vicm=1.5
     - ac
     - missed gain_code (0.5179), gain_code_input_cm (0.5179)
   * - fast_cold vicm=1.6
     - ac
     - missed gain_code (0.4233), gain_code_input_cm (0.4233), stretch not met bandwidth_stretch
   * - fast_cold vicm=1.5
     - stb
     - missed converter_phase_margin (41.62), converter_phase_margin (48.41)
   * - fast_cold vicm=1.6
     - stb
     - missed converter_phase_margin (41.54), converter_phase_margin (54.5)
   * - typ vdd=2.375 vicm=1.5
     - ac
     - missed bandwidth_supply (5.348)
   * - typ vdd=2.375 vicm=1.6
     - ac
     - missed bandwidth_supply (4.855)
   * - typ vdd=2.625 vicm=1.5
     - ac
     - missed gain_code_supply (0.9041)
   * - slow_hot vdd=2.375 vicm=1.5
     - ac
     - missed gain_code_supply (1.602), gain_step_supply (0.3122), bandwidth_supply (4.922)
   * - slow_hot vdd=2.375 vicm=1.6
     - ac
     - missed gain_code_supply (1.248), bandwidth_supply (4.528)
   * - slow_hot vdd=2.625 vicm=1.5
     - ac
     - missed gain_code_supply (1.675), gain_step_supply (0.3241)
   * - slow_hot vdd=2.625 vicm=1.6
     - ac
     - missed gain_code_supply (1.002), bandwidth_supply (5.356)
   * - fast_cold vdd=2.375 vicm=1.5
     - ac
     - missed gain_code_supply (0.6034), bandwidth_supply (5.703)
   * - fast_cold vdd=2.375 vicm=1.6
     - ac
     - missed gain_code_supply (1.112), bandwidth_supply (5.122)
   * - fast_cold vdd=2.625 vicm=1.5
     - ac
     - missed gain_code_supply (0.5179)
   * - fast_cold vdd=2.625 vicm=1.6
     - ac
     - missed gain_code_supply (0.4233)
