# ------------------------------------------------------------
# test_model_fit.py  Model fit on curves with known answers
# ------------------------------------------------------------
import numpy as np
import pytest

from measure.common import MeasureError
from model import bench
from model.fit import (FitError, band_error_db, cubic, pole_pair, pole_pair_response, poles_hz,
                       tone_amplitude, zero_crossing, zero_pole_pair, zero_pole_pair_response)

FREQUENCY = np.logspace(7, 11, 161)


# ------------------------------------------------------------
# Pole pair
# ------------------------------------------------------------
@pytest.mark.parametrize("natural_hz, quality", [(12e9, 1.0), (9e9, 0.55), (20e9, 0.4)])
def test_pole_pair_known(natural_hz, quality):
    magnitude = pole_pair_response(FREQUENCY, 3.0, natural_hz, quality)
    fitted_hz, fitted_q = pole_pair(FREQUENCY, magnitude, 3.0, 2 * natural_hz)
    assert fitted_hz == pytest.approx(natural_hz, rel=2e-3)
    assert fitted_q == pytest.approx(quality, rel=2e-3)


def test_two_real_poles_known():
    # poles at 2 and 20 GHz: fn = sqrt(2 * 20) GHz, q = sqrt(2 * 20) / 22
    first, second = 2e9, 20e9
    magnitude = 1.5 / np.abs((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    natural_hz, quality = pole_pair(FREQUENCY, magnitude, 1.5, 40e9)
    assert natural_hz == pytest.approx(np.sqrt(first * second), rel=2e-3)
    assert quality == pytest.approx(np.sqrt(first * second) / (first + second), rel=2e-3)
    low, high = sorted(-p.real for p in poles_hz(natural_hz, quality))
    assert low == pytest.approx(first, rel=5e-3)
    assert high == pytest.approx(second, rel=5e-3)


def test_complex_poles_known():
    poles = poles_hz(10e9, 2.0)
    assert all(p.real == pytest.approx(-10e9 / 4) for p in poles)
    assert sorted(abs(p.imag) for p in poles) == pytest.approx([10e9 * np.sqrt(15) / 4] * 2)


def test_pole_pair_wrong_gain_shows():
    # a gain twice too high can't be hidden by the poles: the band error stays near 6 dB
    magnitude = pole_pair_response(FREQUENCY, 1.0, 10e9, 0.7)
    natural_hz, quality = pole_pair(FREQUENCY, magnitude, 2.0, 10e9)
    model = pole_pair_response(FREQUENCY, 2.0, natural_hz, quality)
    assert band_error_db(FREQUENCY, magnitude, model, 10e9) > 3


@pytest.mark.parametrize("garble", ["nan", "short", "negative", "decreasing", "narrow"])
def test_pole_pair_bad_input(garble):
    frequency = FREQUENCY.copy()
    magnitude = pole_pair_response(frequency, 1.0, 10e9, 0.7)
    upper = 20e9
    if garble == "nan":
        magnitude[5] = np.nan
    elif garble == "short":
        frequency, magnitude = frequency[:5], magnitude[:5]
    elif garble == "negative":
        magnitude[3] = -magnitude[3]
    elif garble == "decreasing":
        frequency = frequency[::-1]
    else:
        upper = 1.5e7
    with pytest.raises(FitError):
        pole_pair(frequency, magnitude, 1.0, upper)


# ------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------
def test_cubic_known():
    vin = np.linspace(-0.12, 0.12, 301)
    x = vin - 1e-3
    vout = 5.0 * (x - 0.5 * x ** 3)
    slope, k3, zero = cubic(vin, vout)
    assert slope == pytest.approx(5.0, rel=1e-6)
    assert k3 == pytest.approx(-0.5, rel=1e-4)
    assert zero == pytest.approx(1e-3, abs=1e-7)


def test_cubic_sign_kept():
    vin = np.linspace(-0.12, 0.12, 301)
    slope, k3, _ = cubic(vin, -5.0 * (vin + 2.0 * vin ** 3))
    assert slope == pytest.approx(-5.0, rel=1e-6)
    assert k3 == pytest.approx(2.0, rel=1e-4)


def test_cubic_window_not_reached():
    vin = np.linspace(-0.01, 0.01, 101)
    with pytest.raises(FitError):
        cubic(vin, 5.0 * vin)


def test_zero_crossing_known():
    vin = np.linspace(-1, 1, 41)
    assert zero_crossing(vin, 3.0 * (vin - 0.0125)) == pytest.approx(0.0125)


@pytest.mark.parametrize("vout", [lambda v: v + 2, lambda v: v ** 2 - 0.25])
def test_zero_crossing_none_or_two(vout):
    vin = np.linspace(-1, 1, 41)
    with pytest.raises(FitError):
        zero_crossing(vin, vout(vin))


# ------------------------------------------------------------
# Tone and band error
# ------------------------------------------------------------
def test_tone_amplitude_known():
    time = np.linspace(0, 3e-9, 1501)
    signal = 0.123 * np.sin(2 * np.pi * 1e9 * time + 0.4) + 0.01 * np.sin(2 * np.pi * 3e9 * time) + 0.8
    assert tone_amplitude(time, signal, 1e9, 1e-9) == pytest.approx(0.123, rel=1e-3)


def test_tone_too_short():
    time = np.linspace(0, 1.5e-9, 751)
    with pytest.raises(FitError):
        tone_amplitude(time, np.sin(2 * np.pi * 1e9 * time), 1e9, 1e-9)


def test_band_error_known():
    reference = pole_pair_response(FREQUENCY, 1.0, 10e9, 0.6)
    assert band_error_db(FREQUENCY, reference, reference * 10 ** (0.2 / 20), 10e9) == pytest.approx(0.2)


# ------------------------------------------------------------
# Pole pair with a zero
# ------------------------------------------------------------
@pytest.mark.parametrize("zero_hz", [3e9, 8e9])
def test_zero_known(zero_hz):
    magnitude = zero_pole_pair_response(FREQUENCY, 2.0, 20e9, 0.6, zero_hz)
    natural_hz, quality, fitted_zero = zero_pole_pair(FREQUENCY, magnitude, 2.0, 12.5e9)
    assert fitted_zero == pytest.approx(zero_hz, rel=2e-2)
    assert natural_hz == pytest.approx(20e9, rel=2e-2)
    assert quality == pytest.approx(0.6, rel=2e-2)


def test_no_zero_where_there_is_none():
    magnitude = pole_pair_response(FREQUENCY, 2.0, 10e9, 0.7)
    natural_hz, quality, zero_hz = zero_pole_pair(FREQUENCY, magnitude, 2.0, 10e9)
    model = zero_pole_pair_response(FREQUENCY, 2.0, natural_hz, quality, zero_hz)
    assert band_error_db(FREQUENCY, magnitude, model, 10e9) < 0.01
    assert zero_hz > 20 * 10e9


def test_zero_beats_pole_pair_on_a_lift():
    magnitude = zero_pole_pair_response(FREQUENCY, 1.0, 25e9, 0.5, 4e9)
    natural_hz, quality = pole_pair(FREQUENCY, magnitude, 1.0, 12.5e9)
    pair_error = band_error_db(FREQUENCY, magnitude, pole_pair_response(FREQUENCY, 1.0, natural_hz, quality), 12.5e9)
    fit = zero_pole_pair(FREQUENCY, magnitude, 1.0, 12.5e9)
    zero_error = band_error_db(FREQUENCY, magnitude, zero_pole_pair_response(FREQUENCY, 1.0, *fit), 12.5e9)
    assert pair_error > 0.3 > 0.02 > zero_error


# ------------------------------------------------------------
# Fit of a whole folder of runs
# ------------------------------------------------------------
INPUT_OHM = 10e3
GAINS = 10 ** (2 * np.arange(8) / 20)


def write_runs(folder, write_table, skip=None):
    divider = INPUT_OHM / (INPUT_OHM + bench.SOURCE_OHM)
    log = []
    for code in range(8):
        log.append(f"vocm_code{code} 0.85")
        if skip == f"ac_code{code}.txt":
            continue
        gain = GAINS[code]
        magnitude = divider * pole_pair_response(FREQUENCY, gain, 10e9, 0.6)
        write_table(folder / f"ac_code{code}.txt", ["frequency", "hs_mag", "rin"],
                    [FREQUENCY, magnitude, np.full(FREQUENCY.size, INPUT_OHM)])
        pins = np.linspace(-0.6, 0.6, 301) / gain
        x = pins + 20e-6
        output = gain * (x - 0.3 * code * x ** 3)
        write_table(folder / f"dc_code{code}.txt", ["v-sweep", "vpin", "vsource", "voutd"],
                    [pins / divider, pins, pins / divider, output])
        time = np.linspace(0, 3e-9, 1501)
        source = 0.2 / gain * np.sin(2 * np.pi * 1e9 * time)
        write_table(folder / f"tran_code{code}.txt", ["time", "vsource", "voutd"], [time, source, gain * source])
    (folder / "transistor.log").write_text("\n".join(log) + "\n")


def test_folder_fit_known(case_dir, write_table):
    write_runs(case_dir, write_table)
    parameters = bench.fit(bench.read_transistor(case_dir))
    assert parameters["vocm"] == pytest.approx(0.85)
    for code in range(8):
        p = parameters[code]
        assert p["gain"] == pytest.approx(GAINS[code], rel=1e-3)
        assert p["rin"] == pytest.approx(INPUT_OHM)
        assert p["fn"] == pytest.approx(10e9, rel=5e-3)
        assert p["q"] == pytest.approx(0.6, rel=5e-3)
        assert p["fz"] > 10 * 10e9
        assert p["k3"] == pytest.approx(-0.3 * code, rel=1e-3, abs=1e-6)
        assert p["vos"] == pytest.approx(20e-6, rel=1e-3)


def test_folder_missing_file(case_dir, write_table):
    write_runs(case_dir, write_table, skip="ac_code3.txt")
    with pytest.raises(MeasureError):
        bench.read_transistor(case_dir)


def test_folder_garbled_log(case_dir, write_table):
    write_runs(case_dir, write_table)
    log = case_dir / "transistor.log"
    log.write_text(log.read_text().replace("vocm_code5 0.85", "vocm_code5 nan?"))
    with pytest.raises(bench.BenchError):
        bench.read_transistor(case_dir)


def test_folder_garbled_table(case_dir, write_table):
    write_runs(case_dir, write_table)
    table = case_dir / "dc_code7.txt"
    lines = table.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.read_transistor(case_dir)


def test_ceiling_holds_the_model_down_outside_the_band():
    magnitude = zero_pole_pair_response(FREQUENCY, 1.0, 15e9, 0.5, 4e9)
    fit = zero_pole_pair(FREQUENCY, magnitude, 1.0, 12.5e9, ceiling_hz=150e9)
    model = zero_pole_pair_response(FREQUENCY, 1.0, *fit)
    assert band_error_db(FREQUENCY, magnitude, model, 12.5e9) < 0.05
    assert 20 * np.log10(zero_pole_pair_response(150e9, 1.0, *fit)) <= -3 + 0.05
