import numpy as np
import pytest
from scipy import signal

from model import fit

STEP = fit.STEP
BAND = (1e7, 4e10)
FREQUENCY = np.geomspace(BAND[0], BAND[1], 200)


def smooth_step(time, at, rise=8e-12):
    return 0.5 * (1 + np.tanh((time - at) / rise))


def continuous_step(numerator, denominator, steps, oversample=20):
    """Response of a continuous system to a smooth step, at the model's steps."""
    time = np.arange(steps * oversample) * STEP / oversample
    drive = smooth_step(time, 100e-12)
    _, response, _ = signal.lsim(signal.lti(numerator, denominator), drive, time)
    return drive[::oversample], response[::oversample]


def channel_steps(symbols, delay, taps, tail_gain, tail_pole, steps):
    """Reference channel: each symbol held for one UI from a step that is a multiple of 16."""
    output = np.zeros(steps)
    for index, symbol in enumerate(symbols):
        first = index * 16 + delay
        for k, tap in enumerate(taps):
            if first + k < steps:
                output[first + k] += symbol * tap
        tail_start = first + len(taps)
        if tail_start < steps:
            output[tail_start:] += symbol * tail_gain * tail_pole ** np.arange(steps - tail_start)
    return output


def fitted(numerator, denominator):
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * FREQUENCY)
    return fit.fit_block(FREQUENCY, response, BAND)


# first-order RC

@pytest.mark.parametrize("tau", [5e-12, 20e-12, 80e-12])
def test_rc_fitted_and_stepped_follows_its_step_response(tau):
    b, a, error = fitted([1.0], [tau, 1.0])
    assert error < 0.02
    drive, expected = continuous_step([1.0], [tau, 1.0], 300)
    assert np.max(np.abs(fit.filter_steps(b, a, drive) - expected)) < 0.02


def test_rc_fit_tells_a_factor_of_two_in_the_time_constant():
    tau = 20e-12
    b, a, _ = fitted([1.0], [tau, 1.0])
    drive, _ = continuous_step([1.0], [tau, 1.0], 300)
    _, doubled = continuous_step([1.0], [2 * tau, 1.0], 300)
    assert np.max(np.abs(fit.filter_steps(b, a, drive) - doubled)) > 0.15


def test_inverting_rc_keeps_its_sign():
    tau = 20e-12
    b, a, _ = fitted([-2.0], [tau, 1.0])
    assert np.sum(b) / np.sum(a) == pytest.approx(-2.0, rel=0.01)
    drive, expected = continuous_step([-2.0], [tau, 1.0], 300)
    stepped = fit.filter_steps(b, a, drive)
    assert stepped[-1] == pytest.approx(-2.0, rel=0.01)
    assert np.max(np.abs(stepped - expected)) < 0.04


def test_peaking_response_with_a_resonance():
    w0 = 2 * np.pi * 20e9
    numerator = [1 / (2 * np.pi * 3e9), 1.0]
    denominator = np.polymul([1 / w0 ** 2, 1 / (1.2 * w0), 1.0], [1 / (2 * np.pi * 40e9), 1.0])
    b, a, error = fitted(numerator, denominator)
    assert error < 0.02
    assert np.all(np.abs(np.roots(a)) < 1)
    drive, expected = continuous_step(numerator, denominator, 300)
    assert np.max(np.abs(fit.filter_steps(b, a, drive) - expected)) < 0.03 * np.max(np.abs(expected))


def test_fit_refuses_a_response_it_cannot_match():
    rng = np.random.default_rng(3)
    noise = rng.normal(size=len(FREQUENCY)) + 1j * rng.normal(size=len(FREQUENCY))
    with pytest.raises(fit.FitError):
        fit.fit_block(FREQUENCY, noise, BAND, orders=(1, 2))


