#!/usr/bin/env python3
# ------------------------------------------------------------
# eq_in_sch.py  Draws the equalizer input-stage bench load
# ------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Schematic  # noqa: E402


def draw(path):
    sheet = Schematic("eq_in", "Equalizer first stage, bench load", columns=4)
    sheet.ports([("VCC", "iopin"), ("VEE", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("IBIAS", "iopin")])
    sheet.section("bias")
    # the bench pulls 100 uA out of IBIAS; a PMOS pair fits an input common mode of 0.7 to 1.0 V
    sheet.pmos("Mb", "IBIAS", "IBIAS", "VCC", 4, 1, 1, comment="reference, 100 uA")
    sheet.pmos("Mt", "T", "IBIAS", "VCC", 40, 1, 10, comment="tail 1 mA")
    sheet.section("pair and loads")
    sheet.pmos("Mp", "DN", "INP", "T", 20, 0.45, 4, bulk="T", comment="input pair, 50 fF a side")
    sheet.pmos("Mn", "DP", "INN", "T", 20, 0.45, 4, bulk="T")
    sheet.rppd("Rp", "DP", "VEE", 1, 3, comment="load 840 ohm")
    sheet.rppd("Rn", "DN", "VEE", 1, 3)
    sheet.write(path, "tools/eq_in_sch.py")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "xschem/eq_in.sch")
