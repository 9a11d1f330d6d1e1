# drystep-vga

drystep-vga is a linear variable-gain amplifier for one lane of an optical receiver on IHP SG13G2.
It takes the differential output of a transimpedance amplifier, amplifies it by 0 to 14 dB in
eight 2 dB codes set by a 7-bit thermometer word, and drives the equalizer's input stage through
emitter followers. It runs from 2.375 to 2.625 V over 0 to 85 C, with npn13G2 transistors,
sg13_hv MOS, rppd resistors and MIM capacitors only.

The gain stage is an emitter-degenerated npn13G2 pair with parallel correction: the pair's gain
loss is cancelled by lowering the emitter current of the opposite branch. Four sense units of
each side's sixteen carry a copy of the branch current into four replica diodes at the pair's
current density, eight converter units follow the diode voltage onto a switched rppd replica of
the degeneration ladder, and a converter loop puts the replica current into four npn13G2 replica
units at the converters' emitters. Eight npn13G2 correction fingers on the same base node carry
twice that current into the pair's emitter node, beside static hv NMOS tails that take their
share from the reference. The correction follows the gain code with no headroom cost. Its budget
is in `doc/correction_budget.rst`.

The datasheet, `doc/datasheet.rst`, is the document for a user of the IP: pins, operating
conditions, every row of the specification with its source and run, the main curves, the
Verilog-A model `model/vga.va` and the long records that run on it.

## 1. Block diagram

    IREF --> [vga_bias] --NB_CORE, NB_BUF, NB_OTA, VGON--> tails, correction, sinks, OTA, switches
                 ^  INP/INN (emitter common-mode copy for the VGON replica)
    INP/INN --> [vga_core] ---- CP/CN ---+----> [vga_buf] ----> OUTP/OUTN --> [eq_in] (bench load)
                pair, ladder,    | VTOP  |      followers, collectors on VTOP
                correction,      |       |
                loads            +<-- [vga_cmota] senses input and CP/CN, drives VTOP
    G0..G6 --> switch drivers of the ladder and of its replica

The cells are listed in the table below. Leaf cells are xschem schematics in `xschem/`; the
top level `vga` is hand-written SPICE in `spice/vga.spice`, with the estimated wire loads in the
subcircuit `vga_wires` beside it.

| Cell | Ports | Contents |
|---|---|---|
| vga_bias | VCC VEE IREF INP INN NB_CORE NB_BUF NB_OTA VGON VGSENSE | cascoded mirrors from IREF; VGON replica loop on a copy of the pair's emitter common mode |
| vga_core | VCC VEE INP INN CP CN VTOP NB_CORE VGON G0..G6 GT1 GT2 GR1 GR2 | pair (12 main and 4 sense units a side), static tails, ladder and switches, replica correction with npn fingers and replica tail, rppd loads from VTOP |
| vga_cmota | VCC VEE INP INN CP CN NB_OTA VTOP | common-mode sense, two-path OTA, 2000 um PMOS actuator, 30 pF on VTOP |
| vga_buf | VCC VEE CP CN OUTP OUTN VTOP NB_BUF | six npn13G2 followers a side fed from VTOP through 70 ohm, 3 mA sinks |
| eq_in | VCC VEE INP INN IBIAS | bench load: PMOS-pair first stage of the equalizer, input common mode 0.7 to 1.0 V |
| vga | VCC VEE INP INN OUTP OUTN G0 .. G6 IREF | top level with wire loads |

vga_bias has three ports more than the plan. INP and INN let it copy the pair's emitter common
mode, so that the VGON replica switch sits where the ladder switches sit over the whole input
range. VGSENSE is the replica switch's gate, joined to VGON at the top level, so that the rail is
sensed where the switches are and the stability bench can break the loop at a port. vga_core has
four more for the same reason: GT1 and GT2 are the outputs of the followers that drive the
correction fingers, and GR1 and GR2 the bases of the replica units. They are joined at the top
level, so that the stb bench can break the converter loop on both sides at once.

## 2. Results

