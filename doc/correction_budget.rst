.. ------------------------------------------------------------
.. correction_budget.rst  Budget of the parallel correction
.. ------------------------------------------------------------

=============================
drystep-vga correction budget
=============================

1. Correction path
==================

Each side of the pair has twelve main units on its emitter node E and five sense units whose
emitters join on ES, which a 7 ohm rsil resistor Rs ties to E. The sense collectors feed five
replica diodes from VCC, whose emitters join on SD and reach the diode node S through an equal
resistor Rsd. Sense units and diodes carry the same current at the same density, so VCC - S
equals INP - E, the branch's Vbe with its emitter-resistance part. Eight converter units follow
S onto EC, and the switched replica of the degeneration ladder between EC1 and EC2 turns the
difference into a current.

Rs drops about Vt/5 at the sense current (5.2 mV at 0.74 mA, op at typical), so the sense
fraction f is 0.26 rather than the 0.29 of the unit ratio (5 of 17), and an area draw of a
sense or main unit moves f only by 1/(1 + I_s Rs / Vt) of what it would move undegenerated. The
load is 150 ohm, so that (1 - f) Rc keeps the gain. Rs and Rsd are rsil because its sheet
resistance rises with temperature nearly as Vt does (3100 against 3300 ppm/K), which holds
I_s Rs / Vt and with it f over temperature.

The converter loop holds the converter current constant. The loop source Mp feeds the converter
collectors at Y, four follower units drive the gate node GT, and three npn13G2 replica units Qr
on GT take the replica current at EC. Six npn13G2 correction fingers Qx on the same GT carry
twice the replica current into E, which lowers the opposite branch's emitter current as the
correction needs. Fingers and replica units are one device at one current (0.4 mA) behind
emitter resistors that drop 0.1 V, so their ratio holds over process and temperature. Their Vce
differ (E against EC), which the kit's npn13G2 follows within 0.5 % down to 0.25 V (tool notes).

The static tail current no longer passes through the loop. Four hv NMOS tails Mt a side on the
gate NT carry 0.3 mA from the reference (Mtp copies the loop bias PB into the diode Mtb), and
the EC sinks Mk on NT add 1 mA to the converter current. The fingers carry the other 2.4 mA of
each tail, and the correction rides on them.

Two parts follow the gain word. From code 2 up, G1 closes a MIM across each emitter resistor of
the fingers and of the replica, so the loop's transconductor keeps its resistor ratio at 100 MHz
and its full gm above 1 GHz. At codes 0 and 1, where the replica ladder is largest and the loop
fraction highest, GB2 closes a 50 ohm and 600 fF series RC on Y; with the core drawn, 300 fF
left the code-0 step ringing and the code-0 PAM4 eye at 41 % (typical), 600 fF gives 66 %.

2. Bandwidth budget at slow_hot
===============================

The ceilings were measured on the landed circuit (hv NMOS replica tail), by removing the replica
ladder from the netlist of an ac run at slow_hot and running it again, schematic and extracted.
The stage poles come from the same runs at code 7: the input (INP - INN over the source), the
collector stage (CP - CN over INP - INN) and the buffer (OUTP - OUTN over CP - CN). The table
below lists them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Code 7, slow_hot
     - Whole amplifier
     - Input
     - Collector stage
     - Buffer
   * - Correction opened, schematic
     - 9.08 GHz
     - 17.9 GHz
     - 15.4 GHz
     - 84 GHz
   * - Correction opened, extracted
     - 7.37 GHz
     - 19.1 GHz
     - 10.4 GHz
     - 84 GHz
   * - Landed correction, schematic
     - 4.71 GHz
     - 19.2 GHz
     - 6.4 GHz
     - 84 GHz
   * - Landed correction, extracted
     - 3.73 GHz
     - 19.4 GHz
     - 4.6 GHz
     - 84 GHz

With the correction opened, code 7 is only 10.45 dB, so the correction carries 3.5 dB of the
14 dB at slow_hot. An ideal correction would leave the extracted amplifier near 7.4 GHz. The
budget therefore holds three targets at slow_hot on the extracted core: the input stage at
13 GHz or more (met, 19 GHz), the collector stage at 9 GHz or more (10.4 GHz with the landed
layout, which carried 31 to 35 fF of wiring on CP and CN, now 22 fF), and the correction at
15 GHz or more. A first-order correction at 15 GHz that carries a third of the gain costs about
0.35 dB at 6 GHz, so the 7.4 GHz ceiling then becomes about 6.5 GHz.

