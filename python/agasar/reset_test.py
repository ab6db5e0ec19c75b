"""Icarus reset test of the SAR logic: outputs ever unknown after reset"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path("benches/reset_test.sv")
LOGIC = Path("rtl/sar_logic.sv")
TOP = "reset_test"
FIELD = re.compile(r"([A-Za-z_]\w*):([1-9]\d*)$")
CHECK = re.compile(r"check (\d+) ([01xzXZ]+)$")
DONE = re.compile(r"done (\d+)$")


class TestError(RuntimeError):
    pass


def bit_names(fields):
    """Names of the printed bits, MSB of the first field first."""
    names = []
    for name, width in fields:
        if width == 1:
            names.append(name)
        else:
            names.extend(f"{name}[{bit}]" for bit in range(width - 1, -1, -1))
    return names


def parse(text):
    """(output bit names, [(time in ps, bits)], notes) from the testbench's printout."""
    fields = None
    checks = []
    notes = []
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("fields"):
            if fields is not None or checks:
                raise TestError(f"line {number}: a second fields line")
            pairs = [FIELD.match(item) for item in line.split()[1:]]
            if not pairs or not all(pairs):
                raise TestError(f"line {number}: garbled fields line: {line!r}")
            fields = [(pair.group(1), int(pair.group(2))) for pair in pairs]
        elif line.startswith("check"):
            match = CHECK.match(line)
            if fields is None:
                raise TestError(f"line {number}: a check before the fields line")
            if match is None or done is not None:
                raise TestError(f"line {number}: garbled check line: {line!r}")
            bits = match.group(2).lower()
            if len(bits) != sum(width for _, width in fields):
                raise TestError(f"line {number}: {len(bits)} bits where the fields name {sum(w for _, w in fields)}")
            checks.append((int(match.group(1)), bits))
        elif line.startswith("done"):
            match = DONE.match(line)
            if match is None or done is not None:
                raise TestError(f"line {number}: garbled done line: {line!r}")
            done = int(match.group(1))
        elif line.startswith("note"):
            notes.append(line[len("note"):].strip())
    if fields is None:
        raise TestError("no fields line")
    if done is None:
        raise TestError("no done line, the testbench stopped early")
    if done != len(checks):
        raise TestError(f"the testbench made {done} checks and {len(checks)} were read")
    if not checks:
        raise TestError("no check was made")
    return bit_names(fields), checks, notes


def unknown_outputs(names, checks):
    """{output bit: first time in ps} for every bit that is X or Z at some check."""
    first = {}
    for time, bits in checks:
        for name, bit in zip(names, bits):
            if bit in "xz" and name not in first:
                first[name] = time
    return first


def run(command, what):
    """Run a tool and return its output, or fail with its messages."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise TestError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise TestError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(folder, logic=LOGIC, testbench=TESTBENCH):
    """Build the testbench with Icarus in folder, run it and return its printout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    print(f"building {image} from {testbench} and {logic}", flush=True)
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), str(testbench), str(logic)], "iverilog")
    print(f"running {image}", flush=True)
    text = run(["vvp", "-n", str(image)], "vvp")
    (folder / f"{TOP}.log").write_text(text)
    return text


def report(text):
    """Print the notes, the unknown bits and the figure."""
    names, checks, notes = parse(text)
    for note in notes:
        print(note)
    first = unknown_outputs(names, checks)
    print(f"{len(checks)} checks of {len(names)} output bits")
    for name, time in sorted(first.items(), key=lambda item: item[1]):
        print(f"unknown: {name} first at {time / 1000:.3f} ns")
    print(f"unknown_outputs = {len(first)}")
    return len(first)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/reset_test"),
                        help="run folder, $SIGNOFF_DIR under signoff")
    parser.add_argument("--logic", default=str(LOGIC), help="SystemVerilog source of sar_logic")
    arguments = parser.parse_args(argv)
    try:
        report(simulate(arguments.folder, Path(arguments.logic)))
    except TestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
