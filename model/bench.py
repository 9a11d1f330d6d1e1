# ------------------------------------------------------------
# bench.py  Fits the model and compares it with the transistors
# ------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, format_figures, read_table
from measure.gain import response
from measure.linearity import linearity
from model.fit import FitError, band_error_db, cubic, tone_amplitude, zero_pole_pair

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "vga.va"
CODES = range(8)
SOURCE_OHM = 100.0        # both 50 ohm halves of the source
TONE_HZ = 1e9
SETTLE_S = 1e-9           # the tone is fitted from here to the end of the run
BAND_HZ = 12.5e9          # the symbol rate: poles are fitted and judged up to it or the code's bandwidth
SIM_TIMEOUT_S = 1500


class BenchError(Exception):
    pass


# ---- ngspice --------------------------------------------------------------------------------
def spice_init(folder: Path) -> None:
    """The kit's device libraries, one thread, and the compiled model, for runs in folder."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder: Path, deck: Path, expected: list[str], timeout_s: int = SIM_TIMEOUT_S) -> str:
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout_s} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {run.returncode}, see {log}")
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()} (see {log})")
    missing = [name for name in expected if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{deck.name}: wrote no {', '.join(missing)} (see {log})")
    return run.stdout


def compile_model(folder: Path) -> None:
    try:
        run = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder.resolve() / "vga.osdi")],
                             cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "vga.osdi").is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE.name}, see {folder / 'openvaf.log'}")


# ---- transistor runs -------------------------------------------------------------------------
def transistor_runs(folder: Path, header: Path, netlist: Path) -> dict:
    deck = folder / "transistor.sp"
    deck.write_text("\n".join([
        "* drystep-vga model fit: transistor runs at every code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'vga.spice'}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        f".include {ROOT / 'benches' / 'model' / 'transistor.inc'}",
        ".end", ""]))
    files = [f"{kind}_code{code}.txt" for kind in ("ac", "dc", "tran") for code in CODES]
    simulate(folder, deck, files)
    return read_transistor(folder)


def read_transistor(folder: Path) -> dict:
    """The transistor runs of a folder: ac, dc and tran tables a code, and the output common mode."""
    log = folder / "transistor.log"
    if not log.is_file():
        raise BenchError(f"{log}: missing")
    common_modes = dict(re.findall(r"^vocm_code(\d)\s+(\S+)", log.read_text(), re.M))
    if sorted(common_modes) != [str(code) for code in CODES]:
        raise BenchError(f"{log}: output common mode printed for codes {sorted(common_modes)}")
    try:
        runs = {"vocm": np.array([float(common_modes[str(code)]) for code in CODES])}
    except ValueError:
        raise BenchError(f"{log}: output common mode is not a number") from None
    for code in CODES:
        _, ac = read_table(folder / f"ac_code{code}.txt", 3)
        _, dc = read_table(folder / f"dc_code{code}.txt", 4)
        _, tran = read_table(folder / f"tran_code{code}.txt", 3)
        runs[code] = {"ac": ac, "dc": dc, "tran": tran}
    return runs


# ---- fit -------------------------------------------------------------------------------------
def measured_gain(measured: dict) -> float:
    return 10 ** (measured["gain_db"] / 20)


# the model is 3 dB down at this multiple of the transistors' -3 dB frequency, or earlier
CEILING = 2.0


def band_edge(measured: dict) -> float:
    return min(measured["bw_ghz"] * 1e9, BAND_HZ)


def fit(runs: dict) -> dict:
    """Per-code parameters at the input pins, and the common ones."""
    parameters = {"vocm": float(runs["vocm"].mean())}
    for code in CODES:
        frequency, source_gain, resistance = runs[code]["ac"].T
        input_ohm = float(np.interp(np.log10(1e8), np.log10(frequency), resistance))
        if input_ohm <= 0:
            raise FitError(f"code {code}: input resistance {input_ohm:.4g} ohm is not positive")

        # the model sees the source through its own input resistance
        divider = input_ohm / (input_ohm + SOURCE_OHM)
        measured = response(frequency, source_gain, f"transistor code {code}")
        gain = measured_gain(measured) / divider
        natural_hz, quality, zero_hz = zero_pole_pair(frequency, source_gain / divider, gain,
                                                      band_edge(measured), CEILING * measured["bw_ghz"] * 1e9)

        _, pins, _, output = runs[code]["dc"].T
        _, k3, zero = cubic(pins, output)
        parameters[code] = {"gain": gain, "fn": natural_hz, "q": quality, "fz": zero_hz, "k3": k3, "vos": -zero,
                            "rin": input_ohm}
    return parameters


def model_cards(parameters: dict, vicm: float) -> str:
    """One .model card a code, each holding every code's parameters."""
    lines = ["* written by model/bench.py from the transistor runs of this folder", f".param vicm={vicm}"]
    for code in CODES:
        lines.append(f".model vga_code{code} vga code={code} vocm={parameters['vocm']:.8g}")
        for other in CODES:
            p = parameters[other]
            lines.append(f"+ gain{other}={p['gain']:.8g} fn{other}={p['fn']:.8g} q{other}={p['q']:.8g} fz{other}={p['fz']:.8g} "
                         f"k3_{other}={p['k3']:.8g} vos{other}={p['vos']:.8g} rin{other}={p['rin']:.8g}")
    return "\n".join(lines) + "\n"


