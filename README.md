# drystep-vga

drystep-vga is a linear variable-gain amplifier for one lane of an optical receiver on IHP SG13G2.
It takes the differential output of a transimpedance amplifier, amplifies it by 0 to 14 dB in
eight 2 dB codes set by a 7-bit thermometer word, and drives the equalizer's input stage through
emitter followers. It runs from 2.375 to 2.625 V over 0 to 85 C, with npn13G2 transistors,
sg13_hv MOS, rppd and rsil resistors and MIM capacitors only.

The gain stage is an emitter-degenerated npn13G2 pair with parallel correction: the pair's gain
loss is cancelled by lowering the emitter current of the opposite branch. Five sense units
beside each side's twelve main units, behind a 7 ohm rsil resistor, carry a copy of the branch
current into five replica diodes behind an equal resistor, eight converter units follow the
diode voltage onto a switched rppd replica of the degeneration ladder, and a converter loop puts
the replica current into three npn13G2 replica units at the converters' emitters. Six npn13G2
correction fingers on the same base node carry twice that current into the pair's emitter node,
beside static hv NMOS tails that take their share from the reference. The correction follows the
gain code with no headroom cost. Its budget is in `doc/correction_budget.rst`.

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
| vga_core | VCC VEE INP INN CP CN VTOP NB_CORE VGON G0..G6 GT1 GT2 GR1 GR2 | pair (12 main and 5 sense units a side), static tails, ladder and switches, replica correction with npn fingers and replica tail, rppd loads from VTOP |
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

The extracted figures below come from `signoff run signoff/drystep.toml` and
`signoff run signoff/core.toml`, both run by `make signoff` on 2026-12-24 (10:25 to 11:11 and
11:12 to 11:14 UTC) on the circuit of the commit that carries this README, as `.ci/run` runs
them. Every bench of both configurations simulates the whole amplifier with the drawn vga_core
extracted (capacitance only) and the other cells from their schematics, with estimated loads for
the wiring between the cells. The schematic figures come from the same benches with vga_core from
its schematic (`make schematic`, 2026-12-24 04:53 to 04:59). The model row is the model bench of
the drystep run, the Verilog-A model fitted to and compared with the extracted amplifier at each
corner. "Worst" is the worst of typ, slow, slow_hot, fast_cold and fast; offset and gain_mismatch
are 40 fixed-seed mismatch samples at typ; the project row gain_mismatch_wide below runs 400.

| Row | Limit | Extracted typ | Extracted worst (corner) | Schematic typ | Schematic worst (corner) | State |
|---|---|---|---|---|---|---|
| gain_step | at most 0.3 dB | 0.004 dB | 0.047 dB (fast) | 0.006 dB | 0.040 dB (slow_hot) | met |
| gain_code | at most 0.3 dB | 0.008 dB | 0.254 dB (slow_hot) | 0.012 dB | 0.233 dB (slow_hot) | met |
| bandwidth | at least 6 GHz | 6.40 GHz | 4.82 GHz (slow_hot) | 7.72 GHz | 5.92 GHz (slow_hot) | pending |
| linearity | at most 2 % | 0.36 % | 0.49 % (fast) | 0.36 % | 0.48 % (fast) | met |
| offset | sigma at most 2 mV | 2.81 mV | | 3.16 mV | | pending |
| gain_mismatch | sigma/mean at most 1 % | 0.99 % | | 0.93 % | | met |
| cm_phase_margin | at least 55 deg | 77.6 deg | 76.5 deg (slow) | 77.6 deg | 76.5 deg (slow) | met |
| power | at most 55 mW | 50.9 mW | | 51.0 mW | | met |
| vce_max | at most 1.5 V at 2.625 V | 1.51 V | 1.55 V (fast_cold) | | | pending |
| function_typ | eye at least 50 % | 65.8 % (code 7), 66.0 % (code 0) | | 77.6 % (code 7), 95.9 % (code 0) | | met |
| function | eye at least 50 % | 65.8 % | 41.8 % (slow_hot) | 77.6 % | 59.6 % (slow_hot, code 7) | pending |
| startup: start-up settling of the outputs (common mode and differential output within 10 mV after a 100 ns supply ramp, no signal) | at most 500 ns | 121 ns | 139 ns (slow_hot) | 120 ns | 139 ns (slow_hot) | met |
| model_agreement | at most 0.3 dB | 0.143 dB | 0.162 dB (slow_hot) | | | met (model against the extracted amplifier) |
| bandwidth_stretch | at least 8 GHz | 6.40 GHz | 4.82 GHz (slow_hot) | 7.72 GHz | 5.92 GHz (slow_hot) | stretch, not met |
| offset_stretch | sigma at most 1 mV | 2.81 mV | | 3.16 mV | | stretch, not met |