The remaining lever is the pair current. Scaling the tails by s with Rc and Re scaled by 1/s
keeps the gain, the headroom (Rc I0 = 0.40 V) and the correction share, and moves the collector
stage up by nearly s, because most of its capacitance is wiring, follower input and the
common-mode sense. A trial at s = 1.2 (Rc 125 ohm, Re(0) 194 ohm, fingers and static tail
1.2 times) raised code 7 at slow_hot from 5.87 to 6.07 GHz on the schematic and took the power
to 54.6 mW, against the specification's 55 mW, and raised code-2 peaking to 2.7 dB. It was not
kept: the margin under 55 mW is too small for the gain it buys.

3. Correction paths compared
============================

Four circuits were measured on the same runs: the landed hv NMOS loop, the high-gain npn loop as
first cut (A), the ratio-defined loop (B, doc/failures.rst 8.5) and the npn loop as it stands,
which is A with six fingers and three replica units at 0.4 mA, before the sense degeneration of
section 1 was added. The table below lists them, all schematic. "dm" and "cm" are the converter probe with both sides broken, differential and
common mode (stb bench).

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - Landed hv NMOS loop
     - A, first cut
     - B, ratio loop
     - A, 6 + 3 units
   * - Code 7 at slow_hot
     - 12.59 dB, 4.71 GHz
     - 13.76 dB, 5.87 GHz
     - 13.32 dB, 6.63 GHz
     - 13.78 dB, 6.10 GHz
   * - Code 7 at fast_cold
     - 14.25 dB, 7.62 GHz
     - 13.97 dB, 9.50 GHz
     - 14.25 dB, 9.14 GHz
     - 13.94 dB, 9.76 GHz
   * - Gain error, worst of five corners
     - 1.41 dB
     - 0.24 dB
     - 0.68 dB
     - 0.24 dB
   * - dm probe, code 7, slow_hot (gain, crossover, margin)
     - 3.4 dB, 1.6 GHz, 122 deg
     - 10.2 dB, 10.0 GHz, 64 deg
     - 10.6 dB, 5.9 GHz, 95 deg
     - 10.0 dB, 10.7 GHz, 58 deg
   * - Least margin, dm and cm, codes 0 and 7, slow_hot and fast_cold
     - 38 deg (fast_cold, code 0, cm)
     - 62 deg
     - 57 deg
     - 56 deg
   * - Offset sigma, 40 samples at typ
     - 2.28 mV
     - 3.76 mV
     - 2.00 mV (31 of 40 converged)
     - 3.72 mV
   * - Gain sigma/mean, 40 samples at typ
     - 1.20 %
     - 1.13 %
     - 1.34 % (31 of 40)
     - 1.08 %
   * - Forward Vbc at the code-0 trough, slow, 1.50 V in
     - 0.277 V (pair)
     - 0.546 V (fingers, Vce 0.32 V)
     - 0.443 V (fingers, Vce 0.40 V)
     - 0.51 V (extracted, Vce 0.34 V)
   * - Power at typ
     - 48.0 mW
     - 50.9 mW
     - 48.5 mW
     - 50.9 mW

A second sizing of A (eight diodes, twelve converters, eight fingers and four replica units at
0.26 mA, 0.2 V emitter drop, 0.6 mA of static tail) reached 2.15 mV and 0.96 %, but lost the
gain at slow_hot (0.44 to 0.48 dB) and 0.2 GHz there, because the larger emitter drop and the
higher Y left Mp little room at 2.375 V. The 6 + 3 sizing keeps A's emitter drop and sense
chain and splits only the fingers and replica into more units.

4. Offset and gain mismatch
===========================

The table below splits the mismatch of the circuit at code 7 by device group. Each figure is a
40-sample mm run at typical on the schematic with every instance outside the group held at
nominal (``mm_ok=0``); the groups add roughly as root sum of squares. A 40-sample sigma is known
to about 18 % either way at 90 %, so the whole circuit is also given over 400 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - Units a side
     - Offset sigma (mV)
     - Gain sigma/mean (%)
   * - Pair: main and sense units, Rs
     - 12 and 5
     - 1.10
     - 0.55
   * - Sense chain: replica diodes, Rsd and converters
     - 5 and 8
     - 2.10
     - 0.23
   * - Correction: fingers, replica units, their resistors, bypass and EC sinks
     - 6 and 3
     - 1.51
     - 0.61
   * - Loop: loop source and its bias, followers, compensation
     - 1 to 4
     - 1.69
     - 0.11
   * - Static tails and their bias
     - 4
     - 0.13
     - 0.16
   * - Ladders, switches, drivers and loads
     -
     - 0.24
     - 0.23
   * - vga_bias, vga_cmota, vga_buf, eq_in
     -
     - 0.49
     - 0.26
   * - Root sum of squares
     -
     - 3.33
     - 0.93
   * - Whole circuit, schematic, 40 samples
     -
     - 3.16
     - 0.93
   * - Whole circuit, schematic, 400 samples
     -
     -
     - 0.87
   * - Whole circuit, extracted core (sign-off), 40 samples
     -
     - 2.92
     - 0.82
   * - Whole circuit, extracted core (sign-off, gain_mismatch_wide), 400 samples
     -
     - 3.16
     - 0.91