The schematic figures below come from `signoff run signoff/drystep.toml` and the extracted ones
from `signoff run signoff/core.toml`, both run by `make signoff` from 2026-12-20 23:52 to
2026-12-21 00:04 UTC on the circuit of the commit that carries this README, as `.ci/run` runs
them. The model row is the model bench of the same drystep run, the Verilog-A model against the
schematic at each corner. "Schematic" is the transistor-level schematic of every cell with estimated wire
loads. "Extracted" is the whole amplifier with the drawn vga_core extracted (capacitance only) and
the other cells from their schematics; only the gain and bandwidth rows run that way. "Worst" is
the worst of typ, slow, slow_hot, fast_cold and fast; offset and gain mismatch are 40
fixed-seed mismatch samples at typ.

| Row | Limit | Schematic typ | Schematic worst (corner) | Extracted typ | Extracted worst (corner) | State |
|---|---|---|---|---|---|---|
| gain_step | at most 0.3 dB | 0.001 dB | 0.284 dB (slow_hot) | 0.003 dB | 0.286 dB (slow_hot) | met; the core row is listed as a tool item |
| gain_code | at most 0.3 dB | 0.003 dB | 1.41 dB (slow_hot) | 0.010 dB | 1.41 dB (slow_hot) | pending |
| bandwidth | at least 6 GHz | 5.58 GHz | 4.71 GHz (slow_hot) | 4.39 GHz | 3.72 GHz (slow_hot) | pending |
| linearity | at most 2 % | 0.67 % | 1.45 % (slow_hot) | | | met |
| offset | sigma at most 2 mV | 2.28 mV | | | | pending |
| gain_mismatch | sigma/mean at most 1 % | 1.20 % | | | | pending |
| cm_phase_margin | at least 55 deg | 77.0 deg | 76.6 deg (slow) | | | met |
| power | at most 55 mW | 48.0 mW | | | | met |
| vce_max | at most 1.5 V at 2.625 V | 1.376 V | 1.410 V (slow) | | | met |
| function_typ | eye at least 50 % | 59.4 % (code 7), 94.3 % (code 0) | | | | met |
| function | eye at least 50 % | 59.4 % | 35.7 % (slow_hot, code 7) | | | pending |
| startup | at most 500 ns | 98.7 ns | 109.6 ns (slow) | | | met |
| model_agreement | at most 0.3 dB | 0.130 dB | 0.197 dB (fast) | | | met (model against schematic) |
| bandwidth_stretch | at least 8 GHz | 5.58 GHz | 4.71 GHz (slow_hot) | 4.39 GHz | 3.72 GHz (slow_hot) | stretch, not met |
| offset_stretch | sigma at most 1 mV | 2.28 mV | | | | stretch, not met |

The project's own rows are listed below, from the same schematic run.

| Row | Limit | Typ | Worst (corner) | State |
|---|---|---|---|---|
| replica_phase_margin | at least 55 deg | 69.9 deg | 65.2 deg (slow) | met |
| converter_phase_margin | at least 55 deg | 60.5 deg | 41.6 deg (fast_cold, code 0) | pending |
| startup_high | at most 500 ns | 75.8 ns | 93.3 ns (slow_hot) | met |
| startup_vgon, startup_vgon_high | at most 20 mV | 0.001 mV | 0.034 mV (slow_hot) | met |
| startup_cm | at most 20 mV | 0.00003 mV | 0.0005 mV (fast) | met |
| startup_gain, startup_gain_high | at most 0.3 dB | 0.002 dB | 0.002 dB (slow_hot) | met |
| gain_code_input_cm | at most 0.3 dB | 0.34 dB (1.50 V in) | 1.60 dB (slow_hot, 1.50 V in) | pending |
| gain_step_input_cm | at most 0.3 dB | 0.076 dB (1.50 V in) | 0.312 dB (slow_hot, 1.50 V in) | pending |
| bandwidth_input_cm | at least 6 GHz | 5.20 GHz (1.60 V in) | 4.53 GHz (slow_hot, 1.60 V in) | pending |
| gain_code_supply | at most 0.3 dB | 0.48 dB (2.625 V) | 1.41 dB (slow_hot, 2.375 V) | pending |
| gain_step_supply | at most 0.3 dB | 0.110 dB (2.625 V) | 0.284 dB (slow_hot, 2.375 V) | met |
| bandwidth_supply | at least 6 GHz | 5.08 GHz (2.375 V) | 4.71 GHz (slow_hot, 2.375 V) | pending |
| tail_margin | at least 0 V | 0.159 V | 0.144 V (fast_cold) | met |

