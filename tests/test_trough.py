# ------------------------------------------------------------
# test_trough.py  Forward base-collector voltage extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest

from measure.common import MeasureError
from measure.trough import measure
from tests.test_vce import write_raw

PAIR = "q.xdut.xcore.xqm1_0.qnpn13g2"
FINGER = "q.xdut.xcore.xqx1_0.qnpn13g2"


def point(vbc_pair, vbc_finger, vbe=0.85):
    return {f"@{PAIR}[vbe]": np.array([vbe]), f"@{PAIR}[vbc]": np.array([vbc_pair]),
            f"@{FINGER}[vbe]": np.array([vbe]), f"@{FINGER}[vbc]": np.array([vbc_finger])}


def fill(folder, low, high):
    write_raw(folder / "trough_low.raw", low)
    write_raw(folder / "trough_high.raw", high)


def test_largest_forward_vbc_and_its_vce(case_dir):
    fill(case_dir, point(0.20, 0.41), point(0.30, 0.12))
    figures = dict(measure(case_dir))
    assert figures["vbc_max_v"] == pytest.approx(0.41)
    assert figures["vce_at_vbc_max_v"] == pytest.approx(0.85 - 0.41)
    assert figures["vce_min_v"] == pytest.approx(0.85 - 0.41)
    assert "xqx1_0" in (case_dir / "trough_table.txt").read_text()


def test_worst_taken_from_either_record(case_dir):
    fill(case_dir, point(0.10, 0.12), point(0.33, 0.05))
    assert dict(measure(case_dir))["vbc_max_v"] == pytest.approx(0.33)
    fill(case_dir, point(0.33, 0.05), point(0.10, 0.12))
    assert dict(measure(case_dir))["vbc_max_v"] == pytest.approx(0.33)


def test_reverse_bias_stays_negative(case_dir):
    fill(case_dir, point(-0.40, -0.20), point(-0.30, -0.25))
    assert dict(measure(case_dir))["vbc_max_v"] == pytest.approx(-0.20)


def test_missing_record_fails(case_dir):
    write_raw(case_dir / "trough_low.raw", point(0.1, 0.1))
    with pytest.raises(MeasureError, match="missing"):
        measure(case_dir)


def test_missing_junction_fails(case_dir):
    broken = point(0.1, 0.1)
    del broken[f"@{FINGER}[vbc]"]
    fill(case_dir, broken, point(0.1, 0.1))
    with pytest.raises(MeasureError, match="lacks"):
        measure(case_dir)


def test_garbled_record_fails(case_dir):
    fill(case_dir, point(0.1, 0.1), point(0.1, 0.1))
    (case_dir / "trough_high.raw").write_text("Title: * test\nnothing else\n")
    with pytest.raises(MeasureError):
        measure(case_dir)
