#!/usr/bin/env python3
# ------------------------------------------------------------
# eq_in_sch.py  Sets the device sizes of eq_in
# ------------------------------------------------------------
"""Sets w, l and ng in the drawn xschem/eq_in.sch; nothing else changes.

Run from the project root: python3 tools/eq_in_sch.py [NAME=W,L[,NG] ...] [OUT.sch]
"""

import re
import sys
from pathlib import Path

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
    """Instance name -> size attributes."""
    return {"Mb": transistor(*REFERENCE), "Mt": transistor(*TAIL),
            "Mp": transistor(*PAIR), "Mn": transistor(*PAIR),
            "Rp": resistor(*LOAD), "Rn": resistor(*LOAD)}


def set_sizes(text):
    """The drawing's text with the sizes set; exits if a sized instance is missing from it."""
    values = sizes()
    found = set()
    lines = text.split("\n")
    for index, line in enumerate(lines):
        match = re.match(r"(C \{[^}]*\}(?: \S+){4} \{)(.*)\}$", line)
        name = match and re.search(r"(?:^|\s)name=(\w+)(?:\s|$)", match[2])
        if not name or name[1] not in values:
            continue
        base, attributes = name[1], match[2]
        found.add(base)
        for key, value in values[base].items():
            attributes, done = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value}", attributes)
            if done != 1:
                sys.exit(f"eq_in_sch.py: {base} has no single {key} attribute")
        lines[index] = f"{match[1]}{attributes}}}"
    missing = sorted(set(values) - found)
    if missing:
        sys.exit(f"eq_in_sch.py: not in the drawing: {' '.join(missing)}")
    return "\n".join(lines)


if __name__ == "__main__":
    for argument in [word for word in sys.argv[1:] if "=" in word]:
        name, value = argument.split("=", 1)
        if name not in globals() or not name.isupper() or name in ("ROOT", "DRAWING"):
            sys.exit(f"eq_in_sch.py: no size named {name}")
        globals()[name] = tuple(float(part) for part in value.split(","))
    paths = [word for word in sys.argv[1:] if "=" not in word]
    Path(paths[0] if paths else DRAWING).write_text(set_sizes(DRAWING.read_text()))
