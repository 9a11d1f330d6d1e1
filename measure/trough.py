# ------------------------------------------------------------
# trough.py  Forward base-collector voltage at the code-0 trough
# ------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from measure.common import MeasureError, folder_argument, main_guard, run_folder
from measure.vce import DEVICE, read_raw

RECORDS = ("trough_low.raw", "trough_high.raw")


def forward_vbc(vectors: dict, source: str) -> dict[str, tuple[float, float]]:
    """{device: (vbc, vce)} of every npn13G2 in one operating point."""
    junctions = {}
    for name, values in vectors.items():
        if match := DEVICE.match(name):
            junctions.setdefault(match[1], {})[match[2]] = float(values[0])
    if not junctions:
        raise MeasureError(f"{source}: no npn13G2 junction voltages")
    table = {}
    for device, pair in junctions.items():
        if set(pair) != {"vbe", "vbc"}:
            raise MeasureError(f"{source}: {device} lacks vbe or vbc")
        table[device] = (pair["vbc"], pair["vbe"] - pair["vbc"])
    return table


def measure(folder: Path) -> list[tuple[str, float]]:
    worst = {}
    for name in RECORDS:
        for device, (vbc, vce) in forward_vbc(read_raw(folder / name), name).items():
            if device not in worst or vbc > worst[device][0]:
                worst[device] = (vbc, vce)
    lines = [f"{'device':<48} {'vbc_v':>8} {'vce_v':>8}"]
    lines += [f"{device:<48} {vbc:>8.4f} {vce:>8.4f}" for device, (vbc, vce) in sorted(worst.items())]
    (folder / "trough_table.txt").write_text("\n".join(lines) + "\n")
    device, (vbc, vce) = max(worst.items(), key=lambda item: item[1][0])
    least = min(worst.items(), key=lambda item: item[1][1])
    print(f"* vbc_max_v set by {device}; vce_min_v set by {least[0]}", file=sys.stderr)
    if not math.isfinite(vbc):
        raise MeasureError("no finite base-collector voltage")
    return [("vbc_max_v", vbc), ("vce_at_vbc_max_v", vce), ("vce_min_v", least[1][1])]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.trough",
                                     description="Largest forward Vbc of any npn13G2 at the code-0 trough")
    folder_argument(parser)
    arguments = parser.parse_args(argv)
    return main_guard("trough", lambda: measure(run_folder(arguments.folder)))


if __name__ == "__main__":
    sys.exit(main())
