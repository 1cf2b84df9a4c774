import pytest

from bench import crossed

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.00, cap_scale = 1.00, ind_scale = 1.00}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.15, cap_scale = 1.15, ind_scale = 1.15}

[[spec]]
name = "tra_jitter"
figure = "tra.jitter_ui"
unit = "UI"
max = 0.04
corners = ["ss_hot"]

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0
"""

PROJECT = """
include = "limits.toml"

[[spec]]
name = "tra_gain_with_offset"
figure = "tra.tra_gain_offset_db"
unit = "dB"
min = 9

[[spec]]
name = "tra_bandwidth_ratio"
figure = "tra.bandwidth_ratio"
min = 2.0
stretch = true
"""

CROSSED = """
include = "project.toml"

[[corner]]
name = "ff_cold_665mv_r115"
process = "ff"
vdd = 0.665
temp = -40
params = {res_scale = 1.15, cap_scale = 1.15, ind_scale = 1.15}
"""

TRA_FIGURES = {
    "tt": dict(tra_gain_db="11.7", tra_bw_ghz="43.7", tra_peaking_db="0.0", jitter_ui="0.0007",
               bandwidth_ratio="1.786", tra_in_cm_v="0.59", tra_out_cm_v="0.58", tra_r1_gain_db="11.4",
               bandwidth_r1_ghz="24.5", tra_r1_peaking_db="0.0", jitter_r1_ui="0.0006",
               tra_gain_offset_db="11.687", tra_bw_offset_ghz="43.5", tra_peaking_offset_db="0.0",
               jitter_offset_ui="0.0009", offset_residual_mv="0.8"),
    "ff_cold_665mv_r115": dict(tra_gain_db="8.5", tra_bw_ghz="11.0", tra_peaking_db="1.6", jitter_ui="0.05",
                               bandwidth_ratio="2.1", tra_in_cm_v="0.50", tra_out_cm_v="0.49",
                               tra_r1_gain_db="8.1", bandwidth_r1_ghz="5.2", tra_r1_peaking_db="2.0",
                               jitter_r1_ui="0.09", tra_gain_offset_db="9.5", tra_bw_offset_ghz="12.5",
                               tra_peaking_offset_db="1.2", jitter_offset_ui="0.04", offset_residual_mv="1.1"),
}

TRA_VALUES = """row,where,value,unit,netlist
tra_jitter,tt,0.0007,UI,schematic
tra_bandwidth_ratio,tt,1.786,,schematic
tra_gain_with_offset,tt,11.687,dB,schematic
tra_jitter,ff_cold_665mv_r115,0.05,UI,schematic
tra_bandwidth_ratio,ff_cold_665mv_r115,2.1,,schematic
tra_gain_with_offset,ff_cold_665mv_r115,9.5,dB,schematic
"""

SLICER_FIGURES = dict(clk_to_out_ps="5.38", clk_to_q_ps="17.35", latch_delay_ps="11.97", offset_mv="0.16",
                      hysteresis_mv="0.16", trim_step_mv="2.691", trim_range_neg_mv="-85.93",
                      trim_range_pos_mv="83.62", dlev_range_mv="152.67")


def sim_line(bench, corner, figures):
    return f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def write_run(folder, bench, figures, values, failures=None):
    """A signoff --out folder for one bench and its sim log, as `make crossed` leaves them."""
    failures = failures or {}
    spec = folder / "spec"
    lines = []
    for corner, printed in figures.items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in printed.items())
        if corner in failures:
            text += f"{bench} bench failed: {failures[corner]}\n"
            lines.append(f"{bench} {corner}: the command of bench {bench} exited with 1: {failures[corner]}")
        else:
            lines.append(sim_line(bench, corner, printed))
        (run / "command.log").write_text(text)
    lines.append(f"Not a sign-off. Schematic of dff, clk_buf; runs in {folder}/spec")
    folder.with_suffix(".log").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text(values)
    return folder


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "project.toml").write_text(PROJECT)
    (tmp_path / "crossed.toml").write_text(CROSSED)
    return tmp_path


def table(project, *folders):
    output = project / "crossed_corners.md"
    crossed.main(["--config", str(project / "crossed.toml"), "--root", str(project), "--output", str(output)]
                 + [str(folder) for folder in folders])
    return output.read_text()


def row_of(text, corner, bench):
    found = [line for line in text.splitlines() if line.startswith(f"| {corner} | {bench} |")]
    assert len(found) == 1
    return found[0]


# Limits

def test_within_both_bounds_and_signs():
    assert crossed.within(9.1, 9, None)
    assert not crossed.within(8.9, 9, None)
    assert crossed.within(-80, None, -70)
    assert not crossed.within(-60, None, -70)
    assert not crossed.within(80, None, -70)
    assert crossed.within(0.5, 0.45, 0.60)
    assert not crossed.within(0.44, 0.45, 0.60)
    assert not crossed.within(0.61, 0.45, 0.60)


def test_config_follows_includes_and_marks_locked_corners(project):
    corners, rows = crossed.load_config(project / "crossed.toml", project)
    assert [(corner["name"], corner["locked"]) for corner in corners] == [
        ("tt", True), ("ss_hot", True), ("ff_cold_665mv_r115", False)]
    assert [row["name"] for row in crossed.rows_of(rows, "tra")] == [
        "tra_jitter", "tra_gain_with_offset", "tra_bandwidth_ratio"]


# Known table

def test_rows_and_budgets_at_a_crossing(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    text = table(project, tra)
    assert text.splitlines()[0].startswith("Generated by `python3 -m bench.crossed --config")

    line = row_of(text, "ff_cold_665mv_r115", "tra")
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2].split("<br>")[:4] == [
        "tra_gain_db = 8.5", "tra_bw_ghz = 11.0", "tra_peaking_db = 1.6", "jitter_ui = 0.05"]
    assert cells[3].split("<br>") == [
        "tra_jitter = 0.05 UI, at most 0.04: missed (schematic), outside its corners",
        "tra_gain_with_offset = 9.5 dB, at least 9: met (schematic)",
        "tra_bandwidth_ratio = 2.1, at least 2: met (schematic), stretch",
    ]
    assert cells[4].split("<br>") == [
        "tra_gain_db = 8.5, at least 9",
        "tra_bw_ghz = 11.0, at least 12",
        "tra_peaking_db = 1.6, at most 1.5",
        "jitter_ui = 0.05, at most 0.03",
        "jitter_offset_ui = 0.04, at most 0.03",
    ]

    line = row_of(text, "tt", "tra")
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3].split("<br>") == [
        "tra_jitter = 0.0007 UI, at most 0.04: met (schematic), outside its corners",
        "tra_gain_with_offset = 11.687 dB, at least 9: met (schematic)",
        "tra_bandwidth_ratio = 1.786, at least 2: missed (schematic), stretch",
    ]
    assert cells[4] == "none"

    assert "| ff_cold_665mv_r115 | crossed | ff | 0.665 V | -40 C | 1.15 |" in text
    assert "| tt | locked | tt | 0.7 V | 25 C | 1.00 |" in text
    assert "| ss_hot |" not in text
    assert "leave out, and at the locked corners tt for comparison." in text
    assert "- ff_cold_665mv_r115, tra: row tra_jitter = 0.05 UI" in text
    assert "- tt, tra: row tra_bandwidth_ratio = 1.786" in text


def test_bench_without_rows_and_order_of_folders(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    slicer = write_run(project / "runs" / "slicer", "slicer", {"tt": SLICER_FIGURES}, ",".join(crossed.VALUES_HEADER) + "\n")
    first = table(project, tra, slicer)
    second = table(project, slicer, tra)
    assert first.splitlines()[1:] == second.splitlines()[1:]

    cells = [cell.strip() for cell in row_of(first, "tt", "slicer").strip("|").split("|")]
    assert cells[3] == "no row holds this bench"
    assert cells[4] == "latch_delay_ps = 11.97, at most 10"

    # rows in corner order, benches in bench order within a corner
    order = [line.split("|")[1:3] for line in first.splitlines() if line.startswith("| tt |") or line.startswith("| ff_cold")]
    assert [[cell.strip() for cell in pair] for pair in order if pair[1].strip() in ("tra", "slicer")] == [
        ["tt", "tra"], ["tt", "slicer"], ["ff_cold_665mv_r115", "tra"]]


def test_bench_split_over_folders_is_merged(project):
    locked = write_run(project / "locked" / "tra", "tra", {"tt": TRA_FIGURES["tt"]},
                       "\n".join(TRA_VALUES.splitlines()[:4]) + "\n")
    crossing = {"ff_cold_665mv_r115": TRA_FIGURES["ff_cold_665mv_r115"]}
    values = "\n".join(TRA_VALUES.splitlines()[:1] + TRA_VALUES.splitlines()[4:]) + "\n"
    crossing = write_run(project / "runs" / "tra", "tra", crossing, values)
    whole = write_run(project / "whole" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    merged, single = table(project, crossing, locked), table(project, whole)
    assert merged.splitlines()[1:] == single.splitlines()[1:]

    with pytest.raises(crossed.CollectError, match="tra at tt is given twice"):
        table(project, whole, locked)


def test_miss_at_a_crossing_shows_its_locked_counterpart(project):
    (project / "crossed.toml").write_text(CROSSED + """
