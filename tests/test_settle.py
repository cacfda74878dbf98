import numpy as np
import pytest

from response import MeasureError
from settle import settling_time, steady_amplitude, step_disturbance_db, window_amplitudes

F0 = 5e6
T = 1.0 / F0
WAKE = 20e-9
STEP = 1.5e-6
AMPLITUDE = 0.1
DC = 0.9
# time for 1 - exp(-t / tau) to come within 1 dB of 1, in tau
ONE_DB_TAUS = -np.log(1.0 - 10.0 ** (-1.0 / 20.0))


def axis(stop=5e-6, seed=3):
    """Uneven time steps of 0.3 to 1.5 ns, ending on stop, as ngspice writes them."""
    steps = np.random.default_rng(seed).uniform(0.3e-9, 1.5e-9, int(stop / 0.3e-9) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1e-9], stop)


def tone(t, start=0.0, phase=0.4, amplitude=AMPLITUDE):
    return amplitude * np.sin(2.0 * np.pi * F0 * (t - start) + phase)


def rising(t, tau, start=WAKE, phase=0.4):
    """Tone whose envelope rises as 1 - exp(-t / tau) from zero at start."""
    elapsed = np.clip(t - start, 0.0, None)
    return DC + (1.0 - np.exp(-elapsed / tau)) * tone(t, start, phase)


def bump(t, begin, end, db, phase=0.4):
    """Tone scaled by db between begin and end."""
    gain = np.where((t >= begin) & (t < end), 10.0 ** (db / 20.0), 1.0)
    return DC + gain * tone(t, phase=phase)


# WINDOWS

def test_windows_every_tenth_of_a_period():
    t = axis()
    starts, amplitudes = window_amplitudes(t, DC + tone(t), F0)
    assert len(starts) == 241
    assert starts[1] - starts[0] == pytest.approx(T / 10.0)
    assert starts[-1] + T == pytest.approx(5e-6)
    assert amplitudes == pytest.approx(2.0 * AMPLITUDE, rel=1e-3)


def test_moving_dc_inflates_the_amplitude():
    t = axis()
    starts, amplitudes = window_amplitudes(t, DC + 0.05 * t / T, F0)
    assert amplitudes == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("amplitude, passes", [(6e-3, True), (4e-3, False)])
def test_no_output_limit_is_10_mvpp(amplitude, passes):
    t = axis()
    v = DC + tone(t, amplitude=amplitude)
    if passes:
        assert steady_amplitude(t, v, F0) == pytest.approx(2.0 * amplitude, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="no output"):
            steady_amplitude(t, v, F0)


def test_steady_is_the_tail_median():
    t = axis()
    v = bump(t, 0.0, 4e-6, 6.0)
    v[t > 4.9e-6] = DC + 3.0 * tone(t[t > 4.9e-6])
    assert steady_amplitude(t, v, F0) == pytest.approx(2.0 * AMPLITUDE, rel=1e-3)


# SETTLING

@pytest.mark.parametrize("tau", [150e-9, 300e-9, 600e-9])
@pytest.mark.parametrize("phase", [0.0, 0.4, 2.0])
def test_exponential_envelope(tau, phase):
    assert ONE_DB_TAUS == pytest.approx(2.216, abs=5e-3)
    t = axis()
    settle = settling_time(t, rising(t, tau, phase=phase), WAKE, F0)
    crossing = ONE_DB_TAUS * tau
    assert crossing - T / 10.0 <= settle <= crossing + T + T / 10.0


@pytest.mark.parametrize("envelope", ["growing", "beating"])
def test_never_settles(envelope):
    t = axis()
    if envelope == "growing":
        v = DC + np.exp((t - 5e-6) / 1e-6) * tone(t)
    else:
        v = DC + (1.0 + 0.3 * np.sin(2.0 * np.pi * 1e6 * t)) * tone(t)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, v, WAKE, F0)


@pytest.mark.parametrize("step", [WAKE, STEP, STEP + 7e-9])
def test_steady_tone(step):
    t = axis()
    v = DC + tone(t)
    settle = settling_time(t, v, step, F0)
    assert T - 1e-15 <= settle <= T + T / 10.0
    if step == WAKE:
        assert settle == pytest.approx(T, abs=1e-15)
    assert step_disturbance_db(t, v, step, F0) < 0.02


def test_dc_step_not_settled_while_moving():
    # The tone holds its amplitude; the level ramps 0.1 V a period until 1.2 us.
    t = axis()
    ramp_end = 1.2e-6
    level = 0.1 * np.clip(t - WAKE, 0.0, ramp_end - WAKE) / T
    settle = settling_time(t, DC + level + tone(t), WAKE, F0)
    moving = ramp_end - WAKE
    assert moving - T / 5.0 <= settle <= moving + T + T / 10.0


