import math

import numpy as np
import pytest

from ancor import gainstep

UI = 800e-12
STEP = 5e-12


def square(bits, one, zero, delay=0.0, t_stop=None):
    """A 1010 wave whose levels are functions of time; a "1" pulls it low."""
    t_stop = t_stop if t_stop is not None else len(bits) * UI
    t = np.arange(0, t_stop, STEP)
    index = np.clip(((t - delay) // UI).astype(int), 0, len(bits) - 1)
    bit = np.asarray(bits)[index]
    return t, np.where(bit == 1, one(t), zero(t))


def exponential_step(tau_ui, switch_ui=4.3, bits=40):
    switched = switch_ui * UI
    tau = tau_ui * UI

    def one(t):
        return 0.6 + np.where(t > switched, -0.4 * np.exp(-(t - switched) / tau), -0.4)

    def zero(t):
        return 0.9 + np.where(t > switched, 0.4 * np.exp(-(t - switched) / tau), 0.4)

    t, wave = square(gainstep.alternating(bits), one, zero)
    return t, wave, switched


# settling

@pytest.mark.parametrize("tau_ui", [1.5, 2.0, 4.0])
def test_known_exponential_step(tau_ui):
    t, wave, switched = exponential_step(tau_ui)
    settle, swing, _ = gainstep.settling(t, wave, 0.0, gainstep.alternating(40), UI, switched)
    # 0.4 V of error decays to 10 % of the 0.3 V swing after tau ln(0.4 / 0.03)
    crossing = tau_ui * math.log(0.4 / 0.03)
    assert swing == pytest.approx(0.3, rel=2e-3)
    assert crossing <= settle <= crossing + 1.0


def test_slower_step_settles_later():
    fast = gainstep.settling(*exponential_step(2.0)[:2], 0.0, gainstep.alternating(40), UI,
                             4.3 * UI)[0]
    slow = gainstep.settling(*exponential_step(4.0)[:2], 0.0, gainstep.alternating(40), UI,
                             4.3 * UI)[0]
    assert slow > fast + 3


def test_swapped_levels_fail():
    t, wave, switched = exponential_step(2.0)
    with pytest.raises(gainstep.GainstepError, match="swapped"):
        gainstep.settling(t, 1.5 - wave, 0.0, gainstep.alternating(40), UI, switched)


def test_wave_that_never_settles_fails():
    def one(t):
        return 0.2 + 0.3 * t / (40 * UI)

    def zero(t):
        return np.full(t.shape, 0.9)

    t, wave = square(gainstep.alternating(40), one, zero)
    with pytest.raises(gainstep.GainstepError, match="not settled"):
        gainstep.settling(t, wave, 0.0, gainstep.alternating(40), UI, 4.3 * UI)


def test_slow_exponential_fails_rather_than_reading_short():
    t, wave, switched = exponential_step(20.0)
    with pytest.raises(gainstep.GainstepError, match="not settled"):
        gainstep.settling(t, wave, 0.0, gainstep.alternating(40), UI, switched)


def test_stuck_wave_fails():
    def level(t):
        return np.full(t.shape, 0.8)

    t, wave = square(gainstep.alternating(40), level, lambda t: level(t) + 0.002)
    with pytest.raises(gainstep.GainstepError, match="below"):
        gainstep.settling(t, wave, 0.0, gainstep.alternating(40), UI, 4.3 * UI, min_swing=0.06)


def test_switch_in_final_window_fails():
    t, wave, _ = exponential_step(2.0)
    with pytest.raises(gainstep.GainstepError, match="final window"):
        gainstep.settling(t, wave, 0.0, gainstep.alternating(40), UI, 35 * UI)


@pytest.mark.parametrize("delay, expected", [(0.0, 0.5), (0.3, 0.8)])
def test_phase_follows_the_delay(delay, expected):
    bits = gainstep.alternating(24)
    t = np.arange(0, 24 * UI, STEP)
    position = (t - delay * UI) / UI
    index = np.clip(np.floor(position).astype(int), 0, 23)
    sign = np.where(np.asarray(bits)[index] == 1, -1.0, 1.0)
    # each bit a half sine, widest at its centre
    wave = 0.55 + 0.35 * sign * np.sin(np.pi * (position - np.floor(position)))
    assert gainstep.sample_phase(t, wave, 0.0, bits, UI, 8) == pytest.approx(expected, abs=0.04)


# threshold

@pytest.mark.parametrize("threshold, expected", [(1.18, 10.0), (1.12, -10.0)])
def test_threshold_error_sign(threshold, expected):
    bits = gainstep.alternating(32)
    t, signal = square(bits, lambda t: np.full(t.shape, 1.0), lambda t: np.full(t.shape, 1.3))
    level = np.full(t.shape, threshold)
    error, swing = gainstep.threshold_error(t, signal, level, 0.0, bits, UI)
    assert error == pytest.approx(expected, abs=1e-6)
    assert swing == pytest.approx(0.3)


def test_threshold_error_with_swapped_levels_fails():
    bits = gainstep.alternating(32)
    t, signal = square(bits, lambda t: np.full(t.shape, 1.3), lambda t: np.full(t.shape, 1.0))
    with pytest.raises(gainstep.GainstepError, match="swapped"):
        gainstep.threshold_error(t, signal, np.full(t.shape, 1.15), 0.0, bits, UI)


# edges

def test_pulse_width_known():
    t = np.arange(0, 30 * UI, STEP)
    wave = np.where((t > 3 * UI) & (t < 12.6 * UI), 1.8, 0.0)
    assert gainstep.pulse_width(t, wave, 0.9, 0.0) / UI == pytest.approx(9.6, abs=0.01)


def test_missing_pulse_fails():
    t = np.arange(0, 30 * UI, STEP)
    with pytest.raises(gainstep.GainstepError, match="no rise"):
        gainstep.pulse_width(t, np.zeros(t.size), 0.9, 0.0)


def test_switch_time_takes_the_requested_edge():
    t = np.arange(0, 30 * UI, STEP)
    wave = np.where((t > 3 * UI) & (t < 12 * UI), 1.8, 0.0)
    assert gainstep.switch_time(t, wave, 0.9, "rise", 0.0) / UI == pytest.approx(3, abs=0.01)
    assert gainstep.switch_time(t, wave, 0.9, "fall", 0.0) / UI == pytest.approx(12, abs=0.01)
    with pytest.raises(gainstep.GainstepError):
        gainstep.switch_time(t, wave, 0.9, "rise", 5 * UI)
