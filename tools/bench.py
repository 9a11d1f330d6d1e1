#!/usr/bin/env python3
# ------------------------------------------------------------
# bench.py  ac, dc and tran benches at one corner and code
# ------------------------------------------------------------
"""make bench CORNER=slow CODE=7 lands here: the three decks are copied with their code lists cut to
the one code, run through signoff sim at the corner, and their figures printed."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.common import MeasureError, read_table  # noqa: E402
from measure.eye import eye, read_symbols, read_wave  # noqa: E402
from measure.gain import response  # noqa: E402
from measure.linearity import linearity  # noqa: E402

CORNERS = ["typ", "slow", "slow_hot", "fast_cold", "fast"]
BENCHES = ["ac", "dc", "tran"]


def prepare(folder, code):
    decks = folder / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        text, count = re.subn(r"(?m)^(\s*foreach c)( \d)+\s*$", rf"\1 {code}", text)
        if count != 1:
            raise SystemExit(f"bench.py: benches/{bench}.sp has no single 'foreach c' code list")
        text = re.sub(r"\.include (\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", text)
        (decks / f"{bench}.sp").write_text(text)
    config = (ROOT / "signoff" / "drystep.toml").read_text()
    config = re.sub(r"(?m)^post = .*\n", "", config)
    config = config.replace('deck = "benches/', f'deck = "{decks.relative_to(ROOT)}/')
    config = re.sub(r"(?ms)^# ---- the project's own rows.*", "", config)
    path = folder / "bench.toml"
    path.write_text(config)
    return path


def figures(out, corner, code):
    runs = out / "spec"
    found = []
    ac = runs / "ac" / corner / f"ac_code{code}.txt"
    _, data = read_table(ac, 2, optional=1)
    result = response(data[:, 0], data[:, 1], str(ac))
    found += [("gain_db", result["gain_db"]), ("gain_err_db", abs(result["gain_db"] - 2 * code)),
              ("bw_ghz", result["bw_ghz"]), ("peak_db", result["peak_db"])]
    dc = runs / "dc" / corner / f"dc_code{code}.txt"
    _, data = read_table(dc, 3)
    error, slope = linearity(data[:, 1], data[:, 2], str(dc))
    found += [("lin_err_pct", error), ("gain_dc", slope)]
    tran = runs / "tran" / corner / f"tran_code{code}.txt"
    time, wave = read_wave(tran)
    result = eye(time, wave, read_symbols(ROOT / "benches" / "pam4_symbols.txt"), 80e-12, 0.8 / 3)
    found += [("eye_pct", result["eye_pct"]), ("eye_mv", result["eye_mv"])]
    return found


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in CORNERS or sys.argv[2] not in list("01234567"):
        sys.exit(f"usage: bench.py CORNER CODE, CORNER one of {' '.join(CORNERS)}, CODE 0 to 7")
    corner, code = sys.argv[1], int(sys.argv[2])
    folder = ROOT / "build" / "bench" / f"{corner}_code{code}"
    config = prepare(folder, code)
    out = folder / "runs"
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", corner,
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, text=True, capture_output=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    try:
        values = figures(out, corner, code)
    except MeasureError as error:
        sys.exit(f"bench.py: {error}; see {folder / 'signoff.log'}")
    print(f"corner {corner}, code {code}, schematic")
    for name, value in values:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
