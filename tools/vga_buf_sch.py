#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_buf_sch.py  Sets the device sizes of vga_buf
# ------------------------------------------------------------
"""Sets w, l, ng, Nx and the unit-array widths in the drawn xschem/vga_buf.sch; nothing else changes.

Run from the project root: python3 tools/vga_buf_sch.py [NAME=VALUE ...] [OUT.sch]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import run  # noqa: E402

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


if __name__ == "__main__":
    run("vga_buf_sch.py", globals(), sys.argv[1:])
