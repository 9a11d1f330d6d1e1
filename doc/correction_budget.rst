.. ------------------------------------------------------------
.. correction_budget.rst  Budget of the parallel correction
.. ------------------------------------------------------------

=============================
drystep-vga correction budget
=============================

1. Correction path
==================

Each side of the pair has twelve main units and four sense units on its emitter node E. The
sense collectors feed four replica diodes from VCC at the pair's current density, so the diode
node S carries the branch's Vbe with its emitter-resistance part. Eight converter units follow S
onto EC, and the switched replica of the degeneration ladder between EC1 and EC2 turns the
difference into a current. A loop holds the converter current constant: the loop source Mp feeds
the converter collectors at Y, four follower units drive the tail-gate node GT, and the replica
tail Mr on GT takes the replica current. The three tail fingers on GT carry three times the
replica tail current into E, which lowers the opposite branch's emitter current as the correction
needs.

Every npn13G2 instance draws 10 % of its area, 2.6 mV of Vbe, whatever its size. How a draw
reaches the input depends on where it sits. The coefficients in the table below were taken at
typical, code 7, by moving one group on side 1 by a known amount in a nominal operating point
(1 % of area on every unit of a group, 1 % of width or one sigma of length on one MOS). They were
taken on the rebuilt netlist before its last two sizing steps (gate drivers at 1.0 mA, replica
resistor scale 0.75), which move them by a few percent.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Group
     - Offset per 1 % of area or width
     - Mechanism
   * - Pair main units (all twelve)
     - 0.25 mV (0.95 Vt)
     - mostly their share of the emitter current against the sense units; their own Vbe is
       about 70 % cancelled by the correction
   * - Sense units (all four)
     - 0.075 mV (0.29 Vt)
     - density term and current-share term largely cancel
   * - Replica diodes
     - 0.22 mV
     - Vbe one for one
   * - Converters
     - 0.21 mV
     - Vbe one for one
   * - Loop source Mp
     - 0.59 mV, about 55 ohm x delta-I
     - three times through the replica tail, plus the converter Vbe
   * - Replica tail Mr
     - 0.33 mV, about 31 ohm x delta-I
     - its length draw (3 nm on 0.45 um) is twice its threshold draw
   * - One tail finger
     - about 15 ohm x delta-I
     - tail current imbalance against Re(7) of 37.9 ohm

2. Offset and gain mismatch
===========================

The table below splits the mismatch at code 7 by device group. The budget column is what each
group may take for the sum to stay at 1.7 mV and 0.8 %, the margins under the specification's
2 mV and 1 %. The measured columns come from 40-sample mm runs at typical on the schematic of the
committed circuit, each with every instance outside the group held at nominal (``mm_ok=0``).

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Group
     - Units a side
     - Offset budget (mV)
     - Offset measured (mV)
     - Gain budget (%)
     - Gain measured (%)
   * - Pair main units
     - 12
     - 0.90
     - 1.22
     - 0.30
     - 0.45
   * - Sense units
     - 4
     - 0.30
     - 0.42
     - 0.35
     - 0.60
   * - Replica diodes
     - 4
     - 0.70
     - 1.36
     - 0.20
     - 0.33
   * - Converters
     - 8
     - 0.60
     - 1.08
     - 0.10
     - 0.03
   * - Loop source, drivers, mirrors
     - 1 to 4
     - 0.40
     - 0.79
     - 0.10
     - 0.10
   * - Tails and replica tail
     - 3 and 1
     - 0.50
     - 1.22
     - 0.20
     - 0.28
   * - Ladder and replica switches
     - 7
     - 0
     - 0.00
     - 0.20
     - 0.19
   * - rppd of the core
     -
     - 0.20
     - 0.22
     - 0.20
     - 0.19
   * - vga_bias (VGON hold)
     -
     - 0
     - 0.00
     - 0.35
     - 0.75
   * - vga_cmota, vga_buf
     -
     - 0.40
     - 0.43
     - 0.05
     - 0.01
   * - Root sum of squares
     -
     - 1.54
     - 2.65
     - 0.72
     - 1.18

The whole circuit gives 2.28 mV and 1.20 % in the sign-off run; the same circuit netlisted with other instance names, and so other draws, gave 2.82 mV and 1.19 %, which shows the spread of a 40-sample figure. The budget does not
close, and the split shows where. The main units take more than half of the offset budget,
because the correction cancels their Vbe but not their share of the emitter current against
the sense units. The diodes and converters enter one for one and would need about 15 and 26 units
a side to fit. Eight diodes a side at half the pair's density stopped the operating point in 33 of 40
samples (doc/failures.rst, 5.1). Mp and the tails enter through their length draw, which longer
devices would cut, at the cost of drain capacitance on Y and E.

