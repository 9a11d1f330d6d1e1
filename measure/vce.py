# ------------------------------------------------------------
# vce.py  Collector-emitter voltages and tail margins
# ------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, folder_argument, main_guard, run_folder

DEVICE = re.compile(r"^@(q\.\S+)\[(vbe|vbc)\]$")
TAIL = re.compile(r"^@(n\.\S+)\[(vds|vdss)\]$")


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ASCII raw file (set filetype=ascii, write FILE)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if "complex" in " ".join(lines[:start]):
        raise MeasureError(f"{path}: complex data, expected an operating point or a transient")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: unparsed variable line: {line!r}")
        name = fields[1].lower()
        # ngspice writes a saved device quantity as v(@dev[par])
        if name.startswith("v(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = []
    for line in lines[values_at:]:
        for field in line.split():
            numbers.append(field)
    # each point: its index, then one value a variable
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: unparsed value") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_figures(vectors: dict[str, np.ndarray], source: str, table: dict | None = None):
    """(largest vce, device), (smallest vce, device), (smallest tail margin, device) of one record.

    table, where given, collects each npn13G2's least and largest vce over the records."""
    junctions, tails = {}, {}
    for name, values in vectors.items():
        if match := DEVICE.match(name):
            junctions.setdefault(match[1], {})[match[2]] = values
        elif match := TAIL.match(name):
            tails.setdefault(match[1], {})[match[2]] = values
    if not junctions:
        raise MeasureError(f"{source}: no npn13G2 junction voltages")
    if not tails:
        raise MeasureError(f"{source}: no tail vds and vdss")
    highest, lowest, margin = (-math.inf, ""), (math.inf, ""), (math.inf, "")
    for device, pair in junctions.items():
        if set(pair) != {"vbe", "vbc"}:
            raise MeasureError(f"{source}: {device} lacks vbe or vbc")
        vce = pair["vbe"] - pair["vbc"]
        if table is not None:
            least, largest = table.get(device, (math.inf, -math.inf))
            table[device] = (min(least, float(vce.min())), max(largest, float(vce.max())))
        highest = max(highest, (float(vce.max()), device))
        lowest = min(lowest, (float(vce.min()), device))
    for device, pair in tails.items():
        if set(pair) != {"vds", "vdss"}:
            raise MeasureError(f"{source}: {device} lacks vds or vdss")
        # extraction may name the source as drain; the device is symmetric, so |vds| counts
        margin = min(margin, (float((np.abs(pair["vds"]) - pair["vdss"]).min()), device))
    return highest, lowest, margin


def measure(folder: Path, codes=range(8), swings=(0, 7)) -> list[tuple[str, float]]:
    records = [(f"op_code{code}.raw", "quiescent", code) for code in codes]
    records += [(f"tran_code{code}.raw", "swing", code) for code in swings]
    figures, worst, table = [], {}, {}
    for name, kind, code in records:
        highest, lowest, margin = device_figures(read_raw(folder / name), name, table)
        for key, entry, pick in (("vce_max_v", highest, max), ("vce_min_v", lowest, min),
                                 ("tail_margin_v", margin, min)):
            worst[key] = pick(worst.get(key, entry), entry)
        if kind == "quiescent":
            worst["vce_max_quiescent_v"] = max(worst.get("vce_max_quiescent_v", highest), highest)
        else:
            figures.append((f"vce_max_swing_{code}_v", highest[0]))
    # every npn13G2's least and largest Vce, for the review, beside the figures
    lines = [f"{'device':<48} {'least_vce_v':>12} {'largest_vce_v':>14}"]
    lines += [f"{device:<48} {least:>12.4f} {largest:>14.4f}" for device, (least, largest) in sorted(table.items())]
    (folder / "vce_table.txt").write_text("\n".join(lines) + "\n")
    for key in ("vce_max_v", "vce_max_quiescent_v", "vce_min_v", "tail_margin_v"):
        figures.append((key, worst[key][0]))
        print(f"* {key} set by {worst[key][1]}", file=sys.stderr)
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.vce",
                                     description="Vce of every npn13G2 and tail margins from op and tran raw files")
    folder_argument(parser)
    arguments = parser.parse_args(argv)
    return main_guard("vce", lambda: measure(run_folder(arguments.folder)))


if __name__ == "__main__":
    sys.exit(main())
