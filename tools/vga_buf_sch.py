#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_buf_sch.py  Sets the device sizes of vga_buf
# ------------------------------------------------------------
"""Sets w, l, ng, Nx and the unit-array widths in the drawn xschem/vga_buf.sch; nothing else changes.

Run from the project root: python3 tools/vga_buf_sch.py [NAME=VALUE ...] [OUT.sch]
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWING = ROOT / "xschem" / "vga_buf.sch"

# ---- rppd geometry fit (typical, 27 C, b=0) --------------------------------
# R = (257 ohm/um * l + 70 ohm*um) / w, from DC runs of the kit model at w = 1 um
SHEET_PER_UM = 257.0
HEAD_OHM_UM  = 70.0

# ---- sizes ----------------------------------------------------------------------------
FOLLOWER_UNITS = 6      # 0.5 mA a unit, 3 mA a side
FEED_OHM       = 70.0   # collector feed from VTOP
FEED_WIDTH     = 4.0    # um, so that 3 mA stays well inside the rppd current rating
SINK_UNITS     = 30     # NB_BUF units of 100 uA


def resistor(ohms, width):
    return {"w": f"{width:g}e-6", "l": f"{(ohms * width - HEAD_OHM_UM) / SHEET_PER_UM:.3f}e-6"}


def transistor(width, length, fingers=1):
    return {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}


def sizes():
    """Instance name -> size attributes, and arrayed group name -> unit count."""
    values, units = {}, {}
    for side in "pn":
        units[f"Q{side}"] = FOLLOWER_UNITS
        values[f"Q{side}"] = {"Nx": "1"}
        values[f"Rf{side}"] = resistor(FEED_OHM, FEED_WIDTH)
        values[f"Ms{side}"] = transistor(4 * SINK_UNITS, 1, SINK_UNITS)
    return values, units


def set_sizes(text):
    """The drawing's text with the sizes set; exits if a sized instance is missing from it."""
    values, units = sizes()
    found = set()
    lines = text.split("\n")
    for index, line in enumerate(lines):
        match = re.match(r"(C \{[^}]*\}(?: \S+){4} \{)(.*)\}$", line)
        name = match and re.search(r"(?:^|\s)name=(\w+)(\[\d+:\d+\])?", match[2])
        if not name or name[1] not in values:
            continue
        base, attributes = name[1], match[2]
        found.add(base)
        if base in units:
            attributes = attributes.replace(name[0].strip(), f"name={base}[{units[base] - 1}:0]", 1)
        for key, value in values[base].items():
            attributes, done = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value}", attributes)
            if done != 1:
                sys.exit(f"vga_buf_sch.py: {base} has no single {key} attribute")
        lines[index] = f"{match[1]}{attributes}}}"
    missing = sorted(set(values) - found)
    if missing:
        sys.exit(f"vga_buf_sch.py: not in the drawing: {' '.join(missing)}")
    return "\n".join(lines)


if __name__ == "__main__":
    for argument in [word for word in sys.argv[1:] if "=" in word]:
        name, value = argument.split("=", 1)
        if name not in globals() or not name.isupper() or name in ("ROOT", "DRAWING"):
            sys.exit(f"vga_buf_sch.py: no size named {name}")
        globals()[name] = type(globals()[name])(float(value))
    paths = [word for word in sys.argv[1:] if "=" not in word]
    Path(paths[0] if paths else DRAWING).write_text(set_sizes(DRAWING.read_text()))
