# ------------------------------------------------------------
# test_gain.py  Gain, bandwidth and peaking extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest
from scipy.optimize import brentq

from measure.common import MeasureError
from measure.gain import measure

CODES = range(8)
REFERENCE_HZ = 100e6
FREQUENCY = np.logspace(np.log10(1.1e6), 11, 400)


# ------------------------------------------------------------
# Known responses
# ------------------------------------------------------------
def single_pole(gain_db, pole_ghz, frequency=FREQUENCY):
    return 10 ** (gain_db / 20) / np.sqrt(1 + (frequency / (pole_ghz * 1e9)) ** 2)


def single_pole_expected(gain_db, pole_ghz):
    """Gain at 100 MHz (dB) and the -3 dB point above it (GHz), in closed form."""
    pole = pole_ghz * 1e9
    at_reference = 1 + (REFERENCE_HZ / pole) ** 2
    gain = gain_db - 10 * np.log10(at_reference)
    bandwidth = pole * np.sqrt(at_reference * 10 ** 0.3 - 1)
    return gain, bandwidth / 1e9


def two_pole(gain_db, natural_ghz, quality, frequency=FREQUENCY):
    x = frequency / (natural_ghz * 1e9)
    return 10 ** (gain_db / 20) / np.sqrt((1 - x ** 2) ** 2 + (x / quality) ** 2)


def write_codes(folder, write_table, responses, frequency=FREQUENCY):
    for code, gain in zip(CODES, responses):
        write_table(folder / f"ac_code{code}.txt", ["frequency", "gain"], [frequency, gain])
    return folder


def figures_of(folder):
    return dict(measure(folder))


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------
def test_single_pole_codes(case_dir, write_table):
    offsets = [0.05, -0.10, 0.12, 0.0, 0.08, -0.04, 0.02, 0.10]
    poles = [12, 11, 10, 9, 8, 7.5, 7, 6.5]
    gains = [2 * code + offset for code, offset in zip(CODES, offsets)]
    write_codes(case_dir, write_table, [single_pole(g, p) for g, p in zip(gains, poles)])
    figures = figures_of(case_dir)

    expected = [single_pole_expected(g, p) for g, p in zip(gains, poles)]
    expected_gain = np.array([gain for gain, _ in expected])
    expected_bw = np.array([bw for _, bw in expected])
    for code in CODES:
        assert figures[f"gain_db_{code}"] == pytest.approx(expected_gain[code], abs=1e-3)
        assert figures[f"bw_ghz_{code}"] == pytest.approx(expected_bw[code], rel=0.01)
        assert figures[f"peak_db_{code}"] == 0

    gain_errors = np.abs(expected_gain - 2 * np.arange(8))
    step_errors = np.abs(np.diff(expected_gain) - 2)
    assert figures["gain_err_db"] == pytest.approx(gain_errors.max(), abs=1e-3)
    assert figures["step_err_db"] == pytest.approx(step_errors.max(), abs=1e-3)
    assert figures["bw_ghz"] == pytest.approx(expected_bw.min(), rel=0.01)
    assert figures["peak_db"] == 0
    assert figures["worst_gain_code"] == 2
    assert figures["worst_step_code"] == 2
    assert figures["worst_bw_code"] == 7


def test_bandwidth_near_pole(case_dir, write_table):
    # 100 MHz is far below every pole, so the -3 dB point is the pole itself
    write_codes(case_dir, write_table, [single_pole(2 * code, 6.0) for code in CODES])
    figures = figures_of(case_dir)
    assert figures["bw_ghz"] == pytest.approx(6.0, rel=0.01)
    assert figures["gain_err_db"] < 0.002
    assert figures["step_err_db"] < 0.002


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_code_either_end(case_dir, write_table, order):
    if order == "worst_first":
        offsets = [0.20, 0, 0, 0, 0, 0, 0, 0.10]
        poles = [5, 9, 9, 9, 9, 9, 9, 7]
        worst_gain, worst_step, worst_bw = 0, 1, 0
    else:
        offsets = [0.10, 0, 0, 0, 0, 0, 0, 0.25]
        poles = [7, 9, 9, 9, 9, 9, 9, 5]
        worst_gain, worst_step, worst_bw = 7, 7, 7
    gains = [2 * code + offset for code, offset in zip(CODES, offsets)]
    write_codes(case_dir, write_table, [single_pole(g, p) for g, p in zip(gains, poles)])
    figures = figures_of(case_dir)

    expected_gain = np.array([single_pole_expected(g, p)[0] for g, p in zip(gains, poles)])
    assert figures["worst_gain_code"] == worst_gain
    assert figures["worst_step_code"] == worst_step
    assert figures["worst_bw_code"] == worst_bw
    assert figures["gain_err_db"] == pytest.approx(abs(expected_gain[worst_gain] - 2 * worst_gain), abs=1e-3)
    assert figures["step_err_db"] == pytest.approx(
        abs(expected_gain[worst_step] - expected_gain[worst_step - 1] - 2), abs=1e-3)
    assert figures["bw_ghz"] == pytest.approx(single_pole_expected(gains[worst_bw], 5)[1], rel=0.01)


