# drystep-vga

drystep-vga is a linear variable-gain amplifier for one lane of an optical receiver on IHP SG13G2.
It takes the differential output of a transimpedance amplifier, amplifies it by 0 to 14 dB in
eight 2 dB codes set by a 7-bit thermometer word, and drives the equalizer's input stage through
emitter followers. It runs from 2.375 to 2.625 V over 0 to 85 C, with npn13G2 transistors,
sg13_hv MOS, rppd resistors and MIM capacitors only.

The gain stage is an emitter-degenerated npn13G2 pair with parallel correction: the pair's gain
loss is cancelled by lowering the emitter current of the opposite branch. Two sense units of
each side's twelve carry a copy of the branch current into replica diodes at the pair's current
density, a switched rppd replica of the degeneration ladder turns their voltage difference into a
current, and that current reaches the hv NMOS tails through a replica of one tail finger and an
emitter follower on the tail gates. The correction follows the gain code with no headroom cost.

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
| vga_core | VCC VEE INP INN CP CN VTOP NB_CORE VGON G0..G6 | pair (12 units a side), tails, ladder and switches, replica correction, rppd loads from VTOP |
| vga_cmota | VCC VEE INP INN CP CN NB_OTA VTOP | common-mode sense, two-path OTA, 2000 um PMOS actuator, 30 pF on VTOP |
| vga_buf | VCC VEE CP CN OUTP OUTN VTOP NB_BUF | six npn13G2 followers a side fed from VTOP through 70 ohm, 3 mA sinks |
| eq_in | VCC VEE INP INN IBIAS | bench load: PMOS-pair first stage of the equalizer, input common mode 0.7 to 1.0 V |
| vga | VCC VEE INP INN OUTP OUTN G0 .. G6 IREF | top level with wire loads |

vga_bias has three ports more than the plan. INP and INN let it copy the pair's emitter common
mode, so that the VGON replica switch sits where the ladder switches sit over the whole input
range. VGSENSE is the replica switch's gate, joined to VGON at the top level, so that the rail is
sensed where the switches are and the stability bench can break the loop at a port.

## 2. Results

The figures below come from `signoff run signoff/drystep.toml` on 2026-12-20, as run by `.ci/run`.
Every figure is from the transistor-level schematic, with estimated wire loads and no layout.
"Worst" is the worst corner of typ, slow, slow_hot, fast_cold and fast; offset and gain mismatch
are 40 fixed-seed mismatch samples at typ.

| Row | Limit | Typ | Worst (corner) | State |
|---|---|---|---|---|
| gain_step | at most 0.3 dB | 0.023 dB | 0.271 dB (slow_hot) | met |
| gain_code | at most 0.3 dB | 0.026 dB | 1.26 dB (slow_hot) | pending |
| bandwidth | at least 6 GHz | 6.22 GHz | 5.17 GHz (slow_hot) | pending |
| linearity | at most 2 % | 0.41 % | 0.85 % (slow_hot) | met |
| offset | sigma at most 2 mV | 3.92 mV | | pending |
| gain_mismatch | sigma/mean at most 1 % | 1.50 % | | pending |
| cm_phase_margin | at least 55 deg | 76.5 deg | 76.5 deg (slow) | met |
| power | at most 55 mW | 44.3 mW | | met |
| vce_max | at most 1.5 V at 2.625 V | 1.336 V | 1.366 V (slow) | met |
| function_typ | eye at least 50 % | 71.5 % (code 7), 95.1 % (code 0) | | met |
| function | eye at least 50 % | 71.5 % | 45.1 % (slow_hot, code 7) | pending |
| startup | at most 500 ns | 50.8 ns | 83.4 ns (slow) | met |
| model_agreement | at most 0.3 dB | | | pending, not built |
| bandwidth_stretch | at least 8 GHz | 6.22 GHz | 5.17 GHz (slow_hot) | stretch, not met |
| offset_stretch | sigma at most 1 mV | 3.92 mV | | stretch, not met |

The project's own rows are listed below, from the same run.

| Row | Limit | Typ | Worst (corner) | State |
|---|---|---|---|---|
| replica_phase_margin | at least 55 deg | 75.6 deg | 71.9 deg (slow) | met |
| startup_high | at most 500 ns | 64.7 ns | 80.5 ns (slow_hot) | met |
| startup_vgon, startup_vgon_high | at most 20 mV | 0.01 mV | 4.3 mV (slow_hot) | met |
| startup_cm | at most 20 mV | 0.0004 mV | 0.001 mV (fast) | met |
| startup_gain, startup_gain_high | at most 0.3 dB | 0.001 dB | 0.011 dB (slow_hot) | met |
| gain_code_input_cm | at most 0.3 dB | 0.38 dB (1.50 V in) | 1.46 dB (slow_hot, 1.50 V in) | pending |
| gain_step_input_cm | at most 0.3 dB | 0.096 dB (1.50 V in) | 0.302 dB (slow_hot, 1.50 V in) | pending |
| tail_margin | at least 0 V | 0.150 V | 0.140 V (fast) | met |

Peaking at code 0 is 2.5 dB at typ and 3.4 dB at fast_cold; codes 3 to 7 have none. Every row
that is not met stands in `signoff/pending` with its reason, which CI prints. The design failures
met so far are in `doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Debian with xschem, ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command). The first runs the main job,
netlists and the whole sign-off; the second passes the tests and the sign-off, as CI does:

    make all
    bash .ci/run

`make check` is the test command: it runs the extractor tests with pytest, then `signoff run` on
`signoff/drystep.toml`, then prints `signoff/pending`. Other targets are listed below.

| Target | What it does |
|---|---|
| `make bench CORNER=slow CODE=7` | ac, dc and tran at one corner and one code, with their figures |
| `make mismatch` | the 40 fixed-seed samples of offset and gain at code 7 |
| `make blocks CORNER=typ` | the block benches of vga_bias and vga_cmota |
| `make netlist` | the cell netlists from xschem into `build/netlist` |

The project needs the sign-off command `signoff`, installed on the machine. It judges the
benches against the specification's locked limits in `signoff/drystep.limits.toml`; its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

A full `.ci/run` in a fresh clone with an empty HOME took 468 s (under 8 minutes) on 8 cores on 2026-12-20.

## 4. Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells; vga_core, vga_buf and eq_in are written by their generators in `tools/` |
| `spice/` | the top level `vga` and its wire loads |
| `benches/` | one ngspice deck a bench, the shared fixture, the PAM4 pattern, block benches |
| `measure/` | extractors: gain and bandwidth, linearity, PAM4 eye, Vce, start-up |
| `tools/` | schematic generators, ladder trim, PAM4 pattern, op probe list, `make bench` |
| `tests/` | pytest tests of the extractors and generators; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and failure notes |
