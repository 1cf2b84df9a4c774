import numpy as np
import pytest

from bench import lane, measure


def test_channel_delay_finds_a_planted_flight():
    bits = measure.prbs7(60)
    time = np.arange(0, 8e-9, 1e-12)
    flight = 2.5e-9
    index = np.floor((time - lane.START - flight) / lane.UI).astype(int)
    received = np.where((index >= 0) & (index < len(bits)),
                        np.where(bits[np.clip(index, 0, len(bits) - 1)] > 0, 0.1, -0.1), 0.0)
    assert lane.channel_delay(time, received, bits) == pytest.approx(flight, abs=2e-12)


def test_channel_delay_is_not_fooled_by_an_inverted_copy():
    bits = measure.prbs7(60)
    time = np.arange(0, 8e-9, 1e-12)
    flight = 1.0e-9
    index = np.floor((time - lane.START - flight) / lane.UI).astype(int)
    inverted = np.where((index >= 0) & (index < len(bits)),
                        np.where(bits[np.clip(index, 0, len(bits) - 1)] > 0, -0.1, 0.1), 0.0)
    assert lane.channel_delay(time, inverted, bits) != pytest.approx(flight, abs=2e-12)


def test_transmitter_holds_zero_differential_until_the_first_bit():
    bits = [1, 1, 0, 1]
    plus = lane.transmitter(bits, +1)
    minus = lane.transmitter(bits, -1)
    first_plus = plus[4:-1].split()
    first_minus = minus[4:-1].split()
    assert float(first_plus[1]) == pytest.approx(lane.TX_COMMON)
    assert float(first_minus[1]) == pytest.approx(lane.TX_COMMON)
    assert float(first_plus[2]) == pytest.approx(lane.START)
    swing = float(first_plus[5]) - float(first_minus[5])
    assert swing == pytest.approx(0.5 * lane.TX_SWING)


def test_code_pins_follow_the_code_widths():
    codes = {"ctle_code": 6, "fe_offset": -1, "dfe_tap": 12, "dlev": 40,
             "trim_de": 0, "trim_ee": 31, "trim_do": -32, "trim_eo": 0}
    pins = lane.code_pins(codes)
    assert len(pins) == 4 + 7 * 6
    assert pins[:4] == ["0", "vdd", "vdd", "0"]
    assert pins[4:10] == ["vdd"] * 6
    assert pins[-12:-6] == ["0"] * 5 + ["vdd"]


def test_code_pins_refuse_a_code_out_of_range():
    codes = {"ctle_code": 16, "fe_offset": 0, "dfe_tap": 0, "dlev": 0,
             "trim_de": 0, "trim_ee": 0, "trim_do": 0, "trim_eo": 0}
    with pytest.raises(ValueError):
        lane.code_pins(codes)


def test_load_refuses_a_run_that_ended_early(tmp_path):
    path = tmp_path / "lane.txt"
    rows = np.zeros((3, len(lane.PROBES) + 1))
    rows[:, 0] = [0, 1e-9, 2e-9]
    np.savetxt(path, rows)
    with pytest.raises(lane.ngspice.SimulationError):
        lane.load(path, 5e-9)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(lane.ngspice.SimulationError):
        lane.load(tmp_path / "absent.txt", 1e-9)
