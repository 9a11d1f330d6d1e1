# ------------------------------------------------------------
# test_model_records.py  Long-record eye on a known waveform
# ------------------------------------------------------------
import numpy as np
import pytest

from model import records
from model.records import pam4

SYMBOLS = 1000


def ideal_record(lag_ps):
    """An 800 mVppd PAM4 record with 25 ps linear edges, lagging its symbols by lag_ps."""
    symbols = pam4.pattern(7, SYMBOLS)
    corners = np.array(pam4.pwl_points(symbols))
    time = np.arange(0, corners[-1, 0], 0.5) * 1e-12
    wave = 0.4 * np.interp(time * 1e12 - lag_ps, corners[:, 0], corners[:, 1])
    return time, wave, np.array(symbols)


@pytest.mark.parametrize("lag_ps", [0.0, 37.0, 79.0])
def test_long_eye_width(lag_ps):
    # Outside the edges the eye is fully open, and a quarter of each edge keeps all three eyes
    # open, so the width is (80 - 25 + 2 x 6.25) / 80 of the UI.
    time, wave, symbols = ideal_record(lag_ps)
    result = records.long_eye(time, wave, symbols, 3e-9)
    assert result["eye_pct"] == pytest.approx(100, abs=0.5)
    assert result["eye_width_pct"] == pytest.approx(100 * 67.5 / 80, abs=2.5)


def test_long_eye_closed():
    time, wave, symbols = ideal_record(10.0)
    shuffled = np.random.default_rng(3).permutation(symbols)
    assert records.long_eye(time, wave, np.where(shuffled == symbols, symbols, shuffled), 3e-9)["eye_pct"] < 0
