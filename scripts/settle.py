import numpy as np

from response import MeasureError, waveform

POINTS_PER_PERIOD = 400
HOP_POINTS = POINTS_PER_PERIOD // 10
TAIL = 1e-6
TAIL_WINDOWS = 5
STEADY_MIN_PP = 10e-3
BAND_DB = 1.0


def _record(t, v, f0):
    t, v = waveform(t, v)
    if not (np.isfinite(f0) and f0 > 0.0):
        raise MeasureError(f"bad f0 {f0}")
    return t, v


def _tolerance(f0):
    """Slack for comparing window edges, far below the grid step."""
    return 1e-3 / (f0 * POINTS_PER_PERIOD)


# WINDOWS

def window_amplitudes(t, v, f0):
    """Start times and peak-to-peak amplitudes of one-period windows every tenth of a period."""
    t, v = _record(t, v, f0)
    step = 1.0 / (f0 * POINTS_PER_PERIOD)
    points = int(np.floor((t[-1] - t[0]) / step + 1e-6)) + 1
    if points < POINTS_PER_PERIOD + 1:
        raise MeasureError(f"record spans {(t[-1] - t[0]) * f0:.3g} periods, needs at least one")
    samples = np.interp(t[0] + np.arange(points) * step, t, v)

    # Each window holds both of its ends, POINTS_PER_PERIOD + 1 samples.
    windows = np.lib.stride_tricks.sliding_window_view(samples, POINTS_PER_PERIOD + 1)[::HOP_POINTS]
    starts = t[0] + np.arange(len(windows)) * HOP_POINTS * step
    return starts, windows.max(axis=1) - windows.min(axis=1)


def _levels_db(amplitudes, steady):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(amplitudes / steady)


def _steady(starts, amplitudes, t_end, f0):
    period = 1.0 / f0
    tail_start = t_end - TAIL
    slack = _tolerance(f0)
    inside = (starts >= tail_start - slack) & (starts + period <= t_end + slack)
    count = int(np.count_nonzero(inside))
    if count < TAIL_WINDOWS:
        raise MeasureError(f"last {TAIL * 1e6:g} us holds {count} whole windows, needs {TAIL_WINDOWS}")
    steady = float(np.median(amplitudes[inside]))
    if steady < STEADY_MIN_PP:
        raise MeasureError(f"no output: steady amplitude {steady * 1e3:.3g} mVpp "
                           f"under {STEADY_MIN_PP * 1e3:g} mVpp")
    return steady, tail_start


def steady_amplitude(t, v, f0):
    """Median peak-to-peak amplitude of the windows wholly within the last microsecond."""
    starts, amplitudes = window_amplitudes(t, v, f0)
    return _steady(starts, amplitudes, np.asarray(t, dtype=float)[-1], f0)[0]


def _after_step(t, v, t_step, f0):
    t, v = _record(t, v, f0)
    period = 1.0 / f0
    if not np.isfinite(t_step) or t_step < t[0] or t_step + period > t[-1] - TAIL + _tolerance(f0):
        raise MeasureError(f"record {t[0]:.6g}..{t[-1]:.6g} s too short for a step at {t_step:.6g} s "
                           f"plus one period and a {TAIL * 1e6:g} us tail")
    starts, amplitudes = window_amplitudes(t, v, f0)
    steady, tail_start = _steady(starts, amplitudes, t[-1], f0)
    return starts, amplitudes, steady, tail_start


# STEP MEASUREMENTS

def settling_time(t, v, t_step, f0):
    """Time from t_step to the end of the last window outside +-1 dB of the steady amplitude."""
    starts, amplitudes, steady, tail_start = _after_step(t, v, t_step, f0)
    period = 1.0 / f0
    slack = _tolerance(f0)
    judged = starts >= t_step - slack
    starts, levels = starts[judged], _levels_db(amplitudes[judged], steady)
    out = np.nonzero(np.abs(levels) > BAND_DB)[0]
    if len(out) == 0:
        return float(starts[0] + period - t_step)

    end = starts[out[-1]] + period
    if end > tail_start + slack:
        raise MeasureError(f"not settled: the window ending at {end * 1e6:.4g} us, inside the last "
                           f"{TAIL * 1e6:g} us, is {levels[out[-1]]:+.2f} dB from the steady "
                           f"{steady * 1e3:.4g} mVpp")
    return float(end - t_step)


def step_disturbance_db(t, v, t_step, f0):
    """Largest |amplitude / steady| in dB over the windows from one period before the step to the tail."""
    starts, amplitudes, steady, tail_start = _after_step(t, v, t_step, f0)
    period = 1.0 / f0
    slack = _tolerance(f0)
    judged = (starts >= t_step - period - slack) & (starts + period <= tail_start + slack)
    if not np.any(judged):
        raise MeasureError(f"no whole window between {t_step - period:.6g} s and the tail")
    levels = np.abs(_levels_db(amplitudes[judged], steady))
    worst = int(np.argmax(levels))
    if not np.isfinite(levels[worst]):
        raise MeasureError(f"window at {starts[judged][worst] * 1e6:.4g} us is flat")
    return float(levels[worst])
