.. ------------------------------------------------------------
.. datasheet.rst  drystep-vga datasheet
.. ------------------------------------------------------------

======================================================
drystep-vga, 0 to 14 dB linear variable-gain amplifier
======================================================

1. Description
==============

drystep-vga is a linear variable-gain amplifier for one lane of an optical receiver on IHP
SG13G2. It takes the differential output of a transimpedance amplifier, amplifies it by 0 to
14 dB in eight 2 dB codes, and drives the input stage of the equalizer through emitter
followers. The gain is set by a 7-bit thermometer word. The IP runs from a single 2.375 to
2.625 V supply over 0 to 85 C and uses npn13G2 transistors, sg13_hv MOS, rppd resistors and MIM
capacitors.

The gain stage is an emitter-degenerated npn13G2 pair with a tapped rppd degeneration ladder.
Its gain loss, the share of the signal that the emitter resistance of the transistors takes, is
cancelled by parallel correction. Sense units beside the pair copy each branch's current into
replica diodes, converters follow the diode voltage onto a switched replica of the ladder, and a
converter loop puts the replica current into npn13G2 replica units. npn13G2 correction fingers
beside them carry twice that current into the pair's emitters, which lowers the emitter current
of the opposite branch, while static hv NMOS tails take their share from the reference. The
replica switches follow the gain word, so the correction is right at every code and costs no
headroom in the collectors.

Every figure in this datasheet says where it comes from. "Extracted" is the whole amplifier with
the drawn vga_core extracted (capacitance only) and the other cells from their schematics, with
estimated loads for the wiring between the cells; every sign-off bench runs this way.
"Schematic" is the same amplifier with vga_core from its schematic. "Model"
is the Verilog-A model of section 7, fitted to the schematic at the same corner. The runs are
named in section 10.

2. Block diagram
================

The amplifier has four blocks and one bench load, as drawn below.

::

    IREF --> [vga_bias] --NB_CORE, NB_BUF, NB_OTA, VGON--> tails, correction, sinks, OTA, switches
                 ^  INP/INN (emitter common-mode copy for the VGON replica)
    INP/INN --> [vga_core] ---- CP/CN ---+----> [vga_buf] ----> OUTP/OUTN --> [eq_in] (load)
                pair, ladder,    | VTOP  |      followers, collectors on VTOP
                correction,      |       |
                loads            +<-- [vga_cmota] senses input and CP/CN, drives VTOP
    G0..G6 --> switch drivers of the ladder and of its replica

The blocks are described in the table below. Each is an xschem schematic in ``xschem/``, drawn
with wires and with its unit groups as arrayed instances. The top level ``vga`` is SPICE in
``spice/vga.spice``.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - vga_bias
     - Cascoded mirrors from the 100 uA reference give the tail, buffer and OTA bias. A replica
       loop holds the on-resistance of a copy of the ladder switch, at the pair's emitter common
       mode, by setting the switch gate rail VGON.
   * - vga_core
     - The degenerated pair (twelve main and four sense units a side), four static hv NMOS tails
       a side on a reference gate, the seven-tap ladder with its switches and drivers, the
       correction (four replica diodes, eight converters, the switched replica ladder, the
       converter loop with three npn13G2 replica units, four followers and six npn13G2
       correction fingers a side, with their emitter resistors and code-switched bypass) and the
       150 ohm rppd collector loads from VTOP.
   * - vga_cmota
     - Senses the input common mode and the collector common mode, and sets VTOP through a
       two-path OTA and a PMOS actuator, so that the collectors sit a fixed drop below VTOP at
       every input common mode.
   * - vga_buf
     - Six npn13G2 followers a side, their collectors fed from VTOP through 70 ohm to keep Vce
       under 1.5 V, with 3 mA sinks.
   * - eq_in
     - Bench load only: a copy of the equalizer's PMOS-pair input stage.

3. Pins
=======