def test_dc_step_alone():
    t = axis()
    level = np.where(t < 1e-6, 0.0, -0.5)
    settle = settling_time(t, DC + level + tone(t), WAKE, F0)
    assert settle == pytest.approx(1e-6 + T - WAKE, abs=T / 10.0 + 1e-12)


def test_settling_ignores_windows_before_the_step():
    t = axis()
    v = bump(t, 0.0, 1.0e-6, 10.0)
    assert settling_time(t, v, 1.2e-6, F0) == pytest.approx(T, abs=1e-12)
    assert 1.0e-6 - WAKE <= settling_time(t, v, WAKE, F0) <= 1.0e-6 - WAKE + T


def test_last_out_window_at_the_tail():
    # windows touching a 6 dB bump are out; they end before the tail or inside it
    t = axis()
    settle = settling_time(t, bump(t, 3.6e-6, 3.8e-6, 6.0), WAKE, F0)
    assert 3.8e-6 - WAKE <= settle <= 4.0e-6 - WAKE
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, bump(t, 3.8e-6, 3.9e-6, 6.0), WAKE, F0)


# DISTURBANCE

@pytest.mark.parametrize("db", [3.0, -3.0, 8.0])
@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_bump_of_known_size(db, phase):
    t = axis(stop=3e-6)
    v = bump(t, 1.55e-6, 1.85e-6, db, phase)
    assert step_disturbance_db(t, v, STEP, F0) == pytest.approx(abs(db), abs=0.1)


def test_bump_outside_judged_windows():
    t = axis(stop=3e-6)
    # ending before one period ahead of the step, and inside the tail
    assert step_disturbance_db(t, bump(t, 0.2e-6, 1.29e-6, 6.0), STEP, F0) < 0.02
    v = bump(t, 2.0e-6, 2.2e-6, 6.0)
    assert step_disturbance_db(t, v, STEP, F0) < 0.02
    # one period ahead of the step counts
    assert step_disturbance_db(t, bump(t, 1.3e-6, 1.52e-6, 6.0), STEP, F0) == pytest.approx(6.0, abs=0.1)


def test_gain_change_at_the_step_counts():
    # steady after the step is the reference, so the old code's level shows
    t = axis(stop=3e-6)
    v = bump(t, 0.0, STEP, -2.0)
    assert step_disturbance_db(t, v, STEP, F0) == pytest.approx(2.0, abs=0.1)


def test_flat_window_is_an_error():
    t = axis(stop=3e-6)
    v = bump(t, 1.5e-6, 1.8e-6, 0.0)
    v[(t >= 1.5e-6) & (t < 1.8e-6)] = DC
    with pytest.raises(MeasureError, match="flat"):
        step_disturbance_db(t, v, STEP, F0)


# BAD RECORDS

@pytest.mark.parametrize("measure", [settling_time, step_disturbance_db])
@pytest.mark.parametrize("stop, step", [(1.2e-6, WAKE), (2.6e-6, STEP), (3e-6, -1e-9), (3e-6, np.nan)])
def test_record_too_short(measure, stop, step):
    t = axis(stop=stop)
    with pytest.raises(MeasureError, match="too short"):
        measure(t, DC + tone(t), step, F0)


def test_just_long_enough():
    t = axis(stop=WAKE + T + 1e-6)
    assert settling_time(t, DC + tone(t), WAKE, F0) == pytest.approx(T, abs=1e-12)


def test_too_few_tail_windows():
    t = axis(stop=0.27e-6)
    with pytest.raises(MeasureError, match="windows"):
        steady_amplitude(t, DC + tone(t), F0)
    t = axis(stop=0.15e-6)
    with pytest.raises(MeasureError, match="period"):
        steady_amplitude(t, DC + tone(t), F0)


@pytest.mark.parametrize("measure", [settling_time, step_disturbance_db])
def test_bad_samples(measure):
    t = axis()
    v = DC + tone(t)
    for bad in (np.nan, np.inf):
        broken = v.copy()
        broken[2000] = bad
        with pytest.raises(MeasureError, match="finite"):
            measure(t, broken, STEP, F0)
    unordered = t.copy()
    unordered[2000] = unordered[1999]
    with pytest.raises(MeasureError, match="increasing"):
        measure(unordered, v, STEP, F0)
    with pytest.raises(MeasureError, match="shape"):
        measure(t, v[:-1], STEP, F0)
