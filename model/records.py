# ------------------------------------------------------------
# records.py  Long PAM4 and full linearity runs on the model
# ------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_table
from measure.eye import eye, read_wave
from measure.linearity import linearity
from model.bench import ROOT, BenchError, compile_model, simulate

sys.path.insert(0, str(ROOT / "tools"))
import pam4  # noqa: E402

SEED = 2026
SYMBOLS = 1 << 15
UI_S = 80e-12
SPACING_V = 0.8 / 3
EYE_CODES = (0, 7)
SIM_TIMEOUT_S = 3600


def run_deck(folder: Path, name: str, text: str, expected: list[str]) -> None:
    (folder / name).write_text(text)
    simulate(folder, folder / name, expected, SIM_TIMEOUT_S)


def prepare(folder: Path, cards: Path) -> None:
    if not cards.is_file():
        raise BenchError(f"{cards}: missing; run make model-check for this corner first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cards.inc").write_text(cards.read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    compile_model(folder)


# ---- long PAM4 -------------------------------------------------------------------------------
def openings(time: np.ndarray, wave: np.ndarray, symbols: np.ndarray, centre: float, skip: float,
             phases: int = 64) -> np.ndarray:
    """Smallest of the three eye openings (V) at phases from one UI before centre to one after.

    centre is the sampling time of symbol 0, so symbol n is sampled at n UI + centre + offset,
    with the offset in steps of UI / phases.
    """
    index = np.arange(symbols.size)
    result = []
    for step in range(-phases, phases + 1):
        when = index * UI_S + centre + step * UI_S / phases
        keep = (when >= skip) & (when <= time[-1])
        samples = np.interp(when[keep], time, wave)
        sent = symbols[keep]
        result.append(min(samples[sent == level + 1].min() - samples[sent == level].max() for level in range(3)))
    return np.array(result)


def long_eye(time: np.ndarray, wave: np.ndarray, symbols: np.ndarray, skip: float, phases: int = 64) -> dict:
    """Eye height (% of the level spacing) and width (% of the UI) over the whole record.

    The symbol delay and phase come from the first 400 symbols, because a search over every delay
    of a 32768-symbol record would take hours. The openings are then taken over all symbols, one
    UI either side of that phase, and the width is the open run of phases around the best one.
    """
    head = time <= skip + 400 * UI_S
    first = eye(time[head], wave[head], symbols, UI_S, SPACING_V, skip)
    centre = first["delay_symbols"] * UI_S + first["eye_phase_ps"] * 1e-12
    opening = openings(time, wave, symbols, centre, skip, phases)
    best = int(np.argmax(opening))
    low = high = best
    if opening[best] > 0:
        while low > 0 and opening[low - 1] > 0:
            low -= 1
        while high < opening.size - 1 and opening[high + 1] > 0:
            high += 1
    width = min(phases, high - low + 1) if opening[best] > 0 else 0
    return {"eye_pct": 100 * opening[best] / SPACING_V, "eye_mv": 1e3 * opening[best],
            "eye_width_pct": 100 * width / phases,
            "centre_s": centre + ((low + high) / 2 - phases) * UI_S / phases}


def pam4_record(folder: Path, cards: Path) -> list[tuple[str, float]]:
    prepare(folder, cards)
    symbols = pam4.pattern(SEED, SYMBOLS)
    (folder / "pam4_pwl.inc").write_text(pam4.include_text(symbols, SEED))
    stop_ps = pam4.LEAD_PS + SYMBOLS * pam4.UI_PS
    lines = ["* drystep-vga model: long PAM4 record at codes 0 and 7",
             ".include model_cards.inc", ".include pam4_pwl.inc",
             "xpattern PATTERN 0 pam4_unit"]
    for code in EYE_CODES:
        amplitude = 0.4 / 10 ** (code / 10)
        lines += [f"bsp{code} SP{code} 0 v = {{vicm}} + {amplitude:.6g} / 2 * v(PATTERN)",
                  f"bsn{code} SN{code} 0 v = {{vicm}} - {amplitude:.6g} / 2 * v(PATTERN)",
                  f"rsp{code} SP{code} INP{code} 50", f"rsn{code} SN{code} INN{code} 50",
                  f"ndut{code} INP{code} INN{code} OUTP{code} OUTN{code} vga_code{code}"]
    lines += [".control", "pre_osdi vga.osdi", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {stop_ps}p"]
    for code in EYE_CODES:
        lines += [f"let voutd = v(outp{code}) - v(outn{code})", f"wrdata pam4_code{code}.txt voutd"]
    lines += [".endc", ".end", ""]
    run_deck(folder, "pam4.sp", "\n".join(lines), [f"pam4_code{code}.txt" for code in EYE_CODES])

    figures = []
    symbol_array = np.array(symbols)
    skip = pam4.LEAD_PS * 1e-12 + 2e-9
    for code in EYE_CODES:
        time, wave = read_wave(folder / f"pam4_code{code}.txt")
        result = long_eye(time, wave, symbol_array, skip)
        figures += [(f"eye_pct_{code}", result["eye_pct"]), (f"eye_mv_{code}", result["eye_mv"]),
                    (f"eye_width_pct_{code}", result["eye_width_pct"])]
        eye_plot(folder / f"pam4_code{code}_eye.png", time, wave, result, skip,
                 f"Model, code {code}, {SYMBOLS} symbols")
    return figures


def eye_plot(path: Path, time: np.ndarray, wave: np.ndarray, result: dict, skip: float, title: str) -> None:
    """Two UIs of the record folded on the best sampling phase, as a density plot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centre = result["centre_s"]
    grid = np.arange(skip, time[-1], 0.5e-12)
    folded = ((grid - centre + UI_S) % (2 * UI_S)) - UI_S
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    axes.hist2d(folded * 1e12, np.interp(grid, time, wave) * 1e3, bins=(160, 200), cmap="magma", cmin=1)
    axes.set_xlabel("time from the sampling point (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---- full linearity ---------------------------------------------------------------------------
def linearity_sweep(folder: Path, cards: Path) -> list[tuple[str, float]]:
    prepare(folder, cards)
    lines = ["* drystep-vga model: dc transfer at every code", ".include model_cards.inc",
             "vdiff DIFF 0 dc 0"]
    for code in range(8):
        lines += [f"bsp{code} SP{code} 0 v = {{vicm}} + v(DIFF) / 2 / {10 ** (code / 10):.8g}",
                  f"bsn{code} SN{code} 0 v = {{vicm}} - v(DIFF) / 2 / {10 ** (code / 10):.8g}",
                  f"rsp{code} SP{code} INP{code} 50", f"rsn{code} SN{code} INN{code} 50",
                  f"ndut{code} INP{code} INN{code} OUTP{code} OUTN{code} vga_code{code}"]
    lines += [".control", "pre_osdi vga.osdi", "set wr_singlescale", "set wr_vecnames",
              "dc vdiff -0.6 0.6 0.0005"]
    for code in range(8):
        lines += [f"let vsource = (v(sp{code}) - v(sn{code}))", f"let voutd = v(outp{code}) - v(outn{code})",
                  f"wrdata linearity_code{code}.txt vsource voutd"]
    lines += [".endc", ".end", ""]
    run_deck(folder, "linearity.sp", "\n".join(lines), [f"linearity_code{code}.txt" for code in range(8)])

    figures = []
    for code in range(8):
        _, data = read_table(folder / f"linearity_code{code}.txt", 3)
        error, slope = linearity(data[:, 1], data[:, 2], f"model code {code}")
        figures += [(f"lin_err_pct_{code}", error), (f"gain_dc_{code}", slope)]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m model.records",
                                     description="Long records on the fitted model of one corner")
    parser.add_argument("record", choices=["pam4", "linearity"])
    parser.add_argument("cards", type=Path, help="model_cards.inc of a model bench run")
    parser.add_argument("folder", type=Path, help="run folder")
    arguments = parser.parse_args(argv)
    body = pam4_record if arguments.record == "pam4" else linearity_sweep
    try:
        figures = body(arguments.folder.resolve(), arguments.cards.resolve())
    except (BenchError, MeasureError, pam4.PatternError) as error:
        print(f"model {arguments.record}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