def test_two_pole_peaking(case_dir, write_table):
    natural_ghz, quality = 8.0, 1.2
    responses = [single_pole(2 * code, 9) for code in CODES]
    responses[3] = two_pole(6, natural_ghz, quality)
    write_codes(case_dir, write_table, responses)
    figures = figures_of(case_dir)

    # closed-form peak of a second-order low pass against its own 100 MHz gain
    def magnitude_db(frequency):
        return 20 * np.log10(two_pole(6, natural_ghz, quality, np.asarray(frequency)))

    reference_db = magnitude_db(REFERENCE_HZ)
    peak_db = 6 + 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2))) - reference_db
    peak_hz = natural_ghz * 1e9 * np.sqrt(1 - 1 / (2 * quality ** 2))
    bandwidth_hz = brentq(lambda f: magnitude_db(f) - reference_db + 3, peak_hz, 1e11)

    assert figures["peak_db_3"] == pytest.approx(peak_db, abs=0.01)
    assert figures["peak_db"] == pytest.approx(peak_db, abs=0.01)
    assert figures["bw_ghz_3"] == pytest.approx(bandwidth_hz / 1e9, rel=0.01)
    for code in set(CODES) - {3}:
        assert figures[f"peak_db_{code}"] == 0


@pytest.mark.parametrize("peaking_code", [0, 7])
def test_largest_peaking_wins(case_dir, write_table, peaking_code):
    responses = [single_pole(2 * code, 9) for code in CODES]
    other = 7 - peaking_code
    responses[peaking_code] = two_pole(2 * peaking_code, 9.0, 1.5)
    responses[other] = two_pole(2 * other, 9.0, 1.0)
    write_codes(case_dir, write_table, responses)
    figures = figures_of(case_dir)

    def peak_of(quality, gain_db):
        reference_db = 20 * np.log10(two_pole(gain_db, 9.0, quality, np.array(REFERENCE_HZ)))
        return gain_db + 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2))) - reference_db

    assert figures[f"peak_db_{peaking_code}"] == pytest.approx(peak_of(1.5, 2 * peaking_code), abs=0.01)
    assert figures[f"peak_db_{other}"] == pytest.approx(peak_of(1.0, 2 * other), abs=0.01)
    assert figures["peak_db"] == figures[f"peak_db_{peaking_code}"]


def test_phase_column_ignored(case_dir, write_table):
    for code in CODES:
        write_table(case_dir / f"ac_code{code}.txt", ["frequency", "gain", "phase"],
                    [FREQUENCY, single_pole(2 * code, 7), -np.degrees(np.arctan(FREQUENCY / 7e9))])
    assert figures_of(case_dir)["bw_ghz"] == pytest.approx(7.0, rel=0.01)


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------
def test_command_line(case_dir, write_table, run_module, parse_figures):
    write_codes(case_dir, write_table, [single_pole(2 * code + 0.01 * code, 8) for code in CODES])
    expected = figures_of(case_dir)

    for arguments, folder_env in (([case_dir], None), ([], case_dir)):
        result = run_module("measure.gain", *arguments, folder_env=folder_env)
        assert result.returncode == 0, result.stderr
        figures = parse_figures(result.stdout)
        assert set(figures) == set(expected)
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6)


