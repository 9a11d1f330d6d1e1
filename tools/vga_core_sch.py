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

# ---- sizes ----------------------------------------------------------------------------
LOAD_OHM = 150.0          # Rc: 2.7 mA x 150 ohm = 0.40 V from VTOP
DEGENERATION_OHM = 233.0  # Re at code 0, for 0 dB through the buffer
PAIR_UNITS = 12           # main units a side
SENSE_UNITS = 4           # sense units a side, f = 4/16
DIODE_UNITS = 4           # replica diodes a side, at the density of the sense units
CONVERTER_UNITS = 8       # converter units a side, 1 mA together
TAIL_FINGERS = 3          # correction tail fingers a side, on the driven gate GT
TAIL_WIDTH = 20.0         # um, l = 0.45 um; narrow to keep the emitters light
REPLICA_WIDTH = 20.0      # um, replica tail on GR; the replica ladder is TAIL_FINGERS x TAIL_WIDTH / REPLICA_WIDTH times the main one
LOOP_PMOS_WIDTH = 40.0    # um, carries the loop current, tail / TAIL_FINGERS
LOOP_MIRROR_WIDTH = 6.0   # um, diode of the loop-current mirror at 0.2 mA
DRIVER_FEED_OHM = 300.0   # collector feed of the gate drivers, 0.45 V at 1.5 mA
DRIVER_UNITS = 4          # gate-driver follower units a side
DRIVER_SINK_UNITS = 15    # NB_CORE units, 100 uA each
SWITCH_SHARE = 0.6        # switch on-resistance as a share of its branch
REFERENCE_SWITCH = (40.0, 150.0)   # vga_bias holds w = 40 um at 150 ohm
# The replica switches sit 0.13 V above the main ones (body effect) and the converter loop keeps
# part of the replica current. These scales hold the correction below full cancellation at
# code 7, typical, because full cancellation cost bandwidth.
REPLICA_SWITCH_SCALE = 1.3
REPLICA_RESISTOR_SCALE = 0.9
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
    """Correction tail width over replica tail width: the replica ladder is this many times the main one."""
    return TAIL_FINGERS * TAIL_WIDTH / REPLICA_WIDTH


def resistor(ohms):
    width, length = rppd_size(ohms)
    return {"w": f"{width:g}e-6", "l": f"{length:.3f}e-6"}


def transistor(width, length, fingers=1):
    return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}


def sizes():
    """Instance name -> size attributes, and arrayed group name -> unit count."""
    values, units = {}, {}
    for side in "12":
        units.update({f"Qm{side}": PAIR_UNITS, f"Qs{side}": SENSE_UNITS, f"Qd{side}": DIODE_UNITS,
                      f"Qc{side}": CONVERTER_UNITS, f"Qf{side}": DRIVER_UNITS, f"Mt{side}": TAIL_FINGERS})
        for group in ("Qm", "Qs", "Qd", "Qc", "Qf"):
            values[f"{group}{side}"] = {"Nx": "1"}

        # converter loop and tails
        values[f"Rfd{side}"] = resistor(DRIVER_FEED_OHM)
        values[f"Mf{side}"] = transistor(4 * DRIVER_SINK_UNITS, 1, DRIVER_SINK_UNITS)
        values[f"Mp{side}"] = transistor(LOOP_PMOS_WIDTH, 0.45, max(1, round(LOOP_PMOS_WIDTH / 5)))
        values[f"Mt{side}"] = transistor(TAIL_WIDTH, 0.45, 6)
        values[f"Mr{side}"] = transistor(REPLICA_WIDTH, 0.45, max(1, round(REPLICA_WIDTH / 3.33)))
        values[f"Rc{side}"] = resistor(LOAD_OHM)

    # loop bias
    values["Mpb"] = transistor(LOOP_MIRROR_WIDTH, 0.45, max(1, round(LOOP_MIRROR_WIDTH / 5)))
    values["Mnb"] = transistor(8, 1, 2)

    # degeneration ladder and its replica
    branches, base = ladder()
    values["Re0"] = resistor(base)
    values["Rr0"] = resistor(base * replica_ratio() * REPLICA_RESISTOR_SCALE)
    for code, branch in enumerate(branches, 1):
        switch = SWITCH_SHARE * branch
        half = (branch - switch) / 2
        switch_width = REFERENCE_SWITCH[0] * REFERENCE_SWITCH[1] / switch
        values[f"Ra{code}"] = values[f"Rb{code}"] = resistor(half)
        values[f"Ms{code}"] = transistor(round(switch_width, 2), 0.45, max(1, round(switch_width / 5)))
        values[f"Rra{code}"] = values[f"Rrb{code}"] = resistor(half * replica_ratio() * REPLICA_RESISTOR_SCALE)
        replica_width = switch_width / replica_ratio() * REPLICA_SWITCH_SCALE
        values[f"Mrs{code}"] = transistor(round(replica_width, 2), 0.45, max(1, round(replica_width / 5)))

        # switch drivers: input inverter, output inverter on VGON
        values[f"Mi{code}n"] = transistor(1, 0.45)
        values[f"Mi{code}p"] = transistor(2, 0.45)
        values[f"Mo{code}n"] = transistor(1, 0.45)
        values[f"Mo{code}p"] = transistor(4, 0.45)
    return values, units


if __name__ == "__main__":
    run("vga_core_sch.py", globals(), sys.argv[1:])
