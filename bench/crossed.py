"""Table of the crossed-corner runs that `make crossed` leaves in signoff's run folders."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Figures shown for each bench, with the architecture's block budget as (least, most) where it
# gives one. A budget set only at the slow corners is applied at every crossing all the same.
MAIN_FIGURES = {
    "frontend": [
        ("term_ohm", None, None),
        ("coupling_corner_khz", None, 200),
        # the code range must reach below 6 dB and above 14 dB of peaking
        ("ctle_peak_db_min", None, 6),
        ("ctle_peak_db_max", 14, None),
        ("ctle_dc_gain_db_min", -6, None),
        ("ctle_dc_gain_db_max", None, 0),
        ("ctle_middle_cm_v", 0.45, 0.60),
        ("ctle_out_cm_v", 0.45, 0.60),
        ("ctle_compression_db", None, None),
        ("term_switch_loss_db", None, None),
        ("cal_leak_db", None, None),
        ("vcm_in_v", None, None),
    ],
    "tra_offset": [
        ("dac_range_neg_mv", None, -100),
        ("dac_range_pos_mv", 100, None),
        ("dac_lsb_mv", None, None),
        ("dac_step_min_mv", None, None),
        ("dac_step_max_mv", None, None),
        ("dac_zero_mv", None, None),
        ("dac_cm_shift_mv", None, None),
        ("tra_in_cm_v", None, None),
        ("tra_out_cm_v", None, None),
        ("gain_zero_offset_db", None, None),
        ("gain_at_offset_db", None, None),
        ("out_cm_shift_cancelled_mv", None, None),
    ],
    # The offset figures are the stage with the front end's offset cancelled, so the stage's
    # budget holds there too. The pair with R1 alone is a reference and has none.
    "tra": [
        ("tra_gain_db", 9, None),
        ("tra_bw_ghz", 12, None),
        ("tra_peaking_db", None, 1.5),
        ("jitter_ui", None, 0.03),
        ("bandwidth_ratio", None, None),
        ("tra_in_cm_v", None, None),
        ("tra_out_cm_v", None, None),
        ("tra_r1_gain_db", None, None),
        ("bandwidth_r1_ghz", None, None),
        ("tra_r1_peaking_db", None, None),
        ("jitter_r1_ui", None, None),
        ("tra_gain_offset_db", None, None),
        ("tra_bw_offset_ghz", 12, None),
        ("tra_peaking_offset_db", None, 1.5),
        ("jitter_offset_ui", None, 0.03),
        ("offset_residual_mv", None, None),
    ],
    "dfe_loop": [
        ("loop_delay_ps", None, 55),
        ("loop_slack_ps", None, None),
        ("clk_to_latch_ps", None, 35),
        ("tap_settle_ps", None, 15),
        ("tap_step_mv", None, None),
        ("slicer_input_mv", None, None),
        ("summer_out_cm_v", None, None),
        ("summer_gain_db_mid", None, None),
        ("summer_in_1db_mv", None, None),
        ("summer_out_1db_mv", None, None),
    ],
    "slicer": [
        ("clk_to_out_ps", None, 25),
        ("latch_delay_ps", None, 10),
        ("clk_to_q_ps", None, 35),
        ("offset_mv", None, None),
        ("hysteresis_mv", None, None),
        ("trim_range_neg_mv", None, -70),
        ("trim_range_pos_mv", 70, None),
        ("trim_step_mv", None, None),
        ("dlev_range_mv", None, None),
        ("dlev_step_mv", None, None),
    ],
    "demux_timing": [
        ("setup_min_ps", None, None),
        ("hold_min_ps", None, None),
        ("clkdiv_gap_min_ps", 200, None),
        ("order_errors", None, 0),
        ("ck_skew_ps", None, 2),
        ("ck_duty_error_ps", None, 2),
        ("ck_edge_ps", None, 20),
    ],
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(, [A-Za-z_]\w*=\S+)*$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (\w+) of ")
ROW_LINE = re.compile(r"^row [A-Za-z_]\w*, (met|missed|not measured)\b")


class CollectError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    failure: str | None = None


@dataclass
class BenchRuns:
    bench: str
    netlist: str
    runs: dict
    values: dict


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CollectError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CollectError(f"{where}: {text!r} is not finite")
    return value


# Configuration

def load_config(path, root=Path(".")):
    """Corners and rows of a configuration and everything that it includes, in file order.

    A corner from an included file is marked as locked, one from the configuration itself is not.
    """
    corners, rows = [], []
    seen = set()

    def load(file):
        file = Path(file)
        key = file.resolve()
        if key in seen:
            raise CollectError(f"{file} is included twice")
        seen.add(key)
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise CollectError(f"configuration {file} not found") from None
        except tomllib.TOMLDecodeError as exc:
            raise CollectError(f"{file}: {exc}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(Path(root) / include)
        corners.extend(dict(corner, locked=file != Path(path)) for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))

    load(path)
    if not corners:
        raise CollectError(f"{path} defines no corner")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise CollectError(f"{path}: a corner is defined twice")
    return corners, rows


def rows_of(rows, bench):
    return [row for row in rows if row.get("figure", "").split(".")[0] == bench]


# Run folders

def read_sim_log(path, bench):
    """Corner by corner, None for a run that signoff accepted or the reason it gave for a failure."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"sim log {path} not found")
    outcome, netlist = {}, None
    for index, line in enumerate(path.read_text().splitlines(), 1):
        # signoff's own verdict on a row is redone from values.csv
        if not line.strip() or line.startswith("note:") or ROW_LINE.match(line):
            continue
        match = NETLIST_LINE.match(line)
        if match:
            netlist = match.group(1).lower()
            continue
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if not match:
            raise CollectError(f"{path}:{index}: unparsed line {line!r}")
        corner, rest = match.groups()
        if corner in outcome:
            raise CollectError(f"{path}:{index}: corner {corner} reported twice")
        outcome[corner] = None if FIGURE_LIST.match(rest) else rest.strip()
    if not outcome:
        raise CollectError(f"{path}: no corner of bench {bench} ran")
    if netlist is None:
        raise CollectError(f"{path}: the netlist line is missing")
    return outcome, netlist


