#!/usr/bin/env python3
# ------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off and model runs
# ------------------------------------------------------------
import argparse
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.common import MeasureError, read_table  # noqa: E402
from measure.eye import eye, read_symbols, read_wave  # noqa: E402
from measure.gain import STEP_DB, response  # noqa: E402
from measure.linearity import HALF_WINDOW_V, crossings, linearity  # noqa: E402
from model.records import SEED, SPACING_V, SYMBOLS, UI_S, long_eye  # noqa: E402
import pam4  # noqa: E402

BUILD         = ROOT / "build"
SCHEMATIC     = BUILD / "signoff" / "schematic"
CORE          = BUILD / "signoff" / "drystep"
MODEL         = BUILD / "model" / "pam4"
SYMBOL_FILE   = ROOT / "benches" / "pam4_symbols.txt"
OUT           = ROOT / "doc" / "plots"

CORNERS       = ("typ", "slow", "slow_hot", "fast_cold", "fast")
CODES         = range(8)
EYE_CODES     = (0, 7)
GAIN_LIMIT_DB = 0.3
LIN_LIMIT_PCT = 2.0
TRAN_SKIP_S   = 2e-9
MODEL_SKIP_S  = pam4.LEAD_PS * 1e-12 + 2e-9
SIZE_IN       = (6.4, 4.2)
DPI           = 100

plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                     "axes.grid": True, "grid.alpha": 0.35, "grid.linewidth": 0.6})


# ---- sources and dates ------------------------------------------------------------------------
def signoff_source(run: Path) -> str:
    if run == SCHEMATIC:
        stamp = datetime.fromtimestamp((run / "spec").stat().st_mtime, timezone.utc)
        return f"schematic, make schematic (signoff sim --schematic), {stamp:%Y-%m-%d}"
    stamp = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    return f"extracted core, signoff run signoff/{run.name}.toml, {stamp:%Y-%m-%d}"


def model_source() -> str:
    path = MODEL / "typ.txt"
    text = path.read_text()
    if not re.search(r"^eye_pct_7 = ", text, re.M):
        raise MeasureError(f"{path}: no figures, so the record is unfinished or failed; "
                           "rerun make model-pam4")
    date = re.search(r"^# date: (\d{4}-\d\d-\d\d)", text, re.M)
    if not date:
        raise MeasureError(f"{path}: no '# date:' line")
    return f"model, make model-pam4, {date.group(1)}"


def save(figure, name: str, *sources: str) -> None:
    figure.text(0.01, 0.012, "\n".join(f"Source: {source}" for source in sources), fontsize=7.5, color="0.3")
    figure.tight_layout(rect=(0, 0.035 * len(sources), 1, 1))
    path = OUT / f"{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


# ---- gain ------------------------------------------------------------------------------------
def ac_run(run: Path) -> dict:
    """Frequency, gain (dB) and gain.py figures of every code, by corner."""
    curves = {}
    for corner in CORNERS:
        curves[corner] = []
        for code in CODES:
            path = run / "spec" / "ac" / corner / f"ac_code{code}.txt"
            _, data = read_table(path, 2, optional=1)
            figures = response(data[:, 0], data[:, 1], str(path))
            curves[corner].append((data[:, 0], 20 * np.log10(data[:, 1]), figures))
    return curves


def gain_response() -> None:
    figure, panels = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.85, len(CODES)))
    for axes, run, title in zip(panels, (SCHEMATIC, CORE), ("Schematic", "Extracted core")):
        curves = ac_run(run)
        worst = min(CORNERS, key=lambda corner: curves[corner][7][2]["bw_ghz"])
        shown = [("typ", "-")] + ([(worst, "--")] if worst != "typ" else [])
        for corner, style in shown:
            for code in CODES:
                frequency, gain_db, _ = curves[corner][code]
                axes.semilogx(frequency, gain_db, style, color=colours[code], linewidth=1.1)
            bandwidth = curves[corner][7][2]["bw_ghz"]
            axes.plot([], [], style, color="0.2", label=f"{corner}, code 7 BW {bandwidth:.1f} GHz")
        if run is SCHEMATIC:
            for code in CODES:
                axes.text(1.4e7, STEP_DB * code + 0.4, f"code {code}", fontsize=7, color=colours[code])
        axes.set_xlim(1e7, 1e11)
        axes.set_title(title)
        axes.set_xlabel("frequency (Hz)")
        axes.legend(loc="lower left")
    panels[0].set_ylabel("gain (dB)")
    save(figure, "gain_response", signoff_source(SCHEMATIC), signoff_source(CORE))


