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


def test_line_delay_reads_the_channel_default():
    text = ".subckt channel inp inn outp outn line_delay=4092.32p\nTp p7 0 outp 0 Z0=50 TD={line_delay}\n"
    assert lane.line_delay(text) == pytest.approx(4092.32e-12, abs=1e-17)
    assert lane.short_flight(text) == pytest.approx(342.32e-12, abs=1e-17)


def test_line_delay_of_the_committed_channel():
    delay = lane.line_delay(lane.CHANNEL.read_text())
    assert 4.0e-9 < delay < 4.2e-9
    assert lane.short_flight(lane.CHANNEL.read_text()) == pytest.approx(delay - 3750e-12, abs=1e-17)


@pytest.mark.parametrize("text", [
    ".subckt channel inp inn outp outn\n",
    ".subckt channel inp inn outp outn line_delay=4092.32\n",
    ".subckt channel inp inn outp outn line_delay=abc\n",
    "Tp p7 0 outp 0 Z0=50 TD=4092.32p line_delay=4092.32p\n",
    "",
])
def test_line_delay_refuses_a_garbled_netlist(text):
    with pytest.raises(lane.ngspice.SimulationError):
        lane.line_delay(text)


def test_short_flight_refuses_a_line_shorter_than_the_cut():
    with pytest.raises(lane.ngspice.SimulationError):
        lane.short_flight(".subckt channel inp inn outp outn line_delay=3000p\n")


def test_flight_cut_keeps_the_word_boundary():
    # a clk_div period is 8 UI, and the cut must leave the clocks where they were against the data
    assert lane.FLIGHT_CUT_UI > 0
    assert lane.FLIGHT_CUT_UI % 8 == 0


def test_deck_uses_the_short_flight():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    codes = lane.measure.read_codes(lane.ROOT / "tests/cases/lane_codes.txt")
    text = lane.deck(env, codes, lane.measure.prbs7(lane.BITS), 1)
    flight = lane.short_flight(lane.CHANNEL.read_text())
    assert f"Xchannel txp txn rxp rxn channel line_delay={flight:.5e}" in text
    assert float(f"{flight:.5e}") == pytest.approx(flight, rel=1e-9)
    assert ".tran 1.0e-12 " in text
    assert "save " + " ".join(lane.saved_vectors()) + "\n" in text


def test_saved_vectors_follow_the_probes():
    saved = lane.saved_vectors()
    assert len(saved) == len(lane.PROBES)
    assert saved[:2] == ["v(rxp)", "v(rxn)"]
    assert saved[-1] == "vsupply#branch"


def progress_output(stop, times):
    """ngspice's batch output around a transient whose progress lines give these times."""
    lines = ["Circuit: * rusona lane, tt\n", "Initial Transient Solution\n", "vdd   0.7\n"]
    lines += [" ".join(f" Reference value : {time:12.5e}\r" for time in times[:3]) + "\n"]
    lines += [f" Reference value : {time:12.5e}\n" for time in times[3:]]
    lines += ["No. of Data Rows : 16012\n"]
    return lines


def test_follow_reports_every_five_percent():
    stop = 16e-9
    reports = []
    log = lane.follow(progress_output(stop, np.linspace(0, stop, 201)[1:]), stop, reports.append)
    assert reports[0].startswith("operating point done")
    steps = [message for message in reports if message.startswith("transient at")]
    assert len(steps) == 20
    assert steps[0] == "transient at 0.80 of 16.00 ns (5%)"
    assert steps[9] == "transient at 8.00 of 16.00 ns (50%)"
    assert steps[-1] == "transient at 16.00 of 16.00 ns (100%)"
    assert "Reference value" not in log
    assert "No. of Data Rows : 16012" in log
    assert "vdd   0.7" in log


def test_follow_reports_once_for_a_jump_over_several_steps():
    stop = 10e-9
    reports = []
    lane.follow(progress_output(stop, [0.1e-9, 2.6e-9, 2.7e-9, 10e-9]), stop, reports.append)
    steps = [message for message in reports if message.startswith("transient at")]
    assert steps == ["transient at 2.60 of 10.00 ns (26%)", "transient at 10.00 of 10.00 ns (100%)"]


def test_follow_refuses_a_garbled_progress_line():
    lines = ["Initial Transient Solution\n", " Reference value :  1.2x3e-10\n"]
    with pytest.raises(lane.ngspice.SimulationError):
        lane.follow(lines, 1e-9, lambda message: None)
