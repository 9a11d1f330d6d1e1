# ------------------------------------------------------------
# fit.py  Model parameters from transistor runs
# ------------------------------------------------------------
import numpy as np
from scipy.optimize import minimize

MIN_POINTS = 10
HALF_WINDOW_V = 0.4


class FitError(Exception):
    pass


def _checked(name: str, *arrays: np.ndarray) -> list[np.ndarray]:
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = arrays[0].size
    for array in arrays:
        if array.ndim != 1 or array.size != length:
            raise FitError(f"{name}: inputs are not vectors of one length")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: input holds a value that is not finite")
    if length < MIN_POINTS:
        raise FitError(f"{name}: {length} points, at least {MIN_POINTS} needed")
    return arrays


# ---- pole pair ---------------------------------------------------------------------------
def pole_pair_response(frequency: np.ndarray, gain: float, natural_hz: float, quality: float) -> np.ndarray:
    """Magnitude of gain / (1 - (f/fn)^2 + j f / (fn q))."""
    ratio = np.asarray(frequency, dtype=float) / natural_hz
    return gain / np.abs(1 - ratio ** 2 + 1j * ratio / quality)


def pole_pair(frequency: np.ndarray, magnitude: np.ndarray, gain: float, upper_hz: float) -> tuple[float, float]:
    """Natural frequency (Hz) and quality factor of the pole pair under a known gain.

    The pair is chosen for the smallest largest error in dB over the points up to upper_hz. The
    search starts from the least-squares solution of 1/|H|^2, which is linear in f^2 and f^4, and
    from a grid around the band edge, so that a peaked response finds its own optimum.
    """
    frequency, magnitude = _checked("pole pair", frequency, magnitude)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("pole pair: frequency is not positive and increasing")
    if np.any(magnitude <= 0) or not gain > 0:
        raise FitError("pole pair: magnitude or gain is not positive")
    band = frequency <= upper_hz
    if np.count_nonzero(band) < MIN_POINTS:
        raise FitError(f"pole pair: {np.count_nonzero(band)} points up to {upper_hz:.3g} Hz, "
                       f"at least {MIN_POINTS} needed")
    frequency, magnitude = frequency[band], magnitude[band]

    # start from the quadratic in f^2
    edge = frequency[-1]
    omega2 = (frequency / edge) ** 2
    rows = np.column_stack((omega2, omega2 ** 2))
    (b1, b2), *_ = np.linalg.lstsq(rows, (gain / magnitude) ** 2 - 1, rcond=None)
    starts = [(np.log(edge * scale), np.log(quality)) for scale in (0.7, 1.4, 2.8, 5.6)
              for quality in (0.4, 0.6, 0.9, 1.3)]
    if b2 > 0 and b1 / np.sqrt(b2) + 2 > 0:
        starts.insert(0, (np.log(edge * b2 ** -0.25), -0.5 * np.log(b1 / np.sqrt(b2) + 2)))

    # smallest largest error in dB
    def worst(p):
        return np.abs(20 * np.log10(pole_pair_response(frequency, gain, np.exp(p[0]), np.exp(p[1])) / magnitude)).max()

    best = None
    for start in starts:
        result = minimize(worst, start, method="Nelder-Mead",
                          options={"xatol": 1e-6, "fatol": 1e-7, "maxiter": 4000})
        if best is None or result.fun < best.fun:
            best = result
    return float(np.exp(best.x[0])), float(np.exp(best.x[1]))


# ---- pole pair with a zero ----------------------------------------------------------------
NO_ZERO = 1e3   # a zero this many times the band edge, or more, is no zero in the band


def zero_pole_pair_response(frequency: np.ndarray, gain: float, natural_hz: float, quality: float,
                            zero_hz: float) -> np.ndarray:
    """Magnitude of gain (1 + j f / fz) / (1 - (f/fn)^2 + j f / (fn q))."""
    return pole_pair_response(frequency, gain, natural_hz, quality) * np.abs(1 + 1j * np.asarray(frequency) / zero_hz)


