#!/usr/bin/env python3
"""Drawn device area of each block's netlist, the floor of an area estimate before layout."""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^x\S+\s.*?\s(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|cap_cmim)\s(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=([-+\d.e]+)(u|n|p)?", re.I)
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1e6}
LENGTHS = ("w", "l")


def parameters(text):
    """Instance parameters, with lengths in um."""
    found = {}
    for name, value, unit in PARAMETER.findall(text):
        name = name.lower()
        found[name] = float(value) * (SCALE[unit.lower() if unit else None] if name in LENGTHS else 1.0)
    return found


def device_area(path):
    """(MOS gate area, MIM area, device count) of a netlist, in um2."""
    gate = mim = 0.0
    count = 0
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        model, rest = match.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}: no w or l in '{line.strip()}'")
        area = values["w"] * values["l"] * values.get("m", 1.0)
        if model.lower() == "cap_cmim":
            mim += area
        else:
            gate += area
        count += 1
    if count == 0:
        raise ValueError(f"{path}: no kit device")
    return gate, mim, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.netlists:
            gate, mim, count = device_area(path)
            print(f"{path.stem}: {count} devices, MOS gate {gate:.1f} um2, MIM {mim:.1f} um2")
    except (OSError, ValueError) as error:
        print(f"device_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
