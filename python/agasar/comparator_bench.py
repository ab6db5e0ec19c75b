"""Comparator testbench for the trim benches"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trim, waveform

PERIOD = 3.906e-9
FIRST_EDGE = 0.2e-9
RESIDUE_PERIOD = 3.90625e-9
RESIDUE_CODE = 32
PRESET = 10e-3
SETTLE_CYCLES = 4
# Largest time step of a decision run. At 50 ps the trip points of adjacent codes scattered by up to
# 60 uV about a smooth line (trim_range at tt), and 10 ps gives equal steps.
DECISION_STEP = 10e-12
# Lowest top-plate common mode at a decision (adc_timing), by supply
LOWEST_COMMON_MODE = {1.08: 0.580, 1.2: 0.575, 1.32: 0.570}
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERRORS = ("error", "timestep too small", "simulation(s) aborted", "singular matrix", "fatal")

DECK = """* comparator trim bench
.include {header}
.include {netlist}
.include {stdcells}
.param cm={cm}

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}

* clock through the CLKC AND gate and its enable
vclk clk_src 0 pulse(0 {{vdd}} {first_edge} 50p 50p {high_time} {period})
rclk clk_src clk 50
venable enable 0 pwl(0 {{vdd}} 1 {{vdd}})
xgate clkc clk enable vddd 0 sg13g2_and2_2

* differential input: a level plus a ramp
vlevel level 0 dc 0
vramp ramp 0 pwl(0 0 1 0)
esrcp srcp 0 vol='cm + (v(level) + v(ramp))/2'
esrcn srcn 0 vol='cm - (v(level) + v(ramp))/2'
rlevel level 0 1meg
rramp ramp 0 1meg

* top plates, 2.2 pF each through 500 ohm
rtopp srcp inp 500
rtopn srcn inn 500
xtopp inp 0 cap_cmim w=38.3u l=38.3u
xtopn inn 0 cap_cmim w=38.3u l=38.3u

* trim lines, static levels from the SAR logic's decoder, low for units in inversion
{trim_sources}
xdut vdda 0 inp inn clkc
+ {trim_nodes}
+ outp outn comparator

