.. ------------------------------------------------------------
.. design_review.rst  Review of the plan: failing cases and cover
.. ------------------------------------------------------------

==========================
drystep-vga design review
==========================

1. Scope
========

The plan was reviewed before design by reading it against the specification and the kit's model
files, with hand calculation only. A second reading of the plan added four cases (R1 to R4), a
reading of the first circuit cases 9 to 15, a review of the correction budget cases B1 to
B10, a reading of the model's fit against the transistor runs cases M1 to M5, and a review of the
rebuilt correction and the drawn core cases 16 to 22. This table keeps each failing case, its
severity, what the design does about it and the run that shows it. The sign-off benches of
``signoff/drystep.toml`` run on the whole amplifier with the drawn core extracted; "schematic"
figures come from the same benches with ``--schematic``. The run named in the last column is the
one whose figures are quoted in the README.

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
     - Replica correction: four sense units a side feed four replica diodes at the pair's
       density, so dVbe includes the emitter resistance; a switched rppd replica of Re(k) (about
       2.7 times the main ladder) converts it in a held-current converter whose current goes into
       a replica of one tail finger. The correction stays below full cancellation at code 7,
       because full cancellation cost bandwidth (doc/failures.rst, 1.7). Code 7 is still 1.4 dB
       low at slow_hot and 0.7 dB low at fast, so gain_code is open (doc/correction_budget.rst,
       section 4).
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
     - Sixteen pair units (twelve main, four sense) and six follower units a side, each its own
       instance. The correction replica adds its own draws (case R1); the measured sigma is
       2.28 mV, so offset is open.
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
       and a proportional current into VTOP; margin is 76.6 to 77.8 degrees at every corner.
     - stb at every corner, codes 0 and 7 (cm_phase_margin)
   * - 6
     - Follower collectors at VCC exceed 1.5 V of Vce at 2.625 V.
     - blocks the Vce rule
     - Follower collectors fed from VTOP through 70 ohm. The gate drivers of the correction got a
       300 ohm feed for the same reason (doc/failures.rst, 1.3). Largest Vce is 1.41 V over
       full-scale steps at 2.625 V.
     - op at 2.625 V, every corner (vce_max)
   * - 7
     - Actuator room at slow_hot with 1.60 V in: VTOP 2.25 V leaves 0.11 V.
     - risks cm_phase_margin, startup
     - Rc I0 held at 0.40 V (150 ohm, 2.7 mA). The input common mode at 1.50 and 1.60 V has run
       on the common-mode block bench and on the whole-circuit stb bench at the crossings
       (doc/crossings.rst).
     - stb and startup rows; benches/blocks/cmota_stb.sp
   * - 8
     - At slow, code 0, 1.50 V in, the emitters fall to 0.36 V: no npn can sit there and the
       correction must act at signal speed.
     - risks linearity, bandwidth
     - hv NMOS tails driven at their gates by emitter followers; the correction is computed by
       npn13G2 at higher nodes. The op bench prints the least Vce of every npn13G2 and the tails'
       Vds - Vdsat. Tail margin is 0.14 V or more at 1.55 V in; the ends of the input range are
       in doc/crossings.rst.
     - op (tail_margin, vce_min_v); ac (corrected response at every code)
   * - R1
     - Mismatch in the correction replica reaches the input at unity gain: two sense units, two
       diodes and the converter a side add about 3.5 mV.
     - blocks offset
     - Partly fixed, still open and listed. Four sense units, four diodes and eight converters a
       side brought the sigma from 3.9 mV to 2.28 mV. The budget (doc/correction_budget.rst)
       shows what is left.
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
     - Built. signoff/core.toml holds gain step, gain code and bandwidth on the whole amplifier
       with the extracted core at every corner: 0.286 dB, 1.41 dB and 3.72 GHz at slow_hot. The
       last two are open and listed; the first meets, but signoff fails the row until the other
       cells have layouts, which is listed as a tool item.
     - signoff run signoff/core.toml
   * - R4
     - The VGON replica cannot follow the emitter voltage of the real switches, so code-7 gain
       moves 0.1 to 0.2 dB across the input common-mode range.
     - risks gain_code
     - Partly fixed, still open and listed. vga_bias has INP and INN ports; an npn13G2 unit at the
       pair's density follows their average, and the reference switch sits on that copy of the
       emitter common mode. The code-7 gain still moves 0.3 to 0.4 dB across 1.50 to 1.60 V at
       typ, because the correction's replica ladder sits at VCC less two Vbe and does not follow
       the input (0.34 dB at typ with 1.50 V in after the rebuild). Own rows hold the gain and step
       errors and the bandwidth at 1.50 and 1.60 V in.
     - ac (gain_code_input_cm, gain_step_input_cm)

