import subprocess
import sys
from pathlib import Path

import pytest

from bench import wire_margins

ROOT = Path(__file__).resolve().parent.parent

# (run folder, row) -> {corner: printed value}; units as the rows give them
VALUES = {
    ("lane_1", "eye_height"): {"ss_hot": "120.5", "ss_cold": "140.0"},
    ("lane_1", "eye_width"): {"ss_hot": "0.6", "ss_cold": "0.62"},
    ("lane_1", "prbs_every_corner"): {"tt": "0", "ss_hot": "0", "ss_cold": "0"},
    ("lane_1", "prbs_bits_every_corner"): {"tt": "200", "ss_hot": "200", "ss_cold": "200"},
    ("lane_1", "energy"): {"tt": "0.8"},
    ("lane_double_2", "wire_eye_height_double"): {"ss_hot": "100.0", "ss_cold": "150.0"},
    ("lane_double_2", "wire_eye_width_double"): {"ss_hot": "0.55", "ss_cold": "0.6"},
    ("lane_double_2", "prbs_doubled_wires"): {"ss_hot": "0", "ss_cold": "2"},
    ("lane_double_2", "prbs_bits_doubled_wires"): {"ss_hot": "136", "ss_cold": "136"},
    ("lane_double_2", "wire_energy_double"): {"tt": "0.9"},
    ("model_1", "timing_margin"): {"ss_hot": "0.7", "ss_cold": "0.72"},
    ("model_2", "timing_margin"): {"ss_hot": "0.69", "ss_cold": "0.7"},
    ("tra_1", "wire_tra_bandwidth"): {"ss_hot": "20.0", "ss_cold": "22.0"},
    ("tra_2", "wire_tra_bandwidth"): {"ss_hot": "18.0", "ss_cold": "20.0"},
    ("tra_1", "tra_jitter"): {"ss_hot": "0.01", "ss_cold": "0.012"},
    ("tra_2", "tra_jitter"): {"ss_hot": "0.015", "ss_cold": "0.012"},
    ("dfe_loop_1", "wire_dfe_loop_delay"): {"ss_hot": "50.0", "ss_cold": "45.0"},
    ("dfe_loop_2", "wire_dfe_loop_delay"): {"ss_hot": "52.5", "ss_cold": "46.0"},
    ("slicer_1", "wire_slicer_clk_to_out"): {"ss_hot": "20.0", "ss_cold": "18.0"},
    ("slicer_2", "wire_slicer_clk_to_out"): {"ss_hot": "21.0", "ss_cold": "19.0"},
    ("demux_timing_1", "wire_demux_setup"): {"ss_hot": "60.0", "ss_cold": "62.0"},
    ("demux_timing_2", "wire_demux_setup"): {"ss_hot": "58.0", "ss_cold": "61.0"},
    ("demux_timing_1", "wire_demux_hold"): {"ss_hot": "30.0", "ss_cold": "31.0"},
    ("demux_timing_2", "wire_demux_hold"): {"ss_hot": "32.0", "ss_cold": "31.0"},
    ("offset_1", "offset_residual"): {"tt": "3.0", "ss_hot": "4.0", "ss_cold": "5.0"},
    ("offset_2", "offset_residual"): {"tt": "3.5", "ss_hot": "4.0", "ss_cold": "4.5"},
}

