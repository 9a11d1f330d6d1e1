.. ------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------

=====================================
drystep-vga design failures and fixes
=====================================

1. Core
=======

The failures below were met while the core was sized with ideal stand-ins for VTOP and VGON
(quick ngspice runs at typical, schematic). Each entry gives what was seen, its cause and the fix.

1.1 Converter loses a third of the correction
---------------------------------------------
The first converter was a plain degenerated npn pair: bases on the replica diodes, the switched
replica of Re(k) between its emitters, its own tails, and its collectors summed into the tail
mirrors. Its own Vbe difference takes a share 2 r_c / R_rep of the replica voltage, 41 % with
0.5 mA a side and N = 3, so code 7 came out 1.5 dB short and the shortfall moved with temperature.

Fix: the converter now carries a fixed current. Its collector is held at the current of a PMOS
source by a loop through an emitter follower and the gate of the replica tail, so the converter's
Vbe does not move and the whole replica current lands in the replica tail, which mirrors it
three times into the real tail. The converter gain no longer depends on its own current.

1.2 PMOS source too large for the summing node
----------------------------------------------
With the loop current at 2 mA, the hv PMOS source needed about 120 um at 0.33 V of Vsd (slow, 2.375 V)
and put over 100 fF on the node that sets the correction speed. Fix: the fixed-current converter of
1.1 needs only 1 mA at that node, so the source is 30 um, and the replica tail ratio is 3.

1.3 Gate-driver follower over 1.5 V of Vce
------------------------------------------
The follower that drives the tail gates had its collector on VCC. At 2.625 V its Vce reached 1.54 V
over a full-swing transient at code 7 (op bench, typical process at 2.625 V). Fix: a 300 ohm rppd
feed from VCC drops 0.3 V at 1 mA, and the largest Vce became 1.38 V in the same run.

1.4 Correction 25 % short at code 7
-----------------------------------
The replica ladder sits at VCC less two Vbe (0.87 V) while the real ladder sits at the pair
emitters (0.74 V at 1.55 V in). The hv switches of the replica therefore have a higher threshold
from body effect, and the converter loop keeps 5 to 6 % of the replica current at code 7. A
small-signal run with 10 mV of differential input gave a tail change of 0.75 of dVbe / Re(7).
Fix: the replica switches are 1.6 times their scaled width and the replica resistors 0.81 times
their scaled value, which brought the ratio to 0.99 at code 7 and 1.06 at code 0. The remaining
static gain errors are trimmed per code (tools/trim_ladder.py).

1.5 Tail output resistance in the degeneration
----------------------------------------------
At code 0 the tails' output resistance (about 2.2 kohm each, hv NMOS at 0.45 um) carried 38 % of
the tail current change, so the effective degeneration is Re in parallel with twice that resistance.
It is trimmed out at typical. It still moves with process and temperature (open, see the ac rows).

1.6 Switch size and code-0 peaking
----------------------------------
With its source at the emitters, an sg13_hv_nmos switch has a threshold near 1.45 V from body
effect, so its on-resistance at a 2.0 V gate is about 530 ohm for 10 um. Switches at 20 % of their
branch summed to 490 um, and their off capacitance with the tail drains gave 5 to 6 dB of peaking
near 10 GHz at code 0. The switch share was raised to 60 % of the branch (VGON regulates it, so
its on-resistance still tracks rppd) and the tails were cut to 3 x 25 um. Peaking at code 0 is
still about 3.4 dB at typical; it comes from the tail drain capacitance behind Re(0) and from the
correction loop, whose damping is lowest at code 0. It is open.

1.7 Full correction costs bandwidth
-----------------------------------
The correction path (sense, replica diodes, converter loop, gate follower, tails) settles in
about 8 GHz, and at code 7 the correction carries about a third of the gain (dVbe is half of the
input). With the correction trimmed to full cancellation at code 7 the bandwidth fell to 5.4 to
5.7 GHz at typical; narrower or wider tails, a smaller loop PMOS, more driver current and a
switched capacitor across the replica branches moved it by 0.3 GHz at most. The correction is
therefore set to 85 % at code 7 (replica switches 1.3 times their scaled width), which gives
6.2 GHz at typical, and the remaining 15 % is trimmed into the ladder per code. The hot corners
lose 0.7 to 1.3 dB at code 7 with this setting; that is open (gain_code).