The pins of the top level ``vga`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Description
   * - VCC
     - supply
     - 2.375 to 2.625 V
   * - VEE
     - ground
     - 0 V, also the substrate
   * - INP, INN
     - input
     - differential input, common mode 1.50 to 1.60 V, DC coupled to the pair's bases
   * - OUTP, OUTN
     - output
     - differential output into the equalizer's input stage, common mode 0.82 to 0.92 V over
       the corners (0.86 V at typical)
   * - G0 to G6
     - input
     - thermometer gain word at CMOS levels (0 V or VCC); code k has G0 to G(k-1) high
   * - IREF
     - input
     - 100 uA reference current from the chip bandgap, sunk by the IP

4. Operating conditions
=======================

The IP is specified and simulated under the conditions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VCC (V)
     - 2.375
     - 2.5
     - 2.625
   * - Temperature (C)
     - 0
     - 27
     - 85
   * - Input common mode (V)
     - 1.50
     - 1.55
     - 1.60
   * - Source impedance, each side (ohm)
     -
     - 50
     -
   * - Output swing, differential (mVppd)
     -
     -
     - 800
   * - Reference current IREF (uA)
     -
     - 100
     -

The corners of the sign-off tie the supply to the process, as the next table shows. The
project's own supply and input common-mode rows, listed in the README, run each corner at both
ends of those ranges as well.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - VCC (V)
     - Temperature (C)
     - rppd, MIM and npn13G2 models
   * - typ
     - tt
     - 2.5
     - 27
     - typical
   * - slow
     - ss
     - 2.375
     - 0
     - worst case
   * - slow_hot
     - ss
     - 2.375
     - 85
     - worst case
   * - fast_cold
     - ff
     - 2.625
     - 0
     - best case
   * - fast
     - ff
     - 2.625
     - 85
     - best case

5. Electrical characteristics
=============================

The table below gives every row of the specification with its limit, its typical figure and
its worst figure over the five corners, with the corner of the worst. Offset and gain mismatch
are 40 fixed-seed mismatch samples at typical. "Open" marks a row that is not met; such rows are
listed, with their reasons, in ``signoff/pending`` and in section 9.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 18 12 20

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - State
   * - Gain step error
     - at most 0.3 dB
     - 0.001 dB
     - 0.284 dB (slow_hot)
     - schematic
     - met
   * -
     -
     - 0.003 dB
     - 0.286 dB (slow_hot)
     - extracted
     - met
   * - Gain error, 0 to 14 dB
     - at most 0.3 dB
     - 0.003 dB
     - 1.41 dB (slow_hot)
     - schematic
     - open
   * -
     -
     - 0.010 dB
     - 1.41 dB (slow_hot)
     - extracted
     - open
   * - -3 dB bandwidth, every code
     - at least 6 GHz
     - 5.58 GHz
     - 4.71 GHz (slow_hot)
     - schematic
     - open
   * -
     -
     - 4.39 GHz
     - 3.72 GHz (slow_hot)
     - extracted
     - open
   * - Linearity error, 800 mVppd, codes 0 and 7
     - at most 2 %
     - 0.67 %
     - 1.45 % (slow_hot)
     - schematic
     - met
   * - Input offset sigma, code 7
     - at most 2 mV
     - 2.28 mV
     -
     - schematic
     - open
   * - Gain mismatch sigma, code 7
     - at most 1 %
     - 1.20 %
     -
     - schematic
     - open
   * - Common-mode loop phase margin
     - at least 55 deg
     - 77.0 deg
     - 76.6 deg (slow)
     - schematic
     - met
   * - Supply power, code 7
     - at most 55 mW
     - 48.0 mW
     -
     - schematic
     - met
   * - npn13G2 Vce at 2.625 V
     - at most 1.5 V
     - 1.376 V
     - 1.410 V (slow)
     - schematic
     - met
   * - PAM4 eye, 12.5 GBd, codes 0 and 7, typical
     - at least 50 %
     - 59.4 %
     -
     - schematic
     - met
   * - PAM4 eye, every corner
     - at least 50 %
     - 59.4 %
     - 35.7 % (slow_hot)
     - schematic
     - open
   * - Start-up settling
     - at most 500 ns
     - 98.7 ns
     - 109.6 ns (slow)
     - schematic
     - met
   * - Model against transistors, every code
     - at most 0.3 dB
     - 0.130 dB
     - 0.197 dB (fast)
     - model
     - met
   * - Bandwidth, stretch
     - at least 8 GHz
     - 4.39 GHz
     - 3.72 GHz (slow_hot)
     - extracted
     - not met
   * - Offset sigma, stretch
     - at most 1 mV
     - 2.28 mV
     -
     - schematic
     - not met

The project's own rows cover the loops, start-up and the ends of the supply and input ranges.
They are listed in the README with the same run; those not met are in section 9.

6. Typical curves
=================

The plots of this section are generated by ``tools/plots.py`` (``make plots``) from the runs of
section 10, and each names its run in its footer. The gain at every code is plotted below
against frequency, at typical and at the corner with the lowest code-7 bandwidth, for the
schematic and the extracted core.

.. image:: plots/gain_response.png

The gain error of each code, against 2 dB times the code, is plotted below for every corner.

.. image:: plots/gain_error.png

The linearity error over the 800 mVppd window at codes 0 and 7 is plotted below as the
deviation from the straight-line fit.

.. image:: plots/linearity.png

The PAM4 eyes of the transistor-level amplifier at typical are shown below, then those of the
long model record of section 8.

.. image:: plots/eye_transistor.png

.. image:: plots/eye_model.png

The drawn core is shown below. It is 139.9 by 182.4 um, with the pair units in common-centroid
rows with dummies, the diodes and converters interdigitated with the other side, and the
ladder and its replica in columns.

.. image:: vga_core_layout.png

7. Behavioural model
====================

``model/vga.va`` is a Verilog-A model of the whole amplifier, compiled with OpenVAF and loaded by
ngspice as OSDI. Its ports are INP, INN, OUTP and OUTN. The gain word is the parameter
``code`` (0 to 7), so one instance stands for one setting of G0 to G6; the pins G0 to G6 are not
modelled. At each code the model is

.. code-block:: text

    v    = V(INP, INN) + vos
    u    = gain * (v + k3 * v^3)
    x''/w0^2 + x'/(w0 q) + x = u,     w0 = 2 pi fn
    z    = x + x'/wz,                 wz = 2 pi fz
    V(OUTP) = vocm + z/2,  V(OUTN) = vocm - z/2   (through rout each)
    I(INP, INN) = V(INP, INN) / rin

with the parameters of the table below, one set a code. The poles are ddt terms on two
internal nodes, because OpenVAF builds the event functions (transition, absdelay) wrongly. A
quality factor below 0.5 is a pair of real poles. The zero follows the correction, whose loop
transconductor is bypassed above 1 GHz from code 2 up and whose compensation is switched at codes
0 and 1, so the low codes lift by a few tenths of a dB below their poles; where a code has no
such lift the fit puts fz far above the band.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Parameter
     - Unit
     - Taken from
   * - gainK
     - V/V
     - transistor ac run, gain at 100 MHz from the source, divided by rinK / (rinK + 100 ohm)
   * - fnK, qK, fzK
     - Hz, none, Hz
     - the same ac run: the pole pair and zero with the smallest largest dB error up to the
       code's -3 dB frequency or 12.5 GHz, whichever is lower, with the model 3 dB down at
       twice the code's -3 dB frequency
   * - k3_K
     - 1/V^2
     - transistor dc transfer: least-squares fit of v + k3 v^3 over the 800 mVppd window
   * - vosK
     - V
     - the dc transfer's zero crossing (the nominal circuit has none to speak of)
   * - rinK
     - ohm
     - real part of the input impedance at 100 MHz in the ac run
   * - vocm
     - V
     - output common mode from the operating point, mean over the codes
   * - rout
     - ohm
     - 1, not fitted; the gain already holds the eq_in load

The model bench ``model`` of ``signoff/drystep.toml`` (``python3 -m model.bench``) does the
whole chain at each corner in one run. It simulates the transistors at every code (operating
point, ac sweep, dc transfer and a 1 GHz tone at 400 mVppd output), fits the parameters,
compiles the model, runs it through the same sweeps and prints the comparison. Its main figure
``gain_err_db`` is the larger of two differences over the codes: the ac gain over the fitted
band, and the gain of the 1 GHz tone, which no fit uses. Each run leaves its fitted parameters in
``model_cards.inc`` in its run folder, one ``.model`` card a code, ready to be included beside
the compiled model. The table below gives the main figure at each corner with the model's and
the transistors' code-7 bandwidth and linearity error.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - gain_err_db
     - tone error (dB)
     - BW 7, model (GHz)
     - BW 7, transistors (GHz)
     - Linearity 7, model (%)
     - Linearity 7, transistors (%)
   * - typ
     - 0.130
     - 0.010
     - 5.55
     - 5.58
     - 0.64
     - 0.67
   * - slow
     - 0.152
     - 0.011
     - 5.01
     - 5.01
     - 0.87
     - 0.93
   * - slow_hot
     - 0.193
     - 0.010
     - 4.67
     - 4.71
     - 1.37
     - 1.45
   * - fast_cold
     - 0.072
     - 0.017
     - 7.64
     - 7.62
     - 0.63
     - 0.66
   * - fast
     - 0.197
     - 0.006
     - 6.28
     - 6.30
     - 0.80
     - 0.83

The model is fitted to the schematic. Above 12.5 GHz it falls faster than the transistors at
codes 0 to 2: at typical its code-0 bandwidth is 16.5 GHz against 33.2 GHz. The difference up to
each code's own -3 dB frequency is printed as ``wide_err_db``; at code 0 it reaches 12.3 dB at
typical and 16.3 dB at fast_cold.
The model holds no input common-mode or supply dependence and no mismatch. The datasheet's
offset sigma comes from the 40 mismatch samples of the schematic, not from the model.

8. Long records on the model
============================

Records too long for a transistor run use the model of each corner, fitted by ``make
model-check CORNER=all``.

8.1 PAM4 pattern
----------------

``make model-pam4`` sends 32768 PAM4 symbols at 12.5 GBd (seeded pattern, 25 ps edges, 50 ohm
source) through the model at codes 0 and 7, scaled for 800 mVppd at the output. The eye height
is the smallest of the three eyes at the best phase over the whole record, as a share of the
ideal eye. The width is the share of the UI over which all three eyes stay open. The table below
gives the figures of each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Height, code 0 (%)
     - Width, code 0 (%)
     - Height, code 7 (%)
     - Width, code 7 (%)
     - Height, code 7 (mV)
   * - typ
     - 94.3
     - 81.2
     - 58.5
     - 56.2
     - 156
   * - slow
     - 91.0
     - 81.2
     - 47.0
     - 51.6
     - 125
   * - slow_hot
     - 89.5
     - 81.2
     - 36.4
     - 46.9
     - 97
   * - fast_cold
     - 97.6
     - 81.2
     - 86.2
     - 67.2
     - 230
   * - fast
     - 93.9
     - 81.2
     - 65.1
     - 60.9
     - 174

The model's eye at code 7 follows the transistor-level PAM4 bench of section 5 within a point:
58.5 against 59.4 % at typical and 36.4 against 35.7 % at slow_hot. At slow_hot the code-7 eye
is closed below the specification's 50 % by the gain and bandwidth rows that stay open. The
second plot of the eye pair in section 6 is the typical record.

8.2 Linearity at every code
---------------------------

``make model-linearity`` sweeps the dc transfer of the model at every code and corner and takes
the linearity error as the specification defines it, the largest deviation from the
straight-line fit over 800 mVppd divided by the fitted full-scale output. The table below gives
the error in percent.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
   * - typ
     - 0.04
     - 0.24
     - 0.33
     - 0.36
     - 0.39
     - 0.44
     - 0.52
     - 0.65
   * - slow
     - 0.10
     - 0.36
     - 0.47
     - 0.51
     - 0.55
     - 0.60
     - 0.71
     - 0.90
   * - slow_hot
     - 0.19
     - 0.40
     - 0.53
     - 0.62
     - 0.73
     - 0.88
     - 1.10
     - 1.41
   * - fast_cold
     - 0.00
     - 0.22
     - 0.32
     - 0.36
     - 0.40
     - 0.45
     - 0.53
     - 0.65
   * - fast
     - 0.04
     - 0.21
     - 0.30
     - 0.36
     - 0.43
     - 0.52
     - 0.65
     - 0.82

Every code stays within the specification's 2 % at every corner on the model. The error grows
with the code, because less degeneration leaves more of the pair's own compression. At code 7
the model reads 0.02 to 0.08 points below the transistor dc bench, and at code 0 within 0.01
points, because the cubic term leaves out the higher orders.

9. Open rows
============

The rows in the table below are not met on the schematic. Each has three or more recorded
attempts, and the analysis of what bounds it is in section 6 of ``doc/failures.rst``. The
figures are the schematic's worst, from the run of section 10.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 44

   * - Row
     - Best attempt
     - Now
     - What bounds it
   * - Gain error (gain_code)
     - 1.26 dB
     - 1.41 dB
     - the converter loop loses gain at 2.375 V, and the replica switches' on-resistance follows
       the supply, temperature and input common mode
   * - Bandwidth
     - 5.17 GHz
     - 4.71 GHz
     - the converter loop's unity-gain frequency at slow_hot, set by the hv NMOS replica tail
       against the capacitance at its summing node
   * - PAM4 eye, every corner
     - 45.1 %
     - 35.7 %
     - the two rows above at slow_hot
   * - Offset sigma
     - 2.26 mV
     - 2.28 mV
     - the replica diodes and converters, whose Vbe draws reach the input one for one
   * - Gain mismatch sigma
     - 1.19 %
     - 1.20 %
     - the VGON hold and the sense units' current share

The project's own rows that follow from these (gain and bandwidth at the ends of the supply and
input common-mode ranges, and the converter loop's phase margin of 41.6 degrees at fast_cold)
are listed in ``signoff/pending`` with their figures.

10. Runs
========

The figures above come from the runs listed below, made on the circuit, benches and model of
the commit that carries this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 46 22 32

   * - Command
     - Date (UTC)
     - Figures
   * - ``make signoff`` (``signoff run signoff/drystep.toml``, then ``signoff/core.toml``)
     - 2026-12-20 23:52 to 2026-12-21 00:04
     - sections 5, 7 and 9, plots of section 6 but the model eye
   * - ``make model-check CORNER=all``
     - 2026-12-20 23:31
     - the fits that the long records use, equal to the sign-off's model figures
   * - ``make model-pam4``
     - 2026-12-20 23:46
     - section 8.1 and the model eye plot
   * - ``make model-linearity``
     - 2026-12-20 23:36
     - section 8.2
   * - ``signoff sim signoff/drystep.toml model --corner typ`` with ``replica_leg_off`` applied
     - 2026-12-20 23:36
     - section 11
   * - ``make plots``
     - 2026-12-21
     - section 6

The schematic and extracted figures of sections 5 and 9 are the sign-off's; the model figures of
section 7 are its model bench at each corner.

11. Planted faults
==================

The sign-off applies three planted faults, each a patch in ``tests/faults/``, to copies of the
project and expects each to fail its row at every corner it runs. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 44 14 20

   * - Patch
     - Slip
     - Row
     - Configuration
   * - converter_crossed
     - each side's converters sense the other side's replica diodes, so the correction adds to
       the gain loss
     - gain_step
     - signoff/drystep.toml
   * - replica_leg_off
     - the gate of the code-7 replica switch is tied to VEE, so the correction at code 7 stays at
       its code-6 value
     - gain_step
     - signoff/drystep.toml
   * - pair_base_via
     - the base via of the pair, sense, diode and driver units lands on the collector strip in the
       drawn core, so those units lose their base contact
     - LVS of vga_core
     - signoff/core.toml

The second fault is carried by the model. The model bench, run once at typical on a copy of the
project with the patch applied (``signoff sim signoff/drystep.toml model --corner typ``,
2026-12-20), fitted a code-7 gain of 13.53 dB at the pins against 14.11 dB without it, so the
model's code-7 gain falls by 0.58 dB. Its code-7 bandwidth rose from 5.55 to 6.49 GHz and its
code-7 linearity error from 0.64 to 0.71 %, both as the transistors moved (6.50 GHz and
0.74 %). The model still agreed with the faulted transistors within 0.13 dB, as it should: the
fault is in the circuit, and the model follows it.