def zero_pole_pair(frequency: np.ndarray, magnitude: np.ndarray, gain: float, upper_hz: float,
                   ceiling_hz: float | None = None) -> tuple[float, float, float]:
    """Natural frequency, quality factor and left-half-plane zero (Hz) under a known gain.

    The correction's loop gain rises with frequency above the emitter bypass, so the amplifier's
    response can lift below its poles, which a pole pair alone cannot follow. The search starts
    from the best pole pair with no zero in the band, and from a grid of zeros inside it; the
    smallest largest error in dB over the points up to upper_hz wins. A zero can hide a split
    pole pair whose upper pole lies far out; with ceiling_hz given, the response must be 3 dB
    down there, so that the model falls off outside the band as the transistors do.
    """
    natural_hz, quality = pole_pair(frequency, magnitude, gain, upper_hz)
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    band = frequency <= upper_hz
    frequency, magnitude = frequency[band], magnitude[band]
    edge = frequency[-1]

    def worst(p):
        # the simplex may wander far out in log space; keep exp finite there
        natural, q, zero = np.exp(np.clip(p, -50, 50))
        model = zero_pole_pair_response(frequency, gain, natural, q, zero)
        error = np.abs(20 * np.log10(model / magnitude)).max()
        if ceiling_hz:
            above = 20 * np.log10(zero_pole_pair_response(ceiling_hz, 1.0, natural, q, zero)) + 3
            error += 10 * max(above, 0.0)
        return error

    starts = [(np.log(natural_hz), np.log(quality), np.log(NO_ZERO * edge))]
    starts += [(np.log(natural_hz * scale), np.log(q), np.log(edge * zero))
               for scale in (0.8, 1.0, 1.4) for q in (0.4, 0.6, 0.9) for zero in (0.1, 0.25, 0.6, 1.5)]
    best = None
    for start in starts:
        result = minimize(worst, start, method="Nelder-Mead",
                          options={"xatol": 1e-6, "fatol": 1e-7, "maxiter": 6000})
        if best is None or result.fun < best.fun:
            best = result
    natural, q, zero = np.exp(np.clip(best.x, -50, 50))
    return float(natural), float(q), min(float(zero), NO_ZERO * edge)


def poles_hz(natural_hz: float, quality: float) -> tuple[complex, complex]:
    """The two poles (Hz, negative real part) of a pole pair."""
    root = np.sqrt(complex(1 - 4 * quality ** 2))
    return (natural_hz * (-1 + root) / (2 * quality), natural_hz * (-1 - root) / (2 * quality))


# ---- dc transfer -------------------------------------------------------------------------
def zero_crossing(vin: np.ndarray, vout: np.ndarray) -> float:
    """The one input at which the output passes through zero."""
    vin, vout = _checked("zero crossing", vin, vout)
    sign = np.sign(vout)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(vout == 0)[0]
    if changes.size + zeros.size == 0:
        raise FitError(f"zero crossing: output never passes zero ({vout.min():+.4g} to {vout.max():+.4g} V)")
    if changes.size + zeros.size > 1:
        raise FitError("zero crossing: output passes zero more than once")
    if zeros.size:
        return float(vin[zeros[0]])
    i = changes[0]
    return float(vin[i] - vout[i] * (vin[i + 1] - vin[i]) / (vout[i + 1] - vout[i]))


def cubic(vin: np.ndarray, vout: np.ndarray, half_window: float = HALF_WINDOW_V) -> tuple[float, float, float]:
    """Slope a1, cubic term k3 (1/V^2) and zero crossing v0 of vout = a1 (x + k3 x^3), x = vin - v0.

    Only the points whose output lies within +-half_window are fitted.
    """
    vin, vout = _checked("cubic", vin, vout)
    if np.any(np.diff(vin) <= 0):
        raise FitError("cubic: input is not increasing")
    v0 = zero_crossing(vin, vout)
    inside = np.abs(vout) <= half_window
    if inside.all():
        raise FitError(f"cubic: output stays within +-{half_window:g} V, so the window edge was not reached")
    if np.count_nonzero(inside) < MIN_POINTS:
        raise FitError(f"cubic: {np.count_nonzero(inside)} points inside +-{half_window:g} V")
    x = vin[inside] - v0
    rows = np.column_stack((x, x ** 3))
    (a1, a3), *_ = np.linalg.lstsq(rows, vout[inside], rcond=None)
    if a1 == 0:
        raise FitError("cubic: fitted slope is zero")
    return float(a1), float(a3 / a1), v0


# ---- transient -----------------------------------------------------------------------------
def tone_amplitude(time: np.ndarray, signal: np.ndarray, frequency: float, start: float) -> float:
    """Amplitude of the tone at frequency in signal, from a least-squares fit over whole periods after start."""
    time, signal = _checked("tone", time, signal)
    if np.any(np.diff(time) <= 0):
        raise FitError("tone: time is not increasing")
    periods = int(np.floor((time[-1] - start) * frequency))
    if periods < 1:
        raise FitError(f"tone: less than one period after {start:.3g} s")
    grid = np.linspace(start, start + periods / frequency, 64 * periods, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    rows = np.column_stack((np.ones_like(grid), np.cos(phase), np.sin(phase)))
    (_, cosine, sine), *_ = np.linalg.lstsq(rows, values, rcond=None)
    return float(np.hypot(cosine, sine))


# ---- comparison ----------------------------------------------------------------------------
def band_error_db(frequency: np.ndarray, reference: np.ndarray, model: np.ndarray, upper_hz: float) -> float:
    """Largest magnitude difference (dB) between two responses on the points up to upper_hz."""
    frequency, reference, model = _checked("band error", frequency, reference, model)
    if np.any(reference <= 0) or np.any(model <= 0):
        raise FitError("band error: magnitude is not positive")
    band = frequency <= upper_hz
    if np.count_nonzero(band) < MIN_POINTS:
        raise FitError(f"band error: {np.count_nonzero(band)} points up to {upper_hz:.3g} Hz")
    return float(np.abs(20 * np.log10(model[band] / reference[band])).max())
