"""Comparator testbench for the trim benches"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trim

PERIOD = 3.906e-9
FIRST_EDGE = 0.2e-9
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

* clock through the CLKC AND gate, enabled throughout
vclk clk_src 0 pulse(0 {{vdd}} {first_edge} 50p 50p {high_time} {period})
rclk clk_src clk 50
xgate clkc clk vddd vddd 0 sg13g2_and2_2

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

* trim pins
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

xdut vdda 0 inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 outp outn comparator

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


class Comparator:
    """The comparator cell clocked as in the converter, with a settable trim code and input."""

    def __init__(self, folder, header, netlist, vdd, cm=0.6, name="trim_bench"):
        folder = Path(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), cm=cm,
                                    first_edge=FIRST_EDGE, high_time=PERIOD / 2 - 50e-12, period=PERIOD))
        self.vdd = vdd
        self.code = None
        self.decisions = 0
        self.spice = Spice(deck, folder / f"{name}.log")
        self.spice.run(["save outp outn"])

    def set_code(self, code):
        if not 0 <= code <= trim.TOP_CODE:
            raise trim.TrimError(f"trim code {code} is out of range")
        if code != self.code:
            self.spice.run([f"alter vtrim{bit} dc = {self.vdd * (code >> bit & 1)}" for bit in range(trim.BITS)])
            self.code = code

    def decide(self, code, level=0.0):
        """Decision of the second cycle at a constant differential input (volts): True for OUTP."""
        self.set_code(code)
        stop = FIRST_EDGE + 1.5 * PERIOD
        text = self.spice.run([f"alter vlevel dc = {level:.9g}", f"tran 50p {stop:.6g}",
                               "let last = length(time) - 1", "let decision = v(outp)[last] - v(outn)[last]",
                               "print decision", "destroy all"])
        value = trim.parse_values(text, ["decision"])["decision"]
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
        end = FIRST_EDGE + (cycles + 1) * PERIOD
        slope = (stop - start) / ((cycles - 1) * PERIOD)
        origin = FIRST_EDGE + PERIOD

        # Start the ramp one cycle early, so the first counted decision has a predecessor
        points = f"0 {start - slope * origin:.9g} {end:.6g} {start + slope * (end - origin):.9g}"
        table = Path(self.spice.log.name).with_name("ramp.txt")
        table.unlink(missing_ok=True)
        self.spice.run(["alter vlevel dc = 0", f"alter @vramp[pwl] = [ {points} ]", f"tran 50p {end:.6g}",
                        f"wrdata {table.name} v(outp) v(outn)"])
        data = np.loadtxt(table, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != 4:
            raise SimulationError(f"{table} does not hold the ramp's outputs")

        # Read the latch at each falling CLK edge, as the logic does
        times = FIRST_EDGE + (np.arange(cycles) + 1.5) * PERIOD
        up = np.interp(times, data[:, 0], data[:, 1])
        down = np.interp(times, data[:, 2], data[:, 3])
        levels = start + slope * (times - 0.5 * PERIOD - origin)
        decisions = list(up > down)
        self.spice.run(["destroy all", "alter @vramp[pwl] = [ 0 0 1 0 ]"])
        self.decisions += cycles
        return ramp_trip(levels, decisions)

    def close(self):
        self.spice.close()


def ramp_trip(levels, decisions):
    """Input at the first low-to-high decision of a rising ramp, midway between the two cycles."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise trim.TrimError("a ramp needs two or more decisions, one for each level")
    if decisions[0]:
        raise trim.TrimError("the ramp starts above the trip point")
    for index in range(1, len(decisions)):
        if decisions[index]:
            if not all(decisions[index:]):
                raise trim.TrimError("the decisions of the ramp go back low after the trip point")
            return 0.5 * (levels[index - 1] + levels[index])
    raise trim.TrimError("the ramp ends below the trip point")


def open_comparator(name):
    """The comparator with sign-off's models and netlist, in sign-off's folder for this run."""
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            raise SimulationError(f"{variable} is not set; run this through signoff")
    return Comparator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), name=name)


def trim_range(comparator, resolution=10e-6):
    """Offset at each of the 64 codes, in volts."""
    offsets = {0: comparator.offset(0, -40e-3, 0.0, resolution)}
    print(f"code 0: {offsets[0] * 1e3:.3f} mV", flush=True)
    offsets[trim.TOP_CODE] = comparator.offset(trim.TOP_CODE, 0.0, 40e-3, resolution)
    print(f"code {trim.TOP_CODE}: {offsets[trim.TOP_CODE] * 1e3:.3f} mV", flush=True)
    step = (offsets[trim.TOP_CODE] - offsets[0]) / trim.TOP_CODE

    # Walk up the codes, each bracketed around the expected step
    for code in range(1, trim.TOP_CODE):
        previous = offsets[code - 1]
        offsets[code] = comparator.offset(code, previous + 0.5 * step, previous + 1.5 * step, resolution)
        print(f"code {code}: {offsets[code] * 1e3:.3f} mV", flush=True)
    return [offsets[code] for code in range(trim.TOP_CODE + 1)]


def report_range(offsets):
    """The trim_range figures in millivolts from the 64 offsets in volts."""
    shifts = np.asarray(offsets) * 1e3
    centre = 0.5 * (shifts[0] + shifts[-1])
    steps = np.diff(shifts)
    return {"centre_mv": centre, "span_neg_mv": shifts.min() - centre, "span_pos_mv": shifts.max() - centre,
            "step_max_mv": steps.max(), "step_min_mv": steps.min(), "step_mean_mv": steps.mean(),
            "shift_code0_mv": shifts[0] - centre, "shift_code31_mv": shifts[31] - centre,
            "shift_code32_mv": shifts[32] - centre, "shift_code63_mv": shifts[63] - centre}


def trim_search(comparator, resolution=10e-6):
    """Trim one mismatch sample as on the tester, then measure it."""
    result = trim.search(lambda code: comparator.decide(code, 0.0))
    searched = comparator.decisions
    print(f"search: code {result} after {searched} decisions", flush=True)

    # Best code: the bank is monotonic, so walk from the result while |offset| falls
    best, measured = trim.best_code(lambda code: 1e3 * comparator.offset(code, -1e-3, 1e-3, resolution), result)
    print("offsets: " + ", ".join(f"{code}: {value:.3f} mV" for code, value in measured.items()), flush=True)

    # Residual from a slow ramp across the bisected trip point
    centre = measured[result] * 1e-3
    residual = comparator.ramp_offset(result, centre - 0.4e-3, centre + 0.4e-3)

    # Offset at the bank centre, the mean of the end codes
    ends = [comparator.offset(0, -40e-3, 0.0, resolution), comparator.offset(trim.TOP_CODE, 0.0, 40e-3, resolution)]
    return {"code": result, "best_code": best, "steps_from_best": abs(result - best), "residual_mv": residual * 1e3,
            "offset_untrimmed_mv": 0.5e3 * sum(ends), "search_decisions": searched}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="comparator trim benches under signoff")
    parser.add_argument("bench", choices=["trim_range", "trim_search"])
    bench = parser.parse_args(arguments).bench
    comparator = open_comparator(bench)
    try:
        if bench == "trim_range":
            figures = report_range(trim_range(comparator))
        else:
            figures = trim_search(comparator)
    finally:
        comparator.close()
    figures["decisions"] = comparator.decisions
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
