"""Each logic module synthesised on its own with yosys, and the faults that the check must catch."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

# Warnings of yosys's check pass, by kind. read_slang turns an always_comb that holds its value
# into a logic loop rather than a latch cell, so a loop counts as a latch.
KINDS = {
    "latch": ("is a latch of type", "found logic loop"),
    "multiple drivers": ("multiple conflicting drivers",),
    "undriven": ("is used but has no driver",),
}

# read_slang ties a variable that is never assigned to x, which check does not report. We read
# the design once more with the processes left alone, where always_ff and always_comb code leaves
# no other x, and setundef turns each x into an $anyseq cell that select can count.
SCRIPT = """\
read_slang --no-proc {sources} --top {top}
hierarchy -check -top {top}
setundef -anyseq
tee -q -o {work}/x_count.txt select -count t:$anyseq
tee -q -o {work}/x_wires.txt select -list t:$anyseq %co3 w:* %i
design -reset
read_slang {sources} --top {top}
hierarchy -check -top {top}
proc
tee -q -o {work}/check_proc.txt check -nolatches
synth -top {top}
tee -q -o {work}/check_synth.txt check -nolatches
tee -q -o {work}/no_reset_count.txt select -count t:$_*DFF* t:$_DFF_?N?_ %d t:$_DFFE_?N??_ %d
tee -q -o {work}/no_reset_cells.txt select -list t:$_*DFF* t:$_DFF_?N?_ %d t:$_DFFE_?N??_ %d
"""


class SynthesisError(RuntimeError):
    pass


def parse_check(text):
    """Warnings of one check report, by kind, after matching them against its problem count."""
    totals = re.findall(r"^Found and reported (\d+) problems\.$", text, re.MULTILINE)
    if len(totals) != 1:
        raise SynthesisError("check report has no single problem count")

    problems = {}
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    for line in warnings:
        kind = next((name for name, marks in KINDS.items() if any(mark in line for mark in marks)), "other")
        problems.setdefault(kind, []).append(line[len("Warning:"):].strip())

    if len(warnings) != int(totals[0]):
        raise SynthesisError(f"check counted {totals[0]} problems but printed {len(warnings)} warnings")
    return problems


def parse_count(text):
    counts = re.findall(r"^(\d+) objects\.$", text, re.MULTILINE)
    if len(counts) != 1:
        raise SynthesisError("select report has no single object count")
    return int(counts[0])


def synth_problems(sources, top, workdir):
    """Problems that yosys reports for top, by kind (latch, multiple drivers, undriven, no reset, other)."""
    if shutil.which("yosys") is None:
        raise SynthesisError("yosys is not on PATH")
    sources = [Path(path).resolve() for path in sources]
    if not sources:
        raise SynthesisError("no sources")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if any(re.search(r"\s", str(path)) for path in [workdir, *sources]):
        raise SynthesisError("a path with white space cannot be passed to a yosys script")

    script = workdir / "synth.ys"
    script.write_text(SCRIPT.format(sources=" ".join(map(str, sources)), top=top, work=workdir))
    log = workdir / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SynthesisError(f"yosys failed on {top} (exit {result.returncode}):\n{result.stderr[-2000:]}")

    reports = ["x_count.txt", "x_wires.txt", "check_proc.txt", "check_synth.txt", "no_reset_count.txt",
               "no_reset_cells.txt"]
    missing = [name for name in reports if not (workdir / name).is_file()]
    if missing:
        raise SynthesisError("yosys wrote no " + ", ".join(missing))

    problems = {}
    for stage in ("proc", "synth"):
        for kind, lines in parse_check((workdir / f"check_{stage}.txt").read_text()).items():
            problems.setdefault(kind, []).extend(f"after {stage}: {line}" for line in lines)

    if parse_count((workdir / "x_count.txt").read_text()) > 0:
        names = [line.split("/", 1)[-1] for line in (workdir / "x_wires.txt").read_text().splitlines()
                 if "/" in line and "$" not in line]
        problems.setdefault("undriven", []).append("never assigned, read as x: " + (", ".join(names) or "unnamed"))

    # Every flop left after synth must be one of yosys's async reset types with an active-low reset
    if parse_count((workdir / "no_reset_count.txt").read_text()) > 0:
        cells = [line.split("/", 1)[-1] for line in (workdir / "no_reset_cells.txt").read_text().splitlines()
                 if "/" in line]
        problems.setdefault("no reset", []).append("flops without async active-low reset: " + ", ".join(cells))
    return problems


def rtl_modules():
    return sorted(path.stem for path in RTL.glob("*.sv"))


# The logic

def test_every_file_holds_its_own_module():
    modules = rtl_modules()
    assert modules, "no logic sources in rtl/"
    for name in modules:
        declared = re.findall(r"^\s*module\s+(\w+)", (RTL / f"{name}.sv").read_text(), re.MULTILINE)
        assert declared == [name]


@pytest.mark.parametrize("top", rtl_modules())
def test_module_synthesises_clean(top, tmp_path):
    assert synth_problems(sorted(RTL.glob("*.sv")), top, tmp_path) == {}


@pytest.mark.parametrize("top", rtl_modules())
def test_module_lints_clean_in_verilator(top):
    assert shutil.which("verilator"), "verilator is not on PATH"
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top, *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_logic_compiles_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "rx_logic", "-o", str(tmp_path / "rx_logic.vvp"),
                             *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr


# Planted faults, each of which the check must catch

@pytest.mark.parametrize("case, kind", [
    ("rtl_latch", "latch"),
    ("rtl_latch_cell", "latch"),
    ("rtl_two_drivers", "multiple drivers"),
    ("rtl_undriven", "undriven"),
    ("rtl_undriven_wire", "undriven"),
    ("rtl_flop_no_reset", "no reset"),
])
def test_planted_fault_is_caught(case, kind, tmp_path):
    assert kind in synth_problems([CASES / f"{case}.sv"], case, tmp_path)


# Failures to run

def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SynthesisError, match="not on PATH"):
        synth_problems([CASES / "rtl_latch.sv"], "rtl_latch", tmp_path)


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a\n")
    with pytest.raises(SynthesisError, match="yosys failed"):
        synth_problems([source], "broken", tmp_path / "run")


def test_unknown_top_fails(tmp_path):
    with pytest.raises(SynthesisError, match="yosys failed"):
        synth_problems([CASES / "rtl_latch.sv"], "no_such_module", tmp_path)


def test_check_report_without_count_is_refused():
    with pytest.raises(SynthesisError):
        parse_check("Checking module top...\n")


def test_check_report_with_wrong_count_is_refused():
    with pytest.raises(SynthesisError):
        parse_check("Warning: found logic loop in module top:\nFound and reported 2 problems.\n")


def test_check_report_sorts_warnings():
    text = ("Warning: multiple conflicting drivers for top.\\y:\n"
            "Warning: Wire top.\\z is used but has no driver.\n"
            "Warning: Cell top.$1 is a latch of type $dlatch.\n"
            "Warning: something new\n"
            "Found and reported 4 problems.\n")
    assert {kind: len(lines) for kind, lines in parse_check(text).items()} == {
        "multiple drivers": 1, "undriven": 1, "latch": 1, "other": 1}


def test_select_report_without_count_is_refused():
    with pytest.raises(SynthesisError):
        parse_count("")
