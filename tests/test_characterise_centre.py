import numpy as np
import pytest

from model import characterise


def test_nearest_zero_in_both_orders():
    assert characterise.nearest_zero({-4: 0.020, 0: 0.26, 4: 0.5}) == -4
    assert characterise.nearest_zero({-4: -0.5, 0: -0.26, 4: -0.020}) == 4
    # a tie goes to the smaller code
    assert characterise.nearest_zero({-4: -0.01, 0: 0.01, 4: 0.03}) == 0


@pytest.mark.parametrize("outputs", [{}, {0: float("nan"), 4: 0.01}])
def test_nearest_zero_refuses_garbled_outputs(outputs):
    with pytest.raises(characterise.CharacteriseError):
        characterise.nearest_zero(outputs)


def test_zero_crossing_of_a_shifted_limiter():
    x = np.linspace(-0.2, 0.05, 51)
    assert characterise.zero_crossing(x, 0.2 * np.tanh((x + 0.12) / 0.05)) == pytest.approx(-0.12, abs=1e-4)
    assert characterise.zero_crossing(x, 0.2 * np.tanh((x - 0.03) / 0.05)) == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("y", [
    0.2 * np.tanh((np.linspace(-0.07, 0.07, 29) + 0.12) / 0.05),
    -0.2 * np.tanh(np.linspace(-0.07, 0.07, 29) / 0.05),
    np.zeros(29),
])
def test_zero_crossing_refuses_a_sweep_that_misses_zero_or_falls(y):
    with pytest.raises(characterise.CharacteriseError):
        characterise.zero_crossing(np.linspace(-0.07, 0.07, 29), y)


def chain_grid(start, stop):
    """Points of an ngspice decade sweep at 30 a decade, spread evenly between its ends."""
    count = int(round(np.log10(stop / start) * 30))
    return start * (stop / start) ** (np.arange(count + 1) / count)


def test_code_band_finds_the_fitted_band_in_the_chain_sweep():
    chain = chain_grid(1e3, characterise.AC_STOP)
    codes = chain_grid(characterise.AC_START, characterise.CODE_STOP)
    band = characterise.code_band(chain, codes)
    assert np.count_nonzero(band) == len(codes) == 109
    assert chain[band][0] == pytest.approx(1e7) and chain[band][-1] == pytest.approx(10 ** 10.6)


@pytest.mark.parametrize("codes", [
    chain_grid(1e7, 4.2e10),
    chain_grid(1e7, 10 ** 10.6)[:-1],
    chain_grid(1e7, 10 ** 10.6) * 1.001,
])
def test_code_band_refuses_a_sweep_off_the_chain_grid(codes):
    with pytest.raises(characterise.CharacteriseError):
        characterise.code_band(chain_grid(1e3, characterise.AC_STOP), codes)


def test_operating_point_failure_is_read_from_the_log_alone(tmp_path):
    failed = tmp_path / "failed.log"
    failed.write_text("Warning: source stepping failed\nError: operating point could not be simulated\n")
    transient = tmp_path / "transient.log"
    transient.write_text("doAnalyses: TRAN:  Timestep too small\nTransient op failed\n")
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert characterise.operating_point_failed(failed)
    assert characterise.operating_point_failed(transient)
    assert not characterise.operating_point_failed(good)
    with pytest.raises(FileNotFoundError):
        characterise.operating_point_failed(tmp_path / "missing.log")
