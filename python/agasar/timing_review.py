"""Decision timing, DAC settling and reference droop of a whole-converter run."""

import sys

import numpy as np

from . import codes, converter_bench, waveform

DECISIONS = 11
STEPS = 10

# Units of one half of steps 1 to 9, and of the single step-10 capacitor
UNITS = tuple(step // 2 for step in codes.STEPS[:-1]) + (1,)

# Decisions from which redundancy no longer covers settling or droop
LATE_DECISION = 5

# The step whose halves track the top plate through the short
SHORTED_STEP = 6
MOVEMENT = 2e-3

CLOCK = "v(xadc.clk_buf)"
COMPARATOR_CLOCK = "v(xadc.clkc)"
LATCH = ("v(xadc.outp)", "v(xadc.outn)")
REGENERATION = ("v(xadc.xcomparator.rgp)", "v(xadc.xcomparator.rgn)")
REFERENCE = "v(vref)"
TOP_PLATES = ("v(xadc.top_p)", "v(xadc.top_n)")


def plates(step, sides="pn"):
    """Bottom-plate columns of a step."""
    if step == STEPS:
        return [f"v(xadc.bot{side}{step})" for side in sides]
    return [f"v(xadc.bot{side}{step}{half})" for side in sides for half in "ab"]


def required_columns():
    """Every column the measurement reads."""
    names = ["time", CLOCK, COMPARATOR_CLOCK, REFERENCE, *LATCH, *REGENERATION, *TOP_PLATES]
    names += [name for pair in converter_bench.SIDES for name in pair]
    for step in range(1, STEPS + 1):
        names += plates(step)
    return names


def within(instants, start, stop):
    """Instants in [start, stop)."""
    return instants[(instants >= start) & (instants < stop)]


def first_after(instants, start, stop, what):
    """The first instant in [start, stop)."""
    found = within(instants, start, stop)
    if found.size == 0:
        raise ValueError(f"{what}: none between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return found[0]


def first_departure(time, signal, level, start, stop, tolerance):
    """First instant in (start, stop) at which signal leaves level by more than tolerance, or None."""
    window = slice(np.searchsorted(time, start), np.searchsorted(time, stop))
    away = waveform.crossings(time[window], np.abs(signal[window] - level), tolerance, "rise")
    return away[0] if away.size else None


def frames(table, vdd, period, threshold):
    """Per conversion: sampling instants of both sides, the sampling clock edge and the decision edges."""
    time = table["time"]
    rises = waveform.crossings(time, table[CLOCK], vdd / 2, "rise")
    falls = waveform.crossings(time, table[CLOCK], vdd / 2, "fall")
    comparisons = waveform.crossings(time, table[COMPARATOR_CLOCK], vdd / 2, "rise")
    positive, negative = converter_bench.sampling_instants(table, threshold)
    if positive.size == 0:
        raise ValueError("the switch gate never fell through VIN + threshold")
    result = []
    for index, instant in enumerate(positive):
        limit = positive[index + 1] if index + 1 < positive.size else time[-1]
        decisions = within(comparisons, instant, limit)
        if decisions.size != DECISIONS:
            raise ValueError(f"conversion {index}: {decisions.size} CLKC rising edges, not {DECISIONS}")
        other = converter_bench.latest_before(negative, decisions[:1])[0]
        if abs(other - instant) > period:
            raise ValueError(f"conversion {index}: the N-side switch opened {(other - instant) * 1e9:+.3f} ns from the P side")
        edge = converter_bench.latest_before(rises, np.array([min(instant, other)]))[0]
        clock_falls = [first_after(falls, rise, limit, f"conversion {index} decision {k + 1} falling edge")
                       for k, rise in enumerate(decisions)]
        clock_rises = [first_after(rises, fall, time[-1], f"conversion {index} decision {k + 1} next rising edge")
                       for k, fall in enumerate(clock_falls)]
        result.append({
            "sampled": (instant, other),
            "edge": edge,
            "compare": decisions,
            "fall": np.array(clock_falls),
            "next": np.array(clock_rises),
        })
    return result


def latch_timing(table, vdd, frame, conversion):
    """Per decision: margin of the SR latch output to the falling edge (None if held), the output, the regeneration margin."""
    time = table["time"]
    rising = [waveform.crossings(time, table[name], vdd / 2, "rise") for name in LATCH]
    resolving = [waveform.crossings(time, table[name], vdd / 2, "fall") for name in REGENERATION]
    found = []
    for k in range(DECISIONS):
        start, fall, stop = frame["compare"][k], frame["fall"][k], frame["next"][k]

        # Take the winner as the regeneration node that is lower at the falling edge
        side = int(np.argmin([waveform.value_at(time, table[name], fall)[0] for name in REGENERATION]))
        regenerated = within(resolving[side], start, stop)
        if regenerated.size == 0:
            raise ValueError(f"conversion {conversion} decision {k + 1}: the comparator never resolved")
        regeneration = fall - regenerated[-1]

        # A repeated decision leaves the SR latch as it was, so only the regeneration node times it
        latched = [within(instants, start, stop) for instants in rising]
        if all(instants.size == 0 for instants in latched):
            if waveform.value_at(time, table[LATCH[side]], fall)[0] < vdd / 2:
                raise ValueError(f"conversion {conversion} decision {k + 1}: the SR latch disagrees with the comparator at the falling edge")
            found.append((None, None, regeneration))
            continue
        output = int(np.argmax([instants[-1] if instants.size else -np.inf for instants in latched]))
        found.append((fall - latched[output][-1], LATCH[output], regeneration))
    return found


def step_timing(table, vref, frame, conversion):
    """Per step: (driver delay in s, worst moving plate, its distance from its rail in V, in top-plate LSB)."""
    time = table["time"]
    reference = table[REFERENCE]
    found = []
    for step in range(1, STEPS + 1):
        fall, stop = frame["fall"][step - 1], frame["next"][step - 1]
        moved = []
        for name in plates(step):
            offset = table[name] - reference / 2
            up = within(waveform.crossings(time, offset, 0.0, "rise"), fall, stop)
            down = within(waveform.crossings(time, offset, 0.0, "fall"), fall, stop)
            if up.size + down.size == 0:
                continue
            first = min(np.concatenate((up, down)))
            rising = down.size == 0 or (up.size > 0 and up[-1] > down[-1])
            plate, rail = waveform.value_at(time, table[name], stop)[0], waveform.value_at(time, reference, stop)[0]
            distance = rail - plate if rising else plate
            moved.append((first, name, distance, distance * UNITS[step - 1] / vref))
        if not moved:
            raise ValueError(f"conversion {conversion} step {step}: no bottom plate crossed mid-swing before the next rising edge")
        delay = min(entry[0] for entry in moved) - fall
        worst = max(moved, key=lambda entry: abs(entry[3]))
        found.append((delay, worst[1], worst[2], worst[3]))
    return found


def reference_levels(table, frame):
    """VREF at the sampling instant and at each decision's CLKC rising edge."""
    time = table["time"]
    sampled = waveform.value_at(time, table[REFERENCE], frame["sampled"][0])[0]
    return sampled, waveform.value_at(time, table[REFERENCE], frame["compare"])


def top_common_mode(table, frame):
    """Top-plate common mode (TOP_P + TOP_N) / 2 at each decision's CLKC rising edge."""
    time = table["time"]
    return sum(waveform.value_at(time, table[name], frame["compare"]) for name in TOP_PLATES) / 2


def shorted_step_release(table, frame, conversion):
    """Per side, the time from the sampling instant to the step-6 drivers moving, and to the first plate movement."""
    time = table["time"]
    released, coupled = [], []
    for instant, side in zip(frame["sampled"], "pn"):
        upper, lower = plates(SHORTED_STEP, side)

        # Time the drivers on the parting of the halves, because the switch turn-off moves both halves alike
        parting = table[upper] - table[lower]
        level = waveform.value_at(time, parting, frame["edge"])[0]
        moved = first_departure(time, parting, level, frame["edge"], frame["compare"][0], 2 * MOVEMENT)
        if moved is None:
            raise ValueError(f"conversion {conversion}: the step-6 halves of side {side.upper()} never parted")
        released.append(moved - instant)

        # Find the first movement of either plate alone
        moves = []
        for name in (upper, lower):
            level = waveform.value_at(time, table[name], frame["edge"])[0]
            moves.append(first_departure(time, table[name], level, frame["edge"], frame["compare"][0], MOVEMENT))
        coupled.append(min(move for move in moves if move is not None) - instant)
    return released, coupled


def measure(table, vdd, vref, period, threshold):
    """Every figure of every conversion."""
    waveform.require_columns(table, required_columns())
    result = []
    for conversion, frame in enumerate(frames(table, vdd, period, threshold)):
        sampled, levels = reference_levels(table, frame)
        released, coupled = shorted_step_release(table, frame, conversion)
        result.append({
            "latch": latch_timing(table, vdd, frame, conversion),
            "half_cycle": frame["fall"] - frame["compare"],
            "steps": step_timing(table, vref, frame, conversion),
            "vref_sampled": sampled,
            "vref": levels,
            "top_cm": top_common_mode(table, frame),
            "droop": sampled - levels[LATE_DECISION - 1:].min(),
            "step6": released,
            "step6_plate": coupled,
        })
    return result


def summary(result):
    """The worst of each figure over all conversions."""
    toggled = [margin for entry in result for margin, _, _ in entry["latch"] if margin is not None]
    if not toggled:
        raise ValueError("the SR latch never toggled, so no latch margin was measured")
    steps = [step for entry in result for step in entry["steps"]]
    late = [step for entry in result for step in entry["steps"][LATE_DECISION - 2:]]
    delays = [entry["half_cycle"][k] - margin for entry in result for k, (margin, _, _) in enumerate(entry["latch"]) if margin is not None]
    return {
        "latch_margin_min_ns": min(toggled) * 1e9,
        "comp_delay_max_ns": max(delays) * 1e9,
        "regeneration_margin_min_ns": min(regeneration for entry in result for _, _, regeneration in entry["latch"]) * 1e9,
        "driver_delay_max_ns": max(step[0] for step in steps) * 1e9,
        "plate_error_max_lsb": max(abs(step[3]) for step in steps),
        "plate_error_late_max_lsb": max(abs(step[3]) for step in late),
        "vref_droop_max_mv": max(entry["droop"] for entry in result) * 1e3,
        "step6_after_sampling_ns": min(min(entry["step6"]) for entry in result) * 1e9,
        "top_cm_min_v": min(entry["top_cm"].min() for entry in result),
    }


def common_mode_by_decision(result):
    """Lowest top-plate common mode over the conversions, for each decision."""
    return np.min([entry["top_cm"] for entry in result], axis=0)


def report(result):
    """Print each decision and then the worst figures."""
    for conversion, entry in enumerate(result):
        print(f"conversion {conversion}: VREF {entry['vref_sampled']:.5f} V at sampling, droop {entry['droop'] * 1e3:.3f} mV over decisions 5 to 11,"
              f" step-6 drivers {entry['step6'][0] * 1e9:.3f} ns (P) and {entry['step6'][1] * 1e9:.3f} ns (N) after sampling,"
              f" a step-6 plate first moves {min(entry['step6_plate']) * 1e9:+.3f} ns")
        for k in range(DECISIONS):
            margin, output, regeneration = entry["latch"][k]
            latch = "held" if margin is None else f"{margin * 1e9:+.3f} ns ({output})"
            line = (f"  decision {k + 1}: VREF {entry['vref'][k]:.5f} V, top-plate common mode {entry['top_cm'][k]:.4f} V,"
                    f" latch {latch}, regeneration {regeneration * 1e9:+.3f} ns")
            if k < STEPS:
                delay, plate, distance, lsb = entry["steps"][k]
                line += f", step {k + 1} driver {delay * 1e9:.3f} ns, {plate} {distance * 1e3:+.3f} mV ({lsb:+.4f} LSB) from its rail"
            print(line)
    for k, level in enumerate(common_mode_by_decision(result), start=1):
        print(f"top_cm_decision{k}_min_v = {level:.4f}")
    for name, value in summary(result).items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    arguments = converter_bench.bench_parser(__doc__).parse_args(argv)
    try:
        vdd, vref, path = converter_bench.bench_conditions(arguments.table)
        table = waveform.read_table(path)
        print("measuring decision timing")
        report(measure(table, vdd, vref, arguments.period, arguments.threshold))
        print("measuring codes")
        converter_bench.report(converter_bench.measure(table, vdd, vref, arguments.period, arguments.threshold), 0)
    except (ValueError, FileNotFoundError) as error:
        print(f"timing_review: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