1.8 Converter loop gain is low
------------------------------
The converter loop was meant to hold the converter current with a high loop gain. The loop PMOS
sits at 0.5 V of Vsd, near triode, so the loop gain is only 1.2 at code 7 and 2.8 at code 0
(Tian probe in a trial netlist at typical). The converter therefore keeps 11 % of the replica
current at code 7, and that share moves with temperature. It is trimmed at typical; a cascoded
or taller loop source is the fix still to come.

2. vga_bias
===========

The failures below were met on the block bench benches/blocks/bias_stb.sp.

2.1 Replica amplifier in triode at slow_hot
-------------------------------------------
A short-channel five-transistor amplifier with a common-source stage left 0.1 to 0.3 mV of
systematic error, and at slow_hot with 1.60 V in its pull-up went into triode at VGON = 2.18 V.
Loop gain fell to 25 dB and the on-resistance error to 1.3 %. Fix: a long-channel input pair
with degenerated loads and a second stage at the same current density.

2.2 Offset of the replica amplifier
-----------------------------------
Small devices gave 1.3 mV of offset sigma against a 25 mV switch drop, about 5 % of
on-resistance. The pair is now 320/5 um with 4 um wide rppd degeneration (1 um wide resistors
alone gave 1.2 % from sheet mismatch) and long-channel feeds, about 1.3 % sigma in all.

2.3 Loads and degeneration out of range
---------------------------------------
Long-channel loads lifted the mirror node to 1.5 V and pushed the input pair into triode at the
slow corners (25 to 70 % error), and a doubled tail without scaled degeneration gave 200 to 400 %.
The loads are wide with 0.2 V of rppd degeneration, and resistor and second stage scale with the
load current.

2.4 Slow start from the upper rail
----------------------------------
With 1.35 pF of Miller compensation alone VGON overshot to VCC and took about 2 us to return.
A 200 uA second stage, a 50 uA tail and a nulling resistor brought it to 0.5 to 0.8 us.

3. vga_cmota
============

The failures below were met on the block bench benches/blocks/cmota_stb.sp.

3.1 Offset from IREF x rppd drifts
----------------------------------
A 150 mV offset made as a mirrored reference current through rppd moves about 15 mV over the
resistor corners, because IREF is constant and rppd is not. The offset is now a resistor ratio:
the collector sense is divided by 31/34 against the input sense, 150 mV at 1.55 V in.

3.2 VTOP is not a low pole in triode
------------------------------------
With the actuator in triode (17 to 45 ohm at 2.375 V) the VTOP pole sits at 120 to 300 MHz with
30 pF, and one amplifier on the 4 pF actuator gate made the gate dominant. Fix: an integrating path
through 3.5 pF from VTOP to the gate plus a proportional current into VTOP.

3.3 Actuator Miller loop
------------------------
The actuator's own gate-drain capacitance formed a Miller loop, so a larger VTOP capacitor cut
the margin (80 pF gave 51 degrees). An explicit 3.5 pF capacitor and 30 pF on VTOP fixed it.

3.4 Loop gain lost at slow_hot
------------------------------
With the actuator gate near 0.6 V at slow_hot and 1.60 V in, the OTA outputs left saturation and
the loop gain fell to 0.5 dB. The actuator was widened to 2000 um, which keeps its gate at 1.1 V
or above.

3.5 Slow slewing and a pole on the sense node
---------------------------------------------
A degenerated split-tail pair settled in 230 to 340 ns and turned tail mismatch into offset; an
undegenerated pair with the 3.5 pF capacitor settles in 138 ns or less. Large pair gates on the
sense node made a pole near 100 MHz and cost 20 degrees; the proportional pair was shrunk.

4. Benches
==========

4.1 Start-up from the upper rail
--------------------------------
A run with VCC up from the start and VTOP and VGON set to VCC as initial conditions stopped with
"timestep too small" 7 ps in, in a pair transistor whose other nodes started at 0 V. The second
run now ramps the supply like the first and holds VTOP and VGON at VCC through bench switches
until 101 ns.

4.2 Start-up targets taken at zero supply
-----------------------------------------
The intended VGON and output common mode were first taken from an operating point of the ramped
sources, which is at t = 0 with VCC at 0 V, so both targets read 0. The deck now runs that
operating point with every ramp at its end value.

5. Correction rebuild
=====================

The failures below were met while the correction was rebuilt for offset, matching and speed.
Each trial ran in a scratch copy of the project with the sizing script's overrides, on the
schematic, with ``signoff sim`` at the corners named.

