# ------------------------------------------------------------
# test_pam4.py  PAM4 pattern generator and committed pattern
# ------------------------------------------------------------
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.eye import eye, read_symbols, read_wave

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "pam4_pwl.inc"
LISTING = ROOT / "benches" / "pam4_symbols.txt"
UI_PS, EDGE_PS, LEAD_PS = 80, 25, 1000


def load_generator():
    spec = importlib.util.spec_from_file_location("pam4", ROOT / "tools" / "pam4.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_corners(text):
    """(time ps, value) corners of the PWL in a pam4_unit include."""
    body = re.search(r"PWL\((.*?)\)", text.replace("\n+", " "), re.S)
    assert body, "no PWL( ... ) in the include"
    fields = body.group(1).split()
    assert len(fields) % 2 == 0
    times = [float(field.removesuffix("p")) for field in fields[0::2]]
    assert all(field.endswith("p") for field in fields[0::2])
    return np.array(times), np.array([float(field) for field in fields[1::2]])


# ------------------------------------------------------------
# Committed files
# ------------------------------------------------------------
def test_committed_files_match_generator(case_dir):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pam4.py"), "--out", str(case_dir)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for committed in (INCLUDE, LISTING):
        assert (case_dir / committed.name).read_bytes() == committed.read_bytes(), \
            f"{committed.name} differs from the output of tools/pam4.py"


def test_headers_name_generator():
    generator = load_generator()
    for path in (INCLUDE, LISTING):
        head = "".join(path.read_text().splitlines(keepends=True)[:3])
        assert "tools/pam4.py" in head
        assert f"seed {generator.SEED}" in head
        assert f"{generator.COUNT} symbols" in head


def test_all_transitions_occur():
    symbols = read_symbols(LISTING)
    assert symbols.size == load_generator().COUNT
    pairs = set(zip(symbols[:-1].tolist(), symbols[1:].tolist()))
    assert pairs == {(a, b) for a in range(4) for b in range(4)}


def test_generator_refuses_missing_transitions():
    generator = load_generator()
    with pytest.raises(generator.PatternError):
        generator.pattern(count=12)


# ------------------------------------------------------------
# PWL shape
# ------------------------------------------------------------
def test_pwl_edges_and_levels():
    times, values = pwl_corners(INCLUDE.read_text())
    symbols = read_symbols(LISTING)
    assert np.all(np.diff(times) > 0)

    # quiet lead-in at 0 V
    assert times[0] == 0 and values[0] == 0
    assert values[times < LEAD_PS - EDGE_PS / 2 + 1e-9].tolist() == [0.0, 0.0]

    # every change of value is a 25 ps ramp centred on a symbol boundary
    changes = np.nonzero(np.diff(values) != 0)[0]
    assert changes.size > 0
    for index in changes:
        assert times[index + 1] - times[index] == pytest.approx(EDGE_PS, abs=1e-9)
        centre = (times[index] + times[index + 1]) / 2
        boundary = (centre - LEAD_PS) / UI_PS
        assert boundary == pytest.approx(round(boundary), abs=1e-9)
    ramps = set(changes.tolist())
    for index in range(len(times) - 1):
        if index not in ramps:
            assert values[index] == values[index + 1]

    # symbol centres carry (2s-3)/3, and the record covers every symbol
    centres = LEAD_PS + (np.arange(symbols.size) + 0.5) * UI_PS
    assert np.interp(centres, times, values) == pytest.approx((2 * symbols - 3) / 3, abs=1e-8)
    assert times[-1] == LEAD_PS + symbols.size * UI_PS


def test_pwl_runs_in_ngspice(ngspice):
    deck = "\n".join([
        "pam4 include through a 12 GHz first-order load",
        f".include {INCLUDE}",
        "X1 a 0 pam4_unit",
        "R1 a b 1k",
        "C1 b 0 13.26f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 14n",
        "wrdata tran.txt v(b)",
        ".endc",
        ".end",
        "",
    ])
    folder = ngspice(deck)
    time, wave = read_wave(folder / "tran.txt")
    symbols = read_symbols(LISTING)
    result = eye(time, wave, symbols, UI_PS * 1e-12, 2 / 3)
    assert 90 < result["eye_pct"] < 100
    assert result["levels_mv"] == pytest.approx([-1000, -1000 / 3, 1000 / 3, 1000], abs=10)
