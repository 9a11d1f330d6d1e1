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
     - 2026-12-20T19:45:23Z
     - 206 s
     - 1
   * - input_cm
     - ``signoff sim benches/crossings/crossings.toml bias_stb cmota_stb ac stb op --corner typ,slow_hot,fast_cold --at vicm=1.50,1.60 -j 3 --out build/crossings/input_cm``
     - 2026-12-20T19:48:49Z
     - 226 s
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
     - at most 0.3 dB (gain_code) and at most 0.3 dB at vicm=[1.5, 1.6] (gain_code_input_cm)
     - at most 0.3 dB (gain_step) and at most 0.3 dB at vicm=[1.5, 1.6] (gain_step_input_cm)
     - at least 6 GHz (bandwidth) and at least 8 GHz (bandwidth_stretch, stretch)
     - no row
     - 
     - 
   * - slow
     - 0.2425
     - 0.06354
     - 5.554
     - 2.268
     - missed bandwidth (5.554), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - fast_hot_low
     - 0.158
     - 0.06784
     - 5.322
     - 1.888
     - missed bandwidth (5.322), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 0.3086
     - 0.08483
     - 5.442
     - 1.696
     - missed gain_code (0.3086), bandwidth (5.442), stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 0.2024
     - 0.0452
     - 7.087
     - 3.28
     - met, stretch not met bandwidth_stretch
     - corners, 2026-12-20
   * - slow vicm=1.5
     - 0.4451
     - 0.1046
     - 5.841
     - 2.251
     - missed gain_code_input_cm (0.4451)
     - corners, 2026-12-20
   * - slow vicm=1.6
     - 0.2697
     - 0.06519
     - 5.322
     - 2.277
     - met
     - corners, 2026-12-20
   * - fast_hot_low vicm=1.5
     - 0.4145
     - 0.1186
     - 5.618
     - 1.871
     - missed gain_code_input_cm (0.4145)
     - corners, 2026-12-20
   * - fast_hot_low vicm=1.6
     - 0.129
     - 0.04491
     - 5.069
     - 1.898
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vicm=1.5
     - 0.6596
     - 0.1579
     - 5.884
     - 1.677
     - missed gain_code_input_cm (0.6596)
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vicm=1.6
     - 0.1194
     - 0.0335
     - 5.078
     - 1.707
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vicm=1.5
     - 0.1649
     - 0.06488
     - 7.7
     - 3.248
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vicm=1.6
     - 0.5359
     - 0.1158
     - 6.583
     - 3.3
     - missed gain_code_input_cm (0.5359)
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 0.3809
     - 0.09633
     - 6.746
     - 2.435
     - missed gain_code (0.3809), gain_code_input_cm (0.3809), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 0.3113
     - 0.07704
     - 5.785
     - 2.477
     - missed gain_code (0.3113), bandwidth (5.785), gain_code_input_cm (0.3113), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 1.463
     - 0.3016
     - 5.412
     - 1.549
     - missed gain_step (0.3016), gain_code (1.463), bandwidth (5.412), gain_code_input_cm (1.463), gain_step_input_cm (0.3016), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 1.091
     - 0.2437
     - 4.964
     - 1.571
     - missed gain_code (1.09), bandwidth (4.964), gain_code_input_cm (1.09), stretch not met bandwidth_stretch
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 0.6809
     - 0.1896
     - 9.598
     - 3.353
     - missed gain_code (0.6809), gain_code_input_cm (0.6809)
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 0.311
     - 0.0556
     - 7.81
     - 3.408
     - missed gain_code (0.311), gain_code_input_cm (0.311), stretch not met bandwidth_stretch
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
     - 76.48
     - 71.89 to 72.99
     - met
     - corners, 2026-12-20
   * - fast_hot_low
     - 76.61
     - 81.79 to 82.31
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 76.63
     - 77.62 to 78.4
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 76.5
     - 73.54 to 74.55
     - met
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 77.01
     - 75.53 to 76.42
     - met
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 76.29
     - 75.69 to 76.58
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 77.47
     - 80.5 to 81.06
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 78.03
     - 86.38 to 86.59
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 77.03
     - 74.4 to 75.35
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 75.94
     - 74.45 to 75.43
     - met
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
     - 1.423
     - 0.1831
     - met
     - corners, 2026-12-20
   * - fast_hot_low
     - 1.262
     - 0.1717
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 1.334
     - 0.1487
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 1.331
     - 0.1521
     - met
     - corners, 2026-12-20
   * - slow vdd=2.625
     - 1.366
     - 0.1374
     - met
     - corners, 2026-12-20
   * - fast_hot_low vdd=2.625
     - 1.272
     - 0.1398
     - met
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs vdd=2.625
     - 1.339
     - 0.133
     - met
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs vdd=2.625
     - 1.334
     - 0.1378
     - met
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 1.329
     - 0.1022
     - met
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 1.335
     - 0.1988
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 1.261
     - 0.1429
     - met
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 1.27
     - 0.2394
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 1.356
     - 0.09342
     - met
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 1.361
     - 0.1901
     - met
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.5
     - 1.333
     - 0.08736
     - met
     - input_cm, 2026-12-20
   * - typ vdd=2.625 vicm=1.6
     - 1.339
     - 0.1839
     - met
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.5
     - 1.304
     - 0.0867
     - met
     - input_cm, 2026-12-20
   * - slow_hot vdd=2.625 vicm=1.6
     - 1.285
     - 0.183
     - met
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.5
     - 1.356
     - 0.09342
     - met
     - input_cm, 2026-12-20
   * - fast_cold vdd=2.625 vicm=1.6
     - 1.361
     - 0.1901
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
     - 69.6
     - 67.41
     - -0.02368
     - 0.4347
     - 570.5
     - 0
     - no row
     - corners, 2026-12-20
   * - fast_hot_low
     - 80.82
     - 47.15
     - -0.05401
     - 0.2911
     - 858.2
     - 0
     - no row
     - corners, 2026-12-20
   * - hbt_wcs_rc_bcs
     - 76.06
     - 64.76
     - -0.06063
     - 0.5103
     - 687.9
     - 0
     - no row
     - corners, 2026-12-20
   * - hbt_bcs_rc_wcs
     - 71.49
     - 69.02
     - -0.04538
     - 0.5627
     - 575.9
     - 0
     - no row
     - corners, 2026-12-20
   * - typ vicm=1.5
     - 73.71
     - 67.27
     - -0.0615
     - 0.5979
     - 582.5
     - 0
     - no row
     - input_cm, 2026-12-20
   * - typ vicm=1.6
     - 73.9
     - 66.36
     - -0.04419
     - 0.4804
     - 620.2
     - 0.01
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.5
     - 79.29
     - 47.98
     - -0.02933
     - 0.2935
     - 800.5
     - 0
     - no row
     - input_cm, 2026-12-20
   * - slow_hot vicm=1.6
     - 85.96
     - 33.39
     - 0.2015
     - 0.1764
     - 906.1
     - 0
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.5
     - 72.49
     - 69.11
     - -0.06103
     - 0.8279
     - 491.3
     - 0
     - no row
     - input_cm, 2026-12-20
   * - fast_cold vicm=1.6
     - 72.58
     - 69.63
     - -0.04695
     - 0.7109
     - 583.2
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