def model_runs(folder: Path, parameters: dict) -> dict:
    (folder / "model_cards.inc").write_text(model_cards(parameters, 1.55))
    deck = folder / "model.sp"
    deck.write_text("\n".join([
        "* drystep-vga model: the fitted Verilog-A model at every code",
        ".include model_cards.inc",
        f".include {ROOT / 'benches' / 'model' / 'behaviour.inc'}",
        ".end", ""]))
    files = [f"model_{kind}_code{code}.txt" for kind in ("ac", "tran") for code in CODES]
    files += ["model_dc_code0.txt", "model_dc_code7.txt"]
    simulate(folder, deck, files)
    runs = {}
    for code in CODES:
        _, ac = read_table(folder / f"model_ac_code{code}.txt", 2)
        _, tran = read_table(folder / f"model_tran_code{code}.txt", 3)
        runs[code] = {"ac": ac, "tran": tran}
        if code in (0, 7):
            _, runs[code]["dc"] = read_table(folder / f"model_dc_code{code}.txt", 3)
    return runs


# ---- comparison ------------------------------------------------------------------------------
def tone_gain_db(tran: np.ndarray) -> float:
    time, source, output = tran.T
    return 20 * np.log10(tone_amplitude(time, output, TONE_HZ, SETTLE_S)
                         / tone_amplitude(time, source, TONE_HZ, SETTLE_S))


def compare(transistor: dict, model: dict, parameters: dict) -> list[tuple[str, float]]:
    figures, ac_errors, wide_errors, tone_errors = [], [], [], []
    for code in CODES:
        frequency, source_gain, _ = transistor[code]["ac"].T
        model_frequency, model_gain = model[code]["ac"].T
        if model_frequency.size != frequency.size or not np.allclose(model_frequency, frequency):
            raise BenchError(f"code {code}: model and transistor sweeps differ")
        measured = response(frequency, source_gain, f"transistor code {code}")
        ac_errors.append(band_error_db(frequency, source_gain, model_gain, band_edge(measured)))
        wide_errors.append(band_error_db(frequency, source_gain, model_gain, measured["bw_ghz"] * 1e9))
        tone_errors.append(abs(tone_gain_db(model[code]["tran"]) - tone_gain_db(transistor[code]["tran"])))

    figures.append(("gain_err_db", max(max(ac_errors), max(tone_errors))))
    figures.append(("ac_err_db", max(ac_errors)))
    figures.append(("tone_err_db", max(tone_errors)))
    figures += [(f"ac_err_db_{code}", ac_errors[code]) for code in CODES]
    figures += [(f"tone_err_db_{code}", tone_errors[code]) for code in CODES]
    figures += [(f"wide_err_db_{code}", wide_errors[code]) for code in CODES]

    # fitted parameters
    for code in CODES:
        p = parameters[code]
        figures += [(f"gain_db_{code}", 20 * np.log10(p["gain"])), (f"fn_ghz_{code}", p["fn"] / 1e9),
                    (f"q_{code}", p["q"]), (f"fz_ghz_{code}", p["fz"] / 1e9), (f"k3_{code}", p["k3"]), (f"vos_uv_{code}", p["vos"] * 1e6),
                    (f"rin_kohm_{code}", p["rin"] / 1e3)]
    figures.append(("vocm_v", parameters["vocm"]))

    # bandwidth and linearity at the end codes, model beside transistors
    for code in (0, 7):
        frequency, source_gain, _ = transistor[code]["ac"].T
        model_frequency, model_gain = model[code]["ac"].T
        figures.append((f"bw_ghz_{code}", response(model_frequency, model_gain, f"model code {code}")["bw_ghz"]))
        figures.append((f"transistor_bw_ghz_{code}", response(frequency, source_gain, f"code {code}")["bw_ghz"]))
        _, source, output = model[code]["dc"].T
        figures.append((f"lin_err_pct_{code}", linearity(source, output, f"model code {code}")[0]))
        _, _, source, output = transistor[code]["dc"].T
        figures.append((f"transistor_lin_err_pct_{code}",
                        linearity(source, output, f"transistor code {code}")[0]))
    return figures


def comparison_table(transistor: dict, model: dict, parameters: dict) -> str:
    """Code by code: gains at 100 MHz and 1 GHz, band error and the fitted parameters."""
    lines = [f"{'code':>4} {'gain_db':>8} {'model_db':>8} {'tone_db':>8} {'model_db':>8} {'band_err':>8} "
             f"{'fn_ghz':>7} {'q':>6} {'fz_ghz':>8} {'k3_v2':>8} {'rin_kohm':>8}"]
    for code in CODES:
        frequency, source_gain, _ = transistor[code]["ac"].T
        _, model_gain = model[code]["ac"].T
        measured = response(frequency, source_gain, f"transistor code {code}")
        modelled = response(frequency, model_gain, f"model code {code}")
        error = band_error_db(frequency, source_gain, model_gain, band_edge(measured))
        p = parameters[code]
        lines.append(f"{code:>4} {measured['gain_db']:8.3f} {modelled['gain_db']:8.3f} "
                     f"{tone_gain_db(transistor[code]['tran']):8.3f} {tone_gain_db(model[code]['tran']):8.3f} "
                     f"{error:8.3f} {p['fn'] / 1e9:7.2f} {p['q']:6.3f} {p['fz'] / 1e9:8.1f} {p['k3']:8.4f} {p['rin'] / 1e3:8.2f}")
    return "\n".join(lines) + "\n"


def run(folder: Path, header: Path, netlist: Path) -> list[tuple[str, float]]:
    spice_init(folder)
    transistor = transistor_runs(folder, header, netlist)
    parameters = fit(transistor)
    compile_model(folder)
    model = model_runs(folder, parameters)
    figures = compare(transistor, model, parameters)
    (folder / "comparison.txt").write_text(comparison_table(transistor, model, parameters))
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Fit the Verilog-A model at one corner and compare it "
                                                 "with the transistors (run by signoff)")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = run(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        text = format_figures(figures)
    except (BenchError, FitError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
