# ------------------------------------------------------------
# test_eye.py  PAM4 eye extractor tests
# ------------------------------------------------------------
import numpy as np
import pytest

from measure.common import MeasureError
from measure.eye import eye, measure

UI = 80e-12
SPACING = 0.8 / 3
STEP = 1e-12
SKIP = 2e-9


# ------------------------------------------------------------
# Synthetic PAM4 records
# ------------------------------------------------------------
def make_symbols(count=200, seed=7):
    return np.random.default_rng(seed).integers(0, 4, count)


def level_volts(symbols, level_error=None):
    values = (2 * np.asarray(symbols) - 3) / 3 * 0.4
    if level_error:
        for level, error in level_error.items():
            values = np.where(np.asarray(symbols) == level, values + error, values)
    return values


def pwl_wave(symbols, delay_ui, edge=25e-12, level_error=None, tail_ui=2):
    """Linear edges centred on the boundaries; symbol n fills (n + delay_ui) UI onwards."""
    values = level_volts(symbols, level_error)
    corners_t, corners_v = [0.0], [0.0]
    previous = 0.0
    for index, value in enumerate(values):
        boundary = (index + delay_ui) * UI
        corners_t += [boundary - edge / 2, boundary + edge / 2]
        corners_v += [previous, value]
        previous = value
    end = (len(values) + delay_ui + tail_ui) * UI
    time = np.arange(0, end + STEP / 2, STEP)
    return time, np.interp(time, corners_t + [end], corners_v + [previous])


def rc_wave(symbols, delay_ui, tau, tail_ui=0):
    """Exact first-order response to ideal steps, and the value at each symbol's end."""
    values = level_volts(symbols)
    decay = np.exp(-UI / tau)
    ends = np.empty(len(values))
    state = 0.0
    for index, value in enumerate(values):
        state = value + (state - value) * decay
        ends[index] = state

    end = (len(values) + delay_ui + tail_ui) * UI
    time = np.arange(0, end + STEP / 2, STEP)
    position = time / UI - delay_ui
    index = np.floor(position + 1e-9).astype(int)
    elapsed = (position - index) * UI
    wave = np.zeros_like(time)
    running = (index >= 0) & (index < len(values))
    start = np.where(index > 0, ends[np.clip(index - 1, 0, len(values) - 1)], 0.0)
    target = values[np.clip(index, 0, len(values) - 1)]
    wave[running] = (target + (start - target) * np.exp(-elapsed / tau))[running]
    wave[index >= len(values)] = ends[-1]
    return time, wave, ends


def independent_eye(samples, symbols):
    openings = [samples[symbols == level + 1].min() - samples[symbols == level].max()
                for level in range(3)]
    return min(openings)


def write_case(folder, write_table, time, wave, symbols):
    write_table(folder / "tran.txt", ["time", "voutd"], [time, wave])
    (folder / "pam4_symbols.txt").write_text("".join(f"{symbol}\n" for symbol in symbols))
    return folder


def figures_of(folder, **options):
    return dict(measure(folder, UI, SPACING, options.get("skip", SKIP), 64))


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------
@pytest.mark.parametrize("delay_ui", [0.4, 7.3, 25.8])
def test_clean_eye_any_delay(delay_ui):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, delay_ui)
    result = eye(time, wave, symbols, UI, SPACING, SKIP)
    assert result["eye_pct"] == pytest.approx(100, abs=0.01)
    assert result["levels_mv"] == pytest.approx([-400, -400 / 3, 400 / 3, 400], abs=0.01)

    # the sampling instant must sit on the flat top, clear of both 25 ps edges
    offset = (result["delay_symbols"] + result["eye_phase_ps"] * 1e-12 / UI - delay_ui) % 1
    assert 12.5 / 80 - 1e-9 <= offset <= 67.5 / 80 + 1e-9


def test_level_error(case_dir, write_table):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3, level_error={2: 0.03})
    figures = figures_of(write_case(case_dir, write_table, time, wave, symbols))
    assert figures["eye_pct"] == pytest.approx(100 * (SPACING - 0.03) / SPACING, abs=0.01)
    assert figures["eye_mv"] == pytest.approx(1e3 * (SPACING - 0.03), abs=0.01)
    assert figures["level2_mv"] == pytest.approx(400 / 3 + 30, abs=0.01)
    assert figures["level3_mv"] == pytest.approx(400, abs=0.01)