5.1 Eight diodes a side stop the operating point
------------------------------------------------
With four sense units feeding eight replica diodes a side (half the pair's density), 33 of 40
mismatch samples failed: gmin and source stepping gave up after a NaN in a diode's self-heating
node, and the transient operating point stopped on "timestep too small". Four diodes at the
pair's density converge in every sample, so the diodes stay at four and the sense units at four.

5.2 Wider replica switches trade spread for peaking
---------------------------------------------------
The replica switches took about 70 % of their branch, so their on-resistance, which no loop
holds, carried the supply, temperature and input common mode into the code-7 gain. Switches four
times wider (about 25 % of the branch) cut the code-7 spread over 1.50 to 1.60 V in from 0.69 dB
to 0.24 dB at typical, but code-0 peaking rose from 1.0 to 1.7 dB and slow_hot stayed 1.4 dB low.
Not kept. A gate rail of their own, held at the replica's common mode, is the fix still to come.

5.3 Split tails and a low-current loop are slow
-----------------------------------------------
Two static tail fingers on a bias gate and two correction fingers on GT, with the loop at 0.5 mA,
lifted the converter loop gain at slow_hot from 4 dB to 9 to 13 dB. Its unity-gain frequency fell
to 1 to 2 GHz. With 0.33 mA and wider correction fingers the calibrated code-7 gain at slow_hot
came within 0.03 dB of typical (13.93 against 13.96 dB), but the code-7 bandwidth fell to 3.4 GHz
at typical and 2.1 GHz at slow_hot. Not kept. The hv NMOS replica tail's transconductance over
the loop-node capacitance bounds the loop speed, and the loop gain at 2.375 V needs headroom that
the driver's Vbe takes.

5.4 Branch capacitors hide a sag
--------------------------------
MIM capacitors across each switched branch half (40 ps) raised the -3 dB figure at slow_hot to
6.0 GHz. With an NMOS converter and no driver the loop gain reached 34 to 39 dB at slow_hot and
the -3 dB figure 8 to 10 GHz, but the loop crossed over at 0.6 to 1.2 GHz and the code-7 response
sagged 2.1 dB between 100 MHz and 1.4 GHz before the capacitors lifted it again. The -3 dB figure
does not see such a sag; the eye does. Not kept.

5.5 Converter loop compensation closes the eye
----------------------------------------------
The converter loop had 41.6 degrees at fast_cold, code 0 (stb, converter probe). 30 fF from each
loop node Y to VEE gave 58.6 degrees, but the code-7 eye at typical fell to 47.8 % against the
50 % of function_typ, because the correction settles more slowly. The capacitors were removed and
converter_phase_margin stays open. A second pole further out (the drivers' node GT, or EC with the
replica switches) is where the margin has to come from.

5.6 Attempts on the open rows
-----------------------------
The table below lists the recorded attempts on the rows that stay open, with their schematic
figures at the worst corner. Attempt 1 is the first circuit (commit bcd6db7). Attempt 2 is twelve
main and four sense units, four diodes, eight converters and the wider VGON hold, trimmed at
typical, netlisted from the earlier label-grid drawing. Attempt 3 adds 30 fF on Y (5.5). Attempt
4 is the circuit as committed, which is attempt 2 netlisted from the drawn schematic. Attempts 2
and 4 are the same circuit, but their instance names and order differ, so the 40 mismatch
samples draw differently; 2.82 against 2.28 mV and 1.19 against 1.20 % show the spread of a
40-sample figure.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
     - Best
   * - offset (mV)
     - 3.92
     - 2.82
     - 2.26
     - 2.28
     - 2.26
   * - gain_mismatch (%)
     - 1.50
     - 1.19
     - 1.20
     - 1.20
     - 1.19
   * - bandwidth (GHz, slow_hot)
     - 5.17
     - 4.71
     - 4.41
     - 4.71
     - 5.17
   * - gain_code (dB, slow_hot)
     - 1.26
     - 1.42
     - 1.42
     - 1.41
     - 1.26
   * - function (%, slow_hot)
     - 45.1
     - 35.7
     - 30.4
     - 35.7
     - 45.1

The rebuild traded bandwidth and the hot code-7 gain for offset and matching. Sections 5.2 to
5.4 show why none of the three levers tried closes both at once in this topology: a loop that
keeps its gain at 2.375 V and slow process is too slow with an hv NMOS replica tail, and the
replica switches' on-resistance needs a hold of its own.

5.7 A held replica rail alone widens the corner spread
------------------------------------------------------
To size the benefit of a gate rail of the replica switches' own, a scratch netlist drove each
replica switch gate from a behavioural source at its main switch's gate voltage plus the
difference between the replica's and the pair's emitter common mode; this is a measuring aid,
not a circuit. Untrimmed, code 7 then moved 0.17 dB between 1.50 and 1.60 V in at typical (0.69 dB
before), but it ran from 12.75 dB at slow_hot to 15.52 dB at fast_cold and moved 0.9 dB over the
supply at typical. The replica switches' on-resistance had been masking the converter loop's
gain variation, which the held rail leaves bare. The loop has to hold its gain at 2.375 V before
the rail can close gain_code.

6. Rows still missed after three attempts
=========================================
The rows below have three or more recorded attempts (5.6 and 8.8). Sections 6.1 to 6.4 give the
bound that the hv NMOS loop runs into, and what moved it; section 8 covers the npn loop that
replaced it, which closed gain_code and the schematic bandwidth. Two topologies of parallel
correction were tried beside it (the high-gain npn loop and the ratio-defined loop of 8.5). No
topology outside the replica-diode family was tried, so the analysis does not show any row out
of reach for every circuit of parallel correction.

6.1 gain_code (best 1.26 dB, slow_hot, with the hv NMOS loop)
-------------------------------------------------------------
The npn loop of section 8 meets this row (0.24 dB on the schematic, 0.26 dB extracted); what
follows is the record of the hv NMOS loop.

The code-7 gain is a sum of the uncorrected gain and the correction, which carries 25 to 30 % of
it. The correction is the converter loop's share T/(1 + T) of the replica current, and the
replica current is the diode voltage over the replica ladder, whose switches are 70 % of their
branch. Two terms move with the corner:

- T/(1 + T) falls from 0.78 at typical to 0.63 at slow and slow_hot, which alone takes
  0.28 x 0.15 / 0.78, about 5 % or 0.47 dB, off code 7. The loop source Mp holds Y at GT plus one
  Vbe, about 2.03 V, so at 2.375 V it has 0.35 V of Vsd against a Vdsat of 0.6 V and stays in
  triode. Keeping T at its typical value needs about 0.3 V more room at Y, which the 2.375 V
  supply does not give with a PMOS source above a Vbe and a tail gate.
- The replica switches' on-resistance follows VCC, temperature and the input common mode
  (section 4 of the correction budget). It takes the rest of the 1.41 dB at slow_hot, about
  0.9 dB.

Both need a change of topology: a loop whose source does not stack on GT plus a Vbe, and a gate
rail of the replica switches' own. The behavioural held rail of 5.7 showed that the second
without the first widens the spread to 2.8 dB. The rows gain_code_supply and
gain_code_input_cm follow from the same two terms.

6.2 bandwidth (best 5.17 GHz, slow_hot, with the hv NMOS loop)
--------------------------------------------------------------
The npn loop of section 8 reaches 6.10 GHz on the schematic and 5.09 GHz extracted at slow_hot;
the extracted shortfall is the drawn core's wiring (8.9 and the correction budget, section 2).
What follows is the record of the hv NMOS loop.

Without correction the code-7 bandwidth is 10 GHz. Above the converter loop's unity-gain
frequency the correction's 25 to 30 % of the gain is lost, so the -3 dB point sits where the
loop gain has fallen to about one. That frequency is the replica tail's gm over the capacitance
at Y: about 5 mS at 1 mA for the hv NMOS against 100 fF or more (the loop source, the follower
bases and the converter collectors), or 2 to 4 GHz at slow_hot. Reaching 6 GHz at slow_hot needs
a unity-gain frequency near 15 GHz, three to four times the gm over C of an hv NMOS at this
current; a larger replica tail adds its own capacitance at GT in the same ratio. Attempts 1 to 4
moved the figure between 4.41 and 5.17 GHz, and every faster loop tried lost its gain at
2.375 V (5.3, 5.4).

6.3 function (best 45.1 %, slow_hot)
------------------------------------
The eye at code 7, slow_hot, is closed by the two rows above: the code-7 levels are 1.4 dB small
and the response is 4.7 GHz wide at 12.5 GBd. The model of section 7 of the datasheet, fitted at
slow_hot, gives the same eye within a few points, so no third mechanism is hidden there. The row
follows 6.1 and 6.2.

6.4 offset (best 2.26 mV) and gain_mismatch (best 1.19 %)
---------------------------------------------------------
Every npn13G2 instance draws 2.6 mV of Vbe whatever its size, so only the count of instances
averages the voltage-domain groups. The budget (correction budget, section 2) shows that the
replica diodes and converters would need about 15 and 26 units a side to fit 1.7 mV. Eight
diodes a side stopped the operating point in 33 of 40 samples (5.1), and 26 converters would
more than triple the converter collector capacitance at Y, which sets the loop speed of 6.2. The main units' current share
against the sense units, 1.22 mV, falls only with more main and sense units, which load the
input pole. The gain mismatch is led by the VGON hold (0.75 %) and the sense share (0.60 %).
Both rows trade against bandwidth through the same node Y in this topology.

7. Model
========

The failures below were met while the model and its long records were built (model bench and
``make model-pam4`` at typical, 2026-12-20).

7.1 Pole pair fitted over the whole band
----------------------------------------
The first fit took the gain, the natural frequency and the quality factor together, in least
squares down to 6 dB below the 100 MHz gain. At code 0 the transistors peak by 1.3 dB near
10 GHz and fall to -3 dB only at 33 GHz, a shape that a pole pair does not hold; the fit moved
the gain by 0.24 dB and missed the band by 1.13 dB. Fix: the gain is the 100 MHz gain, and the
pole pair is chosen for the smallest largest error up to the code's -3 dB frequency or 12.5 GHz,
whichever is lower. The largest error over the codes became 0.13 dB at typical.

7.2 Eye search over every delay of a long record
------------------------------------------------
The PAM4 eye extractor of the benches tries every symbol delay from zero to the end of the
record. On 32768 symbols that is about 10^9 samples a phase, and the first long run did not end
in ten minutes. Fix: the delay and phase come from the first 400 symbols, and the whole record
is then sampled at that delay only.

7.3 Eye width cut at the UI boundary
------------------------------------
The first width measure took the phases from one symbol boundary to the next. The code-0 eye of
the model straddled that boundary, so it read 20 % wide. Fix: the phases run one UI either side
of the best phase, and the width is the open run around it (81 % at code 0, typical). A test on
an ideal record with 25 ps edges and three lags holds the width to (80 - 25 + 12.5) / 80 of the
UI.

7.4 A pole pair cannot follow the bypassed correction
-----------------------------------------------------
With the npn correction of section 8, the loop transconductor is degenerated at 100 MHz and
undegenerated above the 1 GHz bypass zero, so the correction strengthens over a decade and the
low codes lift by 0.1 to 0.4 dB between 1 and 4 GHz before their poles. The pole pair fitted
0.375 dB worst at code 0 at typical (model bench, schematic, 2026-12-21). Fix: a left-half-plane
zero in front of the pole pair, fitted per code with it (it lands far above the band where there
is none). The same run then gave 0.087 dB.

8. Correction path with an npn loop transconductor
==================================================

The hv NMOS replica tail limited the converter loop to a gm / C_Y near 3.5 GHz on the schematic
and 2.4 GHz extracted at slow_hot (section 6.2). Two correction paths with an npn13G2 as the
loop's transconductor were built as first cuts on the schematic and measured on the same runs
(correction budget, section 3). Both keep the replica diodes, the converters and the switched
replica ladder, take the static tail current from the reference on hv NMOS tails, and carry the
correction on npn13G2 fingers at E whose base node GT also drives an identical npn13G2 replica
tail at EC.

8.1 High-gain loop, first cut
-----------------------------
Twelve fingers and eight replica units a side at 0.125 mA gave 15 to 27 degrees of converter
margin and 6 dB of code-0 peaking, and code 7 read 1.23 dB high at slow_hot because the ladder
trim of the hv NMOS loop (fraction 0.58) was kept. Fix: four fingers and two replica units at
0.6 mA behind a shared 0.1 V emitter resistor, a retrim at typical, a series RC on Y switched in
at codes 0 and 1, and a MIM across the emitter resistors switched in from code 2 up, so that the
transconductor keeps its resistor ratio at 100 MHz and its full gm above 1 GHz.

8.2 Loop source in triode
-------------------------
At 33 uA/um the loop source had a Vdsat of 0.62 V and the differential loop gain at code 7 was
8 dB. Halving the density put Mp in saturation at 2.375 V (0.57 V of Vsd against 0.44 V) but
doubled its drain capacitance, which now dominates C_Y.

8.3 Replica switch on-resistance moves the gain with the supply
---------------------------------------------------------------
The replica ladder sits at VCC less two Vbe and the main ladder at the input less one Vbe, so the
replica switches see a Vgs that the VGON hold does not set. With the switches at 60 % of their
branch, code 7 moved 0.5 to 0.64 dB over the supply and the corners. Fix: the replica switch is
5 % of its branch, so its on-resistance hardly enters the replica's value.

8.4 The fingers feed the loop back
----------------------------------
The fingers change the branch currents, which the sense units and diodes pass to S and EC. This
path is a positive loop of strength about k / a (0.8 at code 7) that the probe at GR does not
break, so the differential probe reads 10 dB at code 7 and shows -180 degrees at DC. With the
finger bases moved to GR in a scratch copy, the converter loop alone reads 16.5 dB (fraction
0.87) and crosses at 8.7 GHz at slow_hot. The 26 dB aimed for was not reached, because the
fraction a at code 7 stays near 0.6.

8.5 Ratio-defined loop, dropped
-------------------------------
The second path made Y a low-impedance node: a small npn13G2 Qdm on GT took the loop source
current that the converters left, so the replica tail (m units) took m / (m + 1) of the replica
current whatever the loop gain. With m = 4, five fingers and a replica-switch rail held at the
replica's common mode (VR = EC + VGON - E), it reached 6.63 GHz at code 7 at slow_hot, but the
correction added only 1.9 of the 5.3 dB that full cancellation needs at typical, code 7 stayed
0.68 dB low at slow_hot and fast, code-0 peaking was 2.7 to 3.7 dB, and 9 of 40 mismatch
samples lost their operating point in vga_bias (offset 2.00 mV and gain 1.34 % on the 31 that
converged). A stronger correction (replica switches one and two times wider) cut code 7 to 5.1
and 3.6 GHz at slow_hot without removing the hot loss, and 28 fF on Y needed for 57 degrees of
common-mode margin took 0.4 GHz. The path was dropped for the high-gain loop of 8.1.

8.6 Eight fingers close the converter margin
--------------------------------------------
Splitting the fingers and replica into eight and four units a side at 0.3 mA met the bandwidth
on the schematic (6.24 GHz at slow_hot) but left 51 to 54 degrees of differential margin at
code 7 at every corner, from the larger capacitance at GT. More follower current (1.5 mA) did not
help (49.8 degrees at fast_cold). Fix: six fingers and three replica units at 0.4 mA, which gave
56.2 degrees worst (fast_cold) and 6.10 GHz at slow_hot.

8.7 Operating point lost at fast in the probe bench
---------------------------------------------------
With the npn correction, the stb bench's operating point failed at fast (gmin and source stepping
both failed, NaN in vga_bias's cascode), although every other bench converged there. Fix: 1 Tohm
from every node to ground (``rshunt=1e12`` in the decks' options), which moves no figure by a
measurable amount and let the point converge.

8.8 Attempts on the open rows with the npn loop
-----------------------------------------------
The table below adds the attempts of this section to those of 5.6, schematic, worst corner.
Attempt 5 is the high-gain npn loop as first cut (8.1), attempt 6 the ratio-defined loop (8.5),
attempt 7 the second sizing of 5 (correction budget, section 3), attempt 8 eight fingers (8.6)
and attempt 9 the committed circuit.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Attempt 5
     - Attempt 6
     - Attempt 7
     - Attempt 8
     - Attempt 9
   * - offset (mV)
     - 3.76
     - 2.00 (31 of 40)
     - 2.15
     - 3.01
     - 3.72
   * - gain_mismatch (%)
     - 1.13
     - 1.34 (31 of 40)
     - 0.96
     - 1.04
     - 1.08
   * - bandwidth (GHz, slow_hot)
     - 5.87
     - 6.63
     - 5.67
     - 6.24
     - 6.10
   * - gain_code (dB)
     - 0.24
     - 0.68
     - 0.48
     - 0.24
     - 0.24

The npn loop closes gain_code and bandwidth on the schematic and trades offset for them: with
the loop fraction near one, every voltage error of the sense chain before the replica ladder
reaches the input one for one (failures 6.4), and the loop source's mismatch lands in the
finger current. Attempt 7 shows that more diodes and converters and a larger emitter drop bring
offset to 2.15 mV and gain mismatch under 1 %, at the cost of the hot gain.

8.9 Code-0 peaking of the drawn core
------------------------------------
With the core drawn, code 0 peaks 4.7 to 6.0 dB against 0.9 to 1.4 dB on the schematic. Each
emitter node carries about 125 fF of wiring: the eight ladder heads with their via stacks to the
band (about 35 fF), the pair's emitter straps (25 fF), the band (20 fF) and the fingers and tails
(10 fF). Behind Re(0)/2 of 116 ohm that puts a zero near 10 GHz. Runs on the extracted netlist
with capacitances edited gave 0.84 dB with no wiring at all, 4.35 dB with only E1 and E2 kept and
4.14 dB with E scaled to 42 %, so no layout change alone brings it under 1.5 dB. A fixed 80 fF
across CP and CN at code 0 brought it to 0.90 dB in a trial, but a switch that adds it at the low
codes only would load the collectors at code 7. The peaking closed the code-0 PAM4 eye (45 % at
typical) and lifts the buffer followers' Vce over the code-0 step to 1.50 to 1.53 V at 2.625 V.
The larger Y compensation of section 9.2 since reopened the code-0 eye (66 % at typical); the
peaking itself (5.3 to 6.5 dB) and vce_max stay open.

9. Gain mismatch over 400 samples
=================================

9.1 Forty samples hid a 1 % miss
--------------------------------
The gain_mismatch row passed at 0.96 % on its 40 fixed-seed samples, but the same extracted
circuit gave 1.037 % over 400 samples (offset 3.10 mV). A 40-sample sigma is known only to about
18 % either way at 90 %, so the row could not tell the two apart, and seeds 1 to 40 fell low.
The circuit had no margin: the group split below summed to about 1.1 %. The row
gain_mismatch_wide now runs the same bench on 400 samples.

The split was run on the schematic at typical, 80 samples a group, every instance outside the
group held at nominal. The table below lists the gain sigma over mean of each group.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Group
     - Gain sigma/mean (%)
   * - Pair, main and sense units together (sense alone 0.52, main alone 0.48)
     - 0.84
   * - vga_bias (VGON replica switch 0.31, emitter copy 0.15, replica amplifier 0.13)
     - 0.40
   * - Fingers and replica units (0.40), their emitter resistors (0.20)
     - 0.45
   * - Replica diodes
     - 0.34
   * - Loads 0.15, main ladder 0.12, replica ladder 0.10
     - 0.23

The sense fraction f is an area ratio, and every npn13G2 instance draws 10 % of area, so the
four sense units against twelve main units move (1 - f) on each side. The VGON replica switch, a
single 40 um device, carries its Vth draw into the on-resistance of every ladder switch at once.

9.2 Attempts
------------
Each attempt ran first on the schematic in a scratch copy with the ladder near its trim; the
kept ones then ran with the core drawn and extracted. The table below lists them with the figure
that decided each. A change that worsened a listed miss (bandwidth 5.09 GHz, offset 3.22 mV, the
code-0 PAM4 eye 45.4 % at typical and 23.6 % at fast, Vce 1.54 V, gain_code at the range ends
0.39 and 0.32 dB) by more than a tenth was dropped.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Attempt
     - Result
     - Decision
   * - 1: twenty units a side (16 main, 4 sense), load 140.6 ohm
     - code 7 at typical 7.91 to 6.70 GHz (schematic)
     - dropped: bandwidth
   * - 2: two sense units of sixteen, four diodes at half density
     - gain 0.75 %, offset 3.72 to 4.08 mV (80 samples, schematic)
     - dropped: offset
   * - 3: finger emitter drop 0.15 V
     - code 7 at slow_hot 0.34 dB below typical, against 0.22 dB (schematic)
     - dropped: gain_code_supply
   * - 4: eight replica diodes at half density, 5 ohm in series, VGON switch array
     - gain 0.88 % (200 samples, schematic), bandwidth 3 to 4 % lower
     - not kept: acts on the fourth group only
   * - 5: sense units and diodes degenerated by 14 ohm of rppd
     - gain 0.84 % (200, schematic), code-7 spread from slow_hot to fast_cold 0.22 to 0.43 dB
     - dropped: rppd's flat TC lets f move with Vt
   * - 6: four sense units and four diodes behind 7 ohm of rsil, load 141.5 ohm, VGON switch as
       a 3 x 3 array
     - gain 0.867 % (400, schematic), 0.893 % (397 of 400, extracted); offset 3.23 mV
       (extracted); code-0 eye 40.7 % at typical and 20.0 % at fast (extracted)
     - dropped: code-0 eye 10 to 15 % lower
   * - 7: five sense units and five diodes behind the same rsil, load 150 ohm
     - pair group 0.55 % (200, schematic); gain 0.871 %, offset 3.38 mV (400, schematic);
       code-0 eye 40.7 % at typical, 20.5 % at fast, peak_db_0 5.97 dB against 5.88 (extracted)
     - not kept alone: code-0 eye
   * - 8: attempt 7 with the Y compensation at codes 0 and 1 raised from 300 to 600 fF
     - code-0 eye 65.8 % at typical, 60.8 % at fast; bandwidth 4.82 GHz at slow_hot, 5 % under
       5.09 (extracted, all corners)
     - kept

The sense degeneration did not raise the code-0 peaking (5.97 against 5.88 dB at typical), but
it slowed the settling of the code-0 step, where the converter loop's fraction is highest.
Raising the compensation on Y at codes 0 and 1 alone, in the run folders of attempt 7, took the
code-0 eye at typical from 40.7 to 59.4 % (450 fF) and 66.4 % (600 fF), and at fast from 20.5 to
53.0 and 64.6 %, so 600 fF was taken.

Fix: the sense units' emitters join on ES behind a 7 ohm rsil resistor, and the replica diodes
reach S through an equal one (correction budget, section 1); five of each a side, the load
150 ohm for the same gain. The VGON replica switch is three series strings of three 40 um
devices, nine times the area at the same on-resistance. The series RC on Y at codes 0 and 1 is
600 fF. The ladder was retrimmed on the extracted typical ac run.

With the core drawn and extracted, the sign-off run of 2026-12-21 (22:32 to 23:05) gives
0.89 % over 400 samples (gain_mismatch_wide, met) and 0.99 % over the 40 of gain_mismatch; the
schematic gives 0.87 % and 0.93 % (``make schematic``). The offset is 2.81 mV over 40 samples and
3.26 mV over 400, against 3.22 and 3.10 mV before. Of the listed misses, bandwidth fell from 5.09
to 4.82 GHz (5 %), the worst eye went from 23.6 % (fast, code 0) to 41.7 % (slow_hot, code 7,
which was 46 %, 9 % lower), Vce went from 1.54 to 1.55 V, and gain_code at the range ends from
0.39 and 0.32 to 0.35 and 0.33 dB; none worsened by more than a tenth. function_typ is met at
65.8 %.

9.3 Samples without an operating point
--------------------------------------
With every device drawn, ngspice finds no operating point for some samples: the VBIC thermal
limiting returns NaN ("trouble with xdut.xbias.xq_copy_1_" and similar), and which seeds fail
changes with any change of value or netlist. In attempt 6's sign-off run, 2 of 400 samples (seeds
203 and 254) failed and gain_mismatch_wide was not measured, since the sign-off voids a bench that
prints an ngspice error. KLU failed more often (10 of the first 111 samples), and nodesets,
optran, gmin and pivot options did not cure it in general. In the sign-off run of this circuit
all 400 samples converged; a later change of values may bring such a sample back, and the row
then reads as not measured until it is run again on other draws or the simulator converges.

10. Planted-fault build lost a temporary file
=============================================
A clean-clone CI run (exit 2 after 1862 s) failed the faults section: the replica_leg_sized
build stopped with FileNotFoundError on /tmp/via_stack_code_pre.py. The kit's KLayout cell
library writes each preprocessed cell module to TMPDIR and deletes it after loading, so two
KLayout runs at once, the main build and a fault's build, removed each other's files. Fix: every
KLayout run of the layout build has its own TMPDIR under build/layout (layout/layout.mk).

11. Substrate ties out of reach of long NMOS
============================================
Read per part, LU.b (no part of an N+ diffusion outside an n-well more than 20 um from a
substrate tie) failed at eight places: the bypass switches Mx (83 um of fingers) and My, the
replica tails Mk and the long replica switches Mrs6 and Mrs7 had a body tap at their left end
only. The kit deck's LU.b flags only a diffusion that lies wholly out of reach, so the sign-off
DRC passed. First fix: a tap at the right end of a device longer than 15 um, and a cut with a tap
between segments of at most 35 um (section 12 gives its cost and the present drawing).

12. Inline taps cost the fast, low-supply bandwidth
===================================================
The taps of section 11, inline at the cuts and right ends, lengthened Mx, My, Mk, Mrs6 and Mrs7
by 1.3 to 4.5 um, and with them the correction-loop straps past those rows (FD, SD, GT, EC, S,
XE, RE, BY and ZB each gained 0.4 to 3.3 fF); the cut columns added drain diffusion on RB6 and
RA7. Bandwidth at fast process, 2.375 V, 85 C fell from 6.007 to 5.963 GHz at code 7 against
6 GHz; the row bandwidth_supply printed only its worst corner (slow_hot, pending), so the miss
went unseen until the row bandwidth_fast_low_supply judged that case alone. Fix: an NMOS longer
than 15 um keeps its pre-tap length and gets a contacted substrate strip 0.5 um under its
diffusion, joined to its left tap; no part of a diffusion is more than 12 um from a tie. The
extracted loop nets are within 1 fF of the layout before the taps (EC2 +0.7, RB6 +0.9 fF). In
the sign-off run of 2026-12-24 (10:25 to 11:11) the case gives 6.010 GHz, and slow_hot 4.82 GHz.
