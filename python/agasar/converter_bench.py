"""Codes of a whole-converter run against the ideal quantizer."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, waveform

BITS = [f"v(dout{bit})" for bit in range(codes.RESOLUTION - 1, -1, -1)]
SIDES = (("v(xadc.boost_p)", "v(vinp)"), ("v(xadc.boost_n)", "v(vinn)"))
SOURCES = ("v(inp_source)", "v(inn_source)")


def read_codes(table, vdd, period):
    """(VALID rising edges, codes read half a cycle later)."""
    time = table["time"]
    valid = waveform.crossings(time, table["v(valid)"], vdd / 2, "rise")
    valid = valid[valid + period / 2 <= time[-1]]
    if valid.size == 0:
        raise ValueError("VALID never rose")
    found = np.zeros(valid.size, dtype=int)
    for name in BITS:
        level = waveform.value_at(time, table[name], valid + period / 2)
        if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
            raise ValueError(f"{name} is between levels when read")
        found = 2 * found + (level > vdd / 2)
    return valid, found


def sampling_instants(table, threshold):
    """For each side, the instants at which the boosted gate falls through VIN + threshold."""
    time = table["time"]
    return [waveform.crossings(time, table[gate] - table[source], threshold, "fall") for gate, source in SIDES]


def latest_before(instants, limits):
    """The latest instant before each limit."""
    index = np.searchsorted(instants, limits) - 1
    if np.any(index < 0):
        raise ValueError("a conversion has no sampling instant before it")
    return instants[index]


def measure(table, vdd, vref, period, threshold):
    """Each conversion's code, input and errors, with the ideal taken two ways."""
    time = table["time"]
    valid, found = read_codes(table, vdd, period)
    instants = [latest_before(side, valid) for side in sampling_instants(table, threshold)]
    # The ideal is the 100 ohm source's own voltage, so tracking lag counts as error.
    sampled = waveform.value_at(time, table[SOURCES[0]], instants[0]) - waveform.value_at(time, table[SOURCES[1]], instants[1])
    edges = latest_before(waveform.crossings(time, table["v(clk)"], vdd / 2, "rise"), np.minimum(*instants))
    at_edge = waveform.value_at(time, table[SOURCES[0]] - table[SOURCES[1]], edges)
    if np.any(valid - np.maximum(*instants) > 16 * period):
        raise ValueError("a code came more than one conversion after its sampling instant")
    return {
        "valid": valid,
        "codes": found,
        "input": sampled,
        "error": codes.code_error(found, sampled, vref),
        "error_at_edge": codes.code_error(found, at_edge, vref),
        "aperture": np.mean(instants, axis=0) - edges,
    }


def report(result, skip):
    """Print each conversion and the figures, leaving out the first skip conversions."""
    for index, (code, volts, error) in enumerate(zip(result["codes"], result["input"], result["error"])):
        mark = "not judged" if index < skip else f"error {error:+d} LSB"
        print(f"conversion {index}: input {volts:+.5f} V, code {code}, {mark}")
    judged = slice(skip, None)
    if result["codes"][judged].size == 0:
        raise ValueError("no conversion left to judge")
    print(f"conversions = {result['codes'][judged].size}")
    print(f"max_code_error_lsb = {np.max(np.abs(result['error'][judged]))}")
    print(f"max_code_error_at_clock_edge_lsb = {np.max(np.abs(result['error_at_edge'][judged]))}")
    print(f"aperture_delay_ns = {np.mean(result['aperture'][judged]) * 1e9:.4f}")


def bench_parser(description):
    """Command line of a post script that reads one converter table."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("table", help="wrdata table of the run")
    parser.add_argument("--period", type=float, default=1 / 256e6, help="clock period in s")
    parser.add_argument("--threshold", type=float, default=0.4, help="switch gate drive at the sampling instant in V")
    return parser


def bench_conditions(table):
    """Supply, reference and table path of the run, from sign-off's environment."""
    missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_VREF") if name not in os.environ]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / table
    print(f"reading {path} at vdd {vdd} V, vref {vref} V")
    return vdd, vref, path


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--skip", type=int, default=0, help="leading conversions not judged")
    arguments = parser.parse_args(argv)
    vdd, vref, path = bench_conditions(arguments.table)
    table = waveform.read_table(path)
    report(measure(table, vdd, vref, arguments.period, arguments.threshold), arguments.skip)
    return 0


if __name__ == "__main__":
    sys.exit(main())
