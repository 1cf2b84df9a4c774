"""Datasheet table of the margins at wire_scale 1 and 2, from the runs of `make wire_margins`."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bench.crossed import CollectError, read_values

SLOW = ("ss_hot", "ss_cold")
EVERY = ("tt",) + SLOW
CONFIG = "bench/wire_margins.toml"


@dataclass(frozen=True)
class Run:
    folder: str
    bench: str
    corners: tuple
    wire_scale: int


@dataclass(frozen=True)
class Margin:
    label: str
    unit: str
    corners: tuple
    rows: dict
    origin: str = ""


# lane_double runs at wire_scale 2 whatever the environment says
RUNS = [
    Run("lane_1", "lane", EVERY, 1),
    Run("lane_double_2", "lane_double", EVERY, 2),
    Run("model_1", "model", SLOW, 1),
    Run("model_2", "model", SLOW, 2),
    Run("tra_1", "tra", SLOW, 1),
    Run("tra_2", "tra", SLOW, 2),
    Run("dfe_loop_1", "dfe_loop", SLOW, 1),
    Run("dfe_loop_2", "dfe_loop", SLOW, 2),
    Run("slicer_1", "slicer", SLOW, 1),
    Run("slicer_2", "slicer", SLOW, 2),
    Run("demux_timing_1", "demux_timing", SLOW, 1),
    Run("demux_timing_2", "demux_timing", SLOW, 2),
    Run("offset_1", "offset", EVERY, 1),
    Run("offset_2", "offset", EVERY, 2),
]

# each margin's row in values.csv, by wire scale, as (run folder, row)
MARGINS = [
    Margin("Eye height at the summer output", "mVppd", SLOW,
           {1: ("lane_1", "eye_height"), 2: ("lane_double_2", "wire_eye_height_double")}),
    Margin("Eye width at the summer output", "UI", SLOW,
           {1: ("lane_1", "eye_width"), 2: ("lane_double_2", "wire_eye_width_double")}),
    Margin("PRBS7 bit errors", "", SLOW,
           {1: ("lane_1", "prbs_every_corner"), 2: ("lane_double_2", "prbs_doubled_wires")}),
    Margin("PRBS7 bits compared", "", SLOW,
           {1: ("lane_1", "prbs_bits_every_corner"), 2: ("lane_double_2", "prbs_bits_doubled_wires")}),
    Margin("Timing margin at an estimated 1e-12 error rate", "UI", SLOW,
           {1: ("model_1", "timing_margin"), 2: ("model_2", "timing_margin")}, origin="model"),
    Margin("Triple-resonance bandwidth", "GHz", SLOW,
           {1: ("tra_1", "wire_tra_bandwidth"), 2: ("tra_2", "wire_tra_bandwidth")}),
    Margin("Jitter added by the triple-resonance stage", "UI", SLOW,
           {1: ("tra_1", "tra_jitter"), 2: ("tra_2", "tra_jitter")}),
    Margin("DFE loop delay", "ps", SLOW,
           {1: ("dfe_loop_1", "wire_dfe_loop_delay"), 2: ("dfe_loop_2", "wire_dfe_loop_delay")}),
    Margin("Slicer clock to output", "ps", SLOW,
           {1: ("slicer_1", "wire_slicer_clk_to_out"), 2: ("slicer_2", "wire_slicer_clk_to_out")}),
    Margin("Demultiplexer setup", "ps", SLOW,
           {1: ("demux_timing_1", "wire_demux_setup"), 2: ("demux_timing_2", "wire_demux_setup")}),
    Margin("Demultiplexer hold", "ps", SLOW,
           {1: ("demux_timing_1", "wire_demux_hold"), 2: ("demux_timing_2", "wire_demux_hold")}),
    Margin("Residual slicer offset after trim", "mV", EVERY,
           {1: ("offset_1", "offset_residual"), 2: ("offset_2", "offset_residual")}),
    Margin("Energy per bit", "pJ/bit", ("tt",),
           {1: ("lane_1", "energy"), 2: ("lane_double_2", "wire_energy_double")}),
]

SCALE_LINE = re.compile(r"^\s*(wire_scale|res_scale)\s*=\s*(\S+)\s*$", re.MULTILINE)
PLANT_LINE = re.compile(r"^\s*planted_offset_mv\s*=", re.MULTILINE)


class MarginError(ValueError):
    pass


def check_scale(path, wire_scale):
    """Refuse a run whose bench log shows another wire scale, a res_scale override or a plant."""
    text = Path(path).read_text()
    printed = dict(SCALE_LINE.findall(text))
    if "res_scale" in printed:
        raise MarginError(f"{path}: run with res_scale {printed['res_scale']} instead of the corner's")
    if PLANT_LINE.search(text):
        raise MarginError(f"{path}: run with a front-end offset planted")
    try:
        found = float(printed.get("wire_scale", "1"))
    except ValueError:
        raise MarginError(f"{path}: wire_scale {printed['wire_scale']!r} is not a number") from None
    if found != wire_scale:
        raise MarginError(f"{path}: run at wire_scale {found:g}, not {wire_scale}")


def load_run(runs_dir, run):
    """values.csv of one run by (row, corner), or the reason it is missing.

    A run folder or values.csv that is not there is a gap; one that is garbled or ran at the
    wrong wire scale is an error.
    """
    folder = Path(runs_dir) / run.folder
    values_path = folder / "spec" / "values.csv"
    if not folder.is_dir():
        return None, f"no run folder {folder}"
    if not values_path.is_file():
        return None, f"no {values_path}"
    try:
        values = read_values(values_path)
    except CollectError as error:
        raise MarginError(str(error)) from None
    for row, corner in values:
        log = folder / "spec" / run.bench / corner / "command.log"
        if not log.is_file():
            raise MarginError(f"{values_path}: row {row} at {corner} has no bench log {log}")
        check_scale(log, run.wire_scale)
    return values, None


def change_text(first, second):
    difference = second - first
    text = f"{difference:+.4g}"
    if first != 0:
        text += f" ({100 * difference / abs(first):+.1f}%)"
    return text


def table(runs_dir):
    """Lines of the table and the gaps, each gap as text."""
    by_folder = {run.folder: run for run in RUNS}
    loaded = {run.folder: load_run(runs_dir, run) for run in RUNS}
    lines = ["| Margin | Corner | Unit | wire_scale 1 | wire_scale 2 | Change | From |",
             "|---|---|---|---|---|---|---|"]
    gaps = []
    for margin in MARGINS:
        for corner in margin.corners:
            cells, numbers, netlists = [], [], set()
            for scale in (1, 2):
                folder, row = margin.rows[scale]
                if by_folder[folder].wire_scale != scale:
                    raise MarginError(f"{margin.label}: run {folder} is not at wire_scale {scale}")
                values, reason = loaded[folder]
                entry = values.get((row, corner)) if values is not None else None
                if entry is None:
                    reason = reason or f"row {row} at {corner} not in {Path(runs_dir) / folder}/spec/values.csv"
                    gaps.append(f"{margin.label} at {corner}, wire_scale {scale}: {reason}")
                    cells.append("missing")
                    continue
                value, printed, _, netlist = entry
                cells.append(printed)
                numbers.append(value)
                netlists.add(netlist)
            change = change_text(*numbers) if len(numbers) == 2 else "missing"
            origin = margin.origin or ", ".join(sorted(netlists)) or "missing"
            lines.append(f"| {margin.label} | {corner} | {margin.unit} | {cells[0]} | {cells[1]} | {change} | {origin} |")
    return lines, gaps


def render(command, runs_dir, lines, gaps):
    runs = ", ".join(f"{run.folder} ({run.bench} at {', '.join(run.corners)}, wire_scale {run.wire_scale})"
                     for run in RUNS)
    text = [
        f"Generated by `{command}` from the runs in {runs_dir}: {runs}. "
        "Edit bench/wire_margins.py, not this file.",
        "",
        "# Margins with doubled wire loads",
        "",
        "Every local net of the schematic carries a wire load of 0.15 fF times cap_scale times wire_scale. "
        "On ASAP7 no block is drawn, so the run with every wire load doubled (wire_scale 2) stands for the "
        "layout step. The table gives each margin at wire_scale 1 and 2 and the change from 1 to 2, from "
        f"`signoff sim {CONFIG}` runs of each bench with WIRE_SCALE set, and the bench `lane_double` for the lane. "
        "The timing margin is the model's estimate with 0.01 UI rms random jitter and 2 mV rms noise, "
        "from the model characterised at the same wire scale. The lane at wire_scale 2 simulates fewer bits "
        "than the lane at wire_scale 1, so its eye is folded over fewer bits (see the bits compared).",
        "",
    ] + lines
    text += ["", "## Missing", ""]
    text += [f"- {gap}" for gap in gaps] if gaps else ["Every figure of the table was measured."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plan", action="store_true", help="print the runs, folder bench corners wire_scale")
    parser.add_argument("--output", type=Path)
    parser.add_argument("runs_dir", nargs="?", type=Path)
    args = parser.parse_args(argv)
    if args.plan:
        for run in RUNS:
            print(run.folder, run.bench, ",".join(run.corners), run.wire_scale)
        return 0
    if args.output is None or args.runs_dir is None:
        parser.error("give --output FILE and the runs folder, or --plan")

    command = f"python3 -m bench.wire_margins --output {args.output} {args.runs_dir}"
    lines, gaps = table(args.runs_dir)
    args.output.write_text(render(command, args.runs_dir, lines, gaps))
    print("\n".join(lines))
    for gap in gaps:
        print(f"missing: {gap}", file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MarginError, OSError) as error:
        print(f"wire_margins failed: {error}", file=sys.stderr)
        sys.exit(1)
