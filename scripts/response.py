import numpy as np

HALF_POWER_DB = 10.0 * np.log10(2.0)
BAND_DEG = 5.0


class MeasureError(Exception):
    pass


# INPUT CHECKS

def waveform(t, v, least_points=2):
    """A transient record as float arrays, checked for shape, finite values and rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < least_points:
        raise MeasureError(f"time and signal differ in shape or are too short: {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _sweep(freq, h):
    freq = np.asarray(freq)
    h = np.asarray(h)
    if np.iscomplexobj(freq):
        if np.any(freq.imag):
            raise MeasureError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    h = h.astype(complex)
    if freq.ndim != 1 or h.ndim != 1 or len(freq) != len(h):
        raise MeasureError(f"frequency and response differ in shape: {freq.shape}, {h.shape}")
    if len(freq) < 5:
        raise MeasureError(f"sweep has {len(freq)} points, needs at least 5")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("sweep holds a value that is not finite")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequencies are not positive and strictly increasing")
    if np.any(np.abs(h) == 0.0):
        raise MeasureError("response is exactly zero at some frequency")
    return freq, h


def _cross(x, y, i, level):
    """Point where y reaches level between samples i and i + 1, linear in x."""
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return x[i] + fraction * (x[i + 1] - x[i]), fraction


# BAND-PASS

def bandpass(freq, h):
    freq, h = _sweep(freq, h)
    logf = np.log10(freq)
    gain = 20.0 * np.log10(np.abs(h))

    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(gain) - 1:
        raise MeasureError(f"peak at the sweep end ({freq[peak]:.6g} Hz)")

    # parabola through the three points around the peak
    x = logf[peak - 1:peak + 2]
    y = gain[peak - 1:peak + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    offset = -b / (2.0 * a) if a < 0.0 else 0.0
    offset = float(np.clip(offset, x[0] - x[1], x[2] - x[1]))
    fc = 10.0 ** (x[1] + offset)
    gain_db = a * offset ** 2 + b * offset + c

    # half-power points nearest the peak
    level = gain_db - HALF_POWER_DB
    below = np.nonzero(gain[:peak] < level)[0]
    above = np.nonzero(gain[peak + 1:] < level)[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB point below the peak")
    if len(above) == 0:
        raise MeasureError("no -3 dB point above the peak")
    lo = below[-1]
    hi = peak + 1 + above[0]
    f_lo = 10.0 ** _cross(logf, gain, lo, level)[0]
    f_hi = 10.0 ** _cross(logf, gain, hi - 1, level)[0]

    return {"fc": fc, "gain_db": gain_db, "f_lo": f_lo, "f_hi": f_hi,
            "q": fc / (f_hi - f_lo)}


# LOSSY INTEGRATOR

def _band_edge(x, deviation, start, step):
    """Walk from index start until |deviation| exceeds the limit, return the crossing."""
    index = start
    while 0 <= index + step < len(x):
        if abs(deviation[index + step]) > BAND_DEG:
            outer = index + step
            limit = np.copysign(BAND_DEG, deviation[outer])
            lower = min(index, outer)
            return 10.0 ** _cross(x, deviation, lower, limit)[0]
        index += step
    raise MeasureError("phase band reaches the end of the sweep")


def integrator(freq, h, g0_hz=100.0):
    freq, h = _sweep(freq, h)
    if abs(freq[0] - g0_hz) > 0.02 * g0_hz:
        raise MeasureError(f"sweep starts at {freq[0]:.6g} Hz, not at {g0_hz:.6g} Hz")
    logf = np.log10(freq)
    gain = 20.0 * np.log10(np.abs(h))

    # principal value at the first point, unwrapped from there
    phase = np.angle(h, deg=True)
    if phase[0] <= -180.0:
        phase[0] += 360.0
    phase = np.unwrap(phase, period=360.0)

    # A node with negative resistance keeps the magnitude but moves the DC phase near 180 deg.
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"phase at {freq[0]:.6g} Hz is {phase[0]:.1f} deg, Req < 0")

    falls = np.nonzero((gain[:-1] >= 0.0) & (gain[1:] < 0.0))[0]
    if len(falls) == 0:
        raise MeasureError("gain never falls through 0 dB")
    below = falls[0]
    x_fu, fraction = _cross(logf, gain, below, 0.0)
    phase_fu = phase[below] + fraction * (phase[below + 1] - phase[below])

    band_lo = band_hi = None
    if abs(phase_fu + 90.0) <= BAND_DEG:
        # insert fu so the walk starts from a point inside the band
        x = np.insert(logf, below + 1, x_fu)
        deviation = np.insert(phase + 90.0, below + 1, phase_fu + 90.0)
        band_lo = _band_edge(x, deviation, below + 1, -1)
        band_hi = _band_edge(x, deviation, below + 1, +1)

    return {"g0_db": gain[0], "fu": 10.0 ** x_fu, "phase_fu_deg": phase_fu,
            "phase_err_deg": abs(phase_fu + 90.0), "band_lo": band_lo, "band_hi": band_hi}
