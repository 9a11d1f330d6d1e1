.. ------------------------------------------------------------
.. design_review.rst  Review of the plan: failing cases and cover
.. ------------------------------------------------------------

==========================
drystep-vga design review
==========================

1. Scope
========

The plan was reviewed before design by reading it against the specification and the kit's model
files, with hand calculation only. A second reading of the plan added four cases (R1 to R4). This
table keeps each failing case, its severity, what the design does about it and the run that shows
it. "Schematic" runs are the sign-off benches of ``signoff/drystep.toml`` on the transistor-level
schematic at the five corners; the run named in the last column is the one whose figures are
quoted in the README.

2. Findings
===========

The table below lists every finding with its current state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A correction set by a fixed device ratio misses the code-7 gain: Vt/I0 and the pair's own
       emitter resistance are not tracked, and the sense devices' area draw gives 2.4 % gain sigma.
     - blocks gain rows
     - Replica correction: two sense units a side feed replica diodes at the pair's density, so
       dVbe includes the emitter resistance; a switched rppd replica of Re(k) (three times the
       main ladder) converts it in a held-current converter whose current goes into a replica of
       one tail finger. The correction is set to 85 % of full cancellation at code 7, because full
       cancellation cost 0.7 GHz of bandwidth (doc/failures.rst, 1.7). The hot corners still lose
       0.7 to 1.3 dB at code 7, so gain_code is open.
     - ac at every corner (gain_code, gain_step); mm (gain_mismatch)
   * - 2
     - Ladder switches gated from VCC: either too large (code-0 peaking) or too weak at slow_hot.
     - blocks gain or bandwidth
     - VGON from a replica loop in vga_bias holds a reference switch at 0.2 of an rppd reference.
       The hv switches need 60 % of their branch (not 20 to 25 %), because body effect puts their
       threshold near 1.45 V; peaking at code 0 is 2.5 dB at typical and comes mainly from the
       tail drains, not the switches.
     - ac (peak_db at every code); stb (replica_pm_deg, row replica_phase_margin)
   * - 3
     - Offset at code 7: every npn13G2 instance draws 10 % of area, so a common-centroid quad alone
       gives 2.6 mV.
     - blocks offset
     - Twelve pair units and six follower units a side, each its own instance. The correction
       replica adds its own draws (case R1), and the measured sigma is 3.9 mV, so offset is open.
     - mm, 40 samples (offset, offset_stretch)
   * - 4
     - Gain mismatch leaves out the pair's emitter resistance and the correction.
     - blocks gain_mismatch
     - Replica correction as in 1; separate instances everywhere.
     - mm, 40 samples (gain_mismatch)
   * - 5
     - Common-mode loop at fast_cold crosses over past the VTOP pole with about 30 degrees.
     - risks cm_phase_margin
     - VTOP cannot be the dominant pole when the actuator is in triode (17 to 45 ohm at 2.375 V).
       The loop uses an integrating path through a 3.5 pF capacitor from VTOP to the actuator gate
       and a proportional current into VTOP; margin is 76 to 77 degrees at every corner.
     - stb at every corner, codes 0 and 7 (cm_phase_margin)
   * - 6
     - Follower collectors at VCC exceed 1.5 V of Vce at 2.625 V.
     - blocks the Vce rule
     - Follower collectors fed from VTOP through 70 ohm. The gate drivers of the correction got a
       300 ohm feed for the same reason (doc/failures.rst, 1.3). Largest Vce is 1.42 V.
     - op at 2.625 V, every corner (vce_max)
   * - 7
     - Actuator room at slow_hot with 1.60 V in: VTOP 2.25 V leaves 0.11 V.
     - risks cm_phase_margin, startup
     - Rc I0 held at 0.40 V (150 ohm, 2.7 mA). The input common mode at 1.50 and 1.60 V has run
       on the common-mode block bench at every corner (76 to 81 degrees); the whole-circuit stb
       bench has not yet run at the ends of the input range.
     - stb and startup rows; benches/blocks/cmota_stb.sp
   * - 8
     - At slow, code 0, 1.50 V in, the emitters fall to 0.36 V: no npn can sit there and the
       correction must act at signal speed.
     - risks linearity, bandwidth
     - hv NMOS tails driven at their gates by emitter followers; the correction is computed by
       npn13G2 at higher nodes. The op bench prints the least Vce of every npn13G2 and the tails'
       Vds - Vdsat. Tail margin is 0.13 V or more at 1.55 V in; the ends of the input range are
       not run yet.
     - op (tail_margin, vce_min_v); ac (corrected response at every code)
   * - R1
     - Mismatch in the correction replica reaches the input at unity gain: two sense units, two
       diodes and the converter a side add about 3.5 mV.
     - blocks offset
     - Still open and listed. The measured sigma, 3.9 mV against 2 mV, agrees with the case. More
       sense and diode units at a lower density, with series rppd standing in for the emitter
       resistance, is the next step.
     - mm, 40 samples (offset)
   * - R2
     - The start-up row passes when the VGON loop never starts or the CM loop sticks at a rail.
     - start-up escapes
     - Fixed. The startup bench finds the intended VGON, output common mode and tone gain at the
       operating point, ramps the supply from zero and, in a second run, holds VTOP and VGON at VCC
       until 101 ns. Own rows compare VGON, output common mode and the code-7 tone gain after
       start-up with the intended values.
     - startup (startup_vgon, startup_vgon_high, startup_cm, startup_gain, startup_gain_high,
       startup_high)
   * - R3
     - No row holds the extracted core to the gain limits, because only kind models runs them.
     - blocks the extracted gain limits
     - Not built yet. The core is not drawn; the pending list carries the rule that its
       configuration must hold gain_step and gain_code at every corner on the whole amplifier
       with the extracted core.
     - signoff/pending (vga_core_layout)
   * - R4
     - The VGON replica cannot follow the emitter voltage of the real switches, so code-7 gain
       moves 0.1 to 0.2 dB across the input common-mode range.
     - risks gain_code
     - Partly fixed, still open and listed. vga_bias has INP and INN ports; an npn13G2 unit at the
       pair's density follows their average, and the reference switch sits on that copy of the
       emitter common mode. The code-7 gain still moves 0.3 to 0.4 dB across 1.50 to 1.60 V at
       typ, because the correction's replica ladder sits at VCC less two Vbe and does not follow
       the input. Own rows hold the gain and step errors at 1.50 and 1.60 V in.
     - ac (gain_code_input_cm, gain_step_input_cm)

3. Runs not made yet
====================

The crossings that the specification asks for before the corners close (slow and cold, fast and
hot at 2.375 V, wcs npn13G2 against bcs rppd and the reverse) have run only on the common-mode
block bench. They have not run on the whole amplifier.
