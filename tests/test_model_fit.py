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


# a block behind another: the summer behind the tra

CASCADE_BAND = (1e7, 8e10)
CASCADE_FREQUENCY = np.geomspace(CASCADE_BAND[0], 1e11, 240)
TRA = ([3.5], [1 / (2 * np.pi * 20e9) ** 2, 1 / (0.8 * 2 * np.pi * 20e9), 1.0])
SUMMER_POLE = [1 / (2 * np.pi * 150e9), 1.0]
SUMMER_DELAY = 1.25e-12


def summer_response(gain, delay, frequency=CASCADE_FREQUENCY):
    omega = 2 * np.pi * frequency
    return gain * np.exp(-1j * omega * delay) / (1j * omega * SUMMER_POLE[0] + 1)


def tra_fit():
    _, response = signal.freqs(*TRA, 2 * np.pi * CASCADE_FREQUENCY)
    b, a, _ = fit.fit_block(CASCADE_FREQUENCY, response, (1e7, 4e10))
    return response, (b, a)


def cascade_step(gain, delay, steps=300, oversample=20):
    """The continuous tra and summer's response to a smooth step, at the model's steps."""
    numerator = gain * np.polymul(TRA[0], [1.0])
    denominator = np.polymul(TRA[1], SUMMER_POLE)
    time = np.arange(steps * oversample) * STEP / oversample
    drive = smooth_step(time, 100e-12)
    _, response, _ = signal.lsim(signal.lti(numerator, denominator), drive, time)
    return drive[::oversample], np.interp(time - delay, time, response)[::oversample]


def test_summer_behind_the_tra_follows_the_stepped_cascade():
    tra, tra_filter = tra_fit()
    b, a, error = fit.fit_cascade(CASCADE_FREQUENCY, tra, summer_response(0.85, SUMMER_DELAY), tra_filter,
                                  CASCADE_BAND)
    assert error < 0.02
    assert np.sum(b) / np.sum(a) == pytest.approx(0.85, rel=0.02)
    drive, expected = cascade_step(0.85, SUMMER_DELAY)
    stepped = fit.filter_steps(b, a, fit.filter_steps(*tra_filter, drive))
    peak = np.max(np.abs(expected))
    assert np.max(np.abs(stepped - expected)) < 0.02 * peak

    # twice the delay or twice the gain is told apart
    _, late = cascade_step(0.85, 2 * SUMMER_DELAY)
    assert np.max(np.abs(stepped - late)) > 0.05 * peak
    _, doubled = cascade_step(1.7, SUMMER_DELAY)
    assert np.max(np.abs(stepped - doubled)) > 0.5 * peak


def test_inverting_summer_keeps_its_sign_on_the_cascade():
    tra, tra_filter = tra_fit()
    b, a, error = fit.fit_cascade(CASCADE_FREQUENCY, tra, summer_response(-0.85, SUMMER_DELAY), tra_filter,
                                  CASCADE_BAND)
    assert error < 0.02
    assert np.sum(b) / np.sum(a) == pytest.approx(-0.85, rel=0.02)
    drive, expected = cascade_step(-0.85, SUMMER_DELAY)
    stepped = fit.filter_steps(b, a, fit.filter_steps(*tra_filter, drive))
    assert stepped[-1] == pytest.approx(-0.85 * 3.5, rel=0.02)
    assert np.max(np.abs(stepped - expected)) < 0.02 * np.max(np.abs(expected))


def test_cascade_error_is_the_worst_over_the_band_wherever_it_lies():
    tra, tra_filter = tra_fit()
    summer = summer_response(0.85, SUMMER_DELAY)
    inside = CASCADE_FREQUENCY <= CASCADE_BAND[1]
    errors = []
    for where in (1e8, 6e10):
        # a narrow notch that no low order follows, once near the bottom and once near the top
        notch = 1 - 0.5 * np.exp(-0.5 * (np.log(CASCADE_FREQUENCY / where) / 0.02) ** 2)
        with pytest.raises(fit.FitError):
            fit.fit_cascade(CASCADE_FREQUENCY, tra, summer * notch, tra_filter, CASCADE_BAND, orders=(1, 2))
        b, a, error = fit.fit_cascade(CASCADE_FREQUENCY, tra, summer * notch, tra_filter, CASCADE_BAND,
                                      orders=(1, 2), tolerance=1.0)
        cascade = (tra * summer * notch)[inside]
        stepped = (fit.difference_response(*tra_filter, CASCADE_FREQUENCY[inside])
                   * fit.difference_response(b, a, CASCADE_FREQUENCY[inside]))
        assert error == pytest.approx(np.max(np.abs(stepped - cascade)) / np.max(np.abs(cascade)), rel=1e-9)
        errors.append(error)
    # the notch counts by the cascade's level there, which the tra brings down at 60 GHz
    assert errors[0] > 0.3 and 0.02 < errors[1] < 0.1


def test_cascade_that_rings_above_the_band_is_refused():
    # a first block whose stepped filter peaks at 90 GHz, above the band that the fit sees
    angle = 2 * np.pi * 90e9 * STEP
    a = np.array([1.0, -2 * 0.97 * np.cos(angle), 0.97 ** 2])
    b = np.array([np.sum(a)])
    frequency = np.geomspace(1e7, 4e10, 120)
    first = fit.difference_response(b, a, frequency)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(frequency, first, summer_response(0.85, SUMMER_DELAY, frequency), (b, a), (1e7, 4e10))


def test_cascade_refuses_garbled_or_missing_input():
    tra, tra_filter = tra_fit()
    summer = summer_response(0.85, SUMMER_DELAY)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, np.where(CASCADE_FREQUENCY > 1e9, np.nan, summer), tra_filter,
                        CASCADE_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, summer[:-1], tra_filter, CASCADE_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, summer, (tra_filter[0], []), CASCADE_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, summer, (tra_filter[0] * np.nan, tra_filter[1]), CASCADE_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, np.zeros(len(summer)), tra_filter, CASCADE_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY, tra, summer, tra_filter, (1e7, 1.1e11))
    with pytest.raises(fit.FitError):
        fit.fit_cascade(CASCADE_FREQUENCY[:5], tra[:5], summer[:5], tra_filter, CASCADE_BAND)