def read_command_log(path):
    """Figures printed by a bench as name = number, and every other line."""
    figures, other = {}, []
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            name, text = match.groups()
            try:
                float(text)
            except ValueError:
                other.append(line.strip())
                continue
            figures[name] = text
        elif line.strip():
            other.append(line.strip())
    return figures, other


def read_values(path):
    """Rows of a values.csv by (row, corner): value, unit and netlist."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path} not found")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CollectError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise CollectError(f"{path}:{index}: {len(line)} fields")
        row, where, text, unit, netlist = line
        if (row, where) in values:
            raise CollectError(f"{path}:{index}: row {row} at {where} given twice")
        values[(row, where)] = (number(text, f"{path}:{index}"), text, unit, netlist)
    return values


def collect(folder, corner_names):
    """Every corner of one bench from a signoff --out folder and the sim log beside it."""
    folder = Path(folder)
    spec = folder / "spec"
    benches = [entry.name for entry in spec.iterdir() if entry.is_dir()] if spec.is_dir() else []
    if len(benches) != 1:
        raise CollectError(f"{folder}: expected one bench under spec/, found {benches}")
    bench = benches[0]
    if bench not in MAIN_FIGURES:
        raise CollectError(f"{folder}: bench {bench} has no main figures listed")

    outcome, netlist = read_sim_log(folder.with_suffix(".log"), bench)
    folders = {entry.name for entry in (spec / bench).iterdir() if entry.is_dir()}
    for corner in sorted(folders | set(outcome)):
        if corner not in corner_names:
            raise CollectError(f"{folder}: corner {corner} is not in the configuration")
        if corner not in outcome:
            raise CollectError(f"{folder}: corner {corner} ran but the sim log has no result for it")

    runs = {}
    for corner, failure in outcome.items():
        run = Run(bench, corner, failure=failure)
        log = spec / bench / corner / "command.log"
        if log.is_file():
            run.figures, other = read_command_log(log)
            if failure is None and other:
                run.failure = f"unparsed line in command.log: {other[0]}"
        elif failure is None:
            raise CollectError(f"{log} not found for a run that signoff accepted")
        if run.failure is None:
            missing = [name for name, _, _ in MAIN_FIGURES[bench] if name not in run.figures]
            if missing:
                run.failure = "not printed: " + ", ".join(missing)
        runs[corner] = run
    return BenchRuns(bench, netlist, runs, read_values(spec / "values.csv"))


def merge(parts):
    """One bench's runs from several folders, each corner from exactly one of them."""
    first = parts[0]
    runs, values = dict(first.runs), dict(first.values)
    for part in parts[1:]:
        if part.netlist != first.netlist:
            raise CollectError(f"bench {first.bench} ran on the {first.netlist} in one folder and the {part.netlist} in another")
        twice = sorted(set(runs) & set(part.runs))
        if twice:
            raise CollectError(f"bench {first.bench} at {', '.join(twice)} is given twice")
        runs.update(part.runs)
        for key, entry in part.values.items():
            if key in values:
                raise CollectError(f"row {key[0]} at {key[1]} is given twice for bench {first.bench}")
            values[key] = entry
    return BenchRuns(first.bench, first.netlist, runs, values)


