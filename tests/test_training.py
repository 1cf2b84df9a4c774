import math

import numpy as np
import pytest

from bench import training


def transfer(gain, limit, start=-0.4, step=0.01, count=81):
    """Parameters of a DC transfer limit * tanh(gain * x / limit)."""
    x = start + step * np.arange(count)
    values = {"summer_dc_start": start, "summer_dc_step": step, "summer_dc_length": count}
    for index, level in enumerate(limit * np.tanh(gain * x / limit)):
        values[f"summer_dc[{index}]"] = float(level)
    return values


def tanh_compression(gain, limit, drop_db=1.0):
    # tanh(u)/u = 10^(-drop/20), solved by bisection
    target = 10 ** (-drop_db / 20)
    low, high = 1e-6, 5.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return limit * math.tanh(low)


def test_compression_of_a_tanh():
    level, reached = training.compression_level(transfer(2.0, 0.15))
    assert reached
    assert level == pytest.approx(tanh_compression(2.0, 0.15), rel=0.02)


def test_compression_takes_the_weaker_side():
    values = transfer(2.0, 0.15)
    x = values["summer_dc_start"] + values["summer_dc_step"] * np.arange(81)
    for index, position in enumerate(x):
        if position > 0:
            values[f"summer_dc[{index}]"] = 0.10 * math.tanh(2.0 * position / 0.10)
    level, reached = training.compression_level(values)
    assert reached
    assert level == pytest.approx(tanh_compression(2.0, 0.10), rel=0.04)
    # the same with the sides exchanged
    mirrored = dict(values)
    for index in range(81):
        mirrored[f"summer_dc[{index}]"] = -values[f"summer_dc[{80 - index}]"]
    level, reached = training.compression_level(mirrored)
    assert level == pytest.approx(tanh_compression(2.0, 0.10), rel=0.04)


def test_linear_transfer_gives_its_largest_output_as_a_bound():
    level, reached = training.compression_level(transfer(1.0, 10.0))
    assert not reached
    assert level == pytest.approx(0.4, rel=0.01)


def test_garbled_transfer_fails():
    values = transfer(2.0, 0.15)
    del values["summer_dc[40]"]
    with pytest.raises(ValueError):
        training.compression_level(values)
    falling = transfer(-2.0, 0.15)
    with pytest.raises(training.TrainingError):
        training.compression_level(falling)


def test_clock_phase_and_back():
    for steps in range(training.CLOCK_STEPS):
        delay = training.clock_phase_ps(steps)
        assert 0 <= delay < training.CLOCK_STEPS * training.STEP * 1e12
        assert training.phase_steps_of({"clock_phase_ps": delay}) == steps


def test_phase_for_a_sampling_instant():
    values = {"clk_buf_delay": 5 * training.STEP, "slicer_aperture": 1 * training.STEP}
    # a clock crossing at step p reaches the slicer's sampling instant 6 steps later
    for sample in (0.0, 10.0, 37.0):
        phase = training.phase_steps_for(sample, values)
        assert (phase + 6 - training.LAUNCH - sample) % training.STEPS_PER_UI == 0
    assert training.phase_steps_for(10.0, values) != training.phase_steps_for(11.0, values)


def test_run_keeps_its_output_in_the_run_folder(tmp_path):
    import sys

    work, elsewhere = tmp_path / "run", tmp_path / "root"
    work.mkdir()
    elsewhere.mkdir()
    training.run([sys.executable, "-c", "import os; print(os.getcwd())"], work, "probe", cwd=elsewhere)
    assert (work / "probe.out").read_text().strip() == str(elsewhere)
    assert not (elsewhere / "probe.out").exists()


THRESHOLD_PARAMS = {"slicer_offset": -0.2e-3, "trim_step": 3.0e-3, "dlev_step": 2.5e-3,
                    "error_offset": -1.0e-3, "error_trim_step": 3.5e-3, "error_dlev_step": 2.9e-3}
THRESHOLD_CODES = {"dlev": 34, "trim_ee": -4, "trim_eo": 2}


def test_error_threshold_in_place_takes_each_path_trim():
    assert training.error_threshold(THRESHOLD_PARAMS, THRESHOLD_CODES, "even") == pytest.approx(
        -1.0e-3 - 4 * 3.5e-3 + 34 * 2.9e-3)
    assert training.error_threshold(THRESHOLD_PARAMS, THRESHOLD_CODES, "odd") == pytest.approx(
        -1.0e-3 + 2 * 3.5e-3 + 34 * 2.9e-3)


def test_isolated_threshold_takes_the_slicer_alone():
    assert training.isolated_threshold(THRESHOLD_PARAMS, THRESHOLD_CODES, "even") == pytest.approx(
        -0.2e-3 - 4 * 3.0e-3 + 34 * 2.5e-3)


def test_error_threshold_refuses_parameters_without_the_in_place_figures():
    older = {name: value for name, value in THRESHOLD_PARAMS.items() if name != "error_dlev_step"}
    with pytest.raises(training.TrainingError, match="error_dlev_step"):
        training.error_threshold(older, THRESHOLD_CODES, "even")
