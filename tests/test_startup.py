# ------------------------------------------------------------
# test_startup.py  Start-up settling extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest

from measure.common import MeasureError
from measure.startup import measure, targets_from_log

STEP = 0.5e-9
TIME = np.arange(0, 1200e-9 + STEP / 2, STEP)
TONE_START = 1100e-9


def wave(final, start, tau, jump, tone_peak=0.0):
    """final + jump * exp(-(t - start) / tau) after start, jump before it, plus a 200 MHz tone from 1.1 us."""
    settling = np.where(TIME < start, final + jump, final + jump * np.exp(-(TIME - start) / tau))
    tone = np.where(TIME >= TONE_START, tone_peak * np.sin(2 * np.pi * 200e6 * (TIME - TONE_START)), 0.0)
    return settling + tone


def write_run(folder, write_table, run, start, tau_cm, tau_diff, gain_db=14.0, vgon=2.0, vcm=0.85):
    peak = 0.010 * 10 ** (gain_db / 20)
    write_table(folder / f"startup_run{run}.txt", ["time", "vcm", "vdiff", "vgon", "vtop"],
                [TIME, wave(vcm, start, tau_cm, -0.8), wave(0.0, start, tau_diff, 0.3, peak),
                 wave(vgon, start, 20e-9, -2.0), wave(2.1, start, 20e-9, -2.1)])


def settle(tau, jump):
    """Time after the decay starts until |jump| exp(-t / tau) falls to 10 mV."""
    return tau * np.log(abs(jump) / 0.010)


def test_known_settling(case_dir, write_table):
    write_run(case_dir, write_table, 0, 100e-9, 30e-9, 10e-9)
    write_run(case_dir, write_table, 1, 100e-9, 5e-9, 40e-9, gain_db=12.0)
    figures = dict(measure(case_dir, (2.0, 0.85, 14.0)))
    assert figures["settle_ns"] == pytest.approx(settle(30e-9, 0.8) * 1e9, abs=1.0)
    assert figures["settle_high_ns"] == pytest.approx(settle(40e-9, 0.3) * 1e9, abs=1.0)
    assert figures["gain_after_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["gain_after_high_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["vgon_err_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["gain_after_err_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["gain_after_err_high_db"] == pytest.approx(2.0, abs=0.05)


def test_stuck_loop_shows(case_dir, write_table):
    # a VGON stuck low and an output common mode off by 50 mV both settle, and both must show
    write_run(case_dir, write_table, 0, 100e-9, 30e-9, 10e-9, vgon=0.1, vcm=0.80, gain_db=0.5)
    write_run(case_dir, write_table, 1, 100e-9, 30e-9, 10e-9)
    figures = dict(measure(case_dir, (2.0, 0.85, 14.0)))
    assert figures["vgon_err_mv"] == pytest.approx(1900, abs=1)
    assert figures["vcm_err_mv"] == pytest.approx(50, abs=1)
    assert figures["gain_after_db"] == pytest.approx(0.5, abs=0.05)
    assert figures["gain_after_err_db"] == pytest.approx(13.5, abs=0.05)
    assert figures["vgon_err_high_mv"] == pytest.approx(0, abs=0.5)


def test_never_settles_fails(case_dir, write_table):
    write_run(case_dir, write_table, 0, 100e-9, 1e-6, 10e-9)
    write_run(case_dir, write_table, 1, 100e-9, 30e-9, 10e-9)
    with pytest.raises(MeasureError, match="outside the 10 mV band"):
        measure(case_dir, (2.0, 0.85, 14.0))


def test_missing_column_fails(case_dir, write_table):
    write_table(case_dir / "startup_run0.txt", ["time", "vcm", "vdiff", "vgon"],
                [TIME, TIME * 0, TIME * 0, TIME * 0])
    write_run(case_dir, write_table, 1, 100e-9, 30e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure(case_dir, (2.0, 0.85, 14.0))


def test_short_record_fails(case_dir, write_table):
    write_run(case_dir, write_table, 0, 100e-9, 30e-9, 10e-9)
    write_run(case_dir, write_table, 1, 100e-9, 30e-9, 10e-9)
    path = case_dir / "startup_run1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="record ends"):
        measure(case_dir, (2.0, 0.85, 14.0))


def test_targets_need_every_line(case_dir):
    (case_dir / "run.log").write_text("vgon_target_v = 2.01\nvcm_target_v = 0.86\n")
    with pytest.raises(MeasureError, match="gain_target_db not printed"):
        targets_from_log(case_dir)
    (case_dir / "run.log").write_text("vgon_target_v = 2.01\nvcm_target_v = 0.86\ngain_target_db = 13.9\n")
    assert targets_from_log(case_dir) == (2.01, 0.86, 13.9)
