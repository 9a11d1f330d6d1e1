# ------------------------------------------------------------
# gain.py  Gain, bandwidth and peaking at every gain code
# ------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, folder_argument, main_guard, read_table, run_folder

CODES = range(8)
STEP_DB = 2.0
REFERENCE_HZ = 100e6
DROP_DB = 3.0
MIN_POINTS = 10


def code_files(folder: Path) -> dict[int, Path]:
    found = {}
    for path in sorted(folder.glob("ac_code*.txt")):
        match = re.fullmatch(r"ac_code(\d+)\.txt", path.name)
        if not match:
            raise MeasureError(f"{path}: no gain code in the file name")
        found[int(match.group(1))] = path

    missing = [code for code in CODES if code not in found]
    if missing:
        raise MeasureError(f"{folder}: missing " + ", ".join(f"ac_code{code}.txt" for code in missing))
    extra = sorted(set(found) - set(CODES))
    if extra:
        raise MeasureError(f"{folder}: unexpected " + ", ".join(f"ac_code{code}.txt" for code in extra))
    return found


def response(frequency: np.ndarray, gain: np.ndarray, where: str = "") -> dict[str, float]:
    """Gain at 100 MHz (dB), -3 dB bandwidth (GHz) and peaking (dB) of one code."""
    if frequency.size < MIN_POINTS:
        raise MeasureError(f"{where}: {frequency.size} points, at least {MIN_POINTS} needed")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{where}: frequency is not positive and increasing")
    if np.any(gain <= 0):
        raise MeasureError(f"{where}: gain is not a positive magnitude in V/V")
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise MeasureError(f"{where}: sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                           "does not hold 100 MHz")

    # gain at 100 MHz
    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(gain)
    log_reference = np.log10(REFERENCE_HZ)
    reference_db = float(np.interp(log_reference, log_frequency, gain_db))

    # -3 dB point, searched upwards from 100 MHz
    above = frequency > REFERENCE_HZ
    if not np.any(above):
        raise MeasureError(f"{where}: no point above 100 MHz")
    band_log_frequency = np.concatenate(([log_reference], log_frequency[above]))
    band_db = np.concatenate(([reference_db], gain_db[above]))
    target = reference_db - DROP_DB
    fallen = np.nonzero(band_db <= target)[0]
    if fallen.size == 0:
        raise MeasureError(f"{where}: gain never falls {DROP_DB:g} dB below its 100 MHz value "
                           f"up to {frequency[-1]:.3g} Hz")
    upper = fallen[0]
    lower = upper - 1
    fraction = (target - band_db[lower]) / (band_db[upper] - band_db[lower])
    log_bandwidth = band_log_frequency[lower] + fraction * (band_log_frequency[upper] - band_log_frequency[lower])

    # peaking
    peak_db = max(0.0, float(gain_db[above].max()) - reference_db)

    return {"gain_db": reference_db, "bw_ghz": 10 ** log_bandwidth / 1e9, "peak_db": peak_db}


def measure(folder: Path) -> list[tuple[str, float]]:
    results = {}
    for code, path in code_files(folder).items():
        _, data = read_table(path, 2, optional=1)
        results[code] = response(data[:, 0], data[:, 1], str(path))

    gains = np.array([results[code]["gain_db"] for code in CODES])
    bandwidths = np.array([results[code]["bw_ghz"] for code in CODES])
    peaks = np.array([results[code]["peak_db"] for code in CODES])
    gain_errors = np.abs(gains - STEP_DB * np.array(CODES))
    step_errors = np.abs(np.diff(gains) - STEP_DB)

    figures = []
    for name, values in (("gain_db", gains), ("bw_ghz", bandwidths), ("peak_db", peaks)):
        figures += [(f"{name}_{code}", values[code]) for code in CODES]
    figures += [
        ("gain_err_db", gain_errors.max()),
        ("step_err_db", step_errors.max()),
        ("bw_ghz", bandwidths.min()),
        ("peak_db", peaks.max()),
        ("worst_gain_code", int(np.argmax(gain_errors))),
        ("worst_step_code", int(np.argmax(step_errors)) + 1),
        ("worst_bw_code", int(np.argmin(bandwidths))),
    ]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.gain",
                                     description="Gain, bandwidth and peaking from ac_code0..7.txt")
    folder_argument(parser)
    arguments = parser.parse_args(argv)
    return main_guard("gain", lambda: measure(run_folder(arguments.folder)))


if __name__ == "__main__":
    sys.exit(main())
