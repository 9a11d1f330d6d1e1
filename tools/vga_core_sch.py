#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_core_sch.py  Sizes and draws the vga_core schematic
# ------------------------------------------------------------
"""Writes xschem/vga_core.sch from the ladder equations and the sizes below.

Run from the project root: python3 tools/vga_core_sch.py
"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Schematic  # noqa: E402

# ---- rppd geometry fit (typical, 27 C, b=0) --------------------------------
# R = (257 ohm/um * l + 70 ohm*um) / w, from DC runs of the kit model at w = 1 um
SHEET_PER_UM = 257.0
HEAD_OHM_UM = 70.0

# ---- sizes ----------------------------------------------------------------------------
LOAD_OHM = 150.0          # Rc: 2.7 mA x 150 ohm = 0.40 V from VTOP
DEGENERATION_OHM = 259.0  # Re at code 0, for 0 dB through the buffer
PAIR_UNITS = 10           # main units a side, 0.25 mA each
SENSE_UNITS = 2           # sense units a side, f = 2/12
CONVERTER_UNITS = 4       # converter units a side, 1 mA together
TAIL_FINGERS = 3          # tail devices a side; the replica tail is one more, and the replica ladder is this many times the main one
TAIL_WIDTH = 20.0         # um, l = 0.45 um; narrow to keep the emitters light
LOOP_PMOS_WIDTH = 40.0    # um, carries the loop current, tail / TAIL_FINGERS
LOOP_MIRROR_WIDTH = 6.0   # um, diode of the loop-current mirror at 0.2 mA
DRIVER_FEED_OHM = 300.0   # collector feed of the gate drivers
DRIVER_NX = 4             # gate-driver follower emitters
DRIVER_SINK_UNITS = 10    # NB_CORE units, 100 uA each
SWITCH_SHARE = 0.6        # switch on-resistance as a share of its branch
REFERENCE_SWITCH = (10.0, 600.0)   # vga_bias holds w = 10 um at 600 ohm
# The replica switches sit 0.13 V above the main ones (body effect) and the converter loop keeps
# part of the replica current. These scales set the correction to 85 % of full cancellation at
# code 7, typical, because the last 15 % cost 0.7 GHz of bandwidth.
REPLICA_SWITCH_SCALE = 1.3
REPLICA_RESISTOR_SCALE = 0.75
# Per-code trim of the summed ladder conductance, written by tools/trim_ladder.py from a typical ac run
CODE_TRIM = json.loads((Path(__file__).resolve().parent / "vga_core_trim.json").read_text())["code_trim"]


def rppd_size(ohms):
    """Width and length of one rppd for a value, keeping l at least equal to w."""
    for width in (0.5, 1.0, 2.0, 4.0, 8.0):
        length = (ohms * width - HEAD_OHM_UM) / SHEET_PER_UM
        if length >= width:
            return width, length
    return width, length


def ladder():
    """Branch resistances of codes 1..7 so that gain steps by 2 dB: conductance 10^(k/10) / Re0."""
    totals = [10 ** (code / 10) * CODE_TRIM[code] / DEGENERATION_OHM for code in range(8)]
    return [1 / (totals[code] - totals[code - 1]) for code in range(1, 8)], 1 / totals[0]


def draw(path):
    sheet = Schematic("vga_core", "Degenerated pair with parallel correction", columns=6)
    ports = [("VCC", "iopin"), ("VEE", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("CP", "opin"), ("CN", "opin"),
             ("VTOP", "iopin"), ("NB_CORE", "ipin"), ("VGON", "ipin")] + [(f"G{bit}", "ipin") for bit in range(7)]
    sheet.ports(ports)

    # pair, sense units and replica diodes
    sides = (("1", "INP", "CN"), ("2", "INN", "CP"))
    for side, base, collector in sides:
        sheet.section(f"pair side {side}")
        for unit in range(PAIR_UNITS):
            sheet.npn(f"Qm{side}_{unit}", collector, base, f"E{side}", comment="pair unit, 0.25 mA" if unit == 0 else "")
        for unit in range(SENSE_UNITS):
            sheet.npn(f"Qs{side}_{unit}", f"S{side}", base, f"E{side}", comment="sense unit, f = 1/6" if unit == 0 else "")
        for unit in range(SENSE_UNITS):
            sheet.npn(f"Qd{side}_{unit}", "VCC", "VCC", f"S{side}",
                      comment="replica diode at pair density" if unit == 0 else "")

    # converter and tail drive
    for side, _, _ in sides:
        sheet.section(f"correction loop side {side}")
        for unit in range(CONVERTER_UNITS):
            sheet.npn(f"Qc{side}_{unit}", f"Y{side}", f"S{side}", f"EC{side}",
                      comment="converter, 1 mA set by the loop" if unit == 0 else "")
        sheet.npn(f"Qf{side}", f"FD{side}", f"Y{side}", f"GT{side}", nx=DRIVER_NX, comment="gate driver into the tail gates")
        width, length = rppd_size(DRIVER_FEED_OHM)
        sheet.rppd(f"Rfd{side}", "VCC", f"FD{side}", width, length, comment="drops 0.3 V, Vce under 1.5 V")
        sheet.nmos(f"Mf{side}", f"GT{side}", "NB_CORE", "VEE", 4 * DRIVER_SINK_UNITS, 1, DRIVER_SINK_UNITS,
                   comment=f"driver sink, {DRIVER_SINK_UNITS} units")
        sheet.pmos(f"Mp{side}", f"Y{side}", "PB", "VCC", LOOP_PMOS_WIDTH, 0.45, max(1, round(LOOP_PMOS_WIDTH / 5)),
                   comment="loop current = one tail finger")
        for finger in range(TAIL_FINGERS):
            sheet.nmos(f"Mt{side}_{finger}", f"E{side}", f"GT{side}", "VEE", TAIL_WIDTH, 0.45, 6,
                       comment="tail, 3 x 1 mA, Vds down to 0.35 V" if finger == 0 else "")
        sheet.nmos(f"Mr{side}", f"EC{side}", f"GT{side}", "VEE", TAIL_WIDTH, 0.45, 6, comment="replica of one tail finger")

    sheet.section("loads and loop bias")
    for side, _, collector in sides:
        width, length = rppd_size(LOAD_OHM)
        sheet.rppd(f"Rc{side}", "VTOP", collector, width, length, comment=f"Rc {LOAD_OHM:.0f} ohm")
    sheet.pmos("Mpb", "PB", "PB", "VCC", LOOP_MIRROR_WIDTH, 0.45, 1, comment="loop current mirror, 0.2 mA")
    sheet.nmos("Mnb", "PB", "NB_CORE", "VEE", 8, 1, 2, comment="2 units of NB_CORE")

    # degeneration ladder and its replica
    branches, base = ladder()
    sheet.section("degeneration ladder and replica")
    width, length = rppd_size(base)
    sheet.rppd("Re0", "E1", "E2", width, length, comment=f"Re code 0, {base:.0f} ohm")
    width, length = rppd_size(base * TAIL_FINGERS * REPLICA_RESISTOR_SCALE)
    sheet.rppd("Rr0", "EC1", "EC2", width, length, comment="replica, 3 x")
    for code, branch in enumerate(branches, 1):
        switch = SWITCH_SHARE * branch
        half = (branch - switch) / 2
        switch_width = REFERENCE_SWITCH[0] * REFERENCE_SWITCH[1] / switch
        fingers = max(1, round(switch_width / 5))
        width, length = rppd_size(half)
        sheet.rppd(f"Ra{code}", "E1", f"LA{code}", width, length, comment=f"branch {code}: {branch:.0f} ohm")
        sheet.rppd(f"Rb{code}", f"LB{code}", "E2", width, length)
        sheet.nmos(f"Ms{code}", f"LA{code}", f"SW{code}", f"LB{code}", round(switch_width, 2), 0.45, fingers,
                   comment=f"switch {switch:.0f} ohm at VGON")
        replica_half = half * TAIL_FINGERS * REPLICA_RESISTOR_SCALE
        width, length = rppd_size(replica_half)
        sheet.rppd(f"Rra{code}", "EC1", f"RA{code}", width, length, comment="replica branch, 3 x")
        sheet.rppd(f"Rrb{code}", f"RB{code}", "EC2", width, length)
        replica_width = switch_width / TAIL_FINGERS * REPLICA_SWITCH_SCALE
        sheet.nmos(f"Mrs{code}", f"RA{code}", f"SW{code}", f"RB{code}", round(replica_width, 2), 0.45,
                   max(1, round(replica_width / 5)), comment="replica switch")

    sheet.section("switch drivers")
    for code in range(1, 8):
        bit = code - 1
        sheet.nmos(f"Mi{code}n", f"GB{code}", f"G{bit}", "VEE", 1, 0.45, comment="input inverter" if code == 1 else "")
        sheet.pmos(f"Mi{code}p", f"GB{code}", f"G{bit}", "VCC", 2, 0.45)
        sheet.nmos(f"Mo{code}n", f"SW{code}", f"GB{code}", "VEE", 1, 0.45, comment="output on VGON" if code == 1 else "")
        sheet.pmos(f"Mo{code}p", f"SW{code}", f"GB{code}", "VGON", 4, 0.45)
    sheet.write(path, "tools/vga_core_sch.py")


if __name__ == "__main__":
    # NAME=VALUE arguments override the sizes above, for trial runs written elsewhere
    for argument in [word for word in sys.argv[1:] if "=" in word]:
        name, value = argument.split("=", 1)
        if name not in globals() or not name.isupper():
            sys.exit(f"vga_core_sch.py: no size named {name}")
        globals()[name] = type(globals()[name])(float(value))
    paths = [word for word in sys.argv[1:] if "=" not in word]
    draw(paths[0] if paths else "xschem/vga_core.sch")
