#!/usr/bin/env python3
# ------------------------------------------------------------
# eq_in_sch.py  Sets the device sizes of eq_in
# ------------------------------------------------------------
"""Sets w, l and ng in the drawn xschem/eq_in.sch; nothing else changes.

Run from the project root: python3 tools/eq_in_sch.py [NAME=W,L[,NG] ...] [OUT.sch]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRAWING = ROOT / "xschem" / "eq_in.sch"

# ---- sizes: w and l in um, fingers ------------------------------------------------------
# The bench pulls 100 uA out of IBIAS; a PMOS pair fits an input common mode of 0.7 to 1.0 V.
REFERENCE = (4.0,  1.0,  1)    # reference, 100 uA
TAIL      = (40.0, 1.0,  10)   # tail 1 mA
PAIR      = (20.0, 0.45, 4)    # input pair, 50 fF a side
LOAD      = (1.0,  3.0)        # rppd, 840 ohm


def resistor(width, length):
    return {"w": f"{width:g}e-6", "l": f"{length:.3f}e-6"}


def transistor(width, length, fingers=1):
    return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": f"{fingers:g}"}


def sizes():
    """Instance name -> size attributes, and no arrayed groups."""
    values = {"Mb": transistor(*REFERENCE), "Mt": transistor(*TAIL),
              "Mp": transistor(*PAIR), "Mn": transistor(*PAIR),
              "Rp": resistor(*LOAD), "Rn": resistor(*LOAD)}
    return values, {}


if __name__ == "__main__":
    run("eq_in_sch.py", globals(), sys.argv[1:])
