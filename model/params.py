"""The model's parameter file: one `name value` a line in SI units, arrays as name[index]."""

import math
import re
from pathlib import Path

_NAME = r"[A-Za-z_]\w*(?:\[\d+\])*"
_LINE = re.compile(rf"^\s*({_NAME})\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ParamsError(ValueError):
    pass


def read(path):
    """Parameters of a file as a dict; a garbled or repeated line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"missing parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        content = line.split("#", 1)[0]
        if not content.strip():
            continue
        match = _LINE.match(content)
        if not match:
            raise ParamsError(f"{path} line {number}: garbled: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise ParamsError(f"{path} line {number}: {name} given twice")
        if not math.isfinite(value):
            raise ParamsError(f"{path} line {number}: {name} is not finite")
        values[name] = value
    if not values:
        raise ParamsError(f"{path} holds no parameter")
    return values


def array(values, name):
    """name[0], name[1], ... as a list; a gap or an empty array is an error."""
    items = []
    while f"{name}[{len(items)}]" in values:
        items.append(values[f"{name}[{len(items)}]"])
    if not items:
        raise ParamsError(f"no {name}[0]")
    stray = [key for key in values if key.startswith(f"{name}[") and key.count("[") == 1
             and int(key[len(name) + 1:-1]) >= len(items)]
    if stray:
        raise ParamsError(f"{name} has a gap before {sorted(stray)[0]}")
    return items


def format_lines(entries):
    """Lines of a parameter file from (name, value, comment) tuples; a comment alone is (None, None, text)."""
    lines = []
    for name, value, comment in entries:
        if name is None:
            lines.append(f"# {comment}" if comment else "")
            continue
        if not re.fullmatch(_NAME, name):
            raise ParamsError(f"bad parameter name {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{name}: value {value!r} is not a finite number")
        text = f"{name} {int(value)}" if isinstance(value, int) else f"{name} {value:.10g}"
        lines.append(f"{text}  # {comment}" if comment else text)
    return lines


def write(path, entries, header=()):
    lines = [f"# {line}" for line in header] + format_lines(entries)
    Path(path).write_text("\n".join(lines) + "\n")