[[corner]]
name = "ss_hot_735mv_r085"
process = "ss"
vdd = 0.735
temp = 125
params = {res_scale = 0.85, cap_scale = 0.85, ind_scale = 0.85}
""")
    corners, _ = crossed.load_config(project / "crossed.toml", project)
    assert crossed.counterpart("ss_hot_735mv_r085", corners) == "ss_hot"
    assert crossed.counterpart("ff_cold_665mv_r115", corners) is None
    assert crossed.counterpart("ss_hot", corners) is None

    figures = {"ss_hot": TRA_FIGURES["tt"], "ss_hot_735mv_r085": TRA_FIGURES["ff_cold_665mv_r115"],
               "ff_cold_665mv_r115": TRA_FIGURES["ff_cold_665mv_r115"]}
    values = "\n".join(TRA_VALUES.splitlines()[:1] + [
        "tra_jitter,ss_hot,0.0007,UI,schematic",
        "tra_jitter,ss_hot_735mv_r085,0.05,UI,schematic",
        "tra_jitter,ff_cold_665mv_r115,0.05,UI,schematic",
    ]) + "\n"
    text = table(project, write_run(project / "runs" / "tra", "tra", figures, values))
    assert "- ss_hot_735mv_r085, tra: budget tra_gain_db = 8.5, at least 9 (ss_hot: 11.7)" in text
    assert "- ss_hot_735mv_r085, tra: row tra_jitter = 0.05 UI, at most 0.04: missed (schematic), outside its corners (ss_hot: 0.0007)" in text
    assert "- ff_cold_665mv_r115, tra: budget tra_gain_db = 8.5, at least 9\n" in text
    assert "- ss_hot, tra: budget" not in text


def test_failed_run_is_shown_and_listed(project):
    figures = {"tt": TRA_FIGURES["tt"], "ff_cold_665mv_r115": {"tra_gain_db": "7.1"}}
    values = "\n".join(TRA_VALUES.splitlines()[:4]) + "\n"
    tra = write_run(project / "runs" / "tra", "tra", figures, values,
                    failures={"ff_cold_665mv_r115": "no convergence"})
    text = table(project, tra)
    cells = [cell.strip() for cell in row_of(text, "ff_cold_665mv_r115", "tra").strip("|").split("|")]
    assert cells[2].startswith("**failed**: the command of bench tra exited with 1: no convergence")
    assert "tra_gain_db = 7.1" in cells[2]
    assert cells[3].split("<br>")[0] == "tra_jitter, at most 0.04: not measured, run failed, outside its corners"
    assert "- ff_cold_665mv_r115, tra: run failed" in text


def test_missing_main_figure_or_stray_line_fails_the_run(project):
    figures = {"tt": dict(TRA_FIGURES["tt"])}
    del figures["tt"]["tra_bw_ghz"]
    tra = write_run(project / "runs" / "tra", "tra", figures, TRA_VALUES)
    collected = crossed.collect(tra, {"tt", "ff_cold_665mv_r115"})
    assert collected.runs["tt"].failure == "not printed: tra_bw_ghz"

    slicer = write_run(project / "runs" / "slicer", "slicer", {"tt": SLICER_FIGURES}, ",".join(crossed.VALUES_HEADER) + "\n")
    log = slicer / "spec" / "slicer" / "tt" / "command.log"
    log.write_text(log.read_text() + "RuntimeWarning: invalid value encountered\n")
    collected = crossed.collect(slicer, {"tt"})
    assert collected.runs["tt"].failure.startswith("unparsed line in command.log")


# Bad input

def test_missing_values_csv_fails(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    (tra / "spec" / "values.csv").unlink()
    with pytest.raises(crossed.CollectError, match="values.csv not found"):
        table(project, tra)


@pytest.mark.parametrize("values, message", [
    ("", "header"),
    ("row,where,value,netlist\n", "header"),
    (TRA_VALUES + "tra_jitter,tt,0.001\n", "fields"),
    (TRA_VALUES.replace("0.05,UI", "n/a,UI"), "not a number"),
    (TRA_VALUES.replace("0.05,UI", "nan,UI"), "not finite"),
    (TRA_VALUES + "tra_jitter,tt,0.0007,UI,schematic\n", "given twice"),
])
def test_garbled_values_csv_fails(project, values, message):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, values)
    with pytest.raises(crossed.CollectError, match=message):
        table(project, tra)


def test_missing_or_garbled_sim_log_fails(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    log = tra.with_suffix(".log")
    text = log.read_text()

    log.write_text(text + "Traceback (most recent call last):\n")
    with pytest.raises(crossed.CollectError, match="unparsed line"):
        table(project, tra)

    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("tra tt:")) + "\n")
    with pytest.raises(crossed.CollectError, match="no result"):
        table(project, tra)

    log.write_text("\n".join(line for line in text.splitlines() if line.startswith("tra ")) + "\n")
    with pytest.raises(crossed.CollectError, match="netlist line"):
        table(project, tra)

    log.write_text(text + "row tra_jitter, missed on the schematic: 0.05 UI (at most 0.04) at ff_cold_665mv_r115\n")
    assert "tra_jitter = 0.05 UI" in table(project, tra)
    log.write_text(text + "row tra_jitter, judged on the schematic\n")
    with pytest.raises(crossed.CollectError, match="unparsed line"):
        table(project, tra)

    log.unlink()
    with pytest.raises(crossed.CollectError, match="sim log"):
        table(project, tra)


def test_accepted_run_without_command_log_fails(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    (tra / "spec" / "tra" / "tt" / "command.log").unlink()
    with pytest.raises(crossed.CollectError, match="command.log not found"):
        table(project, tra)


def test_unknown_corner_bench_or_folder_fails(project):
    tra = write_run(project / "runs" / "tra", "tra", {"ss_cold": TRA_FIGURES["tt"]}, TRA_VALUES)
    with pytest.raises(crossed.CollectError, match="not in the configuration"):
        table(project, tra)

    other = write_run(project / "runs" / "lane", "lane", {"tt": {"errors": "0"}}, TRA_VALUES)
    with pytest.raises(crossed.CollectError, match="no main figures"):
        table(project, other)

    with pytest.raises(crossed.CollectError, match="one bench under spec"):
        table(project, project / "runs" / "absent")


def test_missing_include_fails(project):
    (project / "limits.toml").unlink()
    with pytest.raises(crossed.CollectError, match="not found"):
        crossed.load_config(project / "crossed.toml", project)


# Comparison with the sign-off configuration

def test_locked_runs_compared_figure_by_figure(project):
    tra = write_run(project / "runs" / "tra", "tra", TRA_FIGURES, TRA_VALUES)
    same = write_run(project / "locked" / "tra", "tra", {"tt": TRA_FIGURES["tt"]}, TRA_VALUES)
    text = table(project, "--against", same, tra)
    assert "| tt | tra | 16 | none |" in text

    changed = dict(TRA_FIGURES["tt"], jitter_ui="0.0008", extra_ps="1.0")
    other = write_run(project / "other" / "tra", "tra", {"tt": changed}, TRA_VALUES)
    text = table(project, "--against", other, tra)
    assert "| tt | tra | 17 | extra_ps, jitter_ui |" in text


def test_comparison_without_a_matching_run_fails(project):
    tra = write_run(project / "runs" / "tra", "tra", {"tt": TRA_FIGURES["tt"]}, TRA_VALUES)
    hot = write_run(project / "locked" / "tra", "tra", {"ss_hot": TRA_FIGURES["tt"]}, TRA_VALUES)
    with pytest.raises(crossed.CollectError, match="no run to compare with"):
        table(project, "--against", hot, tra)

    slicer = write_run(project / "locked" / "slicer", "slicer", {"tt": SLICER_FIGURES}, ",".join(crossed.VALUES_HEADER) + "\n")
    with pytest.raises(crossed.CollectError, match="no runs to compare with"):
        table(project, "--against", slicer, tra)
