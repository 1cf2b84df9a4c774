"""Statistical eye of a pulse response: error rate against sampling phase, and the timing margin."""

import math

import numpy as np
from scipy.special import erfc

# phase grid, points per UI
PHASES = 256
# voltage grid of the ISI distribution
BIN = 20e-6
# cursors smaller than this change no figure and are left out
CURSOR_FLOOR = 1e-6


def _pulse(values, steps_per_ui):
    pulse = np.asarray(values, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 * steps_per_ui:
        raise ValueError("the pulse response must be a vector at least two UI long")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse response holds NaN or infinity")
    if steps_per_ui < 2 or int(steps_per_ui) != steps_per_ui:
        raise ValueError(f"steps per UI {steps_per_ui} must be a whole number of at least 2")
    if pulse.max() <= 0:
        raise ValueError("the pulse response has no positive main cursor")
    return pulse


def cursors(pulse, steps_per_ui, phases=PHASES):
    """Cursors at each phase: row p, column k is the pulse at (peak + k + p/phases - 1/2) UI.

    Phases are taken about the pulse's peak, and the columns run over every whole UI of the
    record on either side of it. Returns (values, main column, peak time in UI).
    """
    pulse = _pulse(pulse, steps_per_ui)
    peak = int(np.argmax(pulse)) / steps_per_ui
    time = np.arange(len(pulse)) / steps_per_ui
    first = -int(math.floor(peak))
    last = int(math.floor(time[-1] - peak))
    offsets = np.arange(first, last + 1)
    phase = np.arange(phases) / phases - 0.5
    at = peak + offsets[None, :] + phase[:, None]
    values = np.interp(at, time, pulse, left=0.0, right=0.0)
    return values, int(-first), peak


def isi_distribution(others, bin_width=BIN):
    """Probabilities of the ISI sum over every pattern of equiprobable +/-1 bits.

    Returns (levels, probabilities) on a grid of bin_width.
    """
    others = np.asarray(others, dtype=float)
    others = others[np.abs(others) >= CURSOR_FLOOR]
    span = int(math.ceil(np.sum(np.abs(others)) / bin_width)) + 1
    probability = np.zeros(2 * span + 1)
    probability[span] = 1.0
    for value in others:
        shift = int(round(value / bin_width))
        if shift == 0:
            continue
        moved = np.zeros_like(probability)
        if shift > 0:
            moved[shift:] += 0.5 * probability[:-shift]
            moved[:-shift] += 0.5 * probability[shift:]
        else:
            moved[:shift] += 0.5 * probability[-shift:]
            moved[-shift:] += 0.5 * probability[:shift]
        probability = moved
    levels = (np.arange(len(probability)) - span) * bin_width
    return levels, probability


def error_rate(pulse, steps_per_ui, tap=0.0, threshold=0.0, noise_rms=2e-3, jitter_rms_ui=0.01,
               phases=PHASES):
    """Error rate against sampling phase, from -1/2 to 1/2 UI about the pulse's peak.

    The symbols are +/-1 times the pulse, the DFE takes tap off the first post-cursor, the
    noise is Gaussian at the slicer input and the random jitter Gaussian on the sampling phase.
    """
    if not noise_rms > 0:
        raise ValueError(f"noise {noise_rms} V rms must be positive")
    if jitter_rms_ui < 0:
        raise ValueError(f"jitter {jitter_rms_ui} UI rms is negative")
    values, main, _ = cursors(pulse, steps_per_ui, phases)

    rate = np.empty(phases)
    for index in range(phases):
        row = values[index].copy()
        level = row[main]
        if main + 1 < len(row):
            row[main + 1] -= tap
        others = np.delete(row, main)
        isi, probability = isi_distribution(others)
        keep = probability > 0
        isi, probability = isi[keep], probability[keep]
        scale = noise_rms * math.sqrt(2)
        ones = 0.5 * erfc((level + isi - threshold) / scale)
        zeros = 0.5 * erfc((level - isi + threshold) / scale)
        rate[index] = 0.5 * float(np.sum(probability * (ones + zeros)))

    # random jitter smears the rate along the phase axis
    if jitter_rms_ui > 0:
        sigma = jitter_rms_ui * phases
        reach = int(math.ceil(8 * sigma))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / sigma) ** 2)
        kernel /= kernel.sum()
        padded = np.concatenate([np.full(reach, 0.5), rate, np.full(reach, 0.5)])
        rate = np.convolve(padded, kernel, mode="valid")
    phase = np.arange(phases) / phases - 0.5
    return phase, np.clip(rate, 0.0, 0.5)


def margin(phase, rate, target=1e-12):
    """Width (UI) of the open phases around the best one, and that interval's centre."""
    phase = np.asarray(phase, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if phase.shape != rate.shape or phase.ndim != 1 or len(phase) < 3:
        raise ValueError("phase and rate must be vectors of one length, at least 3")
    if not np.all(np.isfinite(rate)) or np.any(rate < 0):
        raise ValueError("the error rate must be finite and not negative")
    if not 0 < target < 0.5:
        raise ValueError(f"target rate {target} must lie between 0 and 0.5")

    best = int(np.argmin(rate))
    if rate[best] > target:
        return 0.0, float(phase[best])
    log_rate = np.log10(np.maximum(rate, 1e-300))
    log_target = math.log10(target)
    step = phase[1] - phase[0]

    def edge(direction):
        k = best
        while 0 <= k + direction < len(rate) and rate[k + direction] <= target:
            k += direction
        if not 0 <= k + direction < len(rate):
            return phase[k]
        inside, outside = log_rate[k], log_rate[k + direction]
        fraction = (log_target - inside) / (outside - inside)
        return phase[k] + direction * fraction * step

    left, right = edge(-1), edge(+1)
    return float(right - left), float(0.5 * (left + right))