The op bench steps the output over full scale with 25 ps edges; the overshoot is 8.6 to 12.6 %
at code 0 and under 0.7 % at code 7. Peaking over the 100 MHz gain is listed below for each
code that has any; the other codes have none. The drawn core's peaking at code 0 exceeds the
1.5 dB that a designer expects, and so does the schematic's at fast_cold.

| Corner | Schematic, codes 0 / 1 / 2 (dB) | Extracted, codes 0 / 1 / 2 / 3 / 4 (dB) |
|---|---|---|
| typ | 1.34 / 0.34 / 0 | 4.37 / 2.56 / 1.10 / 0.18 / 0 |
| slow | 1.20 / 0.18 / 0 | 4.38 / 2.47 / 0.92 / 0.04 / 0 |
| slow_hot | 0.68 / 0.02 / 0 | 3.48 / 1.79 / 0.54 / 0 / 0 |
| fast_cold | 1.91 / 0.82 / 0.17 | 4.89 / 3.11 / 1.65 / 0.59 / 0.03 |
| fast | 1.18 / 0.38 / 0.02 | 3.86 / 2.28 / 1.06 / 0.27 / 0 |

The drawn core passes DRC and LVS (`signoff run signoff/core.toml`); it is 139.9 by 182.4 um and
its picture is `doc/vga_core_layout.png`. Every row that is not met stands in `signoff/pending`
with its reason, which CI prints. The design failures met so far, with the attempts on the open
rows, are in `doc/failures.rst`; the review of the plan, of the first circuit and of the
correction budget is in `doc/design_review.rst`; the crossings are in `doc/crossings.rst`.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with xschem, ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command). The first runs the main job,
netlists and the whole sign-off; the second passes the tests and the sign-off, as CI does:

    make all
    bash .ci/run

`make check` is the test command: it runs the extractor tests with pytest, draws the core, then
runs `signoff run` on `signoff/drystep.toml` and on `signoff/core.toml`, then prints
`signoff/pending`. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench CORNER=slow CODE=7` | ac, dc and tran at one corner and one code, with their figures |
| `make mismatch` | the 40 fixed-seed samples of offset and gain at code 7 |
| `make blocks CORNER=typ` | the block benches of vga_bias and vga_cmota |
| `make netlist` | the cell netlists from xschem into `build/netlist` |
| `make layout` | the vga_core layout from `layout/vga_core.tcl` into `build/layout`, with its strap resistances |
| `make layout-png` | the picture of the drawn core, `doc/vga_core_layout.png` |
| `make crossings` | the shortest benches at the crossings, and the table in `doc/crossings.rst` (outside CI) |
| `make model-check CORNER=typ` | the model bench at one corner (`CORNER=all` for the five): transistor runs, fit, OpenVAF, model runs, and the comparison code by code |
| `make model-pam4` | 32768 PAM4 symbols at 12.5 GBd through the model at codes 0 and 7, every corner, with eye plots (outside CI) |
| `make model-linearity` | the dc transfer of the model at every code and corner, with its linearity error (outside CI) |
| `make plots` | the datasheet's plots in `doc/plots/` from the sign-off and model runs |

The project needs the sign-off command `signoff`, installed on the machine. It judges the
benches against the specification's locked limits in `signoff/drystep.limits.toml` and
`signoff/core.limits.toml`; its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

A full `.ci/run` in a fresh clone with an empty HOME took 827 s (under 14 minutes) on 8 cores on
2026-12-21, with both configurations OPEN. The model bench takes about 4 minutes of it at each
corner, run side by side.

## 4. Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, drawn with wires and arrayed unit groups; `tools/vga_core_sch.py`, `tools/vga_buf_sch.py` and `tools/eq_in_sch.py` set their sizes |
| `layout/` | the Magic script that draws vga_core, its make fragment and picture generator |
| `spice/` | the top level `vga` and its wire loads |
| `benches/` | one ngspice deck a bench, the shared fixture, the PAM4 pattern, block benches |
| `measure/` | extractors: gain and bandwidth, linearity, PAM4 eye, Vce, start-up |
| `model/` | the Verilog-A model `vga.va`, its fit, the model bench, the long records and their make fragment |
| `tools/` | sizing scripts, ladder trim, PAM4 pattern, op probe list, plots, `make bench` |
| `tests/` | pytest tests of the extractors and generators; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, failure notes, correction budget, crossings table, layout picture |
