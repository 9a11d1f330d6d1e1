# ------------------------------------------------------------
# linearity.py  DC linearity error at the end codes
# ------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, folder_argument, main_guard, read_table, run_folder

CODES = (0, 7)
HALF_WINDOW_V = 0.4
MIN_POINTS = 20


def crossings(x: np.ndarray, y: np.ndarray, level: float) -> list[float]:
    """Every x where y passes through level, interpolated between sweep points."""
    offset = y - level
    found = []
    for i in range(len(y) - 1):
        rising = offset[i] <= 0 < offset[i + 1]
        falling = offset[i] >= 0 > offset[i + 1]
        if rising or falling:
            fraction = -offset[i] / (offset[i + 1] - offset[i])
            found.append(float(x[i] + fraction * (x[i + 1] - x[i])))
    return found


def linearity(vind: np.ndarray, voutd: np.ndarray, where: str = "") -> tuple[float, float]:
    """Linearity error (%) over 800 mVppd of output centred on zero, and the fitted gain."""

    # window edges
    edges = []
    for level in (-HALF_WINDOW_V, HALF_WINDOW_V):
        found = crossings(vind, voutd, level)
        if not found:
            raise MeasureError(f"{where}: voutd never reaches {level:+.1f} V "
                               f"(range {voutd.min():+.4f} to {voutd.max():+.4f} V)")
        if len(found) > 1:
            raise MeasureError(f"{where}: voutd passes {level:+.1f} V {len(found)} times, "
                               "so the transfer is not monotonic")
        edges.append(found[0])
    low, high = sorted(edges)

    # straight-line fit inside the window
    inside = (vind >= low) & (vind <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"{where}: {np.count_nonzero(inside)} points inside the "
                           f"{2 * HALF_WINDOW_V * 1e3:.0f} mVppd window, at least {MIN_POINTS} needed")
    slope, intercept = np.polyfit(vind[inside], voutd[inside], 1)
    deviation = np.abs(voutd[inside] - (slope * vind[inside] + intercept)).max()
    span = abs(slope * (high - low))
    if span == 0:
        raise MeasureError(f"{where}: fitted span is zero")
    return 100 * deviation / span, float(slope)


def measure(folder: Path) -> list[tuple[str, float]]:
    errors, gains = {}, {}
    for code in CODES:
        path = folder / f"dc_code{code}.txt"
        _, data = read_table(path, 3)
        errors[code], gains[code] = linearity(data[:, 1], data[:, 2], str(path))

    figures = [(f"lin_err_pct_{code}", errors[code]) for code in CODES]
    figures.append(("lin_err_pct", max(errors.values())))
    figures += [(f"gain_dc_{code}", gains[code]) for code in CODES]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.linearity",
                                     description="Linearity error from dc_code0.txt and dc_code7.txt")
    folder_argument(parser)
    arguments = parser.parse_args(argv)
    return main_guard("linearity", lambda: measure(run_folder(arguments.folder)))


if __name__ == "__main__":
    sys.exit(main())
