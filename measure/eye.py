# ------------------------------------------------------------
# eye.py  PAM4 eye opening from a transient record
# ------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, folder_argument, main_guard, read_table, run_folder

LEVELS = 4
MIN_SYMBOLS = 50
MIN_PHASES = 64
CHUNK = 1 << 21


def read_symbols(path: Path) -> np.ndarray:
    """Symbol levels, one a line; blank lines and # comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    symbols = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text not in ("0", "1", "2", "3"):
            raise MeasureError(f"{path}:{number}: expected a symbol 0 to 3, found {text!r}")
        symbols.append(int(text))
    if not symbols:
        raise MeasureError(f"{path}: no symbols")
    return np.array(symbols)


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray]:
    _, data = read_table(path, 2)
    time, wave = data[:, 0], data[:, 1]
    if time.size < 2:
        raise MeasureError(f"{path}: {time.size} points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")

    # ngspice can repeat a time point at a breakpoint; keep the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], wave[keep]


def eye(time: np.ndarray, wave: np.ndarray, symbols: np.ndarray, ui: float, spacing: float,
        skip: float = 2e-9, phases: int = MIN_PHASES) -> dict:
    """Best PAM4 eye over whole-symbol delays and sampling phases.

    Symbol n is sampled at (n + delay) * ui + phase. The waveform can only lag its
    symbols, so delays run from zero to the end of the record.
    """
    if ui <= 0 or spacing <= 0 or skip < 0:
        raise MeasureError("ui and spacing must be positive and skip not negative")
    if phases < MIN_PHASES:
        raise MeasureError(f"{phases} phases, at least {MIN_PHASES} needed")
    absent = [level for level in range(LEVELS) if not np.any(symbols == level)]
    if absent:
        raise MeasureError("symbol level " + ", ".join(map(str, absent)) + " never sent")

    count = symbols.size
    start = max(skip, float(time[0]))
    end = float(time[-1])
    tolerance = 1e-9
    level_indices = [np.nonzero(symbols == level)[0] for level in range(LEVELS)]

    best = None
    most_symbols = 0
    for step in range(phases):
        phase = step * ui / phases
        first = max(0, math.ceil((start - phase) / ui - tolerance))
        last = math.floor((end - phase) / ui + tolerance)
        if last < first:
            continue
        samples = np.interp(np.arange(last + 1) * ui + phase, time, wave)

        # delays that leave enough symbols after the skip
        delays = np.arange(last + 1)
        low = np.maximum(0, first - delays)
        high = np.minimum(count - 1, last - delays)
        usable = high - low + 1
        most_symbols = max(most_symbols, int(usable.max(initial=0)))
        keep = usable >= MIN_SYMBOLS
        delays, low, high = delays[keep], low[keep], high[keep]
        if delays.size == 0:
            continue

        # per-level extremes, in chunks of delays to bound memory
        lowest = np.full((LEVELS, delays.size), np.inf)
        highest = np.full((LEVELS, delays.size), -np.inf)
        for level, indices in enumerate(level_indices):
            width = max(1, CHUNK // indices.size)
            for begin in range(0, delays.size, width):
                part = slice(begin, begin + width)
                grid = indices[:, None] + delays[None, part]
                inside = (indices[:, None] >= low[None, part]) & (indices[:, None] <= high[None, part])
                values = samples[np.clip(grid, 0, last)]
                lowest[level, part] = np.where(inside, values, np.inf).min(axis=0)
                highest[level, part] = np.where(inside, values, -np.inf).max(axis=0)

        # A level absent at some delay makes its openings infinite, so that delay can
        # still win and be reported below instead of losing to a misaligned one.
        smallest = (lowest[1:] - highest[:-1]).min(axis=0)
        pick = int(np.argmax(smallest))
        if best is None or smallest[pick] > best["eye_v"]:
            best = {"eye_v": float(smallest[pick]), "phase": phase, "delay": int(delays[pick]),
                    "samples": samples, "low": int(low[pick]), "high": int(high[pick])}

    if best is None:
        raise MeasureError(f"at most {most_symbols} symbols fall after the {skip * 1e9:g} ns skip, "
                           f"at least {MIN_SYMBOLS} needed")

    # level means at the best phase and delay
    sent = np.arange(best["low"], best["high"] + 1)
    sampled = best["samples"][sent + best["delay"]]
    absent = [level for level in range(LEVELS) if not np.any(symbols[sent] == level)]
    if absent:
        raise MeasureError("symbol level " + ", ".join(map(str, absent)) +
                           f" absent after the skip at the best delay ({best['delay']} symbols)")
    means = [float(sampled[symbols[sent] == level].mean()) for level in range(LEVELS)]
    return {
        "eye_pct": 100 * best["eye_v"] / spacing,
        "eye_mv": 1e3 * best["eye_v"],
        "eye_phase_ps": 1e12 * best["phase"],
        "delay_symbols": best["delay"],
        "symbols_used": sent.size,
        "levels_mv": [1e3 * mean for mean in means],
    }


def measure(folder: Path, ui: float, spacing: float, skip: float, phases: int,
            symbols_path: Path | None = None, wave_name: str = "tran.txt",
            suffix: str = "") -> list[tuple[str, float]]:
    time, wave = read_wave(folder / wave_name)
    symbols = read_symbols(symbols_path or folder / "pam4_symbols.txt")
    result = eye(time, wave, symbols, ui, spacing, skip, phases)
    figures = [
        ("eye_pct", result["eye_pct"]),
        ("eye_mv", result["eye_mv"]),
        ("eye_phase_ps", result["eye_phase_ps"]),
    ]
    figures += [(f"level{level}_mv", value) for level, value in enumerate(result["levels_mv"])]
    if suffix:
        figures += [(f"{name}_{suffix}", value) for name, value in figures]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.eye",
                                     description="PAM4 eye from tran.txt and pam4_symbols.txt")
    folder_argument(parser)
    parser.add_argument("--ui", type=float, required=True, help="symbol period, s")
    parser.add_argument("--spacing", type=float, required=True, help="ideal level spacing, V")
    parser.add_argument("--skip", type=float, default=2e-9, help="settling time left out, s")
    parser.add_argument("--phases", type=int, default=MIN_PHASES, help="sampling phases per UI")
    parser.add_argument("--symbols", type=Path, help="symbol file (default: FOLDER/pam4_symbols.txt)")
    parser.add_argument("--wave", default="tran.txt", help="record in the folder (default: tran.txt)")
    parser.add_argument("--suffix", default="", help="also print every figure as NAME_SUFFIX")
    arguments = parser.parse_args(argv)
    return main_guard("eye", lambda: measure(run_folder(arguments.folder), arguments.ui,
                                             arguments.spacing, arguments.skip, arguments.phases,
                                             arguments.symbols, arguments.wave, arguments.suffix))


if __name__ == "__main__":
    sys.exit(main())
