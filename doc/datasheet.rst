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
2.625 V supply over 0 to 85 C and uses npn13G2 transistors, sg13_hv MOS, rppd and rsil resistors and MIM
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
     - The degenerated pair (twelve main and five sense units a side, the sense units behind a
       7 ohm rsil resistor), four static hv NMOS tails a side on a reference gate, the seven-tap
       ladder with its switches and drivers, the correction (five replica diodes behind an equal
       resistor, eight converters, the switched replica ladder, the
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
   * - Supply rise time, 0 V to VCC (us)
     - 2
     -
     -

A faster rise (for example the 100 ns ramp of the start-up bench) takes the GT followers'
collector-emitter voltage above 1.5 V at 2.625 V while the bias starts, which fails the Vce row.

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
its worst figure over the five corners, with the corner of the worst. The sign-off judges the
extracted figures; the schematic ones are given beside them where they were run. Offset and gain
mismatch are 40 fixed-seed mismatch samples at typical, and the project's row
gain_mismatch_wide runs the same bench on 400 fixed-seed samples. "Open" marks a row that is not met; such
rows are listed, with their reasons, in ``signoff/pending`` and in section 9.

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
     - 0.004 dB
     - 0.047 dB (fast)
     - extracted
     - met
   * - 
     -
     - 0.006 dB
     - 0.040 dB (slow_hot)
     - schematic
     - met
   * - Gain error, 0 to 14 dB
     - at most 0.3 dB
     - 0.008 dB
     - 0.254 dB (slow_hot)
     - extracted
     - met
   * - 
     -
     - 0.012 dB
     - 0.233 dB (slow_hot)
     - schematic
     - met
   * - -3 dB bandwidth, every code
     - at least 6 GHz
     - 6.36 GHz
     - 4.82 GHz (slow_hot)
     - extracted
     - open
   * - 
     -
     - 7.72 GHz
     - 5.92 GHz (slow_hot)
     - schematic
     - open
   * - Linearity error, 800 mVppd, codes 0 and 7
     - at most 2 %
     - 0.36 %
     - 0.49 % (fast)
     - extracted
     - met
   * - 
     -
     - 0.36 %
     - 0.48 % (fast)
     - schematic
     - met
   * - Input offset sigma, code 7
     - at most 2 mV
     - 2.81 mV
     -
     - extracted
     - open
   * - 
     -
     - 3.16 mV
     -
     - schematic
     - open
   * - Gain mismatch sigma, code 7, 40 samples
     - at most 1 %
     - 0.99 %
     -
     - extracted
     - met
   * - 
     -
     - 0.93 %
     -
     - schematic
     - met
   * - Gain mismatch sigma, code 7, 400 samples (project row gain_mismatch_wide)
     - at most 1 %
     - 0.89 %
     -
     - extracted
     - met
   * - 
     -
     - 0.87 %
     -
     - schematic
     - met
   * - Common-mode loop phase margin
     - at least 55 deg
     - 77.6 deg
     - 76.5 deg (slow)
     - extracted
     - met
   * - Supply power, code 7
     - at most 55 mW
     - 50.9 mW
     -
     - extracted
     - met
   * - npn13G2 Vce at 2.625 V
     - at most 1.5 V
     - 1.51 V
     - 1.55 V (fast_cold)
     - extracted
     - open
   * - PAM4 eye, 12.5 GBd, codes 0 and 7, typical
     - at least 50 %
     - 65.8 %
     -
     - extracted
     - met
   * - 
     -
     - 77.6 %
     -
     - schematic
     - met
   * - PAM4 eye, every corner
     - at least 50 %
     - 65.8 %
     - 41.8 % (slow_hot)
     - extracted
     - open
   * - 
     -
     - 77.6 %
     - 59.6 % (slow_hot)
     - schematic
     - met
   * - Start-up settling of the outputs (common mode and differential output within 10 mV after a 100 ns supply ramp, no signal)
     - at most 500 ns
     - 121 ns
     - 139 ns (slow_hot)
     - extracted
     - met
   * - Model against transistors, every code
     - at most 0.3 dB
     - 0.143 dB
     - 0.162 dB (slow_hot)
     - model
     - met
   * - Bandwidth, stretch
     - at least 8 GHz
     - 6.36 GHz
     - 4.82 GHz (slow_hot)
     - extracted
     - not met
   * - Offset sigma, stretch
     - at most 1 mV
     - 2.81 mV
     -
     - extracted
     - not met

VGON and the gain settle later than the outputs: the code-7 gain runs high until the VGON replica
loop has settled.

The PAM4 eye at typical is 65.8 % at code 7 and 66.0 % at code 0 with the core extracted,
against 77.6 and 95.9 % on the schematic. At slow_hot the extracted eye is 41.8 % at code 7 and
42.7 % at code 0, closed by the extracted bandwidth and the code-0 peaking there (section 9). The project's own rows cover
the loops, start-up and the ends of the supply and input ranges. They are listed in the README
with the same run; those not met are in section 9.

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

The PAM4 eyes of the transistor-level amplifier with the core extracted at typical are shown
below, then those of the long model record of section 8.

.. image:: plots/eye_transistor.png

.. image:: plots/eye_model.png

The drawn core is shown below. It is 287.1 by 275.3 um, with the pair units in common-centroid
rows with dummies between the emitter bands, the correction fingers and static tails at the
bands' ends, the ladder and its replica in columns, the loop rows of each side mirrored, and the
bypass MIMs with their switches in two rows along the bottom. An NMOS longer than 15 um has a
contacted substrate strip along its bottom edge, joined to its left tap, so no part of an NMOS
diffusion lies more than 12 um from a substrate tie (LU.b: 20 um).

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
     - 0.143
     - 0.137
     - 6.44
     - 6.36
     - 0.33
     - 0.36
   * - slow
     - 0.134
     - 0.134
     - 6.07
     - 5.99
     - 0.37
     - 0.39
   * - slow_hot
     - 0.162
     - 0.150
     - 4.87
     - 4.79
     - 0.36
     - 0.39
   * - fast_cold
     - 0.147
     - 0.121
     - 8.25
     - 7.93
     - 0.41
     - 0.44
   * - fast
     - 0.160
     - 0.144
     - 6.42
     - 6.32
     - 0.44
     - 0.49

The model is fitted to the extracted amplifier, because the model bench simulates the cells as
the sign-off does. Outside the fitted band it falls more slowly than the transistors at code 0,
where the ceiling of twice the transistors' -3 dB frequency holds it: at typical its code-0
bandwidth is 51.8 GHz against 32.5 GHz. The difference up to each code's own -3 dB frequency is
printed as ``wide_err_db``; at code 0 it is 0.9 to 5.3 dB over the corners. The model holds no
input common-mode or supply dependence and no mismatch. The datasheet's offset sigma comes from
the 40 mismatch samples of the transistors, not from the model.

8. Long records on the model
============================

Records too long for a transistor run use the model of each corner. The records of this section
took their fits from the model bench of the sign-off run of section 10, copied into
``build/model``, where ``make model-check CORNER=all`` writes the same fits.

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
     - 85.3
     - 12.5
     - 67.0
     - 60.9
     - 179
   * - slow
     - 81.8
     - 14.1
     - 64.9
     - 60.9
     - 173
   * - slow_hot
     - 77.1
     - 18.8
     - 45.4
     - 48.4
     - 121
   * - fast_cold
     - 93.4
     - 54.7
     - 76.4
     - 68.8
     - 204
   * - fast
     - 82.1
     - 53.1
     - 61.5
     - 60.9
     - 164

At code 7 the model's eye is one to five points above the transistor-level PAM4 bench of
section 5 (67.3 against 65.8 % at typical, 46.2 against 41.8 % at slow_hot). At code 0 it is
more open in height (86.8 against 66.0 % at typical) but only 12 to 19 % of the UI wide at typ,
slow and slow_hot: the model fits the extracted core's code-0 lift up to 12.5 GHz only, so it
keeps the ringing that closes the width and not all of the overshoot that closes the
transistors' height. The second
plot of the eye pair in section 6 is the typical record.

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
     - 0.09
     - 0.25
     - 0.30
     - 0.31
     - 0.30
     - 0.30
     - 0.31
     - 0.34
   * - slow
     - 0.09
     - 0.30
     - 0.37
     - 0.37
     - 0.36
     - 0.35
     - 0.35
     - 0.38
   * - slow_hot
     - 0.10
     - 0.23
     - 0.28
     - 0.29
     - 0.29
     - 0.30
     - 0.33
     - 0.37
   * - fast_cold
     - 0.09
     - 0.27
     - 0.33
     - 0.35
     - 0.35
     - 0.36
     - 0.38
     - 0.42
   * - fast
     - 0.09
     - 0.21
     - 0.27
     - 0.29
     - 0.32
     - 0.35
     - 0.39
     - 0.46

Every code stays within the specification's 2 % at every corner on the model; the worst is
code 7 at fast. At code 7 the model reads 0.02 to 0.03 points below the transistor dc bench,
because the cubic term leaves out the higher orders.

9. Open rows
============

The rows in the table below are not met. Each has three or more recorded attempts, among them
two changed topologies of the correction, and the analysis of what bounds it is in sections 6
and 8 of ``doc/failures.rst``. The figures are the worst of the sign-off run of section 10, with
the drawn core extracted, beside the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Row
     - Extracted
     - Schematic
     - What bounds it
   * - Bandwidth
     - 4.82 GHz (slow_hot); 6.01 GHz at fast, 2.375 V (met)
     - 5.92 GHz (slow_hot)
     - the drawn core's wiring on the emitter nodes, EC, GT and Y; the gain-mismatch fix
       (sense degeneration, 600 fF Y compensation) took 0.27 GHz extracted
   * - PAM4 eye, every corner
     - 41.8 % (slow_hot)
     - 59.6 % (slow_hot), met
     - the extracted code-7 bandwidth at slow_hot and the extracted core's code-0 peaking, from
       about 115 fF of wiring on each emitter node
   * - npn13G2 Vce at 2.625 V
     - 1.547 V (fast_cold, 2.625 V)
     - not run (the op bench saves the extracted core's devices by name)
     - the same peaking: 31 to 35 % overshoot on the code-0 step
   * - Offset sigma
     - 2.81 mV (40 samples)
     - 3.16 mV
     - the sense chain's Vbe draws and the loop source's mismatch, which the npn loop passes at
       a fraction near one

The project's own rows that follow from these (gain and bandwidth at the ends of the supply and
input common-mode ranges, and the converter loop's margin with the core drawn) are listed in
``signoff/pending`` with their figures. Of these, gain_code_supply and gain_code_input_cm each
take one range end alone. Both ends together (slow process, 85 C, 2.625 V, 1.50 V in) give a
larger gain error than either row's figure.

10. Runs
========

The figures above come from the runs listed below, made on the circuit, benches and model of
the commit that carries this datasheet unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 46 22 32

   * - Command
     - Date (UTC)
     - Figures
   * - ``make signoff`` (``signoff run signoff/drystep.toml``, then ``signoff run
       signoff/core.toml``)
     - 2026-12-24 10:25 to 11:11, 11:12 to 11:14
     - extracted figures of sections 5 and 9, section 7, section 11
   * - ``make schematic`` (``signoff sim signoff/drystep.toml ac dc mm stb pwr tran startup
       --schematic``)
     - 2026-12-24 04:53 to 04:59
     - schematic figures of sections 5 and 9
   * - ``make model-pam4``, fits copied from the model bench of ``make signoff``
     - 2026-12-24 04:54
     - section 8.1
   * - ``make model-linearity``
     - 2026-12-24 04:56
     - section 8.2
   * - ``signoff sim signoff/drystep.toml model --corner typ`` with ``replica_leg_sized`` applied,
       earlier sizing
     - 2026-12-21 05:36 and 06:09, not finished
     - section 11

The plots of section 6 were made by ``make plots`` at 05:01 from the sign-off run, the model
records and ``make schematic``, and each names its run in its footer. The layout picture was
drawn by ``make layout-png`` from the layout of this commit.

11. Planted faults
==================

The sign-off applies three planted faults, each a patch in ``tests/faults/``, to copies of the
project, rebuilds the netlists and the drawn core there, and expects each to fail its row at
every corner it runs. The table below lists them.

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
   * - replica_leg_sized
     - the code-7 leg of the replica ladder is drawn at the main ladder's size, so the correction
       at code 7 is several times too strong
     - gain_step
     - signoff/drystep.toml
   * - pair_base_via
     - the base via of the pair, sense, diode and driver units lands on the collector strip in the
       drawn core, so those units lose their base contact
     - LVS of vga_core
     - signoff/core.toml

In the sign-off run of section 10, converter_crossed gave a gain step error of 0.84 to 0.98 dB
and replica_leg_sized 1.87 to 3.70 dB over the five corners, both against 0.3 dB.

The second fault is carried by the model, which is fitted to the faulted transistors at the same
corner: their code-7 gain rises with the fault, and so does the model's. The model bench was run
at typical on a copy of the project with the patch applied (``signoff sim signoff/drystep.toml
model --corner typ``) twice on an earlier sizing (2026-12-21, 05:36 and 06:09), and both times
its transistor runs did not finish within the bench's 15 minutes; it was not run on this
commit's circuit, so no model figure of the faulted circuit is available. On the previous circuit the same kind of fault (the code-7 replica leg
left off) moved the model's code-7 gain by 0.58 dB as the transistors moved.