3. Review of the first circuit
==============================

The landed first circuit was read as netlists, benches and operating points at the five corners,
and its mismatch was split by device group. The cases below came out of that reading. Numbers
in the third column are from the rebuilt schematic unless they say otherwise; the runs are
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - Offset 3.9 mV: the correction's sense units, replica diodes and converters give 3.3 mV at
       unity gain, the short tails 1.5 mV, the pair 1.6 mV.
     - blocks offset
     - Partly fixed, still open and listed. Four sense units, four replica diodes at the pair's
       density and eight converter units a side, twelve main units: 2.28 mV. The budget
       (doc/correction_budget.rst) shows why the replica chain cannot reach 1.7 mV with unit
       counts that the node capacitance allows.
     - mm, 40 samples (offset); group split in doc/correction_budget.rst
   * - 10
     - Gain mismatch 1.5 %: the VGON hold gives 1.05 %, because the switches are 60 % of their
       branches.
     - blocks gain_mismatch
     - Partly fixed, still open and listed. The hold's reference switch is four times the area,
       its drop 60 mV instead of 30 mV, its feeds longer, and the emitter copy two units:
       1.20 % in all, vga_bias alone 0.75 % (1.05 % before).
     - mm, 40 samples (gain_mismatch)
   * - 11
     - The correction strength follows VCC: the replica ladder sits at VCC less two Vbe, so code 7
       is 0.5 dB low at typical process and 2.625 V, and no corner pairs the typical process with a
       supply end.
     - blocks gain_code
     - Rows added, still open and listed. gain_code_supply, gain_step_supply and
       bandwidth_supply run every corner at 2.375 and 2.625 V: the gain error reaches 0.48 dB
       at typ with 2.625 V. Replica switches four times wider cut the input common-mode spread
       but raised the code-0 peaking and were not kept (doc/failures.rst, 5.2); a gate rail of
       their own, held at the replica's common mode, is not built.
     - ac with ``at = {vdd = [2.375, 2.625]}``
   * - 12
     - Bandwidth is judged only at 1.55 V in; at 1.60 V it is 5.79 GHz at typical.
     - blocks bandwidth
     - Row added (bandwidth_input_cm), still open and listed.
     - ac with ``at = {vicm = [1.50, 1.60]}``
   * - 13
     - Capacitance-only extraction misses the strap resistance in the code-7 degeneration
       (0.77 ohm a side is 0.3 dB at 44 ohm).
     - risks the extracted gain rows
     - Open and listed. layout/vga_core.tcl prints each strap's resistance from its own geometry
       (sheet and via resistances of the kit's Magic extraction rules). With the core redrawn for
       the npn correction they are 0.8 to 1.25 ohm a side (0.29 to 0.38 before) against the
       0.15 ohm budget. They are not in the extracted netlist and no trim on the extracted
       netlist has been made.
     - layout script printout (``make layout``)
   * - 14
     - The converter loop has no stability row, code 0 rings, and the 500 MHz sine of the Vce row
       hides the collector overshoot.
     - risks stability, vce_max
     - Rows fixed, margin open and listed. A Tian probe between the tail-gate driver and the
       replica tail gate (ports GT and GR of vga_core, joined at the top level) gives the own row
       converter_phase_margin, at least 55 degrees at codes 0 and 7 at every corner, now with both
       sides broken (case 20). It read 41.6 degrees at fast_cold, code 0, with the hv NMOS loop;
       the npn loop reads 56 degrees on the schematic and 47 to 51 degrees with the core drawn,
       which stays open (doc/failures.rst, 8.6). The op bench
       drives full-scale steps with 25 ps edges and prints overshoot_pct: 8.6 to 12.6 % at code
       0 and under 0.7 % at code 7 on the first schematic, 30 to 34 % at code 0 with the core
       drawn (doc/failures.rst, 8.9).
     - stb (converter_phase_margin); op (vce_max, overshoot_pct)
   * - 15
     - Ladder branches drawn with l under w and replica resistors near minimum size cannot be
       matched in common-centroid rows.
     - risks extracted gain and gain_mismatch
     - Not built, listed. The ladder, its replica and the loads are still single rppd devices of
       different sizes. The drawn core places them in rows, not in units.
     - signoff/pending (ladder_units)

4. Review of the correction budget
==================================

doc/correction_budget.rst was reviewed against the specification by a review with no part in
writing it. The review worked the budget through the netlist with about 30 nominal operating
points at code 7 and one-group perturbations (1 % of area, 1 % of width, one sigma of length),
and ran no mismatch bench. Its findings and what was done with them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The gain column did not add up: the table put vga_bias at 1.07 % from an older run, the
       text claimed 0.5 %, and without the hold the rest still gave 0.93 %.
     - blocks gain_mismatch
     - Fixed in the document: the split was run again on the rebuilt netlist and the text states
       that the gain budget does not close.
     - group split, section 6 of the budget
   * - B2
     - The loop source Mp enters at about 55 ohm (three times through the replica tail, plus the
       converter Vbe), not 20 ohm; its length draw alone gives 0.76 mV.
     - blocks offset
     - Document fixed. Longer Mp not built, because its drain capacitance sets the loop's speed.
     - one-group perturbation at typical
   * - B3
     - The tails' largest draw is length (3 nm on 0.45 um), not threshold; the replica tail enters
       at 31 ohm and a tail finger at 15 ohm.
     - risks offset
     - Document fixed. Longer tails at the same W/L not built: twice the width on E and four
       times the gate area on GT cost bandwidth.
     - one-group perturbation at typical
   * - B4
     - Sense units are not a one-for-one voltage group: a 1 % area draw moves the offset by
       0.29 Vt, because their density term and their share of the current cancel.
     - risks offset
     - Document fixed; unit count goes to the diodes and converters.
     - one-group perturbation at typical
   * - B5
     - Section 4 blamed the loop gain for the slow_hot loss, but slow has the same loop gain and
       is only 0.13 dB low, while fast is 0.70 dB low with the highest loop gain. The cause is the
       replica switches' on-resistance, which no loop holds, and temperature on the replica
       ladder.
     - blocks gain_code
     - Document fixed. A rail of their own was sized with a behavioural aid in a scratch netlist:
       it narrows the input common-mode spread but bares the loop-gain variation (2.8 dB over the
       corners), so it was not built before the loop was (doc/failures.rst, 5.7). With the npn
       loop the replica switches are 5 % of their branch instead, so their Vgs hardly enters the
       correction (doc/failures.rst, 8.3); no rail of their own is built.
     - ac at every corner
   * - B6
     - Input common mode was missing: VGON follows it, EC does not, so code 7 moves 0.69 dB
       between 1.50 and 1.60 V at typical.
     - blocks gain_code_input_cm
     - Document fixed; the circuit is unchanged here (doc/failures.rst, 5.2 and 5.7), and the row
       stays open.
     - ac with ``at = {vicm = [1.50, 1.60]}``
   * - B7
     - Mp is in triode at typical too (0.48 V of Vsd against 0.62 V of Vdsat).
     - risks gain_code, bandwidth
     - Document fixed; not changed in the circuit.
     - operating point
   * - B8
     - The bandwidth section's own poles give about 7 GHz together, so the uncorrected 10 GHz
       needs the peaking named.
     - risks bandwidth
     - Document fixed with the uncorrected response at slow_hot.
     - ac with the replica ladder opened
   * - B9
     - 48.0 mW was not supported by the netlist then under review (45.8 mW).
     - documentation
     - The figure now comes from the pwr bench of the final netlist, whose gate drivers run at
       1.5 mA.
     - pwr
   * - B10
     - Arithmetic: the offset budget column's root sum and the diode density were misstated.
     - documentation
     - Document fixed.
     - 

5. Reading of the model
=======================

The model bench's figures and comparison tables at the five corners (``make model-check
CORNER=all``, 2026-12-20) and the typical responses of the model and the transistors, plotted
together, were read against each other. The cases below came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A pole pair fitted up to each code's -3 dB frequency misses codes 0 and 1 by 1.0 and
       0.4 dB at typical, because their peaking comes from the pair's emitter node, not from a
       pole pair.
     - blocks model_agreement
     - The pair is fitted and judged up to the code's -3 dB frequency or 12.5 GHz, the symbol
       rate of the PAM4 records, whichever is lower. Above 12.5 GHz the model of codes 0 to 2
       falls faster than the transistors; the error up to their own -3 dB frequency is printed
       as wide_err_db and stated in the datasheet.
     - model.wide_err_db_0 to 7
   * - M2
     - Gain taken from the ac bench and compared on the same ac bench agrees by construction.
     - check of no value
     - The row also takes the gain of a 1 GHz tone at 400 mVppd output in a transient at every
       code, which no fit uses, and judges the larger of the two differences.
     - model.tone_err_db
   * - M3
     - The first fit let the gain float with the poles, which moved the code-0 gain by 0.24 dB
       to fit the peaking.
     - blocks model_agreement
     - The gain is the 100 MHz gain, divided by the input divider; only the pole pair is fitted.
     - test_folder_fit_known
   * - M4
     - The long-record eye width was taken over phases from one symbol boundary to the next, so
       an eye that straddles the boundary read 20 % wide at code 0 instead of 81 %.
     - wrong figure
     - The phases now run one UI either side of the best phase of the first 400 symbols, and
       the width is the open run of phases around the best one.
     - test_long_eye_width
   * - M5
     - At slow_hot the fits of codes 2 and 7 give q of 0.07 and 0.06, a pole pair that is one
       real pole at 12 and 4.7 GHz and one far above.
     - none
     - Kept: the pair then stands for a single pole, and the datasheet gives q with fn.
     - 

