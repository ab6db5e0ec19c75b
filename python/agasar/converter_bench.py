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
TOP_PLATES = ("v(xadc.top_p)", "v(xadc.top_n)")

# The RC lag is fitted only over conversions whose input moves at least this fast
MOVING = 1e5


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


def tracking_lag(table, edges):
    """Lag of the top plates behind the source while tracking, fitted at the clock edges, or None.

    The difference between source and top plate is taken against the source slope,
    with an intercept, so a steady offset of the plates does not count as lag.
    """
    if any(name not in table for name in TOP_PLATES):
        return None
    time = table["time"]
    source = table[SOURCES[0]] - table[SOURCES[1]]
    top = table[TOP_PLATES[0]] - table[TOP_PLATES[1]]
    step = 0.1e-9
    slope = (waveform.value_at(time, source, edges + step) - waveform.value_at(time, source, edges - step)) / (2 * step)
    if np.sum(np.abs(slope) >= MOVING) < 2 or np.ptp(slope) < MOVING:
        return None
    behind = waveform.value_at(time, source, edges) - waveform.value_at(time, top, edges)
    return np.polyfit(slope, behind, 1)[0]


def measure(table, vdd, vref, period, threshold, instant=None):
    """Each conversion's code, input and errors, with the ideal taken at the effective instant, the gate and the clock edge.

    instant is the effective sampling instant after the cycle-4 clock edge, measured
    apart from the codes. Without it the ideal is taken where the switch gate falls
    through VIN + threshold.
    """
    time = table["time"]
    valid, found = read_codes(table, vdd, period)
    instants = [latest_before(side, valid) for side in sampling_instants(table, threshold)]
    # The ideal is the 100 ohm source's own voltage, so tracking lag counts as error.
    source = table[SOURCES[0]] - table[SOURCES[1]]
    at_gate = waveform.value_at(time, table[SOURCES[0]], instants[0]) - waveform.value_at(time, table[SOURCES[1]], instants[1])
    edges = latest_before(waveform.crossings(time, table["v(clk)"], vdd / 2, "rise"), np.minimum(*instants))
    at_edge = waveform.value_at(time, source, edges)
    if np.any(valid - np.maximum(*instants) > 16 * period):
        raise ValueError("a code came more than one conversion after its sampling instant")
    sampled = at_gate if instant is None else waveform.value_at(time, source, edges + instant)
    return {
        "valid": valid,
        "codes": found,
        "input": sampled,
        "error": codes.code_error(found, sampled, vref),
        "error_at_gate": codes.code_error(found, at_gate, vref),
        "error_at_edge": codes.code_error(found, at_edge, vref),
        "aperture": np.mean(instants, axis=0) - edges,
        "instant": instant,
        "lag": tracking_lag(table, edges),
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
    if result["instant"] is not None:
        print(f"effective_instant_ns = {result['instant'] * 1e9:.4f}")
        print(f"max_code_error_at_gate_lsb = {np.max(np.abs(result['error_at_gate'][judged]))}")
    print(f"max_code_error_at_clock_edge_lsb = {np.max(np.abs(result['error_at_edge'][judged]))}")
    print(f"clock_to_gate_ns = {np.mean(result['aperture'][judged]) * 1e9:.4f}")
    if result["lag"] is not None:
        print(f"rc_lag_ns = {result['lag'] * 1e9:.4f}")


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
    parser.add_argument("--instant-ns", type=float, help="effective sampling instant after the cycle-4 clock edge, from adc_aperture")
    arguments = parser.parse_args(argv)
    vdd, vref, path = bench_conditions(arguments.table)
    table = waveform.read_table(path)
    instant = None if arguments.instant_ns is None else arguments.instant_ns * 1e-9
    report(measure(table, vdd, vref, arguments.period, arguments.threshold, instant), arguments.skip)
    return 0


if __name__ == "__main__":
    sys.exit(main())