# ------------------------------------------------------------
# Failures
# ------------------------------------------------------------
def good_codes(folder, write_table):
    return write_codes(folder, write_table, [single_pole(2 * code, 8) for code in CODES])


def assert_fails(folder, run_module, message):
    with pytest.raises(MeasureError, match=message):
        measure(folder)
    result = run_module("measure.gain", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_missing_code_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    (case_dir / "ac_code5.txt").unlink()
    assert_fails(case_dir, run_module, "ac_code5.txt")


def test_extra_code_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    write_table(case_dir / "ac_code8.txt", ["frequency", "gain"], [FREQUENCY, single_pole(16, 8)])
    assert_fails(case_dir, run_module, "ac_code8.txt")


def test_garbled_line_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    path = case_dir / "ac_code4.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(case_dir, run_module, "unparsed line")


def test_missing_column_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    write_table(case_dir / "ac_code2.txt", ["frequency"], [FREQUENCY])
    assert_fails(case_dir, run_module, "1 columns")


def test_short_row_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    path = case_dir / "ac_code6.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(case_dir, run_module, "1 fields")


def test_never_falls_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    write_table(case_dir / "ac_code7.txt", ["frequency", "gain"],
                [FREQUENCY, np.full(FREQUENCY.size, 10 ** (14 / 20))])
    assert_fails(case_dir, run_module, "never falls")


def test_not_a_number_fails(case_dir, write_table, run_module):
    responses = [single_pole(2 * code, 8) for code in CODES]
    responses[1][30] = np.nan
    write_codes(case_dir, write_table, responses)
    assert_fails(case_dir, run_module, "not a finite number")


def test_complex_vector_fails(case_dir, write_table, run_module):
    good_codes(case_dir, write_table)
    response = 1 / (1 + 1j * FREQUENCY / 8e9)
    write_table(case_dir / "ac_code0.txt", ["frequency", "v(outd)", "v(outd)"],
                [FREQUENCY, response.real, response.imag])
    assert_fails(case_dir, run_module, "complex vector")


def test_sweep_without_100mhz_fails(case_dir, write_table, run_module):
    frequency = np.logspace(8.5, 11, 100)
    write_codes(case_dir, write_table, [single_pole(2 * code, 8, frequency) for code in CODES], frequency)
    assert_fails(case_dir, run_module, "100 MHz")


def test_too_few_points_fails(case_dir, write_table, run_module):
    frequency = np.array([1e6, 1e8, 1e9, 1e10, 1e11])
    write_codes(case_dir, write_table, [single_pole(2 * code, 8, frequency) for code in CODES], frequency)
    assert_fails(case_dir, run_module, "at least")


def test_missing_folder_fails(case_dir, run_module):
    result = run_module("measure.gain")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    result = run_module("measure.gain", case_dir / "absent")
    assert result.returncode != 0


# ------------------------------------------------------------
# Files written by ngspice itself
# ------------------------------------------------------------
def test_ngspice_files(ngspice, root):
    gains = [10 ** (2 * code / 20) for code in CODES]
    poles = [10e9, 9e9, 8e9, 7e9, 7e9, 6.5e9, 6.2e9, 6e9]
    lines = ["ac files of known single-pole stages", "V1 in 0 dc 0 ac 1"]
    for code in CODES:
        capacitance = 1 / (2 * np.pi * 1e3 * poles[code])
        lines += [f"E{code} x{code} 0 in 0 {gains[code]:.10g}",
                  f"R{code} x{code} o{code} 1k",
                  f"C{code} o{code} 0 {capacitance:.10g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 50 1e6 1e11"]
    lines += [f"wrdata ac_code{code}.txt vm(o{code}) vp(o{code})" for code in CODES]
    lines += [".endc", ".end", ""]
    folder = ngspice("\n".join(lines))
    figures = figures_of(folder)

    for code in CODES:
        gain, bandwidth = single_pole_expected(2 * code, poles[code] / 1e9)
        assert figures[f"gain_db_{code}"] == pytest.approx(gain, abs=1e-3)
        assert figures[f"bw_ghz_{code}"] == pytest.approx(bandwidth, rel=0.01)
    assert figures["worst_bw_code"] == 7
    assert figures["gain_err_db"] < 0.01