6. Review of the rebuilt correction and the drawn core
=====================================================

The rebuilt correction and the drawn core were read as netlists, operating points at code 7 and
1.50 V in at four corners, the converter-loop probe and the extracted runs, and the diagnosis was
checked by hand from the same material. Two cases were run on the landed circuit: the correction
opened (replica ladder removed) and the core configuration with only the drawn cell listed. The
cases and what was done about them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The correction's speed is its closed-loop bandwidth at Y, a gm_r / (2 pi C_Y) once the
       loop gain is high: 3.5 GHz schematic and 2.4 GHz extracted at slow_hot with the hv NMOS
       replica tail, and 45 % of it came from the triode conductance of the loop source.
     - blocks bandwidth, function
     - The loop's transconductor is now four npn13G2 replica units (0.3 mA each, 0.1 V emitter
       drop bypassed above 1 GHz from code 2 up), with the loop source in saturation at
       2.375 V. Code 7 at slow_hot went from 4.71 to 6.10 GHz on the schematic and from 3.72
       to 5.09 GHz extracted. The 15 GHz correction and 26 dB of loop gain were not reached:
       the differential probe reads 10.0 dB and 10.7 GHz at code 7, slow_hot, because the fingers feed the
       sensed branch current back (failures 8.4).
     - stb (converter_dm_*, converter_cm_*), ac at slow_hot
   * - 17
     - The tail current was set by the loop source in triode, 1.77 mA a side at slow_hot and
       2.61 mA at fast_cold.
     - blocks gain_code, bandwidth
     - The static tail share comes from the reference on NT (Mt, Mk) and the fingers carry
       2.4 mA set by the loop source, a PMOS in saturation on the reference's PB.
     - op at slow_hot and fast_cold; trough
   * - 18
     - The hot code-7 loss was put on the wrong cause; the gain's sensitivity to the correction
       strength is k r' / (Re + (1 - k) r'), 0.42 at typ and 0.54 at slow_hot.
     - misleads gain_code
     - The hot and cold section of the budget (section 5) and failures 6.1 were redone with
       that sensitivity. Gain error at the five corners is now 0.24 dB worst on the schematic and 0.26 dB extracted (1.41 dB before).
     - ac at the five corners, both supply and input ends
   * - 19
     - The bandwidth ceiling left little for the correction: 9.08 GHz schematic with the
       correction opened, and the drawn core's collector node near 6.6 GHz.
     - blocks core_bandwidth
     - A three-pole budget with measured ceilings (budget, section 2). CP and CN wiring went
       from 31 to 35 fF to 22 fF, Y from 35 to 43 fF to 26 fF, led by the larger loop source. The pair-current lever was
       tried at 1.2 times (54.6 mW, 6.07 GHz at slow_hot) and not kept.
     - ac with the replica ladder opened, schematic and extracted; make layout-wiring
   * - 20
     - The converter probe broke side 1 only, so it measured neither the differential nor the
       common-mode loop.
     - misleads converter_phase_margin
     - Both sides are broken together at GR, with differential and common-mode injection apart;
       converter_pm_deg is the smaller margin of the two modes at codes 0 and 7.
     - stb (converter_dm_pm_deg, converter_cm_pm_deg)
   * - 21
     - core_gain_step stood as a tool: row, but signoff judges the extracted rows when the core
       configuration lists only the drawn cell.
     - a false tool: row
     - signoff/core.toml lists vga_core alone; its deck benches/core/ac.sp includes the other
       cells' subcircuits, written by make subckt. The tool: row is gone, and the extracted rows
       are judged as such.
     - signoff run signoff/core.toml
   * - 22
     - signoff/drystep.toml simulated the schematic core although the core is drawn.
     - a sign-off that does not see the drawn core
     - vga_core has its layout key with parasitics = "c" in signoff/drystep.toml, so every
       locked row runs with the extracted core. vga_wires holds only wiring between the cells,
       none inside the core, so it stays. The planted circuit faults rebuild the layout too.
     - signoff run signoff/drystep.toml
   * - 23
     - Code-7 gain mismatch 1.04 % over 400 samples; 40 samples hid it.
     - blocks gain_mismatch
     - Five sense units and diodes behind 7 ohm rsil, VGON switch 3 x 3, Y compensation 600 fF:
       0.89 % extracted.
     - mm, gain_mismatch_wide (400 samples)
   * - 24
     - Datasheet misread: start-up settling, supply rise, both range ends.
     - misleads a user
     - Row named as the outputs' settling, 2 us minimum rise, both ends together stated.
     - datasheet 4, 5 and 9; signoff/pending
   * - 25
     - LU.b read per part: long NMOS (Mx, My, Mk, Mrs6, Mrs7) had parts over 20 um from a tie.
     - breaks a kit rule
     - A contacted substrate strip along each NMOS over 15 um: 12 um at most.
     - LU.b per part (KLayout script, not in the project); signoff run signoff/core.toml
   * - 26
     - Fast, 2.375 V bandwidth 5.96 GHz: inline taps lengthened the long NMOS and loop straps.
     - misses a row
     - Substrate strips under the NMOS instead; length as before: 6.01 GHz extracted.
     - bandwidth_fast_low_supply

7. Runs
=======

The crossings that the specification asks for before the corners close run as ``make
crossings`` on the whole amplifier and both block benches; doc/crossings.rst holds the table of
the last run (2026-12-20, schematic). No block stops working at a crossing: the block benches,
stb's common-mode and VGON loops, vce_max and tail_margin hold everywhere. The 36 lines that miss
are the gain, bandwidth and converter-margin rows that stand open in signoff/pending, with the
transistors against the passives (hbt wcs, rppd bcs) and fast and hot at 2.375 V adding 0.3 to
0.7 dB of code-7 gain error. They are kept as the rows gain_code_supply, gain_code_input_cm and
bandwidth_supply rather than as rows of their own.
