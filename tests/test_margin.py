import math

import numpy as np
import pytest
from scipy.special import erfcinv

from bench import margin

STEPS = 16


def triangle(height=0.05, centre=3.0, length=10):
    """A pulse falling linearly to zero one UI either side of its peak."""
    time = np.arange(length * STEPS) / STEPS
    return np.maximum(0.0, height * (1 - np.abs(time - centre)))


def q_of(rate):
    return math.sqrt(2) * erfcinv(2 * rate)


def test_isi_distribution_of_two_cursors():
    levels, probability = margin.isi_distribution([0.010, -0.004], bin_width=1e-3)
    found = {round(level * 1e3): p for level, p in zip(levels, probability) if p > 0}
    assert found == {14: 0.25, 6: 0.25, -6: 0.25, -14: 0.25}


def test_triangle_margin_without_jitter():
    # one neighbour of 0.05|d| against a main of 0.05(1 - |d|): the worst eye is 0.05(1 - 2|d|),
    # met by half the patterns, so 0.5 Q(eye/sigma) = 1e-12 sets the edges
    phase, rate = margin.error_rate(triangle(), STEPS, noise_rms=2e-3, jitter_rms_ui=0.0)
    width, centre = margin.margin(phase, rate)
    edge = (1 - q_of(2e-12) * 2e-3 / 0.05) / 2
    assert width == pytest.approx(2 * edge, abs=0.01)
    assert centre == pytest.approx(0.0, abs=0.01)


def test_noise_and_jitter_close_the_eye():
    phase, rate = margin.error_rate(triangle(), STEPS, noise_rms=2e-3, jitter_rms_ui=0.0)
    clean, _ = margin.margin(phase, rate)
    phase, rate = margin.error_rate(triangle(), STEPS, noise_rms=4e-3, jitter_rms_ui=0.0)
    noisy, _ = margin.margin(phase, rate)
    phase, rate = margin.error_rate(triangle(), STEPS, noise_rms=2e-3, jitter_rms_ui=0.01)
    jittered, _ = margin.margin(phase, rate)
    edge = (1 - q_of(2e-12) * 4e-3 / 0.05) / 2
    assert noisy == pytest.approx(2 * edge, abs=0.01)
    # on an edge of 0.1 V/UI, 0.01 UI rms of jitter adds like 1 mV rms of noise
    edge = (1 - q_of(2e-12) * math.hypot(2e-3, 1e-3) / 0.05) / 2
    assert jittered == pytest.approx(2 * edge, abs=0.01)
    assert jittered < clean - 0.02


def test_dfe_tap_removes_the_first_post_cursor():
    pulse = triangle()
    time = np.arange(len(pulse)) / STEPS
    pulse = pulse + np.interp(time, [3.0, 3.5, 4.0, 4.5, 5.0], [0, 0.02, 0.02, 0.02, 0])
    phase, rate = margin.error_rate(pulse, STEPS, tap=0.0, jitter_rms_ui=0.0)
    without, _ = margin.margin(phase, rate)
    phase, rate = margin.error_rate(pulse, STEPS, tap=0.02, jitter_rms_ui=0.0)
    with_tap, _ = margin.margin(phase, rate)
    assert with_tap > without + 0.1


def test_tap_with_the_wrong_sign_closes_the_eye():
    phase, rate = margin.error_rate(triangle(), STEPS, tap=-0.03, jitter_rms_ui=0.0)
    closed, _ = margin.margin(phase, rate)
    phase, rate = margin.error_rate(triangle(), STEPS, tap=0.0, jitter_rms_ui=0.0)
    open_eye, _ = margin.margin(phase, rate)
    assert closed < open_eye - 0.2


def test_margin_of_a_known_bathtub_in_both_orders():
    phase = np.linspace(-0.5, 0.5, 101)
    rate = 10.0 ** (-20 + 40 * np.abs(phase - 0.1))
    width, centre = margin.margin(phase, rate)
    # open where -20 + 40|p - 0.1| <= -12, so |p - 0.1| <= 0.2
    assert width == pytest.approx(0.4, abs=1e-6)
    assert centre == pytest.approx(0.1, abs=1e-6)
    width, centre = margin.margin(-phase[::-1], rate[::-1])
    assert width == pytest.approx(0.4, abs=1e-6)
    assert centre == pytest.approx(-0.1, abs=1e-6)


def test_closed_eye_has_no_margin():
    phase = np.linspace(-0.5, 0.5, 11)
    width, _ = margin.margin(phase, np.full(11, 1e-3))
    assert width == 0.0


@pytest.mark.parametrize("pulse", [
    np.zeros(10),
    np.full(64, -0.01),
    np.array([0.0] * 20 + [np.nan] + [0.01] * 20),
    np.ones((4, 16)),
])
def test_garbled_pulse_fails(pulse):
    with pytest.raises(ValueError):
        margin.error_rate(pulse, STEPS)


def test_garbled_rate_fails():
    with pytest.raises(ValueError):
        margin.margin(np.linspace(0, 1, 5), np.array([1, 1, np.nan, 1, 1]))
    with pytest.raises(ValueError):
        margin.margin(np.linspace(0, 1, 5), np.ones(4))
    with pytest.raises(ValueError):
        margin.error_rate(triangle(), STEPS, noise_rms=0)
