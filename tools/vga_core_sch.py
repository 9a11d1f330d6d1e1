#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_core_sch.py  Sets the device sizes of vga_core
# ------------------------------------------------------------
"""Sets the sizes in the drawn xschem/vga_core.sch from the ladder equations and the sizes below.

Reads the drawing, sets w, l, ng and Nx of its named instances and the width of each arrayed unit
group (Qm1[11:0] for twelve units), and writes it back, or to OUT.sch; nothing else changes.
NAME=VALUE arguments override the sizes below, for trial runs written elsewhere.

Run from the project root: python3 tools/vga_core_sch.py [NAME=VALUE ...] [OUT.sch]
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRAWING = ROOT / "xschem" / "vga_core.sch"

# ---- rppd geometry fit (typical, 27 C, b=0) --------------------------------
# R = (257 ohm/um * l + 70 ohm*um) / w, from DC runs of the kit model at w = 1 um
SHEET_PER_UM = 257.0
HEAD_OHM_UM = 70.0

# ---- rsil geometry (kit model) -----------------------------------------------------
# R = 7 ohm * l / (w + 0.01 um) + 2 * 4.5 ohm*um / w
RSIL_SHEET = 7.0
RSIL_HEAD_OHM_UM = 4.5
RSIL_WIDTH = 2.0

# ---- sizes ----------------------------------------------------------------------------
LOAD_OHM = 150.0          # Rc: 0.32 V from VTOP at 2.1 mA of main current
DEGENERATION_OHM = 233.0  # Re at code 0, for 0 dB through the buffer
PAIR_UNITS = 12           # main units a side
SENSE_UNITS = 5           # sense units a side
SENSE_OHM = 7.0           # rsil under the sense units and the diode bank: Vt/5 at 0.74 mA
DIODE_UNITS = 5           # replica diodes a side, at the sense units' density
CONVERTER_UNITS = 8       # converter units a side
SWITCH_SHARE = 0.6        # main switch on-resistance as a share of its branch
REFERENCE_SWITCH = (40.0, 150.0)   # vga_bias holds w = 40 um at 150 ohm

# static tails on NT, from the reference
STATIC_UNITS = 4          # instances a side
STATIC_DENSITY = 9.0      # uA per square, vdsat near 0.3 V under the code-0 trough
STATIC_LENGTH = 0.5       # um
STATIC_CURRENT = 0.3      # mA a side
BIAS_FEED_WIDTH = 6.0     # um, PB copy into the NT diode

# npn correction fingers at E and their replica at EC
FINGER_UNITS = 6          # fingers a side, separate instances for the area draw
REPLICA_UNITS = 3         # replica units a side; the replica ladder is FINGER/REPLICA times the main one
UNIT_CURRENT = 0.4        # mA a unit at rest, 2.4 mA of fingers a side
EMITTER_DROP = 0.1        # V on the shared emitter resistor, for the per-unit area draw
BYPASS_ZERO = 1.0         # GHz, MIM across the emitter resistors from code 2 up
BYPASS_SWITCH_WIDTH = 500.0   # um, finger bypass switch on G1; the replica's is ratio times narrower

# converter loop
EC_SINK_CURRENT = 1.0     # mA a side from EC, raises the converter current and the loop fraction
LOOP_DIODE_WIDTH = 12.0   # um, Mpb at 0.2 mA
LOOP_LENGTH = 0.45        # um, loop source and its diode
COMP_CAP = 600.0          # fF on Y at codes 0 and 1: settles the code-0 step, where the loop fraction is highest
COMP_OHM = 50.0           # ohm in series, a zero below the crossover
COMP_SWITCH_WIDTH = 60.0  # um, compensation switch on GB2
DRIVER_UNITS = 4          # GT follower units a side
DRIVER_CURRENT = 1.0      # mA a side
DRIVER_FEED_DROP = 0.45   # V across the follower collector feed
DRIVER_SINK_LENGTH = 0.45 # um, short to keep GT light

# replica ladder
REPLICA_SWITCH_SHARE = 0.05    # of a replica branch, so the replica's Vgs at EC hardly matters
REPLICA_SWITCH_SCALE = 1.0
REPLICA_RESISTOR_SCALE = 1.0
REPLICA_RESISTOR_WIDTH = 2.0   # um, narrow to keep EC light
MIM_DENSITY = 1.5              # fF per square um

# Per-code trim of the summed ladder conductance, written by tools/trim_ladder.py from a typical ac run
TRIM = Path(__file__).resolve().parent / "vga_core_trim.json"


def rppd_size(ohms):
    """Width and length of one rppd for a value, keeping l at least equal to w."""
    for width in (0.5, 1.0, 2.0, 4.0, 8.0):
        length = (ohms * width - HEAD_OHM_UM) / SHEET_PER_UM
        if length >= width:
            return width, length
    return width, length


def ladder():
    """Branch resistances of codes 1..7 so that gain steps by 2 dB: conductance 10^(k/10) / Re0."""
    trim = json.loads(TRIM.read_text())["code_trim"]
    totals = [10 ** (code / 10) * trim[code] / DEGENERATION_OHM for code in range(8)]
    return [1 / (totals[code] - totals[code - 1]) for code in range(1, 8)], 1 / totals[0]


def replica_ratio():
    """Finger units over replica units: the replica ladder is this many times the main one."""
    return FINGER_UNITS / REPLICA_UNITS


def resistor(ohms, width=0.0):
    if width:
        length = (ohms * width - HEAD_OHM_UM) / SHEET_PER_UM
    else:
        width, length = rppd_size(ohms)
    return {"w": f"{width:g}e-6", "l": f"{length:.3f}e-6"}


def silicided(ohms):
    """Width and length of one rsil at RSIL_WIDTH."""
    length = (ohms - 2 * RSIL_HEAD_OHM_UM / RSIL_WIDTH) * (RSIL_WIDTH + 0.01) / RSIL_SHEET
    return {"w": f"{RSIL_WIDTH:g}e-6", "l": f"{length:.3f}e-6"}


def transistor(width, length, fingers=1):
    return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}


def mos(width, length, finger_width=5.0):
    width = round(width, 2)
    return transistor(width, length, max(1, round(width / finger_width)))


def mim(femtofarads):
    side = (femtofarads / MIM_DENSITY) ** 0.5
    return {"w": f"{side:.2f}e-6", "l": f"{side:.2f}e-6"}


def bypass(ohms):
    """MIM whose zero with the emitter resistor sits at BYPASS_ZERO."""
    return mim(1e15 / (2 * math.pi * BYPASS_ZERO * 1e9 * ohms))


def sizes():
    """Instance name -> size attributes, and arrayed group name -> unit count."""
    values, units = {}, {}
    loop_current = REPLICA_UNITS * UNIT_CURRENT
    finger_ohm = EMITTER_DROP / (FINGER_UNITS * UNIT_CURRENT * 1e-3)
    replica_ohm = EMITTER_DROP / (loop_current * 1e-3)
    source_current = loop_current + EC_SINK_CURRENT
    static_width = STATIC_CURRENT * 1e3 / STATIC_DENSITY / STATIC_UNITS * STATIC_LENGTH
    for side in "12":
        units.update({f"Qm{side}": PAIR_UNITS, f"Qs{side}": SENSE_UNITS, f"Qd{side}": DIODE_UNITS,
                      f"Qc{side}": CONVERTER_UNITS, f"Qf{side}": DRIVER_UNITS, f"Mt{side}": STATIC_UNITS,
                      f"Qx{side}": FINGER_UNITS, f"Qr{side}": REPLICA_UNITS})
        for group in ("Qm", "Qs", "Qd", "Qc", "Qf", "Qx", "Qr"):
            values[f"{group}{side}"] = {"Nx": "1"}
        values[f"Rc{side}"] = resistor(LOAD_OHM)
        values[f"Rs{side}"] = values[f"Rsd{side}"] = silicided(SENSE_OHM)

        # static tails and correction
        values[f"Mt{side}"] = transistor(round(static_width, 2), STATIC_LENGTH, max(1, round(static_width / 4)))
        values[f"Rx{side}"] = resistor(finger_ohm)
        values[f"Cx{side}"] = bypass(finger_ohm)
        values[f"Mx{side}"] = mos(BYPASS_SWITCH_WIDTH, 0.45)
        values[f"Ry{side}"] = resistor(replica_ohm)
        values[f"Cy{side}"] = bypass(replica_ohm)
        values[f"My{side}"] = mos(BYPASS_SWITCH_WIDTH / replica_ratio(), 0.45)
        values[f"Mk{side}"] = mos(EC_SINK_CURRENT * 1e3 / STATIC_DENSITY, 1)

        # converter loop
        values[f"Mp{side}"] = mos(LOOP_DIODE_WIDTH * source_current / 0.2, LOOP_LENGTH)
        values[f"Rz{side}"] = resistor(COMP_OHM)
        values[f"Cz{side}"] = mim(COMP_CAP)
        values[f"Mz{side}"] = mos(COMP_SWITCH_WIDTH, 0.45)
        values[f"Rfd{side}"] = resistor(DRIVER_FEED_DROP / (DRIVER_CURRENT * 1e-3), 2.0)
        values[f"Mf{side}"] = mos(40 * DRIVER_CURRENT * DRIVER_SINK_LENGTH, DRIVER_SINK_LENGTH, 4.0)

    # loop and static tail bias
    feed_current = 0.2 * BIAS_FEED_WIDTH / LOOP_DIODE_WIDTH
    values["Mpb"] = mos(LOOP_DIODE_WIDTH, LOOP_LENGTH)
    values["Mnb"] = transistor(8, 1, 2)
    values["Mtp"] = mos(BIAS_FEED_WIDTH, LOOP_LENGTH)
    values["Mtb"] = mos(feed_current * 1e3 / STATIC_DENSITY * STATIC_LENGTH, STATIC_LENGTH, 4.0)

    # degeneration ladder and its replica
    branches, base = ladder()
    scale = replica_ratio() * REPLICA_RESISTOR_SCALE
    values["Re0"] = resistor(base)
    values["Rr0"] = resistor(base * scale, REPLICA_RESISTOR_WIDTH)
    for code, branch in enumerate(branches, 1):
        switch = SWITCH_SHARE * branch
        half = (branch - switch) / 2
        switch_width = REFERENCE_SWITCH[0] * REFERENCE_SWITCH[1] / switch
        values[f"Ra{code}"] = values[f"Rb{code}"] = resistor(half)
        values[f"Ms{code}"] = mos(switch_width, 0.45)

        # the replica branch is the main one scaled, with a smaller switch share
        replica_branch = branch * scale
        replica_switch = replica_branch * REPLICA_SWITCH_SHARE
        replica_half = (replica_branch - replica_switch) / 2
        replica_width = REFERENCE_SWITCH[0] * REFERENCE_SWITCH[1] / replica_switch * REPLICA_SWITCH_SCALE
        values[f"Rra{code}"] = values[f"Rrb{code}"] = resistor(replica_half, REPLICA_RESISTOR_WIDTH)
        values[f"Mrs{code}"] = mos(replica_width, 0.45)

        # switch drivers: input inverter, output inverter on VGON
        values[f"Mi{code}n"] = transistor(1, 0.45)
        values[f"Mi{code}p"] = transistor(2, 0.45)
        values[f"Mo{code}n"] = transistor(1, 0.45)
        values[f"Mo{code}p"] = transistor(4, 0.45)
    return values, units


if __name__ == "__main__":
    run("vga_core_sch.py", globals(), sys.argv[1:])
