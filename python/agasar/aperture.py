"""Effective sampling instant of a whole-converter run."""

import sys

import numpy as np

from . import converter_bench, waveform

TOP_PLATES = ("v(xadc.top_p)", "v(xadc.top_n)")
COMPARATOR_CLOCK = "v(xadc.clkc)"

# A conversion whose input moves less than this at its sampling instant is a DC level
STILL = 1e3
# The held value is matched to the input within this window about the clock edge
WINDOW = 5e-9


def required_columns():
    names = ["time", "v(clk)", COMPARATOR_CLOCK, *TOP_PLATES, *converter_bench.SOURCES]
    return names + [name for pair in converter_bench.SIDES for name in pair]


def held_values(table, vdd, threshold):
    """Per conversion: cycle-4 clock edge, gate instant, source slope and held differential at decision 1."""
    waveform.require_columns(table, required_columns())
    time = table["time"]
    source = table[converter_bench.SOURCES[0]] - table[converter_bench.SOURCES[1]]
    held = table[TOP_PLATES[0]] - table[TOP_PLATES[1]]
    gates = converter_bench.sampling_instants(table, threshold)[0]
    if gates.size == 0:
        raise ValueError("the switch gate never fell through VIN + threshold")
    rises = waveform.crossings(time, table["v(clk)"], vdd / 2, "rise")
    compares = waveform.crossings(time, table[COMPARATOR_CLOCK], vdd / 2, "rise")
    found = []
    for gate in gates:
        later = compares[compares > gate]
        if later.size == 0:
            break
        edge = converter_bench.latest_before(rises, np.array([gate]))[0]
        step = 0.1e-9
        slope = np.diff(waveform.value_at(time, source, [edge - step, edge + step]))[0] / (2 * step)
        found.append({
            "edge": edge,
            "gate": gate,
            "slope": slope,
            "held": waveform.value_at(time, held, later[:1])[0],
        })
    if not found:
        raise ValueError("no conversion reached its first decision")
    return found


def effective_instants(table, vdd, threshold):
    """Instants at which the source equals each ramp conversion's held value, after the DC gain and offset."""
    conversions = held_values(table, vdd, threshold)
    time = table["time"]
    source = table[converter_bench.SOURCES[0]] - table[converter_bench.SOURCES[1]]

    # Fit the held value against the DC levels
    still = [entry for entry in conversions if abs(entry["slope"]) < STILL]
    levels = np.array([waveform.value_at(time, source, [entry["gate"]])[0] for entry in still])
    if levels.size < 2 or np.ptp(levels) < 0.01:
        raise ValueError(f"{levels.size} DC conversions, at least two distinct levels are needed for the gain")
    gain, offset = np.polyfit(levels, [entry["held"] for entry in still], 1)

    # Find where each ramp's source equals its held value
    ramps = [entry for entry in conversions if abs(entry["slope"]) >= STILL]
    if not ramps:
        raise ValueError("no conversion sampled a moving input")
    for entry in ramps:
        target = (entry["held"] - offset) / gain
        window = (time >= entry["edge"] - WINDOW) & (time <= entry["edge"] + WINDOW)
        edge = "rise" if entry["slope"] > 0 else "fall"
        matches = waveform.crossings(time[window], source[window], target, edge)
        if matches.size != 1:
            raise ValueError(f"the held value {target:+.5f} V is met {matches.size} times within {WINDOW * 1e9:g} ns of the clock edge")
        entry["instant"] = matches[0]
    return ramps, gain, offset


def report(ramps, gain, offset):
    for entry in ramps:
        print(f"ramp of {entry['slope'] * 1e-6:+.3f} mV/ns: held value matches the source {(entry['instant'] - entry['edge']) * 1e9:.4f} ns"
              f" after the clock edge, gate {(entry['gate'] - entry['edge']) * 1e9:.4f} ns")
    rising = [entry["instant"] - entry["edge"] for entry in ramps if entry["slope"] > 0]
    falling = [entry["instant"] - entry["edge"] for entry in ramps if entry["slope"] < 0]
    print(f"held_gain = {gain:.6f}")
    print(f"held_offset_mv = {offset * 1e3:.4f}")
    if rising:
        print(f"effective_instant_rising_ns = {np.mean(rising) * 1e9:.4f}")
    if falling:
        print(f"effective_instant_falling_ns = {np.mean(falling) * 1e9:.4f}")
    print(f"effective_instant_ns = {np.mean([entry['instant'] - entry['edge'] for entry in ramps]) * 1e9:.4f}")
    print(f"clock_to_gate_ns = {np.mean([entry['gate'] - entry['edge'] for entry in ramps]) * 1e9:.4f}")


def main(argv=None):
    arguments = converter_bench.bench_parser(__doc__).parse_args(argv)
    try:
        vdd, _, path = converter_bench.bench_conditions(arguments.table)
        table = waveform.read_table(path)
        print("matching held values to the input ramps")
        report(*effective_instants(table, vdd, arguments.threshold))
    except (ValueError, FileNotFoundError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
