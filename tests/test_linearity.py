# ------------------------------------------------------------
# test_linearity.py  DC linearity extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest
from scipy.optimize import brentq

from measure.common import MeasureError
from measure.linearity import measure

GAIN_7 = 10 ** (14 / 20)


# ------------------------------------------------------------
# Transfers and their independent answer
# ------------------------------------------------------------
def cubic(gain, compression, offset=0.0, sign=1.0):
    return lambda x: sign * (gain * x - compression * x ** 3) + offset


def dense_answer(transfer, span):
    """Linearity error (%) and slope from a least-squares fit on 200001 points."""
    low = brentq(lambda x: transfer(x) + 0.4, -span, span)
    high = brentq(lambda x: transfer(x) - 0.4, -span, span)
    low, high = sorted((low, high))
    x = np.linspace(low, high, 200001)
    slope, intercept = np.polyfit(x, transfer(x), 1)
    deviation = np.abs(transfer(x) - slope * x - intercept).max()
    return 100 * deviation / abs(slope * (high - low)), slope


def write_dc(folder, write_table, code, transfer, span, points=4001):
    # the swept source sits behind a 2:1 divider, so only the vind column is the input
    vind = np.linspace(-span, span, points)
    write_table(folder / f"dc_code{code}.txt", ["v-sweep", "vind", "voutd"],
                [2 * vind + 1.55, vind, transfer(vind)])


def figures_of(folder):
    return dict(measure(folder))


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------
def test_cubic_known_error(case_dir, write_table):
    transfers = {0: (cubic(1.0, 0.47), 0.6), 7: (cubic(GAIN_7, 55.0), 0.12)}
    for code, (transfer, span) in transfers.items():
        write_dc(case_dir, write_table, code, transfer, span)
    figures = figures_of(case_dir)

    for code, (transfer, span) in transfers.items():
        error, slope = dense_answer(transfer, span)
        assert 0.5 < error < 3
        assert figures[f"lin_err_pct_{code}"] == pytest.approx(error, rel=0.01)
        assert figures[f"gain_dc_{code}"] == pytest.approx(slope, rel=1e-3)
    assert figures["lin_err_pct"] == max(figures["lin_err_pct_0"], figures["lin_err_pct_7"])


def test_cubic_closed_form(case_dir, write_table):
    # symmetric cubic over [-X, X]: the fit slope is a - 0.6 b X^2 and the largest
    # deviation, 0.4 b X^3, sits at the window edge
    gain, compression = 1.0, 0.47
    for code in (0, 7):
        write_dc(case_dir, write_table, code, cubic(gain, compression), 0.6, points=24001)
    edge = brentq(lambda x: gain * x - compression * x ** 3 - 0.4, 0, 0.6)
    slope = gain - 0.6 * compression * edge ** 2
    error = 100 * 0.4 * compression * edge ** 3 / (2 * slope * edge)
    figures = figures_of(case_dir)
    assert figures["lin_err_pct_0"] == pytest.approx(error, rel=0.01)
    assert figures["gain_dc_0"] == pytest.approx(slope, rel=1e-3)


def test_pure_line(case_dir, write_table):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0), 0.12)
    figures = figures_of(case_dir)
    assert figures["lin_err_pct"] < 1e-6
    assert figures["gain_dc_0"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_dc_7"] == pytest.approx(GAIN_7, rel=1e-6)


def test_offset_output(case_dir, write_table):
    write_dc(case_dir, write_table, 0, cubic(2.0, 0.0, offset=0.1), 0.4)
    offset_cubic = cubic(GAIN_7, 55.0, offset=0.05)
    write_dc(case_dir, write_table, 7, offset_cubic, 0.12)
    figures = figures_of(case_dir)

    assert figures["lin_err_pct_0"] < 1e-6
    assert figures["gain_dc_0"] == pytest.approx(2.0, rel=1e-6)
    error, slope = dense_answer(offset_cubic, 0.12)
    assert figures["lin_err_pct_7"] == pytest.approx(error, rel=0.01)
    assert figures["gain_dc_7"] == pytest.approx(slope, rel=1e-3)


def test_inverting_transfer(case_dir, write_table):
    transfer = cubic(1.0, 0.47, sign=-1.0)
    write_dc(case_dir, write_table, 0, transfer, 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0, sign=-1.0), 0.12)
    figures = figures_of(case_dir)
    error, slope = dense_answer(transfer, 0.6)
    assert slope < 0
    assert figures["lin_err_pct_0"] == pytest.approx(error, rel=0.01)
    assert figures["gain_dc_0"] == pytest.approx(slope, rel=1e-3)
    assert figures["gain_dc_7"] == pytest.approx(-GAIN_7, rel=1e-6)


@pytest.mark.parametrize("worse", [0, 7])
def test_larger_error_wins(case_dir, write_table, worse):
    strong = {0: 0.6, 7: 70.0}
    weak = {0: 0.2, 7: 20.0}
    gains = {0: 1.0, 7: GAIN_7}
    spans = {0: 0.6, 7: 0.12}
    answers = {}
    for code in (0, 7):
        transfer = cubic(gains[code], (strong if code == worse else weak)[code])
        write_dc(case_dir, write_table, code, transfer, spans[code])
        answers[code] = dense_answer(transfer, spans[code])[0]
    figures = figures_of(case_dir)

    other = 7 - worse
    assert answers[worse] > 1.5 * answers[other]
    assert figures["lin_err_pct"] == pytest.approx(answers[worse], rel=0.01)
    assert figures["lin_err_pct"] == figures[f"lin_err_pct_{worse}"]
    assert figures[f"lin_err_pct_{other}"] == pytest.approx(answers[other], rel=0.01)


def test_command_line(case_dir, write_table, run_module, parse_figures):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.47), 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 55.0), 0.12)
    expected = figures_of(case_dir)
    result = run_module("measure.linearity", folder_env=case_dir)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"lin_err_pct_0", "lin_err_pct_7", "lin_err_pct", "gain_dc_0", "gain_dc_7"}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5)


# ------------------------------------------------------------
# Failures
# ------------------------------------------------------------
def assert_fails(folder, run_module, message):
    with pytest.raises(MeasureError, match=message):
        measure(folder)
    result = run_module("measure.linearity", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_short_sweep_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(0.5, 0.0), 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0), 0.12)
    assert_fails(case_dir, run_module, "never reaches")


def test_one_sided_sweep_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0, offset=0.2), 0.1)
    assert_fails(case_dir, run_module, r"never reaches -0.4 V")


def test_fold_back_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.8), 0.95)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0), 0.12)
    assert_fails(case_dir, run_module, "not monotonic")


def test_too_few_points_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6, points=25)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0), 0.12)
    assert_fails(case_dir, run_module, "at least 20 needed")


def test_garbled_file_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6)
    write_dc(case_dir, write_table, 7, cubic(GAIN_7, 0.0), 0.12)
    path = case_dir / "dc_code7.txt"
    lines = path.read_text().splitlines()
    lines[2000] = "** convergence problem **"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(case_dir, run_module, "dc_code7.txt:2001")


def test_missing_column_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6)
    vind = np.linspace(-0.12, 0.12, 101)
    write_table(case_dir / "dc_code7.txt", ["v-sweep", "voutd"], [vind, GAIN_7 * vind])
    assert_fails(case_dir, run_module, "expected 3")


def test_missing_file_fails(case_dir, write_table, run_module):
    write_dc(case_dir, write_table, 0, cubic(1.0, 0.0), 0.6)
    assert_fails(case_dir, run_module, "dc_code7.txt: missing")
