import shutil
import subprocess
from pathlib import Path

import pytest

from bench.reset_test import ResetTestError, parse_unknown_bits, unknown_bits

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "cases" / "rtl_divider_no_reset.patch"


def copy_logic(destination):
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    (destination / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "reset_tb.sv", destination / "tb" / "reset_tb.sv")
    return destination


# The logic as it stands

def test_logic_has_no_unknown_output_after_reset(tmp_path):
    assert unknown_bits(tmp_path / "run") == 0


def test_divider_without_reset_is_counted(tmp_path):
    root = copy_logic(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PLANTED)], cwd=root, check=True)
    assert unknown_bits(tmp_path / "run", root=root) >= 1


def test_command_prints_the_figure(tmp_path):
    result = subprocess.run(["python3", "-m", "bench.reset_test", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["reset_unknown_bits = 0"]


# Failures to run

def test_broken_source_fails(tmp_path):
    root = copy_logic(tmp_path / "tree")
    (root / "rtl" / "rx_seq.sv").write_text("module rx_seq (\n")
    with pytest.raises(ResetTestError, match="iverilog failed"):
        unknown_bits(tmp_path / "run", root=root)


def test_missing_testbench_fails(tmp_path):
    root = copy_logic(tmp_path / "tree")
    (root / "tb" / "reset_tb.sv").unlink()
    with pytest.raises(ResetTestError, match="missing"):
        unknown_bits(tmp_path / "run", root=root)


def test_testbench_without_result_fails(tmp_path):
    root = copy_logic(tmp_path / "tree")
    (root / "tb" / "reset_tb.sv").write_text("module reset_tb;\n  initial $finish;\nendmodule\n")
    with pytest.raises(ResetTestError, match="expected one"):
        unknown_bits(tmp_path / "run", root=root)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ResetTestError, match="not on PATH"):
        unknown_bits(tmp_path / "run")


# Parsing

def test_parse_reads_the_count():
    assert parse_unknown_bits("reset_output_bits = 115\nreset_unknown_bits = 7\n") == 7


@pytest.mark.parametrize("text", [
    "",
    "reset_output_bits = 115\n",
    "reset_output_bits = 115\nreset_unknown_bits = x\n",
    "reset_output_bits = 115\nreset_unknown_bits = 1\nreset_unknown_bits = 1\n",
    "reset_output_bits = 0\nreset_unknown_bits = 0\n",
    "reset_output_bits = 4\nreset_unknown_bits = 5\n",
])
def test_parse_refuses_bad_output(text):
    with pytest.raises(ResetTestError):
        parse_unknown_bits(text)
