"""Fits that turn block measurements into difference equations at the model step."""

import math

import numpy as np

UI = 78.125e-12
STEPS_PER_UI = 16
STEP = UI / STEPS_PER_UI
NYQUIST = 0.5 / STEP
ORDERS = (1, 2, 3, 4, 5, 6, 7, 8)
RINGING = 1.2


class FitError(ValueError):
    pass


def _finite(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or len(array) == 0:
        raise FitError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinity")
    return array


# vector fitting in the z domain

def _split_poles(poles):
    """Real poles and one of each complex pair (positive imaginary part)."""
    real = []
    pairs = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * max(abs(pole), 1e-30):
            real.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            pairs.append(pole)
    return real, pairs


def _basis(z, real, pairs):
    """Real-coefficient basis functions of the partial fractions, one column each."""
    columns = [1.0 / (z - pole) for pole in real]
    for pole in pairs:
        columns.append(1.0 / (z - pole) + 1.0 / (z - np.conj(pole)))
        columns.append(1j / (z - pole) - 1j / (z - np.conj(pole)))
    return np.array(columns).T if columns else np.zeros((len(z), 0))


def _stack(matrix, vector):
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def _relocate(z, response, weight, poles):
    """One relaxed vector-fitting step: the zeros of the weighting function become the new poles."""
    real, pairs = _split_poles(poles)
    basis = _basis(z, real, pairs)
    count = basis.shape[1]
    ones = np.ones((len(z), 1))
    design = np.hstack([basis, ones, -response[:, None] * basis, -response[:, None]]) * weight[:, None]
    a, b = _stack(design, np.zeros(len(z), dtype=complex))

    # relaxation: the weighting function's mean over the points is held at one
    constraint = np.zeros(2 * count + 2)
    constraint[count + 1:2 * count + 1] = np.sum(basis.real, axis=0)
    constraint[-1] = len(z)
    scale = np.linalg.norm(a) / len(z)
    a = np.vstack([a, scale * constraint])
    b = np.concatenate([b, [scale * len(z)]])
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    sigma = solution[count + 1:2 * count + 1]
    sigma_direct = solution[-1]
    if abs(sigma_direct) < 1e-8:
        sigma_direct = 1e-8

    # zeros of the weighting function are the eigenvalues of (A - b c^T / d)
    state = np.zeros((count, count))
    gain = np.zeros(count)
    index = 0
    for pole in real:
        state[index, index] = pole.real
        gain[index] = 1.0
        index += 1
    for pole in pairs:
        state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
        gain[index] = 2.0
        index += 2
    zeros = np.linalg.eigvals(state - np.outer(gain, sigma) / sigma_direct)
    # poles outside the unit circle are reflected inside
    return np.where(np.abs(zeros) >= 1, 1 / np.conj(zeros), zeros)


def _residues(z, response, weight, poles):
    real, pairs = _split_poles(poles)
    basis = _basis(z, real, pairs)
    design = np.hstack([basis, np.ones((len(z), 1))]) * weight[:, None]
    a, b = _stack(design, response * weight)
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    residues = [complex(value, 0.0) for value in solution[:len(real)]]
    full_poles = list(real)
    offset = len(real)
    for k, pole in enumerate(pairs):
        residue = complex(solution[offset + 2 * k], solution[offset + 2 * k + 1])
        full_poles += [pole, np.conj(pole)]
        residues += [residue, np.conj(residue)]
    return np.array(full_poles), np.array(residues), float(solution[-1])


def vector_fit(frequency, response, order, step=STEP, iterations=20, weight=None):
    """Poles, residues and direct term of H(z) = d + sum r/(z - p) fitted to a measured response.

    z is exp(j 2 pi f step), so the difference equation matches the block's response at every
    fitted frequency, which is what a band-limited input needs. The default weight is the
    inverse of the response's magnitude floored at a tenth of its peak, so the band where the
    block has gain counts evenly and the roll-off does not dominate.
    """
    frequency = _finite("frequency", frequency)
    response = _finite("response", response, complex)
    if len(frequency) != len(response):
        raise FitError(f"{len(frequency)} frequencies against {len(response)} responses")
    peak = np.max(np.abs(response))
    if weight is None:
        weight = 1.0 / np.maximum(np.abs(response), 0.1 * peak)
    weight = _finite("weight", weight)
    if len(weight) != len(frequency) or not np.all(weight > 0):
        raise FitError("the weight must be positive at every frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if frequency[-1] >= 0.5 / step:
        raise FitError(f"{frequency[-1]:.3g} Hz is above the model's Nyquist frequency")
    if order < 1 or len(frequency) < 2 * order + 2:
        raise FitError(f"order {order} needs more than {len(frequency)} points")

    z = np.exp(2j * np.pi * frequency * step)

    # start from complex pairs spread over the band, and one real pole when the order is odd
    pairs = order // 2
    omega = 2 * np.pi * np.geomspace(frequency[0] * 10, frequency[-1], max(pairs, 1))[:pairs]
    poles = []
    if order % 2:
        poles.append(complex(math.exp(-2 * np.pi * math.sqrt(frequency[0] * frequency[-1]) * step), 0.0))
    for w in omega:
        pole = np.exp(complex(-w / 100, w) * step)
        poles += [pole, np.conj(pole)]
    poles = np.array(poles)

    for _ in range(iterations):
        poles = _relocate(z, response, weight, poles)
    return _residues(z, response, weight, poles)


def to_difference(poles, residues, direct):
    """Coefficients of y[n] = sum b[i] x[n-i] - sum a[i] y[n-i] for H(z) = d + sum r/(z - p)."""
    poles = np.asarray(poles, dtype=complex)
    residues = np.asarray(residues, dtype=complex)
    if np.any(np.abs(poles) >= 1):
        raise FitError("a pole is not inside the unit circle")
    denominator = np.array([1.0 + 0j])
    for pole in poles:
        denominator = np.convolve(denominator, [1.0, -pole])
    numerator = direct * denominator
    for k, residue in enumerate(residues):
        others = np.array([0.0, residue])
        for j, pole in enumerate(poles):
            if j != k:
                others = np.convolve(others, [1.0, -pole])
        numerator = numerator + np.concatenate([others, np.zeros(len(numerator) - len(others))])
    if np.max(np.abs(numerator.imag)) > 1e-9 * max(np.max(np.abs(numerator.real)), 1e-30):
        raise FitError("poles and residues are not in conjugate pairs")
    return numerator.real, denominator.real


def difference_response(b, a, frequency, step=STEP):
    inverse = np.exp(-2j * np.pi * np.asarray(frequency) * step)
    powers = np.arange(max(len(b), len(a)))
    zpow = inverse[:, None] ** powers[None, :]
    return (zpow[:, :len(b)] @ b) / (zpow[:, :len(a)] @ a)


def filter_steps(b, a, x):
    """Run y[n] = sum b[i] x[n-i] - sum a[i] y[n-i] over x, from rest."""
    x = np.asarray(x, dtype=float)
    y = np.zeros_like(x)
    for n in range(len(x)):
        acc = 0.0
        for i, coefficient in enumerate(b):
            if n - i >= 0:
                acc += coefficient * x[n - i]
        for i in range(1, len(a)):
            if n - i >= 0:
                acc -= a[i] * y[n - i]
        y[n] = acc / a[0]
    return y


def fit_block(frequency, response, band, orders=ORDERS, tolerance=0.02):
    """The lowest order whose difference equation matches the response within tolerance of its peak.

    The fit uses the points inside band. Returns (b, a, error), where error is the worst
    deviation over the band relative to the peak.
    """
    frequency = _finite("frequency", frequency)
    response = _finite("response", response, complex)
    if len(frequency) != len(response):
        raise FitError(f"{len(frequency)} frequencies against {len(response)} responses")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    frequency, response = frequency[inside], response[inside]
    peak = np.max(np.abs(response))
    above = np.linspace(band[1], NYQUIST, 50)

    def attempt(order):
        poles, residues, direct = vector_fit(frequency, response, order)
        b, a = to_difference(poles, residues, direct)
        error = float(np.max(np.abs(difference_response(b, a, frequency) - response)) / peak)
        # a fit that buys its match with gain between the band and the Nyquist frequency would ring
        rings = np.max(np.abs(difference_response(b, a, above))) > RINGING * peak
        return b, a, error, rings

    return _lowest_order(orders, attempt, tolerance, "over the band")


def _lowest_order(orders, attempt, tolerance, where):
    """(b, a, error) of the first order that neither rings nor misses tolerance; else the reason."""
    best = None
    for order in orders:
        try:
            b, a, error, rings = attempt(order)
        except (FitError, np.linalg.LinAlgError):
            continue
        if rings:
            continue
        if best is None or error < best[2]:
            best = (b, a, error)
        if error <= tolerance:
            return best
    if best is None:
        raise FitError("no order could be fitted")
    raise FitError(f"best fit is {best[2] * 100:.1f}% off {where}, over {tolerance * 100:.0f}%")


def fit_cascade(frequency, first, second, first_filter, band, orders=ORDERS, tolerance=0.02):
    """The second block's difference equation, fitted so that it behind the first block's fit
    matches the measured cascade first x second.

    This is what the model steps when the second block's only input is the first, so the
    bounds hold on the cascade: the worst deviation over the band within tolerance of the
    cascade's peak, and the stepped cascade nowhere above RINGING times that peak up to the
    Nyquist frequency. The second block alone is free to rise where the first has little gain.
    Returns (b, a, error) of the lowest order that meets both.
    """
    frequency = _finite("frequency", frequency)
    first = _finite("first", first, complex)
    second = _finite("second", second, complex)
    if not len(frequency) == len(first) == len(second):
        raise FitError(f"{len(frequency)} frequencies against {len(first)} and {len(second)} responses")
    first_b = _finite("first block's b", first_filter[0])
    first_a = _finite("first block's a", first_filter[1])
    if band[1] >= NYQUIST:
        raise FitError(f"the band ends at {band[1]:.3g} Hz, above the model's Nyquist frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    frequency = frequency[inside]
    cascade = first[inside] * second[inside]
    peak = np.max(np.abs(cascade))
    if not peak > 0:
        raise FitError("the cascade's response is zero")
    stepped_first = difference_response(first_b, first_a, frequency)
    if np.min(np.abs(stepped_first)) < 1e-6 * np.max(np.abs(stepped_first)):
        raise FitError("the first block's fit has a zero inside the band")

    # weighted so that the fit's error is the cascade's, floored at a tenth of its peak
    target = cascade / stepped_first
    weight = np.abs(stepped_first) / np.maximum(np.abs(cascade), 0.1 * peak)
    dense = np.linspace(0.0, NYQUIST, 2001)
    dense_first = difference_response(first_b, first_a, dense)

    def attempt(order):
        poles, residues, direct = vector_fit(frequency, target, order, weight=weight)
        b, a = to_difference(poles, residues, direct)
        error = float(np.max(np.abs(stepped_first * difference_response(b, a, frequency) - cascade)) / peak)
        rings = np.max(np.abs(dense_first * difference_response(b, a, dense))) > RINGING * peak
        return b, a, error, rings

    return _lowest_order(orders, attempt, tolerance, "the cascade over the band")


# static transfer

def transfer_table(x, y, points):
    """A rising DC transfer on an even grid over its input range, with its offset at zero taken out.

    Returns start, step, values, offset (y at x = 0) and slope (at x = 0).
    """
    x = _finite("x", x)
    y = _finite("y", y)
    if len(x) != len(y) or len(x) < 5:
        raise FitError("the DC transfer needs five or more points, as many x as y")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise FitError("the DC transfer is not rising")
    if not x[0] < 0 < x[-1]:
        raise FitError("the sweep does not cross zero")
    offset = float(np.interp(0.0, x, y))
    centre = int(np.searchsorted(x, 0.0))
    slope = float((y[centre] - y[centre - 1]) / (x[centre] - x[centre - 1]))
    grid = np.linspace(x[0], x[-1], points)
    return {"start": float(grid[0]), "step": float(grid[1] - grid[0]),
            "values": np.interp(grid, x, y) - offset, "offset": offset, "slope": slope}


# channel

def pulse_to_taps(time, response, start, delay_floor=1e-3, length_ui=48):
    """Sampled pulse response with its bulk delay split off.

    time and response are the simulated pulse response, start the time its transmitted
    pulse starts. Returns (delay_steps, taps, tail_gain, tail_pole) where taps[k] is the
    response delay_steps + k steps after the start, and the response beyond the taps is
    tail_gain * tail_pole ** m for m steps past the last tap.
    """
    time = _finite("time", time)
    response = _finite("response", response)
    if len(time) != len(response) or np.any(np.diff(time) <= 0):
        raise FitError("time must increase and match the response")
    peak = np.max(np.abs(response))
    if not peak > 0:
        raise FitError("the pulse response is zero")

    grid = start + np.arange(int((time[-1] - start) / STEP) + 1) * STEP
    sampled = np.interp(grid, time, response)
    above = np.flatnonzero(np.abs(sampled) > delay_floor * peak)
    if len(above) == 0:
        raise FitError("the pulse never arrives")
    # two steps of margin ahead of the first visible sample
    delay = max(int(above[0]) - 2, 0)
    length = length_ui * STEPS_PER_UI
    if delay + length + 2 * STEPS_PER_UI > len(sampled):
        raise FitError(f"the record ends before {length_ui} UI past the arrival")
    taps = sampled[delay:delay + length]

    # tail from the decay over the last four UI of the window
    end = sampled[delay + length - 4 * STEPS_PER_UI:delay + length + STEPS_PER_UI]
    if end[0] <= 0 or end[-1] <= 0 or end[-1] >= end[0]:
        raise FitError("the pulse response does not decay at the end of its window")
    pole = (end[-1] / end[0]) ** (1.0 / (len(end) - 1))
    gain = taps[-1] * pole
    return delay, taps, float(gain), float(pole)


def fit_coupling(frequency, gain):
    """Time constant of a first-order high-pass from the magnitude of its low-frequency response."""
    frequency = _finite("frequency", frequency)
    gain = _finite("gain", gain)
    if len(frequency) != len(gain):
        raise FitError("frequency and gain lengths differ")
    reference = gain[-1]
    level = gain / reference
    below = np.flatnonzero(level < 1 / math.sqrt(2))
    if len(below) == 0 or below[-1] + 1 >= len(frequency):
        raise FitError("the coupling corner lies outside the sweep")
    k = below[-1]
    corner = 10 ** np.interp(1 / math.sqrt(2), level[k:k + 2], np.log10(frequency[k:k + 2]))
    return 1.0 / (2 * math.pi * corner)