Before the sense degeneration the same split gave the pair 0.88 %, the sense chain 0.37 % and
the three cells 0.40 %, 1.19 % in all, and the whole circuit 1.04 % over 400 extracted samples
(doc/failures.rst, 9). The 7 ohm rsil under five sense units makes an area draw move f by about
0.8 of its undegenerated share, and the fifth unit shrinks each unit's share; the 3 x 3 VGON
replica switch took the vga_bias share down. The correction group now leads with the pair.

The offset does not close. With the loop fraction near one, every Vbe draw of the sense chain
reaches the input one for one: five diodes and eight converters a side give 2.6 mV x
sqrt(2/5 + 2/8), about 2.1 mV, as measured. The loop source's draw lands in the replica's static
current and twice in the fingers (1.69 mV). The second sizing of section 3 (eight diodes, twelve
converters, eight fingers at a 0.2 V emitter drop) brought the sum to 2.15 mV and lost the hot
gain. The landed hv NMOS loop kept a fraction of 0.6 to 0.8, which attenuated the same draws,
and gave 2.28 mV.

5. Code-7 gain error hot and cold
=================================

The gain with a correction of strength k is 2 (1 - f) Rc / (Re + (1 - k) r'), with
r' = 2 (Vt / I0 + re) the pair's own incremental dVbe per unit of branch current difference. Its
sensitivity to k is k r' / (Re + (1 - k) r'), 0.42 at typical and 0.54 at slow_hot at code 7 with
the landed circuit, not the 0.28 share that the first budget used. A 1 % change of the loop
fraction therefore moves code 7 by about 0.05 dB at slow_hot.

On the landed circuit the hot loss came from the loop fraction (0.74 at typical falling to 0.55,
differential) and from r' (+31 % at slow_hot), together 1.1 to 1.3 dB of the 1.41 dB; the
replica switches gave the rest at the other corners. The npn loop holds the fraction instead of
raising it. Its loop source is in saturation at 2.375 V, so the differential loop gain at code 7
stays between 9.1 and 12.8 dB over the corners (20 to 46 dB at code 0), and T / (1 + T) moves by
about 4 %, which the sensitivity above turns into about 0.2 dB. The static tail current comes
from the reference, so r' follows the corner only through Vt and re, which the replica diodes
carry at the pair's density. The replica switches are 5 % of their branch, so their Vgs at EC,
which the VGON hold does not set, hardly enters the replica's value. Code 7 then stays between
13.77 and 14.01 dB over the five corners on the schematic (13.75 and 13.99 dB extracted, in the
sign-off and ``make schematic`` runs named in the README).

6. Power
========

The whole amplifier takes 50.9 mW at typical, code 7, signal applied (pwr bench), against
48.0 mW with the landed correction and the specification's 55 mW. The loop source carries
2.2 mA a side (1.2 mA of replica and 1 mA of EC sink), against 1.0 mA before.

7. Runs
=======

The figures above come from these runs on 2026-12-21, the last one's on 2026-12-24:

- ceilings: ``signoff sim signoff/drystep.toml ac --corner slow_hot`` with and without
  ``--schematic`` on the landed circuit, the replica ladder's rppd removed from the run folder's
  netlist, ngspice run again there, and the stage responses measured at code 7;
- candidates: the same ac, stb (``--corner slow_hot`` and ``fast_cold``), mm (``--corner typ
  --samples 40``), pwr and trough (``benches/design/design.toml``, ``--corner slow``) benches on
  each candidate's netlist in a scratch copy, schematic;
- group split of section 4: ``signoff sim signoff/drystep.toml mm --corner typ --samples 40
  --schematic`` in a scratch copy of this circuit, with ``mm_ok=0`` on every instance outside
  the group (23:14 to 23:17);
- sense degeneration and Y compensation of sections 1 and 4: the ac, stb, tran and op benches
  of the extracted core at every corner, and mm on 400 samples, on scratch copies (doc/failures.rst, 9);
- this circuit: ``make schematic`` and the sign-off runs named in the README.