* next stage
xloadp bufp outp vddd 0 sg13g2_buf_2
xloadn bufn outn vddd 0 sg13g2_buf_2
.end
"""


class SimulationError(RuntimeError):
    pass


class Spice:
    """One ngspice process in pipe mode, so a mismatch sample holds for every run."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=Path(deck).parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run([])

    def run(self, commands):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        marker = f"end_of_batch_{self.count}"
        for line in [*commands, f"echo {marker}"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice stopped; see {self.log.name}")
        text = "".join(lines)
        for line in lines:
            if "->" not in line and any(word in line.lower() for word in ERRORS):
                raise SimulationError(f"ngspice: {line.strip()}; see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def latch_difference(spice, level, stop, what=""):
    """OUTP - OUTN in volts at stop, from a fresh transient at a constant differential input (volts)."""
    read = ["let last = length(time) - 1", "let decision = v(outp)[last] - v(outn)[last]", "print decision",
            "destroy all"]
    try:
        text = spice.run([f"alter vlevel dc = {level:.9g}", f"tran {DECISION_STEP:.3g} {stop:.6g}", *read])
    except SimulationError as error:
        # Retry once on a finer time grid, because PSP devices near a balanced decision
        # sometimes stop the transient with a timestep too small
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{what}{level * 1e3:.4f} mV: timestep too small, run again with 2 ps steps", flush=True)
        spice.run(["destroy all"])
        text = spice.run([f"tran 2p {stop:.6g} 0 2p", *read])
    return trim.parse_values(text, ["decision"])["decision"]


class Comparator:
    """The comparator cell clocked as in the converter, with a settable trim code and input."""

    def __init__(self, folder, header, netlist, vdd, cm=0.6, name="trim_bench", period=PERIOD):
        folder = Path(folder)
        deck = folder / f"{name}.sp"
        nodes = [f"trim{side}{line}" for side in "pn" for line in range(trim.LINES)]
        deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), cm=cm,
                                    first_edge=FIRST_EDGE, high_time=period / 2 - 50e-12, period=period,
                                    trim_sources="".join(f"v{node} {node} 0 dc 0\n" for node in nodes),
                                    trim_nodes=" ".join(nodes)))
        self.vdd = vdd
        self.period = period
        self.code = None
        self.decisions = 0
        self.spice = Spice(deck, folder / f"{name}.log")
        self.spice.run(["save clkc outp outn bufp bufn"])

    def set_code(self, code):
        if not 0 <= code <= trim.TOP_CODE:
            raise trim.TrimError(f"trim code {code} is out of range")
        if code != self.code:
            segments = trim.segments(code)
            levels = [(f"p{line}", not on) for line, on in enumerate(segments)]
            levels += [(f"n{line}", on) for line, on in enumerate(segments)]
            self.spice.run([f"alter vtrim{line} dc = {self.vdd * level}" for line, level in levels])
            self.code = code

    def decide(self, code, level=0.0):
        """Decision at the first clock edge at a constant differential input (volts): True for OUTP.

        Each decision is a fresh transient from the operating point, which is the reset state with
        CLK low, so it starts with no kickback left on the top plates by an earlier one. Back to
        back, that kickback moved the trip point by up to 50 uV depending on the decisions that the
        search happened to make before. Deciding at the first edge in place of the second, after a
        cycle with CLKC held low, moved no trip point of trim_range at tt by more than 21 uV, and
        its steps lay between 0.642 mV and 0.657 mV against 0.624 mV and 0.673 mV, in half the CPU
        time (signoff sim trim_range, schematic).
        """
        self.set_code(code)
        value = latch_difference(self.spice, level, FIRST_EDGE + 0.5 * self.period, f"code {code}, ")
        if abs(value) < 0.1 * self.vdd:
            raise SimulationError(f"the latch is unresolved at code {code}, {level * 1e3:.4f} mV ({value:.3f} V)")
        self.decisions += 1
        return value > 0

    def offset(self, code, low, high, resolution=10e-6):
        """Trip point in volts by count-limited bisection."""
        return trim.bisect(lambda level: self.decide(code, level), low, high, resolution)

    def ramp_offset(self, code, start, stop, step=20e-6):
        """Trip point in volts from a slow upward ramp, one decision a cycle."""
        self.set_code(code)
        cycles = int(math.ceil((stop - start) / step)) + 1
        end = FIRST_EDGE + (cycles + 1) * self.period
        slope = (stop - start) / ((cycles - 1) * self.period)
        origin = FIRST_EDGE + self.period

        # Start the ramp one cycle early, so the first counted decision has a predecessor
        points = f"0 {start - slope * origin:.9g} {end:.6g} {start + slope * (end - origin):.9g}"
        table = Path(self.spice.log.name).with_name("ramp.txt")
        table.unlink(missing_ok=True)
        self.spice.run(["alter vlevel dc = 0", f"alter @vramp[pwl] = [ {points} ]", f"tran {DECISION_STEP:.3g} {end:.6g}",
                        f"wrdata {table.name} v(outp) v(outn)"])
        data = np.loadtxt(table, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != 4:
            raise SimulationError(f"{table} does not hold the ramp's outputs")

        # Read the latch at each falling CLK edge, as the logic does
        times = FIRST_EDGE + (np.arange(cycles) + 1.5) * self.period
        up = np.interp(times, data[:, 0], data[:, 1])
        down = np.interp(times, data[:, 2], data[:, 3])
        levels = start + slope * (times - 0.5 * self.period - origin)
        decisions = list(up > down)
        self.spice.run(["destroy all", "alter @vramp[pwl] = [ 0 0 1 0 ]"])
        self.decisions += cycles
        low, high = ramp_band(levels, decisions)
        if high > low:
            print(f"ramp decisions toggle from {low * 1e3:.4f} mV to {high * 1e3:.4f} mV", flush=True)
        return 0.5 * (low + high)

    def residue(self, code, preset, level):
        """CLKC and the buffered outputs over one residue sequence: the preset decided twice, then level after settling."""
        self.set_code(code)
        schedule = residue_schedule(self.period)
        enable = " ".join(f"{time:.6g} {self.vdd * high:.6g}" for time, high in schedule["enable"])
        step = schedule["step"]
        steps = f"0 {preset:.9g} {step:.6g} {preset:.9g} {step + 100e-12:.6g} {level:.9g}"
        table = Path(self.spice.log.name).with_name("residue.txt")
        table.unlink(missing_ok=True)

        # Write one table with named columns, then restore the sources and table format for the other benches
        self.spice.run(["alter vlevel dc = 0", f"alter @vramp[pwl] = [ {steps} ]",
                        f"alter @venable[pwl] = [ {enable} ]", f"tran 5p {schedule['stop']:.6g} 0 5p",
                        "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(clkc) v(bufp) v(bufn)",
                        "unset wr_singlescale", "unset wr_vecnames", "destroy all",
                        "alter @vramp[pwl] = [ 0 0 1 0 ]", f"alter @venable[pwl] = [ 0 {self.vdd} 1 {self.vdd} ]"])
        self.decisions += 3
        return read_residue(table)

    def close(self):
        self.spice.close()


def ramp_band(levels, decisions):
    """Inputs where a rising ramp first and last crosses its trip point, each midway between two cycles.

    The previous decision's kickback can flip a decision near the trip point, so the decisions of a slow ramp
    may toggle over a narrow band before they stay high.
    """
    if len(levels) != len(decisions) or len(levels) < 2:
        raise trim.TrimError("a ramp needs two or more decisions, one for each level")
    if decisions[0]:
        raise trim.TrimError("the ramp starts above the trip point")
    if not decisions[-1]:
        raise trim.TrimError("the ramp ends below the trip point")
    first = list(decisions).index(True)
    last = len(decisions) - 1 - list(decisions)[::-1].index(False)
    return 0.5 * (levels[first - 1] + levels[first]), 0.5 * (levels[last] + levels[last + 1])


def ramp_trip(levels, decisions):
    """Trip point of a rising ramp, the middle of the band where its decisions toggle."""
    low, high = ramp_band(levels, decisions)
    return 0.5 * (low + high)


def residue_schedule(period, first_edge=FIRST_EDGE):
    """Input step, CLKC enable points (time, high), measured CLK edge and stop time of a residue sequence."""

    # Gate CLKC off for four cycles after the preset, so the top plates settle through 500 ohm (1.1 ns)
    close = first_edge + 1.75 * period
    edge = first_edge + (2 + SETTLE_CYCLES) * period
    reopen = edge - 0.25 * period
    shut = edge + 0.75 * period
    enable = [(0.0, 1), (close, 1), (close + 50e-12, 0), (reopen, 0), (reopen + 50e-12, 1), (shut, 1),
              (shut + 50e-12, 0)]
    return {"step": close, "enable": enable, "edge": edge, "stop": edge + period}


def read_residue(path):
    """Time, CLKC and the buffered OUTP and OUTN that the logic reads, from a residue table."""
    try:
        table = waveform.read_table(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"no residue waveforms: {error}") from None
    names = ["time", "v(clkc)", "v(bufp)", "v(bufn)"]
    try:
        waveform.require_columns(table, names)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    return tuple(table[name] for name in names)


def latch_state(waveforms, instant, vdd):
    """The SR latch at instant: True for OUTP high, False for OUTN high."""
    time, _, outp, outn = waveforms
    difference = (waveform.value_at(time, outp, instant) - waveform.value_at(time, outn, instant))[0]
    if abs(difference) < 0.5 * vdd:
        raise SimulationError(f"the SR latch is unresolved at {instant * 1e9:.3f} ns ({difference:.3f} V)")
    return difference > 0


def resolve_time(waveforms, edge, period, vdd, positive):
    """Seconds from the CLKC rise near edge to OUTP (positive) or OUTN rising, both through VDD/2."""
    time, clkc, outp, outn = waveforms
    side = "OUTP" if positive else "OUTN"
    rises = waveform.crossings(time, clkc, vdd / 2, "rise")
    rises = rises[np.abs(rises - edge) < 0.25 * period]
    if rises.size != 1:
        raise SimulationError(f"{rises.size} CLKC rising edges near {edge * 1e9:.3f} ns, not 1")
    clock = rises[0]

    # Check that the latch holds the opposite decision, so the output must flip
    if latch_state(waveforms, clock, vdd) == positive:
        raise SimulationError(f"{side} is already high at the CLKC edge; the preset decision did not hold")

    # Check the final decision before timing it
    if latch_state(waveforms, time[-1], vdd) != positive:
        raise SimulationError(f"wrong decision: {side} never rose")
    flips = waveform.crossings(time, outp if positive else outn, vdd / 2, "rise")
    flips = flips[flips > clock]
    if flips.size == 0:
        raise SimulationError(f"{side} never crossed VDD/2 after the CLKC edge")
    return flips[-1] - clock


def both_high_time(waveforms, vdd):
    """Seconds during which both buffered outputs stand above VDD/2."""
    time, _, outp, outn = waveforms
    both = (outp > vdd / 2) & (outn > vdd / 2)
    return float(np.sum(np.diff(time) * (both[1:] & both[:-1])))


def comp_residue(comparator, resolution=10e-6):
    """Trip point and resolve times for 0.1 mV and 1 mV of either sign about it."""
    schedule = residue_schedule(comparator.period)
    capture = schedule["edge"] + comparator.period / 2
    overlaps = []

    # Decide level after the latch was preset by a large residue of the opposite sign
    def run(level, sign):
        waveforms = comparator.residue(RESIDUE_CODE, level - sign * PRESET, level)
        if latch_state(waveforms, schedule["edge"], comparator.vdd) == (sign > 0):
            raise SimulationError(f"the preset at {(level - sign * PRESET) * 1e3:.3f} mV did not hold the latch")
        overlaps.append(both_high_time(waveforms, comparator.vdd))
        if overlaps[-1] > 0:
            print(f"both outputs high for {overlaps[-1] * 1e9:.3f} ns at {level * 1e3:.4f} mV "
                  f"after {(level - sign * PRESET) * 1e3:.3f} mV", flush=True)
        return waveforms

    # Bisect the trip point from each latch state, because it moves by a few microvolts with the state
    def decide(level, sign):
        waveforms = run(level, sign)
        return latch_state(waveforms, waveforms[0][-1], comparator.vdd)

    trips = {1: trim.bisect(lambda level: decide(level, 1), -2e-3, 2e-3, resolution)}
    trips[-1] = trim.bisect(lambda level: decide(level, -1), trips[1] - 0.1e-3, trips[1] + 0.1e-3, resolution)
    print(f"trip point: {trips[1] * 1e3:.4f} mV from OUTN, {trips[-1] * 1e3:.4f} mV from OUTP", flush=True)

    # Time each residue against its own trip point, back to back after the opposite decision
    figures = [("trip_point_mv", 0.5e3 * (trips[1] + trips[-1]))]
    for residue, name in ((0.1e-3, "t_resolve_0p1mv_ns"), (1e-3, "t_resolve_ns")):
        for sign in (1, -1):
            waveforms = run(trips[sign] + sign * residue, sign)
            seconds = resolve_time(waveforms, schedule["edge"], comparator.period, comparator.vdd, sign > 0)
            print(f"{sign * residue * 1e3:+.1f} mV: {seconds * 1e9:.4f} ns", flush=True)
            figures.append((name, seconds * 1e9))

    # Check that a residue on the trip point still gives logic levels at the capture edge
    for sign in (1, -1):
        waveforms = run(trips[sign], sign)
        held = latch_state(waveforms, capture, comparator.vdd)
        print(f"on the trip point from {'OUTN' if sign > 0 else 'OUTP'}: {'OUTP' if held else 'OUTN'} "
              f"at the capture edge", flush=True)
    figures.append(("both_high_ns", max(overlaps) * 1e9))
    print("worst: " + ", ".join(f"{name} {value:.4f} ns" for name, value in worst(figures[1:]).items()), flush=True)
    return figures


def worst(figures):
    """The largest value printed under each name."""
    found = {}
    for name, value in figures:
        found[name] = max(found.get(name, value), value)
    return found


def lowest_common_mode(vdd):
    """Lowest top-plate common mode that adc_timing shows at a decision, at the corner of this supply."""
    supply = min(LOWEST_COMMON_MODE, key=lambda level: abs(level - vdd))
    return LOWEST_COMMON_MODE[supply]


def open_comparator(name, period=PERIOD, lowest=False):
    """The comparator with sign-off's models and netlist, in sign-off's folder for this run.

    With lowest set, its inputs sit at the lowest top-plate common mode of the corner, else at 0.6 V.
    """
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            raise SimulationError(f"{variable} is not set; run this through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    cm = lowest_common_mode(vdd) if lowest else 0.6
    print(f"inputs at {cm:.3f} V common mode", flush=True)
    return Comparator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      vdd, cm=cm, name=name, period=period)


def trim_range(comparator, resolution=10e-6, spread=0.15e-3):
    """Offset at each of the 64 codes, in volts."""
    offsets = [comparator.offset(0, -40e-3, 0.0, resolution)]
    print(f"code 0: {offsets[0] * 1e3:.3f} mV", flush=True)

    # Walk up the codes, each bracketed around the mean of the earlier steps from codes of the same parity,
    # since steps from even codes switch unit 0 alone and steps from odd codes a segment too.
    # Bisection widens a bracket that misses.
    offsets.append(comparator.offset(1, offsets[0], offsets[0] + 2e-3, resolution))
    print(f"code 1: {offsets[1] * 1e3:.3f} mV", flush=True)
    for code in range(2, trim.TOP_CODE + 1):
        steps = np.diff(offsets)
        expected = offsets[-1] + (steps[code - 3::-2].mean() if code > 2 else steps[0])
        offsets.append(comparator.offset(code, expected - spread, expected + spread, resolution))
        print(f"code {code}: {offsets[code] * 1e3:.3f} mV", flush=True)
    return offsets


def check_offsets(offsets):
    """The 64 offsets as an array in millivolts, or TrimError."""
    try:
        shifts = np.asarray(offsets, dtype=float) * 1e3
    except (TypeError, ValueError):
        raise trim.TrimError("the offsets are not numbers") from None
    if shifts.shape != (trim.TOP_CODE + 1,):
        raise trim.TrimError(f"{shifts.size} offsets where {trim.TOP_CODE + 1} codes were measured")
    if not np.all(np.isfinite(shifts)):
        raise trim.TrimError("an offset is not finite")
    return shifts


def largest_step(offsets):
    """Largest step between adjacent codes in millivolts and the lower code, from the 64 offsets in volts."""
    steps = np.diff(check_offsets(offsets))
    code = int(np.argmax(steps))
    return steps[code], code


def report_range(offsets):
    """The trim_range figures in millivolts from the 64 offsets in volts."""
    shifts = check_offsets(offsets)
    centre = 0.5 * (shifts[0] + shifts[-1])
    steps = np.diff(shifts)
    step_max, code = largest_step(offsets)
    print(f"largest step {step_max:.4f} mV from code {code} to {code + 1}", flush=True)
    return {"centre_mv": centre, "span_neg_mv": shifts.min() - centre, "span_pos_mv": shifts.max() - centre,
            "step_max_mv": step_max, "step_min_mv": steps.min(), "step_mean_mv": steps.mean(),
            "shift_code0_mv": shifts[0] - centre, "shift_code31_mv": shifts[31] - centre,
            "shift_code32_mv": shifts[32] - centre, "shift_code63_mv": shifts[63] - centre}


def landing_step(measured, code):
    """Local step in millivolts at a landing code, from offsets in millivolts by code.

    The search keeps the last code whose trip point lies below zero, so the
    residual lies within the step from that code to the next. At the top code
    the step below it is taken.
    """
    lower, upper = (code - 1, code) if code == trim.TOP_CODE else (code, code + 1)
    for neighbour in (lower, upper):
        if neighbour not in measured:
            raise trim.TrimError(f"no offset at code {neighbour} for the step at code {code}")
        if not math.isfinite(measured[neighbour]):
            raise trim.TrimError(f"the offset at code {neighbour} is {measured[neighbour]}")
    step = measured[upper] - measured[lower]
    if step <= 0:
        raise trim.TrimError(f"the offset falls from code {lower} to {upper} ({step:.4f} mV)")
    return step


def trim_search(comparator, resolution=10e-6, window=0.15e-3):
    """Trim one mismatch sample as on the tester, then measure it."""
    result = trim.search(lambda code: comparator.decide(code, 0.0))
    searched = comparator.decisions
    print(f"search: code {result} after {searched} decisions", flush=True)

    # Best code: the bank is monotonic, so walk from the result while |offset| falls
    def offset_mv(code):
        return 1e3 * comparator.offset(code, -1e-3, 1e-3, resolution)

    best, measured = trim.best_code(offset_mv, result)
    neighbour = result - 1 if result == trim.TOP_CODE else result + 1
    if neighbour not in measured:
        measured[neighbour] = offset_mv(neighbour)
    print("offsets: " + ", ".join(f"{code}: {value:.3f} mV" for code, value in sorted(measured.items())), flush=True)

    # Residual from a slow ramp across the bisected trip point
    centre = measured[result] * 1e-3
    residual = comparator.ramp_offset(result, centre - window, centre + window)
    step = landing_step(measured, result)
    print(f"landing code {result}: residual {residual * 1e3:.4f} mV, local step {step:.4f} mV", flush=True)

    # Offset at the bank centre, the mean of the end codes
    ends = [comparator.offset(0, -40e-3, 0.0, resolution), comparator.offset(trim.TOP_CODE, 0.0, 40e-3, resolution)]
    return {"code": result, "best_code": best, "steps_from_best": abs(result - best), "residual_mv": residual * 1e3,
            "landing_step_mv": step, "offset_untrimmed_mv": 0.5e3 * sum(ends), "search_decisions": searched}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="comparator benches under signoff")
    parser.add_argument("bench", choices=["trim_range", "trim_search", "comp_delay"])
    bench = parser.parse_args(arguments).bench
    if bench == "comp_delay":
        comparator = open_comparator(bench, RESIDUE_PERIOD, lowest=True)
    else:
        comparator = open_comparator(bench)
    try:
        if bench == "trim_range":
            figures = list(report_range(trim_range(comparator)).items())
        elif bench == "trim_search":
            figures = list(trim_search(comparator).items())
        else:
            figures = comp_residue(comparator)
    finally:
        comparator.close()
    figures.append(("decisions", comparator.decisions))
    for name, value in figures:
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
