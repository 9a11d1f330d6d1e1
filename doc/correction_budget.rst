.. ------------------------------------------------------------
.. correction_budget.rst  Budget of the parallel correction
.. ------------------------------------------------------------

===================================
drystep-vga correction budget
===================================

1. Correction path
==================

Each side of the pair has twelve main units and four sense units on its emitter node E. The
sense collectors feed four replica diodes from VCC at the pair's current density, so the diode
node S carries the branch's Vbe with its emitter-resistance part. Converter units follow S onto
EC, and the switched replica of the degeneration ladder between EC1 and EC2 turns the difference
into a current. A loop holds the converter current constant: the loop source Mp feeds the
converter collectors at Y, four follower units drive the tail-gate node GT, and the replica tail
Mr on GT takes the replica current. The three tail fingers on GT carry three times the replica
tail current into E, which lowers the opposite branch's emitter current as the correction needs.

Two rules decide where an error lands. A voltage error anywhere before the replica ladder (the
sense share, a diode, a converter) reaches the input one for one, because the correction cancels
whatever the diodes show. A current error after the ladder reaches the input as delta-I times
Re(7)/2, about 20 ohm at code 7. Every npn13G2 instance draws 10 % of its area, 2.6 mV of Vbe,
whatever its size, so a group of N units a side gives 2.6 mV x sqrt(2/N) at the input.

2. Offset and gain mismatch
===========================

The table below splits the mismatch at code 7 by device group. The budget column is what each
group may take for the sum to stay at 1.7 mV and 0.8 %, the margins under the specification's
2 mV and 1 %. The measured columns come from 40-sample mm runs at typical on the schematic, each
with every other instance held at nominal (``mm_ok=0``), as listed in section 6.

.. list-table::
   :header-rows: 1
   :widths: 24 10 16 12 12 12 12

   * - Group
     - Units a side
     - Enters as
     - Offset budget (mV)
     - Offset measured (mV)
     - Gain budget (%)
     - Gain measured (%)
   * - Pair main units
     - 12
     - Vbe, one for one
     - 0.90
     - 1.23
     - 0.30
     - 0.43
   * - Sense units (share f = 4/16)
     - 4
     - sensed current, Vt x delta
     - 0.45
     - 0.41
     - 0.35
     - 0.60
   * - Replica diodes
     - 4
     - Vbe, one for one
     - 0.70
     - 1.44
     - 0.25
     - 0.35
   * - Converters
     - 8
     - Vbe, one for one
     - 0.60
     - 1.14
     - 0.10
     - 0.04
   * - Loop source, drivers, mirrors
     - 1 to 4
     - current, x 20 ohm
     - 0.40
     - 0.80
     - 0.10
     - 0.08
   * - Tails and replica tail
     - 3 and 1
     - current, x 20 ohm
     - 0.50
     - 1.40
     - 0.20
     - 0.29
   * - Ladder and replica switches
     - 7
     - Ron share of Re(k)
     - 0
     - 0.00
     - 0.20
     - 0.22
   * - rppd of the core
     - 
     - Rc / Re ratio
     - 0.25
     - 0.27
     - 0.25
     - 0.22
   * - vga_bias (VGON hold)
     - 
     - switch Ron, 60 % share
     - 0
     - 0.00
     - 0.35
     - 1.07
   * - vga_cmota, vga_buf
     - 
     - CM loop, followers
     - 0.40
     - 0.45
     - 0.05
     - 0.01
   * - Root sum of squares
     - 
     - 
     - 1.70
     - 2.81
     - 0.80
     - 1.42

The measured whole circuit gives 2.82 mV and 1.19 % (section 6), close to the root sum of the
groups. The budget does not close. The pair alone takes 1.23 mV of the 1.7 mV, which leaves
1.17 mV for everything else, and the replica diodes alone take 1.44 mV. The three voltage-domain
groups of the chain (sense share, diodes, converters) would need about 32 units each to fit,
which the pair's density and the node capacitance do not allow: eight diodes a side at a quarter
of the pair's density already stopped the operating point in 33 of 40 samples. The tails take
1.4 mV because the replica tail's threshold error is multiplied by the finger ratio of three.

The gain column closes only without the VGON hold. The hold's reference switch was widened four
times and its drop raised from 30 mV to 60 mV, which brought vga_bias from 1.05 % to about
0.5 % in the whole-circuit figure (1.50 % to 1.19 %). The sense share moves the gain through
(1 - f) and takes 0.6 %.

3. Bandwidth at slow_hot
========================

The list below gives the contributions to the code-7 bandwidth. Without the correction the
whole amplifier reaches 10.0 GHz at code 7 at typical with 0.6 dB of peaking, so the collector
and input poles are not the limit.

- Collector pole: Rc of 150 ohm with about 110 fF at CP and CN, near 10 GHz.
- Input pole: 50 ohm source with sixteen pair units a side, near 13 GHz.
- Correction loop: unity-gain frequency 5 to 7 GHz at typical and 2 to 4 GHz at slow_hot, with
  a DC loop gain of 12 to 14 dB at typical and 4 dB at slow_hot (stb, converter probe).
- Correction share of the code-7 gain: 2 Vt / I0 + 2 re against Re(7), 25 to 30 %. Above the
  loop's unity-gain frequency that share is lost, and the response falls toward the
  uncorrected gain.

The 6.5 GHz that the budget asks at slow_hot needs a loop unity-gain frequency near 15 GHz there.
With the hv NMOS replica tail in the loop (about 5 mS at 1 mA) and 100 fF or more at Y, the loop
stays at a few GHz. The measured figure is 4.71 GHz at slow_hot and 5.6 GHz at typical.

4. Code-7 gain error hot and cold
=================================

Two mechanisms move the code-7 gain away from the trimmed typical value.

- Converter loop gain. At 2.375 V and slow process the loop source Mp has 0.35 V of Vsd (Y sits
  at GT + Vbe, about 2.03 V), so it is in triode and the loop gain falls to 4 dB. The correction
  then keeps T/(1 + T) = 0.6 of the replica current instead of 0.8, and code 7 comes out 1.4 dB
  low at slow_hot.
- Replica common mode. The replica ladder sits at VCC less two Vbe, the main ladder at the input
  less one Vbe. The replica switches are 70 % of their branch, so their on-resistance follows the
  supply and the temperature (two Vbe against one). Code 7 moves 0.6 dB between 2.375 and
  2.625 V at typical process.

The budget for each was 0.1 dB. Neither is met.

5. Power
========

The whole amplifier takes 48.0 mW at typical (pwr bench), against 44.3 mW before the rebuild and
the specification's 55 mW. The additions are 1 mA in the gate drivers and 0.5 mA in the VGON
hold.

6. Runs
=======

The figures above come from the schematic and these runs, all on 2026-12-20:

- group split: ``signoff sim signoff/drystep.toml mm --corner typ --samples 40`` in ten copies of
  the project, each with ``mm_ok=0`` on every instance outside the group;
- whole circuit: ``signoff run signoff/drystep.toml`` on the rebuilt core;
- correction off: the ac bench with the replica ladder opened, typical corner.
