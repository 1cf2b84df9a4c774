"""Icarus reset test of the logic: output bits of rx_logic still unknown after reset."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^reset_unknown_bits = (\d+)$")
CHECKED = re.compile(r"^reset_output_bits = (\d+)$")


class ResetTestError(RuntimeError):
    pass


def parse_unknown_bits(text):
    """The count printed by tb/reset_tb.sv, from exactly one well-formed line."""
    counts = []
    checked = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_unknown_bits"):
            match = FIGURE.match(line)
            if not match:
                raise ResetTestError(f"garbled result line: {line!r}")
            counts.append(int(match.group(1)))
        elif line.startswith("reset_output_bits"):
            match = CHECKED.match(line)
            if not match:
                raise ResetTestError(f"garbled result line: {line!r}")
            checked.append(int(match.group(1)))

    if len(counts) != 1 or len(checked) != 1:
        raise ResetTestError(
            f"expected one reset_unknown_bits and one reset_output_bits line, "
            f"found {len(counts)} and {len(checked)}"
        )
    if checked[0] == 0:
        raise ResetTestError("the testbench checked no output bits")
    if counts[0] > checked[0]:
        raise ResetTestError(f"{counts[0]} unknown bits out of {checked[0]} checked")
    return counts[0]


def _run(command, workdir, what):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = Path(workdir) / f"{what}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{what} failed (exit {result.returncode}), see {log}:\n{result.stderr[-2000:]}")
    return result


def unknown_bits(workdir, root=ROOT):
    """Compile rtl/*.sv with tb/reset_tb.sv under Icarus in workdir, run it and return the count."""
    root = Path(root)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    sources = sorted((root / "rtl").glob("*.sv"))
    testbench = root / "tb" / "reset_tb.sv"
    if not sources:
        raise ResetTestError(f"no logic sources in {root / 'rtl'}")
    if not testbench.is_file():
        raise ResetTestError(f"missing {testbench}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")

    image = workdir / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(testbench),
          *[str(path) for path in sources]], workdir, "iverilog")

    # vvp exits 0 after $error, so its messages are read as well
    result = _run(["vvp", "-n", str(image)], workdir, "vvp")
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"\b(error|fatal)\b", line, re.IGNORECASE)]
    if messages:
        raise ResetTestError("vvp reported: " + "; ".join(messages[:5]))
    return parse_unknown_bits(result.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bench.reset_test WORKDIR", file=sys.stderr)
        return 2
    try:
        count = unknown_bits(argv[0])
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_bits = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