EXPECTED = """| Margin | Corner | Unit | wire_scale 1 | wire_scale 2 | Change | From |
|---|---|---|---|---|---|---|
| Eye height at the summer output | ss_hot | mVppd | 120.5 | 100.0 | -20.5 (-17.0%) | schematic |
| Eye height at the summer output | ss_cold | mVppd | 140.0 | 150.0 | +10 (+7.1%) | schematic |
| Eye width at the summer output | ss_hot | UI | 0.6 | 0.55 | -0.05 (-8.3%) | schematic |
| Eye width at the summer output | ss_cold | UI | 0.62 | 0.6 | -0.02 (-3.2%) | schematic |
| PRBS7 bit errors | ss_hot |  | 0 | 0 | +0 | schematic |
| PRBS7 bit errors | ss_cold |  | 0 | 2 | +2 | schematic |
| PRBS7 bits compared | ss_hot |  | 200 | 136 | -64 (-32.0%) | schematic |
| PRBS7 bits compared | ss_cold |  | 200 | 136 | -64 (-32.0%) | schematic |
| Timing margin at an estimated 1e-12 error rate | ss_hot | UI | 0.7 | 0.69 | -0.01 (-1.4%) | model |
| Timing margin at an estimated 1e-12 error rate | ss_cold | UI | 0.72 | 0.7 | -0.02 (-2.8%) | model |
| Triple-resonance bandwidth | ss_hot | GHz | 20.0 | 18.0 | -2 (-10.0%) | schematic |
| Triple-resonance bandwidth | ss_cold | GHz | 22.0 | 20.0 | -2 (-9.1%) | schematic |
| Jitter added by the triple-resonance stage | ss_hot | UI | 0.01 | 0.015 | +0.005 (+50.0%) | schematic |
| Jitter added by the triple-resonance stage | ss_cold | UI | 0.012 | 0.012 | +0 (+0.0%) | schematic |
| DFE loop delay | ss_hot | ps | 50.0 | 52.5 | +2.5 (+5.0%) | schematic |
| DFE loop delay | ss_cold | ps | 45.0 | 46.0 | +1 (+2.2%) | schematic |
| Slicer clock to output | ss_hot | ps | 20.0 | 21.0 | +1 (+5.0%) | schematic |
| Slicer clock to output | ss_cold | ps | 18.0 | 19.0 | +1 (+5.6%) | schematic |
| Demultiplexer setup | ss_hot | ps | 60.0 | 58.0 | -2 (-3.3%) | schematic |
| Demultiplexer setup | ss_cold | ps | 62.0 | 61.0 | -1 (-1.6%) | schematic |
| Demultiplexer hold | ss_hot | ps | 30.0 | 32.0 | +2 (+6.7%) | schematic |
| Demultiplexer hold | ss_cold | ps | 31.0 | 31.0 | +0 (+0.0%) | schematic |
| Residual slicer offset after trim | tt | mV | 3.0 | 3.5 | +0.5 (+16.7%) | schematic |
| Residual slicer offset after trim | ss_hot | mV | 4.0 | 4.0 | +0 (+0.0%) | schematic |
| Residual slicer offset after trim | ss_cold | mV | 5.0 | 4.5 | -0.5 (-10.0%) | schematic |
| Energy per bit | tt | pJ/bit | 0.8 | 0.9 | +0.1 (+12.5%) | schematic |
"""


def write_runs(root, values=VALUES, skip=(), logs=None):
    """Run folders as signoff sim --out leaves them: values.csv and a bench log for each corner."""
    runs = {run.folder: run for run in wire_margins.RUNS}
    for folder, run in runs.items():
        if folder in skip:
            continue
        spec = root / folder / "spec"
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        for (owner, row), by_corner in values.items():
            if owner == folder:
                lines += [f"{row},{corner},{text},,schematic" for corner, text in by_corner.items()]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        for corner in run.corners:
            (spec / run.bench / corner).mkdir(parents=True)
            text = (logs or {}).get((folder, corner))
            if text is None:
                text = "errors = 0\n" + ("wire_scale = 2\n" if run.wire_scale == 2 else "")
            (spec / run.bench / corner / "command.log").write_text(text)


