import pytest

from bench import model_plots


def test_trace_columns(tmp_path):
    path = tmp_path / "train_1.trace"
    path.write_text("time_us ctle_code dlev\n0.1 8 16\n0.2 7 20\n")
    trace = model_plots.read_trace(path)
    assert list(trace["dlev"]) == [16, 20]
    assert list(trace["ctle_code"]) == [8, 7]


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "train_1.trace"
    path.write_text("time_us ctle_code dlev\n0.1 8\n")
    with pytest.raises(ValueError):
        model_plots.read_trace(path)
    path.write_text("time_us ctle_code dlev\n")
    with pytest.raises(ValueError):
        model_plots.read_trace(path)


def test_last_round_by_number_not_by_name(tmp_path):
    for index in (1, 2, 10):
        (tmp_path / f"train_{index}.trace").write_text("x\n")
    assert model_plots.last(tmp_path, "train_*.trace").name == "train_10.trace"
    with pytest.raises(ValueError):
        model_plots.last(tmp_path, "pulse_*.txt")