def gain_error() -> None:
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    codes = np.array(CODES)
    for run, fill, size in ((SCHEMATIC, True, 5), (CORE, False, 8)):
        curves = ac_run(run)
        for i, corner in enumerate(CORNERS):
            error = np.array([curves[corner][code][2]["gain_db"] for code in codes]) - STEP_DB * codes
            colour = f"C{i}"
            axes.plot(codes + (i - 2) * 0.08, error, "o", markersize=size, color=colour,
                      markerfacecolor=colour if fill else "none", label=corner if fill else None)
    for limit in (-GAIN_LIMIT_DB, GAIN_LIMIT_DB):
        axes.axhline(limit, color="red", linewidth=1, linestyle="--")
    axes.plot([], [], "o", color="0.3", markersize=5, label="schematic")
    axes.plot([], [], "o", color="0.3", markersize=8, markerfacecolor="none", label="extracted core")
    axes.plot([], [], "--", color="red", label=f"limit ±{GAIN_LIMIT_DB:g} dB")
    axes.set_xticks(codes)
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain error at 100 MHz (dB)")
    axes.set_title(f"Gain error against {STEP_DB:g} dB × code")
    axes.legend(loc="best", ncol=2)
    save(figure, "gain_error", signoff_source(SCHEMATIC), signoff_source(CORE))