def gather(folders, names):
    """Collected runs by bench, in bench order, a bench's folders merged."""
    by_bench = {}
    for folder in folders:
        item = collect(folder, names)
        by_bench.setdefault(item.bench, []).append(item)
    order = list(MAIN_FIGURES)
    return [merge(by_bench[bench]) for bench in sorted(by_bench, key=order.index)]


# Judging

def within(value, least, most):
    return (least is None or value >= least) and (most is None or value <= most)


def limit_text(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def judge_rows(bench_runs, rows, corner):
    """(text, missed) for every row that holds one of the bench's figures, at one corner."""
    run = bench_runs.runs[corner]
    judged = []
    for row in rows_of(rows, bench_runs.bench):
        least, most = row.get("min"), row.get("max")
        notes = []
        if "corners" in row and corner not in row["corners"]:
            notes.append("outside its corners")
        if row.get("stretch"):
            notes.append("stretch")
        entry = bench_runs.values.get((row["name"], corner))
        if entry is None:
            status = "not measured, run failed" if run.failure else "not measured"
            text = f"{row['name']}, {limit_text(least, most)}: {status}"
            missed = True
        else:
            value, printed, unit, netlist = entry
            missed = not within(value, least, most)
            unit = f" {unit}" if unit else ""
            text = f"{row['name']} = {printed}{unit}, {limit_text(least, most)}: {'missed' if missed else 'met'} ({netlist})"
        if notes:
            text += ", " + ", ".join(notes)
        judged.append((text, missed, row["name"]))
    return judged


def judge_budgets(run):
    """(figure, printed value, limit text) for every budget missed at one run."""
    missed = []
    for name, least, most in MAIN_FIGURES[run.bench]:
        if (least is None and most is None) or name not in run.figures:
            continue
        if not within(float(run.figures[name]), least, most):
            missed.append((name, run.figures[name], limit_text(least, most)))
    return missed


def counterpart(name, corners):
    """The locked corner with the same process and temperature as a crossing, or None."""
    corner = next(corner for corner in corners if corner["name"] == name)
    if corner["locked"]:
        return None
    found = [other["name"] for other in corners
             if other["locked"] and other["process"] == corner["process"] and other["temp"] == corner["temp"]]
    return found[0] if len(found) == 1 else None


# Document

def describe_corner(corner):
    params = corner.get("params", {})
    scales = {params.get(key) for key in ("res_scale", "cap_scale", "ind_scale")}
    passives = f"{scales.pop():.2f}" if len(scales) == 1 and None not in scales else "mixed"
    kind = "locked" if corner["locked"] else "crossed"
    return f"| {corner['name']} | {kind} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |"


def compare(collected, references):
    """(bench, corner, count, differing figures) for every run that a reference folder repeats."""
    own = {item.bench: item for item in collected}
    compared = []
    for reference in references:
        if reference.bench not in own:
            raise CollectError(f"reference runs of bench {reference.bench} have no runs to compare with")
        for corner, run in reference.runs.items():
            mine = own[reference.bench].runs.get(corner)
            if mine is None:
                raise CollectError(f"reference run {reference.bench} at {corner} has no run to compare with")
            if run.failure or mine.failure:
                raise CollectError(f"{reference.bench} at {corner} failed, so its figures can't be compared")
            names = sorted(set(run.figures) | set(mine.figures))
            differing = [name for name in names if run.figures.get(name) != mine.figures.get(name)]
            compared.append((reference.bench, corner, len(names), differing))
    return compared


def render(command, config, corners, rows, collected, compared=()):
    order = [corner["name"] for corner in corners]
    ran = sorted({corner for item in collected for corner in item.runs}, key=order.index)
    netlists = sorted({item.netlist for item in collected})
    benches = ", ".join(item.bench for item in collected)
    locked = [name for name in ran if next(corner for corner in corners if corner["name"] == name)["locked"]]
    also = f", and at the locked corners {', '.join(locked)} for comparison" if locked else ""

    lines = [
        f"Generated by `{command}` (the collector of `make crossed`). Edit bench/crossed.py, not this file.",
        "",
        "# Crossed corners",
        "",
        f"These runs put the block benches ({benches}) at crossings of the specification's "
        f"process, supply, temperature and passive ranges that the locked corners leave out{also}. "
        f"The crossings are defined in {config}, which adds corners to the sign-off configuration "
        f"and changes nothing else, and every figure comes from the transistor {' and '.join(netlists)}.",
        "",
        "| Corner | Kind | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|---|",
    ]
    lines += [describe_corner(corner) for corner in corners if corner["name"] in ran]
    lines += [
        "",
        "Passives scale every resistor, capacitor and inductor of the IP together (res_scale, "
        "cap_scale and ind_scale).",
        "",
        "## Results",
        "",
        "A row is judged at every crossing, also where its corners list leaves the crossing out, "
        "which is then said beside it. The budgets are the architecture's block budgets (Blocks and "
        "ports), applied at every crossing, also where the architecture sets them at the slow corners only.",
        "",
        "| Corner | Bench | Figures | Rows | Budgets missed |",
        "|---|---|---|---|---|",
    ]

    misses = []
    for corner in ran:
        for item in collected:
            run = item.runs.get(corner)
            if run is None:
                continue
            shown = [f"{name} = {run.figures[name]}" for name, _, _ in MAIN_FIGURES[item.bench] if name in run.figures]
            figures = "<br>".join(shown)
            if run.failure:
                figures = f"**failed**: {run.failure}" + ("<br>" + figures if figures else "")
                misses.append(f"{corner}, {item.bench}: run failed ({run.failure})")
            locked = counterpart(corner, corners)
            reference = item.runs.get(locked)

            def beside(value):
                return f" ({locked}: {value})" if value is not None else ""

            judged = judge_rows(item, rows, corner)
            row_cell = "<br>".join(text for text, _, _ in judged) or "no row holds this bench"
            for text, missed, name in judged:
                if missed:
                    entry = item.values.get((name, locked))
                    misses.append(f"{corner}, {item.bench}: row {text}" + beside(entry and entry[1]))
            budgets = judge_budgets(run)
            budget_cell = "<br>".join(f"{name} = {value}, {limit}" for name, value, limit in budgets) or "none"
            for name, value, limit in budgets:
                misses.append(f"{corner}, {item.bench}: budget {name} = {value}, {limit}"
                              + beside(reference and reference.figures.get(name)))
            lines.append(f"| {corner} | {item.bench} | {figures} | {row_cell} | {budget_cell} |")

    lines += ["", "## Missed and failed", ""]
    if misses:
        lines += [
            "Beside a miss at a crossing stands the same figure at the locked corner of the same process "
            "and temperature, where that corner was run.",
            "",
        ]
        lines += [f"- {text}" for text in misses]
    else:
        lines.append("Every run finished, and no row or budget was missed.")

    if compared:
        lines += [
            "",
            "## Locked corners against the sign-off configuration",
            "",
            "The same benches were also run at these corners through the sign-off configuration itself "
            "(`signoff sim signoff/rusona.toml BENCH --corner CORNERS -j 1 --out FOLDER`, its output kept in "
            "FOLDER.log), and every figure that they print is compared as printed.",
            "",
            "| Corner | Bench | Figures compared | Differing |",
            "|---|---|---|---|",
        ]
        for bench, corner, count, differing in compared:
            lines.append(f"| {corner} | {bench} | {count} | {', '.join(differing) or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="bench/crossed.toml")
    parser.add_argument("--root", default=".", help="project root, against which includes are resolved")
    parser.add_argument("--output", required=True)
    parser.add_argument("--against", action="append", default=[],
                        help="a folder of the same bench run through the sign-off configuration, to compare with")
    parser.add_argument("runs", nargs="+",
                        help="signoff --out folders, each with its sim log at FOLDER.log, a bench's corners split over any number")
    args = parser.parse_args(argv)

    corners, rows = load_config(args.config, args.root)
    names = {corner["name"] for corner in corners}
    collected = gather(args.runs, names)

    command = "python3 -m bench.crossed " + " ".join(argv if argv is not None else sys.argv[1:])
    compared = compare(collected, gather(args.against, names))
    Path(args.output).write_text(render(command, args.config, corners, rows, collected, compared))
    count = sum(len(item.runs) for item in collected)
    failed = sum(1 for item in collected for run in item.runs.values() if run.failure)
    print(f"{args.output}: runs collected {count}, failed {failed}")


if __name__ == "__main__":
    try:
        main()
    except (CollectError, OSError) as exc:
        print(f"crossed: {exc}", file=sys.stderr)
        sys.exit(1)