def test_fit_refuses_garbled_input():
    with pytest.raises(fit.FitError):
        fit.fit_block(FREQUENCY[:5], np.ones(5), BAND)
    with pytest.raises(fit.FitError):
        fit.fit_block(FREQUENCY, np.full(len(FREQUENCY), np.nan), BAND)
    with pytest.raises(fit.FitError):
        fit.vector_fit(FREQUENCY[::-1], np.ones(len(FREQUENCY)), 2)


# DC transfer

def test_transfer_table_takes_out_the_offset_and_keeps_the_shape():
    x = np.linspace(-0.4, 0.4, 21)
    y = 0.003 + 0.18 * np.tanh(1.1 * x / 0.18)
    table = fit.transfer_table(x, y, 41)
    assert table["offset"] == pytest.approx(0.003, abs=1e-9)
    assert table["start"] == pytest.approx(-0.4) and table["step"] == pytest.approx(0.02)
    assert table["values"][20] == pytest.approx(0.0, abs=1e-9)
    assert table["values"][-1] == pytest.approx(0.18 * np.tanh(1.1 * 0.4 / 0.18), rel=1e-6)
    assert table["slope"] == pytest.approx(1.1, rel=0.02)


def test_transfer_table_refuses_a_falling_or_one_sided_sweep():
    x = np.linspace(-0.4, 0.4, 21)
    with pytest.raises(fit.FitError):
        fit.transfer_table(x, -x, 41)
    with pytest.raises(fit.FitError):
        fit.transfer_table(x + 0.5, x, 41)
    with pytest.raises(fit.FitError):
        fit.transfer_table(x, np.where(x > 0, np.nan, x), 41)


# channel

def test_known_pulse_through_the_channel_taps():
    # a pulse response of three cursors, 5 steps of bulk delay, sampled on a 1 ps grid
    time = np.arange(0, 60 * fit.UI, 1e-12)
    start = 2 * fit.UI
    cursors = {0: 0.1, 1: 0.05, 2: -0.02}
    response = np.zeros_like(time)
    for k, value in cursors.items():
        at = start + 5 * STEP + k * fit.UI
        response += value * np.exp(-0.5 * ((time - at - 8 * STEP) / 10e-12) ** 2)
    response += 1e-4 * np.exp(-np.maximum(time - start - 20 * fit.UI, 0) / 30e-12) * (time > start + 20 * fit.UI)
    delay, taps, tail_gain, tail_pole = fit.pulse_to_taps(time, response, start, length_ui=24)
    assert 0 < delay <= 12
    peak = delay + int(np.argmax(taps))
    assert peak == 5 + 8

    # 1, 0, 1 sent: the second 1 adds its own pulse two UI later
    steps = 60 * 16
    out = channel_steps([1, 0, 1], delay, taps, tail_gain, tail_pole, steps)
    assert out[peak] == pytest.approx(0.1, abs=2e-3)
    assert out[peak + 2 * 16] == pytest.approx(0.1 - 0.02, abs=2e-3)
    assert out[peak + 16] == pytest.approx(0.05, abs=2e-3)

    # a -1 symbol mirrors the pulse
    assert np.allclose(channel_steps([-1], delay, taps, tail_gain, tail_pole, steps),
                       -channel_steps([1], delay, taps, tail_gain, tail_pole, steps))


def test_pulse_that_never_decays_is_refused():
    time = np.arange(0, 40 * fit.UI, 1e-12)
    response = np.where(time > 3 * fit.UI, 0.1, 0.0)
    with pytest.raises(fit.FitError):
        fit.pulse_to_taps(time, response, 2 * fit.UI, length_ui=24)


def test_coupling_time_constant_from_a_high_pass():
    frequency = np.geomspace(1e3, 1e8, 200)
    tau = 1.2e-6
    gain = np.abs(1j * 2 * np.pi * frequency * tau / (1 + 1j * 2 * np.pi * frequency * tau))
    assert fit.fit_coupling(frequency, gain) == pytest.approx(tau, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.fit_coupling(frequency[150:], gain[150:])