# ---- linearity -------------------------------------------------------------------------------
def deviation(vind: np.ndarray, voutd: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Output and its deviation from the fit (% of span), window and fit as in measure/linearity.py."""
    low, high = sorted(crossings(vind, voutd, level)[0] for level in (-HALF_WINDOW_V, HALF_WINDOW_V))
    inside = (vind >= low) & (vind <= high)
    slope, intercept = np.polyfit(vind[inside], voutd[inside], 1)
    span = abs(slope * (high - low))
    return voutd[inside], 100 * (voutd[inside] - slope * vind[inside] - intercept) / span


def linearity_plot() -> None:
    transfers, errors = {}, {}
    for corner in CORNERS:
        for code in EYE_CODES:
            path = SCHEMATIC / "spec" / "dc" / corner / f"dc_code{code}.txt"
            _, data = read_table(path, 3)
            error, _ = linearity(data[:, 1], data[:, 2], str(path))
            transfers[corner, code] = deviation(data[:, 1], data[:, 2])
            errors[corner] = max(errors.get(corner, 0.0), error)
    worst = max(CORNERS, key=errors.get)

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    shown = [("typ", "-")] + ([(worst, "--")] if worst != "typ" else [])
    for corner, style in shown:
        for code, colour in zip(EYE_CODES, ("C0", "C3")):
            output, percent = transfers[corner, code]
            axes.plot(output, percent, style, color=colour, linewidth=1.2, label=f"{corner}, code {code}")
    for limit in (-LIN_LIMIT_PCT, LIN_LIMIT_PCT):
        axes.axhline(limit, color="red", linewidth=1, linestyle="--")
    axes.plot([], [], "--", color="red", label=f"limit ±{LIN_LIMIT_PCT:g} %")
    axes.set_xlim(-HALF_WINDOW_V, HALF_WINDOW_V)
    axes.set_ylim(-1.5 * LIN_LIMIT_PCT, 1.5 * LIN_LIMIT_PCT)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("deviation from straight line (% of span)")
    axes.set_title(f"DC linearity over {2 * HALF_WINDOW_V * 1e3:.0f} mVppd, typ and worst corner ({worst})")
    axes.legend(loc="lower center", ncol=3)
    save(figure, "linearity", signoff_source(SCHEMATIC))


# ---- eyes ------------------------------------------------------------------------------------
def eye_figure(name: str, title: str, records: list, skip: float, traces: bool, source: str) -> None:
    """Two panels of records (code, time, wave, sampling time, eye %), two UI around each sampling point."""
    figure, panels = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    offsets = np.arange(-UI_S, UI_S, 0.5e-12)
    for axes, (code, time, wave, first, eye_pct) in zip(panels, records):
        steps = np.arange(np.ceil((skip + UI_S - first) / UI_S), (time[-1] - UI_S - first) // UI_S + 1)
        centres = first + UI_S * steps
        windows = 1e3 * np.interp(centres[:, None] + offsets, time, wave)
        # unsmoothed traces keep the PNG small
        if traces:
            axes.plot(1e12 * offsets, windows.T, color="C0", linewidth=0.5, alpha=0.35, antialiased=False)
        else:
            axes.hist2d(np.tile(1e12 * offsets, centres.size), windows.ravel(), bins=(160, 200),
                        cmap="magma_r", cmin=1, norm=matplotlib.colors.LogNorm())
        axes.set_xlim(-1e12 * UI_S, 1e12 * UI_S)
        axes.set_title(f"Code {code}, eye height {eye_pct:.0f} % of spacing")
        axes.set_xlabel("time from sampling point (ps)")
    panels[0].set_ylabel("differential output (mV)")
    figure.suptitle(title, fontsize=10)
    save(figure, name, source)


def eye_transistor() -> None:
    symbols = read_symbols(SYMBOL_FILE)
    records = []
    for code in EYE_CODES:
        time, wave = read_wave(CORE / "spec" / "tran" / "typ" / f"tran_code{code}.txt")
        found = eye(time, wave, symbols, UI_S, SPACING_V, TRAN_SKIP_S)
        centre = found["delay_symbols"] * UI_S + found["eye_phase_ps"] * 1e-12
        records.append((code, time, wave, centre, found["eye_pct"]))
    eye_figure("eye_transistor", f"PAM4 eye at 12.5 GBd, transistors, typ, {symbols.size} symbols",
               records, TRAN_SKIP_S, True, signoff_source(CORE))


def eye_model() -> None:
    source = model_source()
    symbols = np.array(pam4.pattern(SEED, SYMBOLS))
    records = []
    for code in EYE_CODES:
        time, wave = read_wave(MODEL / "typ" / f"pam4_code{code}.txt")
        found = long_eye(time, wave, symbols, MODEL_SKIP_S)
        records.append((code, time, wave, found["centre_s"], found["eye_pct"]))
    eye_figure("eye_model", f"PAM4 eye at 12.5 GBd, model, typ, {SYMBOLS} symbols",
               records, MODEL_SKIP_S, False, source)


# ---- inputs by plot --------------------------------------------------------------------------
def stamp(run: Path) -> Path:
    """The file whose time dates a run: report.json of a sign-off, the spec folder of a sim."""
    return run / "spec" if run == SCHEMATIC else run / "report.json"


def ac_inputs(run: Path) -> list[Path]:
    return [stamp(run)] + [run / "spec" / "ac" / corner for corner in CORNERS]


PLOTS = {
    "gain_response":  (gain_response, ac_inputs(SCHEMATIC) + ac_inputs(CORE)),
    "gain_error":     (gain_error, ac_inputs(SCHEMATIC) + ac_inputs(CORE)),
    "linearity":      (linearity_plot, [stamp(SCHEMATIC)] +
                       [SCHEMATIC / "spec" / "dc" / corner for corner in CORNERS]),
    "eye_transistor": (eye_transistor, [stamp(CORE), CORE / "spec" / "tran" / "typ",
                                        SYMBOL_FILE]),
    "eye_model":      (eye_model, [MODEL / "typ.txt", MODEL / "typ"]),
}


def missing_inputs(names: list[str]) -> list[str]:
    """Each absent input as its highest absent folder, with the plots that need it."""
    needed = {}
    for name in names:
        for path in PLOTS[name][1]:
            if path.exists():
                continue
            while not path.parent.exists():
                path = path.parent
            needed.setdefault(path, []).append(name)
    return [f"{path.relative_to(ROOT)} (for {', '.join(dict.fromkeys(plots))})"
            for path, plots in needed.items()]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/plots.py", description="Datasheet plots into doc/plots")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    names = parser.parse_args(argv).plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; valid: {', '.join(PLOTS)}")

    missing = missing_inputs(names)
    if missing:
        print("plots: error: missing input, no plot written:\n  " + "\n  ".join(missing), file=sys.stderr)
        return 1

    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            PLOTS[name][0]()
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