def test_known_runs_give_the_known_table(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    output = tmp_path / "margins.md"
    assert wire_margins.main(["--output", str(output), str(tmp_path / "runs")]) == 0
    text = output.read_text()
    assert text.startswith(f"Generated by `python3 -m bench.wire_margins --output {output} {tmp_path / 'runs'}`")
    assert "lane_double_2 (lane_double at tt, ss_hot, ss_cold, wire_scale 2)" in text.splitlines()[0]
    assert EXPECTED in text
    assert "Every figure of the table was measured." in text
    assert capsys.readouterr().out == EXPECTED


def test_missing_run_is_printed_and_fails(tmp_path, capsys):
    write_runs(tmp_path / "runs", skip=("offset_1", "offset_2"))
    output = tmp_path / "margins.md"
    assert wire_margins.main(["--output", str(output), str(tmp_path / "runs")]) == 1
    text = output.read_text()
    assert "| Residual slicer offset after trim | ss_cold | mV | missing | missing | missing | missing |" in text
    assert f"- Residual slicer offset after trim at tt, wire_scale 1: no run folder {tmp_path / 'runs' / 'offset_1'}" in text
    assert "| Energy per bit | tt | pJ/bit | 0.8 | 0.9 | +0.1 (+12.5%) | schematic |" in text
    assert "missing: Residual slicer offset after trim at ss_hot, wire_scale 2" in capsys.readouterr().err


def test_missing_values_csv_or_row_is_printed_and_fails(tmp_path):
    values = dict(VALUES)
    values[("lane_double_2", "wire_eye_width_double")] = {"ss_hot": "0.55"}
    write_runs(tmp_path / "runs", values=values)
    (tmp_path / "runs" / "tra_2" / "spec" / "values.csv").unlink()
    lines, gaps = wire_margins.table(tmp_path / "runs")
    assert "| Eye width at the summer output | ss_cold | UI | 0.62 | missing | missing | schematic |" in lines
    assert "| Triple-resonance bandwidth | ss_hot | GHz | 20.0 | missing | missing | schematic |" in lines
    assert len(gaps) == 5
    assert wire_margins.main(["--output", str(tmp_path / "margins.md"), str(tmp_path / "runs")]) == 1


@pytest.mark.parametrize("text", [
    "row,where,value\neye_height,ss_hot,120\n",
    "row,where,value,unit,netlist\neye_height,ss_hot,12O.5,mVppd,schematic\n",
    "row,where,value,unit,netlist\neye_height,ss_hot,120.5,mVppd\n",
    "row,where,value,unit,netlist\neye_height,ss_hot,nan,mVppd,schematic\n",
    "",
])
def test_garbled_values_csv_fails(tmp_path, text):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / "lane_1" / "spec" / "values.csv").write_text(text)
    with pytest.raises(wire_margins.MarginError):
        wire_margins.table(tmp_path / "runs")


@pytest.mark.parametrize("folder, log, message", [
    ("tra_2", "jitter_ui = 0.01\n", "wire_scale 1, not 2"),
    ("tra_1", "wire_scale = 2\n", "wire_scale 2, not 1"),
    ("tra_2", "wire_scale = two\n", "not a number"),
    ("lane_1", "res_scale = 0.85\nerrors = 0\n", "res_scale"),
    ("lane_1", "planted_offset_mv = 120.000\nerrors = 0\n", "planted"),
])
def test_run_at_the_wrong_settings_fails(tmp_path, folder, log, message):
    write_runs(tmp_path / "runs", logs={(folder, "ss_hot"): log})
    with pytest.raises(wire_margins.MarginError, match=message):
        wire_margins.table(tmp_path / "runs")


def test_values_without_a_bench_log_fail(tmp_path):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / "slicer_1" / "spec" / "slicer" / "ss_cold" / "command.log").unlink()
    with pytest.raises(wire_margins.MarginError, match="no bench log"):
        wire_margins.table(tmp_path / "runs")


def test_command_exits_non_zero_on_a_garbled_run(tmp_path):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / "model_2" / "spec" / "values.csv").write_text("garbled\n")
    done = subprocess.run([sys.executable, "-m", "bench.wire_margins", "--output", str(tmp_path / "m.md"),
                           str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "wire_margins failed:" in done.stderr and "model_2" in done.stderr
    assert not (tmp_path / "m.md").exists()


def test_plan_lists_every_run_once(capsys):
    assert wire_margins.main(["--plan"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "lane_1 lane tt,ss_hot,ss_cold 1"
    assert "lane_double_2 lane_double tt,ss_hot,ss_cold 2" in lines
    assert "offset_2 offset tt,ss_hot,ss_cold 2" in lines
    assert len(lines) == len({line.split()[0] for line in lines}) == 14


def test_every_margin_reads_a_listed_run_at_its_scale():
    runs = {run.folder: run for run in wire_margins.RUNS}
    for margin in wire_margins.MARGINS:
        for scale, (folder, _) in margin.rows.items():
            assert runs[folder].wire_scale == scale
            assert set(margin.corners) <= set(runs[folder].corners)