13 of 68 lines miss a row or lack a figure. They are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - State
   * - slow
     - ac
     - missed bandwidth (5.554), stretch not met bandwidth_stretch
   * - fast_hot_low
     - ac
     - missed bandwidth (5.322), stretch not met bandwidth_stretch
   * - hbt_wcs_rc_bcs
     - ac
     - missed gain_code (0.3086), bandwidth (5.442), stretch not met bandwidth_stretch
   * - slow vicm=1.5
     - ac
     - missed gain_code_input_cm (0.4451)
   * - fast_hot_low vicm=1.5
     - ac
     - missed gain_code_input_cm (0.4145)
   * - hbt_wcs_rc_bcs vicm=1.5
     - ac
     - missed gain_code_input_cm (0.6596)
   * - hbt_bcs_rc_wcs vicm=1.6
     - ac
     - missed gain_code_input_cm (0.5359)
   * - typ vicm=1.5
     - ac
     - missed gain_code (0.3809), gain_code_input_cm (0.3809), stretch not met bandwidth_stretch
   * - typ vicm=1.6
     - ac
     - missed gain_code (0.3113), bandwidth (5.785), gain_code_input_cm (0.3113), stretch not met bandwidth_stretch
   * - slow_hot vicm=1.5
     - ac
     - missed gain_step (0.3016), gain_code (1.463), bandwidth (5.412), gain_code_input_cm (1.463), gain_step_input_cm (0.3016), stretch not met bandwidth_stretch
   * - slow_hot vicm=1.6
     - ac
     - missed gain_code (1.09), bandwidth (4.964), gain_code_input_cm (1.09), stretch not met bandwidth_stretch
   * - fast_cold vicm=1.5
     - ac
     - missed gain_code (0.6809), gain_code_input_cm (0.6809)
   * - fast_cold vicm=1.6
     - ac
     - missed gain_code (0.311), gain_code_input_cm (0.311), stretch not met bandwidth_stretch