def test_first_order_isi(case_dir, write_table):
    # with a 75 % delay fraction the symbol ends fall on phase step 48 of 64,
    # where a first-order response opens widest
    symbols = make_symbols()
    delay_ui, tau = 7.75, 30e-12
    time, wave, ends = rc_wave(symbols, delay_ui, tau, tail_ui=1)
    figures = figures_of(write_case(case_dir, write_table, time, wave, symbols))

    end_times = (np.arange(len(symbols)) + delay_ui + 1) * UI
    used = (end_times >= SKIP - 1e-15) & (end_times <= time[-1] + 1e-15)
    expected = independent_eye(ends[used], symbols[used])
    assert 0.3 * SPACING < expected < 0.8 * SPACING
    assert figures["eye_mv"] == pytest.approx(1e3 * expected, abs=0.01)
    assert figures["eye_pct"] == pytest.approx(100 * expected / SPACING, abs=0.01)
    assert figures["eye_phase_ps"] == pytest.approx(60.0, abs=1e-6)
    for level in range(4):
        assert figures[f"level{level}_mv"] == pytest.approx(
            1e3 * ends[used][symbols[used] == level].mean(), abs=0.01)


def test_slower_filter_closes_more():
    symbols = make_symbols()
    openings = []
    for tau in (20e-12, 40e-12, 80e-12):
        time, wave, _ = rc_wave(symbols, 7.25, tau, tail_ui=1)
        openings.append(eye(time, wave, symbols, UI, SPACING, SKIP)["eye_pct"])
    assert openings[0] > openings[1] > openings[2]
    assert openings[2] < 0


def test_inverted_wave_is_closed(case_dir, write_table):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    figures = figures_of(write_case(case_dir, write_table, time, -wave, symbols))
    assert figures["eye_pct"] < -50


@pytest.mark.parametrize("swap", ["levels_1_2", "reversed"])
def test_swapped_symbols_are_closed(case_dir, write_table, swap):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    if swap == "levels_1_2":
        listed = np.choose(symbols, [0, 2, 1, 3])
    else:
        listed = symbols[::-1]
    figures = figures_of(write_case(case_dir, write_table, time, wave, listed))
    assert figures["eye_pct"] < 0


def test_command_line(case_dir, write_table, run_module, parse_figures):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3, level_error={0: -0.02})
    write_case(case_dir, write_table, time, wave, symbols)
    listing = case_dir / "listed.txt"
    listing.write_text("# comment line\n\n" + "".join(f"{symbol}\n" for symbol in symbols))
    (case_dir / "pam4_symbols.txt").unlink()

    result = run_module("measure.eye", case_dir, "--ui", UI, "--spacing", SPACING, "--symbols", listing)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"eye_pct", "eye_mv", "eye_phase_ps",
                            "level0_mv", "level1_mv", "level2_mv", "level3_mv"}
    assert figures["eye_pct"] == pytest.approx(100, abs=0.01)
    assert figures["level0_mv"] == pytest.approx(-420, abs=0.01)

    result = run_module("measure.eye", case_dir, "--spacing", SPACING)
    assert result.returncode != 0


# ------------------------------------------------------------
# Failures
# ------------------------------------------------------------
def assert_fails(folder, run_module, message, *options):
    with pytest.raises(MeasureError, match=message):
        figures_of(folder)
    result = run_module("measure.eye", folder, "--ui", UI, "--spacing", SPACING, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_missing_level_fails(case_dir, write_table, run_module):
    symbols = np.where(make_symbols() == 3, 2, make_symbols())
    time, wave = pwl_wave(symbols, 7.3)
    write_case(case_dir, write_table, time, wave, symbols)
    assert_fails(case_dir, run_module, "level 3 never sent")


def test_level_only_in_skip_fails():
    symbols = make_symbols()
    symbols[symbols == 3] = 2
    symbols[3] = 3
    time, wave = pwl_wave(symbols, 7.3)
    with pytest.raises(MeasureError, match="absent"):
        eye(time, wave, symbols, UI, SPACING, SKIP)


def test_short_record_fails(case_dir, write_table, run_module):
    symbols = make_symbols(count=30, seed=3)
    time, wave = pwl_wave(symbols, 7.3)
    write_case(case_dir, write_table, time, wave, symbols)
    assert_fails(case_dir, run_module, "at least 50 needed")


def test_skip_leaves_too_few_fails():
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    with pytest.raises(MeasureError, match="at least 50 needed"):
        eye(time, wave, symbols, UI, SPACING, skip=time[-1] - 40 * UI)


def test_garbled_record_fails(case_dir, write_table, run_module):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    write_case(case_dir, write_table, time, wave, symbols)
    path = case_dir / "tran.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(case_dir, run_module, "not a finite number")


def test_bad_symbol_fails(case_dir, write_table, run_module):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    write_case(case_dir, write_table, time, wave, symbols)
    path = case_dir / "pam4_symbols.txt"
    path.write_text(path.read_text().replace("3\n", "4\n", 1))
    assert_fails(case_dir, run_module, "expected a symbol")


def test_missing_files_fail(case_dir, write_table, run_module):
    symbols = make_symbols()
    time, wave = pwl_wave(symbols, 7.3)
    write_case(case_dir, write_table, time, wave, symbols)
    (case_dir / "tran.txt").unlink()
    assert_fails(case_dir, run_module, "tran.txt: missing")
