import numpy as np

from response import MeasureError, waveform

POINTS_PER_PERIOD = 128


def _record(t, v, f0, cycles):
    t, v = waveform(t, v, 4)
    if not f0 > 0.0 or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"bad f0 {f0} or cycle count {cycles}")

    # last whole periods of the record
    start = t[-1] - cycles / f0
    if start < t[0] - 1e-9 / f0:
        raise MeasureError(f"record spans {(t[-1] - t[0]) * f0:.3g} periods, needs {cycles}")
    return t, v, max(start, t[0])


def _cubic(t, v, x):
    """Four-point Lagrange interpolation, which also suits uneven time steps."""
    left = np.clip(np.searchsorted(t, x, side="right") - 2, 0, len(t) - 4)
    nodes = left[:, None] + np.arange(4)
    times = t[nodes]
    values = v[nodes]
    result = np.zeros_like(x)
    for k in range(4):
        weight = np.ones_like(x)
        for m in range(4):
            if m != k:
                weight *= (x - times[:, m]) / (times[:, k] - times[:, m])
        result += weight * values[:, k]
    return result


def hd3_dbc(t, v, f0, cycles):
    cycles = int(cycles)
    t, v, start = _record(t, v, f0, cycles)

    count = POINTS_PER_PERIOD * cycles
    uniform = start + np.arange(count) * (cycles / f0) / count
    samples = _cubic(t, v, uniform)

    # The window holds whole periods, so no taper is applied.
    spectrum = np.fft.rfft(samples - samples.mean())
    first = abs(spectrum[cycles])
    third = abs(spectrum[3 * cycles])

    # A fundamental below 1e-6 of the AC content or 1e-9 of the level is taken as absent.
    floor = max(1e-6 * np.linalg.norm(spectrum), 0.5e-9 * count * np.max(np.abs(samples)))
    if not first > floor:
        raise MeasureError(f"no fundamental at {f0:.6g} Hz")
    if third == 0.0:
        raise MeasureError("third harmonic is exactly zero")
    return 20.0 * np.log10(third / first)


def amplitude_pp(t, v, f0, cycles):
    t, v, start = _record(t, v, f0, int(cycles))
    window = v[t >= start]
    return float(window.max() - window.min())