VGON and the gain settle later than the outputs: the code-7 gain runs high until the VGON replica
loop has settled.

The core configuration judges core_gain_step (0.047 dB, fast), core_gain_code (0.254 dB,
slow_hot) and core_bandwidth (4.82 GHz, slow_hot) on the same extracted amplifier; the first two
are met and the third is pending. The project's own rows are listed below, from the same drystep
run.

| Row | Limit | Typ | Worst (corner) | State |
|---|---|---|---|---|
| replica_phase_margin | at least 55 deg | 63.0 deg | 57.7 deg (slow) | met |
| converter_phase_margin | at least 55 deg | 47.3 deg | 42.4 deg (slow_hot, code 7, common mode) | pending (57.0 deg worst on the schematic) |
| startup_high | at most 500 ns | 75.6 ns | 95.9 ns (slow_hot) | met |
| startup_vgon, startup_vgon_high | at most 20 mV | 0.002 mV | 0.107 mV (slow_hot) | met |
| startup_cm | at most 20 mV | 0.0003 mV | 0.0004 mV (slow_hot) | met |
| startup_gain, startup_gain_high | at most 0.3 dB | 0.001 dB | 0.001 dB (fast) | met |
| gain_code_input_cm | at most 0.3 dB | | 0.35 dB (fast, 1.50 V in) | pending |
| gain_step_input_cm | at most 0.3 dB | | 0.085 dB (fast_cold, 1.50 V in) | met |
| bandwidth_input_cm | at least 6 GHz | | 4.81 GHz (slow_hot, 1.60 V in) | pending |
| gain_code_supply | at most 0.3 dB | | 0.33 dB (slow_hot, 2.625 V) | pending |
| gain_step_supply | at most 0.3 dB | | 0.047 dB (fast, 2.625 V) | met |
| bandwidth_supply | at least 6 GHz | | 4.82 GHz (slow_hot, 2.375 V) | pending |
| bandwidth_fast_low_supply | at least 6 GHz | | 6.01 GHz (fast, 2.375 V) | met |
| gain_mismatch_wide | sigma/mean at most 1 % | 0.89 % (400 samples) | | met |
| tail_margin | at least 0 V | 0.274 V | 0.257 V (slow) | met |

gain_code_supply and gain_code_input_cm each take one range end alone. Both ends together (slow
process, 85 C, 2.625 V, 1.50 V in) give a larger gain error than either row's figure.

The drawn core peaks at code 0, which the schematic does not: the extracted code-0 peaking is
5.3 to 6.5 dB over the corners against 1.1 to 1.7 dB on the schematic (peak_db_0 of the ac
bench), and the op bench's code-0 step overshoots 31 to 35 %. It comes from about 115 fF of
wiring on each emitter node behind Re(0) (doc/failures.rst, 8.9) and, with the extracted code-7
bandwidth at slow_hot, is what keeps function and vce_max open. The series RC on Y at codes 0
and 1 (600 fF) keeps the peaking's ringing short enough for a 66 % code-0 eye at typical.

The drawn core passes DRC and LVS (`signoff run signoff/core.toml`). An NMOS longer than 15 um
has a contacted substrate strip along its bottom edge, joined to its left tap, and a PMOS that
long a well tap at each end, so no part of an NMOS diffusion lies more than 12 um from a
substrate tie (LU.b, 20 um, read for each part; the kit deck flags a diffusion only when all of
it is out of reach). The core is 287.1 by 275.3 um, most of the growth being the bypass MIMs and their switches, and its picture is
`doc/vga_core_layout.png`. Every row that is not met stands in `signoff/pending` with its reason,
which CI prints. The design failures met so far, with the attempts on the open rows and the
correction paths compared, are in `doc/failures.rst`; the review of the plan and of each circuit
is in `doc/design_review.rst`; the budget of the correction, with its bandwidth ceilings and the
comparison of candidates, is in `doc/correction_budget.rst`; the crossings of the previous
circuit are in `doc/crossings.rst`, which was not run again on this one.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with xschem, ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command). The first runs the main job,
netlists and the whole sign-off; the second passes the tests and the sign-off, as CI does:

    make all
    bash .ci/run

