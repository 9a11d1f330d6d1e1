# ------------------------------------------------------------
# startup.py  Settling time and loop states after power-up
# ------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, folder_argument, main_guard, read_table, run_folder

RAMP_END = 100e-9
QUIET_END = 1100e-9       # the tone starts here
FINAL_FROM = 1000e-9      # final values are the mean over 1000 to 1100 ns
BAND = 0.010
TONE = (1120e-9, 1200e-9) # whole tone periods after its first cycles
TONE_PEAK_IN = 0.010
TONE_HZ = 200e6
TARGETS = ("vgon_target_v", "vcm_target_v", "gain_target_db")


def settle_time(time, wave, start):
    """Time after start until wave stays within BAND of its final value."""
    final = wave[(time >= FINAL_FROM) & (time <= QUIET_END)]
    if final.size < 5:
        raise MeasureError("too few points between 1000 and 1100 ns")
    level = final.mean()
    window = time <= QUIET_END
    outside = np.nonzero(window & (np.abs(wave - level) > BAND))[0]
    if outside.size == 0:
        return 0.0, level
    last = time[outside[-1]]
    if last >= FINAL_FROM:
        raise MeasureError(f"still outside the 10 mV band at {last * 1e9:.0f} ns")
    return max(0.0, last - start), level


def one_run(path: Path, start: float):
    names, data = read_table(path, 5)
    if names[1:] != ["vcm", "vdiff", "vgon", "vtop"]:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected time vcm vdiff vgon vtop")
    time = data[:, 0]
    if time[-1] < TONE[1]:
        raise MeasureError(f"{path}: record ends at {time[-1] * 1e9:.0f} ns, before {TONE[1] * 1e9:.0f} ns")
    settle_cm, vcm = settle_time(time, data[:, 1], start)
    settle_diff, _ = settle_time(time, data[:, 2], start)
    vgon = data[(time >= FINAL_FROM) & (time <= QUIET_END), 3].mean()
    # least-squares sine at the tone frequency over whole periods, so the sampling grid does not matter
    tone = (time >= TONE[0]) & (time <= TONE[1])
    if np.count_nonzero(tone) < 40:
        raise MeasureError(f"{path}: too few points in the tone window")
    phase = 2 * np.pi * TONE_HZ * time[tone]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, data[tone, 2], rcond=None)
    gain_db = 20 * np.log10(np.hypot(sine, cosine) / TONE_PEAK_IN)
    return max(settle_cm, settle_diff), vcm, vgon, gain_db


def measure(folder: Path, targets: tuple[float, float, float]) -> list[tuple[str, float]]:
    vgon_target, vcm_target, gain_target = targets
    figures = []
    for run, start, tag in ((0, RAMP_END, ""), (1, RAMP_END, "_high")):
        settle, vcm, vgon, gain_db = one_run(folder / f"startup_run{run}.txt", start)
        figures += [(f"settle{tag}_ns", settle * 1e9),
                    (f"vgon_err{tag}_mv", abs(vgon - vgon_target) * 1e3),
                    (f"vcm_err{tag}_mv", abs(vcm - vcm_target) * 1e3),
                    (f"gain_after{tag}_db", gain_db),
                    (f"gain_after_err{tag}_db", abs(gain_db - gain_target))]
    return figures


def targets_from_log(folder: Path) -> tuple[float, float, float]:
    """The intended VGON, output common mode and tone gain, echoed by the deck from its operating point."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        for name in TARGETS:
            if line.startswith(name + " = "):
                found[name] = float(line.split("=")[1])
    if len(found) != len(TARGETS):
        raise MeasureError(f"{log}: " + ", ".join(name for name in TARGETS if name not in found) + " not printed")
    return tuple(found[name] for name in TARGETS)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m measure.startup",
                                     description="Settling and loop states from startup_run0.txt and startup_run1.txt")
    folder_argument(parser)
    arguments = parser.parse_args(argv)

    def body():
        folder = run_folder(arguments.folder)
        return measure(folder, targets_from_log(folder))

    return main_guard("startup", body)


if __name__ == "__main__":
    sys.exit(main())
