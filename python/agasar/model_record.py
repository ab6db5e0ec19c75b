"""Records written by the real-number model and its parameter files."""

import math
from pathlib import Path

import numpy as np

from . import codes

FIELDS = ("code", "input_v", "decisions", "ideal_code", "late_decisions", "wrong_redundant_decisions")
DECISIONS = len(codes.WEIGHTS)


def read_record(path):
    """Columns of a model record, one entry a conversion."""
    path = Path(path)
    columns = {name: [] for name in FIELDS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(FIELDS):
            raise ValueError(f"{path}:{number}: {len(words)} fields, not {len(FIELDS)}: {line}")
        try:
            code, input_v, decisions, ideal, late, wrong = words
            code, ideal, late, wrong = int(code), int(ideal), int(late), int(wrong)
            input_v = float(input_v)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a record line: {line}") from None
        if not 0 <= code <= codes.FULL_CODE or not 0 <= ideal <= codes.FULL_CODE:
            raise ValueError(f"{path}:{number}: code outside 0 to {codes.FULL_CODE}: {line}")
        if len(decisions) != DECISIONS or set(decisions) - {"0", "1"}:
            raise ValueError(f"{path}:{number}: decisions are not {DECISIONS} bits: {line}")
        if not math.isfinite(input_v) or late < 0 or wrong < 0:
            raise ValueError(f"{path}:{number}: bad input or count: {line}")
        for name, value in zip(FIELDS, (code, input_v, decisions, ideal, late, wrong)):
            columns[name].append(value)
    if not columns["code"]:
        raise ValueError(f"{path}: no conversions")
    record = {name: np.array(values) for name, values in columns.items() if name != "decisions"}
    record["decisions"] = np.array([[int(bit) for bit in word] for word in columns["decisions"]], dtype=int)
    return record


def read_parameters(path):
    """name = value pairs of a parameter file; a line of any other form is an error."""
    path = Path(path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not equals or not name or not text:
            raise ValueError(f"{path}:{number}: not a `name = value` line: {line}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: value of {name} is not a number: {text}") from None
    return values


def write_parameters(values, path, title):
    """Write a parameter file that the model reads, under a title comment."""
    lines = [f"# {title}"] + [f"{name} = {value:.17g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