The gain column does not close either. The VGON hold's reference switch was widened four times,
its drop raised from 30 mV to 60 mV, its feeds lengthened and its emitter copy doubled, which
brought vga_bias's share from 1.05 % to 0.75 %. It is still the largest group, because the main
switches are 60 % of their branches. The sense share moves the gain through (1 - f) and takes
0.60 %.

3. Bandwidth at slow_hot
========================

The list below gives the contributions to the code-7 bandwidth. Without the correction (replica
ladder opened) the whole amplifier reaches 10.0 GHz at code 7 at typical with 0.6 dB of peaking
and 5.0 dB at code 0, because the uncorrected pair's emitter node and the tail drains peak. The
collector pole (Rc of 150 ohm with about 110 fF) and the input pole (50 ohm with sixteen units a
side) alone would give about 7 GHz, so that peaking carries part of the uncorrected figure.

- Correction loop: unity-gain frequency 5 to 7 GHz at typical and 2 to 4 GHz at slow_hot, DC
  loop gain about 11 dB at typical and 4 dB at slow_hot (stb, converter probe). Mp sits in triode
  at typical too (0.48 V of Vsd against 0.62 V of Vdsat).
- Correction share of the code-7 gain: 2 Vt / I0 + 2 re against Re(7), 25 to 30 %. Above the
  loop's unity-gain frequency that share is lost.

The 6.5 GHz that the budget asks at slow_hot needs a loop unity-gain frequency near 15 GHz there.
With the hv NMOS replica tail in the loop (about 5 mS at 1 mA) and 100 fF or more at Y, the loop
stays at a few GHz. The schematic reaches 4.71 GHz at slow_hot. The drawn core adds about
45 fF on Y and 30 fF on CP and CN, and the extracted amplifier reaches 3.8 GHz there.

4. Code-7 gain error hot and cold
=================================

The list below gives the mechanisms that move the code-7 gain away from the trimmed typical
value.

- Replica switch on-resistance. The replica ladder sits at VCC less two Vbe, the main ladder at
  the input less one Vbe, and only the main switches' gate rail is held. The replica switches
  are about 70 % of their branch, so their on-resistance carries the supply, the temperature
  (two Vbe against one) and the input common mode into the correction. Code 7 comes out 0.70 dB
  low at fast (2.625 V, 85 C, replica switch Vgs 0.99 V against 1.33 V on the main switches),
  1.4 dB low at slow_hot, and moves 0.69 dB between 1.50 and 1.60 V in at typical.
- Converter loop gain. T/(1 + T) is 0.78 at typical and about 0.63 at slow and slow_hot. Slow is
  only 0.13 dB low with that loop gain, because the two mechanisms partly cancel there. With the
  replica switch gates held at their own common mode (a behavioural aid in a scratch netlist,
  doc/failures.rst 5.7) code 7 spreads from 12.75 dB at slow_hot to 15.52 dB at fast_cold, so
  the loop gain is the larger part once the replica switches are held.
- Tail ratio. Mt sits at E and Mr at EC, so the finger ratio moves from 2.86 at fast to 3.00 at
  slow, about 0.05 dB.

The budget for the hot and cold gain error was 0.1 dB. It is not met. A gate rail of their own
for the replica switches, held at the replica's common mode, fixes the first mechanism only
after a converter loop that keeps its gain at 2.375 V and slow process fixes the second.

5. Power
========

The whole amplifier takes 48.0 mW at typical, code 7, signal applied (pwr bench), against
44.3 mW before the rebuild and the specification's 55 mW. The additions are 1 mA in the gate
drivers (1.5 mA a side instead of 1.0 mA) and about 0.6 mA in the VGON hold.

6. Runs
=======

The figures above come from the schematic and these runs, all on 2026-12-20:

- group split: ``signoff sim signoff/drystep.toml mm --corner typ --samples 40`` in ten copies of
  the project, each with ``mm_ok=0`` on every instance outside the group;
- coefficients: nominal operating points at code 7 with one group moved, ngspice on the netlist;
- whole circuit: ``signoff run signoff/drystep.toml`` on the committed circuit;
- correction off: the ac bench with the replica ladder opened, typical corner;
- extracted: ``signoff sim signoff/core.toml ac --corner slow_hot`` on the drawn core.
