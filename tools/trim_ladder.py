#!/usr/bin/env python3
# ------------------------------------------------------------
# trim_ladder.py  Trims the ladder conductances from an ac run
# ------------------------------------------------------------
"""Reads the 100 MHz gains of a typical ac run and rescales the summed ladder conductance of each code.

The gain of the corrected pair follows the ladder conductance, so each code's trim is multiplied by
10^((2k - G(k)) / 20). Run it on the folder of a typical ac run, then redraw the core:
    python3 tools/trim_ladder.py build/signoff/drystep.sim.ac/spec/ac/typ
    python3 tools/vga_core_sch.py
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.common import read_table  # noqa: E402
from measure.gain import code_files, response  # noqa: E402

TRIM = Path(__file__).resolve().parent / "vga_core_trim.json"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: trim_ladder.py AC_RUN_FOLDER")
    gains = []
    for code, path in sorted(code_files(Path(sys.argv[1])).items()):
        _, data = read_table(path, 2, optional=1)
        gains.append(response(data[:, 0], data[:, 1], str(path))["gain_db"])
    record = json.loads(TRIM.read_text())
    trims = record["code_trim"]
    for code, gain in enumerate(gains):
        trims[code] *= 10 ** ((2 * code - gain) / 20)
    record["code_trim"] = [round(value, 5) for value in trims]
    record["from"] = "typical ac run, 100 MHz gains " + " ".join(f"{gain:.3f}" for gain in gains)
    TRIM.write_text(json.dumps(record, indent=2) + "\n")


if __name__ == "__main__":
    main()
