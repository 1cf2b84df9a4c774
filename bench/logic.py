"""Logic bench: the logic and its C training code closing their loops around the model, and the reset test."""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bench import measure
from bench.reset_test import unknown_bits
from model import params as model_params
from model.agreement import phase_steps

ROOT = Path(__file__).resolve().parent.parent
VTRAIN = ROOT / "build/tb/Vtrain"
PARAMS = ROOT / "tests/cases/model_tt.params"
LANE_CODES = ROOT / "tests/cases/lane_codes.txt"

STATUSES = {"locked", "no_signal", "cal_fail", "cal_timeout", "adapt_timeout", "lock_timeout", "sw_error"}
CODES = ("ctle_code", "dfe_tap", "dlev", "fe_offset", "trim_de", "trim_ee", "trim_do", "trim_eo")
VERDICTS = ("PASS", "FAIL")


@dataclass(frozen=True)
class Case:
    name: str
    pattern: int = 7
    max_us: int = 100
    planted: tuple = ()    # (parameter, step parameter, steps)


# Offsets are planted one step beyond the reach of their DAC's end code (-32), the smallest
# offset that the search cannot cancel, so each search must end on its rail.
CASES = [
    Case("train"),
    Case("prbs31", pattern=31),
    Case("cal_fail", planted=(("planted_fe_offset", "fe_step", 33),)),
    Case("trim_fail", planted=(("planted_offset_de", "trim_step", 33),)),
    Case("no_signal"),
    Case("cal_timeout"),
    Case("adapt_timeout"),
    Case("lock_timeout"),
    Case("unmapped", max_us=5),
    # Its two trainings draw different slicer noise, which decides a trim that sits on a half
    # code, so the case runs without noise and any code that moves is moved by the preset.
    Case("tap_preset", max_us=200, planted=(("slicer_noise_rms", "slicer_noise_rms", 0),)),
]


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    status: str | None = None
    time_us: float | None = None
    codes: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)


def parse_output(text, case_name):
    """Vtrain's stdout as a Run. A line of any other form, or an incomplete report, raises ValueError."""
    run = Run()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[:2] == ["train", "status"] and len(words) == 3 and words[2] in STATUSES:
                if run.status is not None:
                    raise ValueError("a second status")
                run.status = words[2]
            elif words[:2] == ["train", "time_us"] and len(words) == 3:
                if run.time_us is not None:
                    raise ValueError("a second lock time")
                run.time_us = float(words[2])
            elif words[:2] == ["train", "code"] and len(words) == 4 and words[2] in CODES:
                if words[2] in run.codes:
                    raise ValueError(f"a second {words[2]}")
                run.codes[words[2]] = int(words[3])
            elif words[:1] == ["case"] and len(words) >= 4 and words[2] in VERDICTS:
                if words[1] != case_name:
                    raise ValueError(f"a verdict of case {words[1]}")
                run.checks.append((words[2], " ".join(words[3:])))
            else:
                raise ValueError("not a Vtrain line")
        except ValueError as error:
            raise ValueError(f"line {number} of case {case_name}: {error}: {line!r}") from None

    if run.status is None and (run.codes or run.time_us is not None):
        raise ValueError(f"case {case_name} printed codes or a lock time without a status")
    if run.status is not None and set(run.codes) != set(CODES):
        missing = ", ".join(sorted(set(CODES) - set(run.codes)))
        raise ValueError(f"case {case_name} printed a status without {missing}")
    if run.status == "locked" and run.time_us is None:
        raise ValueError(f"case {case_name} locked without a lock time")
    return run


def failures(run, returncode):
    """Failed checks of one case: its FAIL verdicts, a run that gave none, and a run that did not end as designed."""
    count = sum(verdict == "FAIL" for verdict, _ in run.checks)
    if not run.checks:
        count += 1
    if returncode != 0:
        count += 1
    return count


def plants(case, values):
    """Planted parameter values of a case, from the step sizes in the params file."""
    try:
        return {name: steps * values[step] for name, step, steps in case.planted}
    except KeyError as error:
        raise BenchError(f"params file has no {error.args[0]}") from None


def planted_params(text, planted):
    """A copy of a params file with some values replaced. Every planted name must be in the file."""
    lines = text.splitlines()
    for name, value in planted.items():
        hits = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(hits) != 1:
            raise BenchError(f"params file has {len(hits)} lines for {name}")
        lines[hits[0]] = f"{name} {value}"
    return "\n".join(lines) + "\n"


def run_case(case, workdir, params_text, values, phase):
    params = workdir / f"{case.name}.params"
    params.write_text(planted_params(params_text, plants(case, values)))
    command = [str(VTRAIN), f"+case={case.name}", f"+params={params}", f"+pattern={case.pattern}",
               f"+phase_steps={phase}", f"+max_us={case.max_us}", f"+trace={workdir / (case.name + '.trace')}"]
    with open(workdir / f"{case.name}.stderr", "w") as stderr:
        done = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=stderr, text=True, check=False)
    (workdir / f"{case.name}.stdout").write_text(done.stdout)
    return done.returncode, parse_output(done.stdout, case.name)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not VTRAIN.is_file():
        raise BenchError(f"missing {VTRAIN.relative_to(ROOT)}; run make build")
    for path in (PARAMS, LANE_CODES):
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)}")
    params_text = PARAMS.read_text()
    values = model_params.read(PARAMS)

    # the lane's bench clock phase, taken as the model's agreement run takes it
    phase = phase_steps(measure.read_codes(LANE_CODES))
    print(f"logic: model params {PARAMS.relative_to(ROOT)}, clock phase {phase} steps")

    total = 0
    for case in CASES:
        returncode, run = run_case(case, workdir, params_text, values, phase)
        failed = failures(run, returncode)
        total += failed
        ending = "" if returncode == 0 else f", Vtrain exit code {returncode}"
        print(f"logic case {case.name}: {len(run.checks)} checks, {failed} failed{ending}")
        for verdict, reason in run.checks:
            if verdict == "FAIL":
                print(f"logic   FAIL {case.name}: {reason}")
        if returncode != 0:
            said = (workdir / f"{case.name}.stderr").read_text().strip().splitlines()
            print(f"logic   Vtrain said: {said[-1] if said else 'nothing'}")

    (workdir / "reset").mkdir(exist_ok=True)
    unknown = unknown_bits(workdir / "reset")
    if not isinstance(unknown, int) or unknown < 0:
        raise BenchError(f"reset test returned {unknown!r}")

    print(f"failures = {total}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknown_bits = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
