import subprocess
from pathlib import Path

import pytest

from model import params

ROOT = Path(__file__).resolve().parent.parent
LOADER = ROOT / "model" / "params.c"

GOOD = """# a comment line
step 4.8828125e-12  # s
channel_length 3
channel_pulse[0] 0.1
channel_pulse[1] -2.5e-3
channel_pulse[2] 0
"""


def test_reads_values_arrays_and_comments(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(GOOD)
    values = params.read(path)
    assert values["step"] == pytest.approx(4.8828125e-12)
    assert params.array(values, "channel_pulse") == [0.1, -2.5e-3, 0.0]


@pytest.mark.parametrize("line", ["step", "step 1.0 2.0", "step one", "1step 2", "step 1e999"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "p.txt"
    path.write_text(GOOD + line + "\n")
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_repeated_name_and_missing_file_fail(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(GOOD + "step 1\n")
    with pytest.raises(params.ParamsError):
        params.read(path)
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "absent.txt")


def test_array_with_a_gap_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("x[0] 1\nx[2] 3\n")
    with pytest.raises(params.ParamsError):
        params.array(params.read(path), "x")


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "p.txt"
    params.write(path, [(None, None, "block"), ("order", 2, None), ("b[0]", 0.25, "V")], ["generated"])
    text = path.read_text()
    assert text.splitlines()[0] == "# generated"
    assert params.read(path) == {"order": 2.0, "b[0]": 0.25}
    with pytest.raises(params.ParamsError):
        params.write(path, [("b[0]", float("nan"), None)])


# the C loader that the SystemVerilog models call

@pytest.fixture(scope="module")
def loader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loader")
    main = folder / "main.c"
    main.write_text(
        '#include <stdio.h>\n'
        'double model_param(const char *name);\n'
        'int main(int argc, char **argv) {\n'
        '    for (int k = 1; k < argc; k++)\n'
        '        if (argv[k][0] != \'+\') printf("%.10g\\n", model_param(argv[k]));\n'
        '    return 0;\n'
        '}\n')
    binary = folder / "loader"
    subprocess.run(["gcc", "-O1", "-o", str(binary), str(main), str(LOADER), "-lm"], check=True)
    return binary


def run_loader(loader, *arguments):
    return subprocess.run([str(loader), *arguments], capture_output=True, text=True)


def test_loader_reads_the_file_of_the_plusarg(loader, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(GOOD)
    result = run_loader(loader, f"+params={path}", "channel_pulse[1]", "step")
    assert result.returncode == 0
    assert [float(line) for line in result.stdout.split()] == [-2.5e-3, 4.8828125e-12]


@pytest.mark.parametrize("text, name, message", [
    (GOOD, "channel_pulse[3]", "has no parameter"),
    (GOOD + "step\n", "step", "garbled"),
    (GOOD + "extra 1 2\n", "step", "garbled"),
    (GOOD + "extra 1x\n", "step", "not a number"),
    (GOOD + "step 2\n", "step", "twice"),
])
def test_loader_stops_on_a_bad_file_or_name(loader, tmp_path, text, name, message):
    path = tmp_path / "p.txt"
    path.write_text(text)
    result = run_loader(loader, f"+params={path}", name)
    assert result.returncode != 0
    assert message in result.stderr


def test_loader_stops_without_its_plusarg_or_file(loader, tmp_path):
    result = run_loader(loader, "step")
    assert result.returncode != 0 and "+params=FILE" in result.stderr
    result = run_loader(loader, f"+params={tmp_path / 'absent.txt'}", "step")
    assert result.returncode != 0 and "cannot open" in result.stderr