`make check` is the test command: it runs the extractor tests with pytest, draws and extracts the
core, then runs `signoff run` on `signoff/drystep.toml` and on `signoff/core.toml`, then prints
`signoff/pending`. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench CORNER=slow CODE=7` | ac, dc and tran at one corner and one code, with their figures |
| `make mismatch` | the 40 fixed-seed samples of offset and gain at code 7 |
| `make blocks CORNER=typ` | the block benches of vga_bias and vga_cmota |
| `make netlist` | the cell netlists from xschem into `build/netlist` |
| `make subckt` | subcircuit copies of the cells not drawn, `build/subckt`, for the decks of `signoff/core.toml` |
| `make layout` | the vga_core layout from `layout/vga_core.tcl` (the floorplan, which sources `vga_core_draw.tcl` and `vga_core_blocks.tcl`) into `build/layout`, with its strap resistances |
| `make probes` | the extraction of the drawn core and the op bench's device probes from it, `build/probes` |
| `make layout-wiring` | the extracted wiring capacitance of the fast nodes against their budgets |
| `make layout-png` | the picture of the drawn core, `doc/vga_core_layout.png` |
| `make schematic` | the sign-off benches with vga_core from its schematic, for the datasheet's schematic figures (outside CI) |
| `make crossings` | the shortest benches at the crossings, and the table in `doc/crossings.rst` (outside CI) |
| `make model-check CORNER=typ` | the model bench at one corner (`CORNER=all` for the five): transistor runs, fit, OpenVAF, model runs, and the comparison code by code |
| `make model-pam4` | 32768 PAM4 symbols at 12.5 GBd through the model at codes 0 and 7, every corner, with eye plots (outside CI) |
| `make model-linearity` | the dc transfer of the model at every code and corner, with its linearity error (outside CI) |
| `make plots` | the datasheet's plots in `doc/plots/` from the sign-off, schematic and model runs |

The project needs the sign-off command `signoff`, installed on the machine. It judges the
benches against the specification's locked limits in `signoff/drystep.limits.toml` and
`signoff/core.limits.toml`; its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

A full `.ci/run` in a fresh clone with an empty HOME took 2489 s (41 minutes, over the 30
minutes aimed at) on 8 cores on 2026-12-24 (05:03 to 05:45 UTC, commit "Docs and pending list on
the sign-off run of the layout with substrate ties"), with both configurations OPEN. With the
drawn core extracted in every bench, the spec section of the drystep configuration took 2116 s
of it and that of core 96 s; `make signoff` alone took 41 minutes for drystep and 2 for core on
this machine while other runs shared it.

## 4. Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, drawn with wires and arrayed unit groups; `tools/vga_core_sch.py`, `tools/vga_buf_sch.py` and `tools/eq_in_sch.py` set their sizes |
| `layout/` | the Magic script that draws vga_core (floorplan, with its drawing and routing procedures and its building blocks in two files beside it), the MIM writer it calls, the wiring budget printout, its make fragment and picture generator |
| `spice/` | the top level `vga` and its wire loads |
| `benches/` | one ngspice deck a bench, the shared fixture, the PAM4 pattern, block benches, the core configuration's deck (`core/`), design runs (`design/`: the code-0 trough) |
| `measure/` | extractors: gain and bandwidth, linearity, PAM4 eye, Vce, start-up, forward Vbc at the trough |
| `model/` | the Verilog-A model `vga.va`, its fit, the model bench, the long records and their make fragment |
| `tools/` | sizing scripts, ladder trim, PAM4 pattern, op probe list, plots, `make bench` |
| `tests/` | pytest tests of the extractors and generators; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, failure notes, correction budget, crossings table, layout picture |
