import numpy as np
import pytest

from bench import error_threshold, lane


def slicer(gain, threshold, offset=0.0):
    """A round of a summer of the given gain and an error slicer switching at threshold on its output."""
    def run_round(grids):
        results = {}
        for path, levels in grids.items():
            outputs = gain[path] * np.asarray(levels) + offset
            results[path] = (outputs, (outputs > threshold[path]).astype(int))
        return results
    return run_round


WINDOWS = {"even": error_threshold.WINDOW, "odd": error_threshold.WINDOW}


def test_search_finds_each_path_threshold_at_the_summer_output():
    found = error_threshold.search(slicer({"even": 0.57, "odd": 0.83}, {"even": 0.0812, "odd": 0.1107}), WINDOWS)
    assert found["even"][0] == pytest.approx(0.0812, abs=found["even"][1])
    assert found["odd"][0] == pytest.approx(0.1107, abs=found["odd"][1])
    assert 0 < found["even"][1] < 1e-3
    assert 0 < found["odd"][1] < 1.5e-3


def test_search_reads_the_output_not_the_input():
    # a threshold of 60 mV at the output of a summer of gain 2 lies at 30 mV at its input
    found = error_threshold.search(slicer({"even": 2.0, "odd": 0.5}, {"even": 0.060, "odd": 0.060}), WINDOWS)
    assert found["even"][0] == pytest.approx(0.060, abs=2e-3)
    assert found["odd"][0] == pytest.approx(0.060, abs=1e-3)


def test_search_refuses_a_slicer_of_inverted_sense():
    def inverted(grids):
        return {path: (outputs, 1 - decisions)
                for path, (outputs, decisions) in slicer({"even": 1.0, "odd": 1.0},
                                                         {"even": 0.1, "odd": 0.1})(grids).items()}
    with pytest.raises(error_threshold.ThresholdError, match="no flip"):
        error_threshold.search(inverted, WINDOWS)


def test_search_refuses_a_threshold_outside_the_window():
    with pytest.raises(error_threshold.ThresholdError, match="no flip"):
        error_threshold.search(slicer({"even": 1.0, "odd": 1.0}, {"even": 0.1, "odd": 0.45}), WINDOWS)
    with pytest.raises(error_threshold.ThresholdError, match="no flip"):
        error_threshold.search(slicer({"even": 1.0, "odd": 1.0}, {"even": -0.01, "odd": 0.1}), WINDOWS)


def test_search_refuses_garbled_rounds():
    def missing(grids):
        return {"even": slicer({"even": 1.0}, {"even": 0.1})({"even": grids["even"]})["even"]}
    with pytest.raises(error_threshold.ThresholdError, match="odd"):
        error_threshold.search(missing, WINDOWS)

    def short(grids):
        return {path: (outputs[:-1], decisions) for path, (outputs, decisions)
                in slicer({"even": 1.0, "odd": 1.0}, {"even": 0.1, "odd": 0.1})(grids).items()}
    with pytest.raises(error_threshold.ThresholdError, match="readings"):
        error_threshold.search(short, WINDOWS)

    def not_a_number(grids):
        return {path: (np.where(outputs > 0.2, np.nan, outputs), decisions) for path, (outputs, decisions)
                in slicer({"even": 1.0, "odd": 1.0}, {"even": 0.1, "odd": 0.1})(grids).items()}
    with pytest.raises(error_threshold.ThresholdError, match="readings"):
        error_threshold.search(not_a_number, WINDOWS)


def test_search_refuses_a_summer_output_that_falls_across_the_flip():
    def falling(grids):
        return {path: (-np.asarray(levels), (np.asarray(levels) > 0.1).astype(int))
                for path, levels in grids.items()}
    with pytest.raises(error_threshold.ThresholdError, match="does not rise"):
        error_threshold.search(falling, WINDOWS)


def test_bracket_finds_the_first_one():
    assert error_threshold.bracket([0.0, 0.1, 0.2, 0.3], [0, 0, 1, 1]) == 2
    assert error_threshold.bracket([0.0, 0.1], [0, 1]) == 1


@pytest.mark.parametrize("levels, decisions, message", [
    ([0.0, 0.1, 0.2, 0.3], [0, 1, 0, 1], "do not rise"),
    ([0.0, 0.1, 0.2, 0.3], [0, 0, 0, 0], "no flip"),
    ([0.0, 0.1, 0.2, 0.3], [1, 1, 1, 1], "no flip"),
    ([0.0, 0.1, 0.2, 0.3], [0, 0, 1], "decisions for"),
    ([0.0, 0.1, 0.2, 0.3], [0, 2, 1, 1], "not all 0 or 1"),
    ([0.0, 0.2, 0.1, 0.3], [0, 0, 1, 1], "rising"),
    ([0.0, np.nan, 0.2, 0.3], [0, 0, 1, 1], "rising"),
    ([], [], "decisions for"),
])
def test_bracket_refuses_what_it_cannot_decide(levels, decisions, message):
    with pytest.raises(error_threshold.ThresholdError, match=message):
        error_threshold.bracket(levels, decisions)


def test_tra_common_mode_from_the_characteriser_log():
    text = "slicer: offset +0.35 mV\ncommon modes: tra output 0.4632 V, summer output 0.4852 V\n"
    assert error_threshold.tra_common_mode(text) == pytest.approx(0.4632)


@pytest.mark.parametrize("text", [
    "",
    "common modes: summer output 0.4852 V\n",
    "common modes: tra output 0.46 V, summer output 0.48 V\ncommon modes: tra output 0.47 V, summer output 0.49 V\n",
    "common modes: tra output 4.632 V, summer output 0.4852 V\n",
])
def test_tra_common_mode_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(error_threshold.ThresholdError):
        error_threshold.tra_common_mode(text)


def test_path_pins_follow_the_lane_pins():
    codes = {"ctle_code": 6, "fe_offset": -1, "dfe_tap": 2, "dlev": 46,
             "trim_de": -6, "trim_ee": -5, "trim_do": 3, "trim_eo": 7}
    pins = lane.code_pins(codes)
    tap, dlev = pins[10:16], pins[16:28]
    trde, tree, trdo, treo = (pins[28 + 12 * k:40 + 12 * k] for k in range(4))
    found = {path: text.replace("\n+", "").split() for path, text in error_threshold.path_pins(codes).items()}
    assert found["even"] == tap + trde + tree + dlev
    assert found["odd"] == tap + trdo + treo + dlev


def test_main_refuses_a_missing_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        error_threshold.main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "out")])


def test_main_refuses_a_header_without_vdd(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.temp 25\n")
    with pytest.raises(error_threshold.ThresholdError):
        error_threshold.main([str(run), "--out", str(tmp_path / "out")])
