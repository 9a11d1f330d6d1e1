#!/usr/bin/env python3
# ------------------------------------------------------------
# vga_buf_sch.py  Draws the emitter-follower buffer schematic
# ------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Schematic  # noqa: E402

FOLLOWER_UNITS = 6        # 0.5 mA a unit, 3 mA a side
FEED_OHM = 70.0           # collector feed from VTOP
SINK_UNITS = 30           # NB_BUF units of 100 uA


def draw(path):
    sheet = Schematic("vga_buf", "Emitter followers fed from VTOP", columns=7)
    sheet.ports([("VCC", "iopin"), ("VEE", "iopin"), ("CP", "ipin"), ("CN", "ipin"), ("OUTP", "opin"),
                 ("OUTN", "opin"), ("VTOP", "iopin"), ("NB_BUF", "ipin")])
    for side, base, out in (("p", "CP", "OUTP"), ("n", "CN", "OUTN")):
        sheet.section(f"follower {out}")
        # 4 um wide so that 3 mA stays well inside the rppd current rating
        sheet.rppd(f"Rf{side}", "VTOP", f"F{side.upper()}", 4, (FEED_OHM * 4 - 70) / 257,
                   comment="feed 70 ohm, Vce 1.2 V at rest")
        for unit in range(FOLLOWER_UNITS):
            sheet.npn(f"Q{side}{unit}", f"F{side.upper()}", base, out,
                      comment="six units, offset per instance" if unit == 0 else "")
        sheet.nmos(f"Ms{side}", out, "NB_BUF", "VEE", 4 * SINK_UNITS, 1, SINK_UNITS, comment="sink 3 mA, 30 units")
    sheet.write(path, "tools/vga_buf_sch.py")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem/vga_buf.sch")
