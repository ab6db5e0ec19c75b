"""Converter trimmed by the production procedure, then converting the DC levels."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import converter_bench, trim, waveform
from .comparator_bench import STDCELLS, SimulationError, Spice

PERIOD = 3.90625e-9
FRAME = 16 * PERIOD
# The logic's reset synchronizer holds SAMPLE low for two more cycles, so reset is
# released two cycles earlier and the first frame keeps its place
RELEASE = 160.2e-9 - 2 * PERIOD
FRAME0 = RELEASE + 2 * PERIOD + 0.95625e-9
# DOUT is read this long after the frame in which it was updated starts
READ = 1.5e-9
# The levels of adc_dc as differential inputs in volts: -0.95, -0.9, the code 160/161
# transition, -0.4, -0.15, mid code 512, 0.25, mid code 768, mid code 864, 0.8, 0.9, 0.95
LEVELS = (-0.95, -0.9, -0.685546875, -0.4, -0.15, 0.0009765625, 0.25, 0.5009765625, 0.6884765625, 0.8, 0.9, 0.95)
CHECK = trim.BITS
FIRST_LEVEL = CHECK + 1
CONVERSIONS = FIRST_LEVEL + len(LEVELS)
COLUMNS = ["v(inp_source)", "v(inn_source)", "v(vinp)", "v(vinn)", "v(clk)", "v(valid)",
           *converter_bench.BITS, "v(xadc.boost_p)", "v(xadc.boost_n)"]

DECK = """* agasar trimmed in place
.include {header}
.include {netlist}
.include {stdcells}
.include {top}

.param period={period} edge=50p release={release}

* supplies, reference and clock through 50 ohm
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref vref_source 0 {{vref}}
rref vref_source vref 50
vclk clk_source 0 pulse(0 {{vdd}} 1n {{edge}} {{edge}} {{period/2 - edge}} {{period}})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {{release}} 0 {{release + edge}} {{vdd}})
rrst rst_source rst_n 50

* inputs shorted to the common mode while trimming, then the DC levels, 100 ohm source
vinp inp_source 0 pwl({positive})
vinn inn_source 0 pwl({negative})
rinp inp_source vinp 50
rinn inn_source vinn 50

* trim pins from the tester
{trim_pins}
xadc vinp vinn vref vdda vddd 0 clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid agasar
.end
"""


def frame(conversion):
    """Start of a conversion's frame, when SAMPLE rises and the previous code comes out."""
    return FRAME0 + conversion * FRAME


def input_points(sign):
    """PWL points of one input: the common mode while trimming, then each level from 20 ns before its frame."""
    points = [(0.0, 0.6)]
    level = 0.6
    for index, difference in enumerate(LEVELS):
        start = frame(FIRST_LEVEL + index) - 20e-9
        target = 0.6 + sign * difference / 2
        points += [(start, level), (start + 1e-9, target)]
        level = target
    return " ".join(f"{time:.6g} {value:.10g}" for time, value in points)


def local_top(folder):
    """The top level with the project's root filled in, as sign-off does for plain decks."""
    root = Path(__file__).resolve().parents[2]
    text = (root / "spice" / "agasar.spice").read_text().replace("$ROOT", str(root))
    path = Path(folder) / "agasar_top.spice"
    path.write_text(text)
    return path


class Converter:
    """The whole converter in one transient, stopped after each code so the trim pins can be set."""

    def __init__(self, folder, header, netlist, vdd):
        folder = Path(folder)
        deck = folder / "adc_trimmed.sp"
        pins = "\n".join(f"vtrim{bit} trim{bit}_source 0 dc 0\nrtrim{bit} trim{bit}_source trim{bit} 50"
                         for bit in reversed(range(trim.BITS)))
        deck.write_text(DECK.format(header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS),
                                    top=local_top(folder), period=PERIOD, release=RELEASE,
                                    positive=input_points(1), negative=input_points(-1), trim_pins=pins))
        self.vdd = vdd
        self.folder = folder
        self.code = 0
        self.converted = 0
        self.spice = Spice(deck, folder / "adc_trimmed.log")
        self.spice.run(["save " + " ".join(COLUMNS)])

    def set_code(self, code):
        if not 0 <= code <= trim.TOP_CODE:
            raise trim.TrimError(f"trim code {code} is out of range")
        self.spice.run([f"alter vtrim{bit} dc = {self.vdd * (code >> bit & 1)}" for bit in range(trim.BITS)])
        self.code = code

    def advance(self, until):
        """Run the transient on to until, from power-up the first time."""
        if self.converted == 0:
            commands = [f"stop when time > {until:.6g}", f"tran 20p {frame(CONVERSIONS) + 6e-9:.6g} uic"]
        else:
            commands = ["delete all", f"stop when time > {until:.6g}", "resume"]
        self.spice.run(commands)

    def decide(self, code):
        """One conversion with the inputs shorted: True when the code says VINP is above VINN."""
        self.set_code(code)
        self.advance(frame(self.converted + 1) + READ)
        self.converted += 1
        text = self.spice.run(["let last = length(time) - 1", "let msb = v(dout9)[last]", 'echo "msb = $&msb"'])
        found = re.search(r"^msb = (\S+)", text, re.M)
        if not found:
            raise SimulationError(f"DOUT9 not read after conversion {self.converted - 1}")
        level = float(found.group(1))
        if abs(level - self.vdd / 2) < 0.25 * self.vdd:
            raise SimulationError(f"DOUT9 is between levels ({level:.3f} V) after conversion {self.converted - 1}")
        higher = level > self.vdd / 2
        print(f"conversion {self.converted - 1}: trim code {code}, VINP {'above' if higher else 'below'} VINN", flush=True)
        return higher

    def finish(self):
        """Convert the check and the levels at the trim code found, and write the table."""
        self.spice.run(["delete all", "resume"])
        table = self.folder / "adc_trimmed.txt"
        self.spice.run(["set wr_singlescale", "set wr_vecnames", f"wrdata {table} " + " ".join(COLUMNS)])
        return table

    def close(self):
        self.spice.close()


def measure(table, vdd, vref, code, decisions):
    """Codes of every conversion, checked against the live decisions, and the figures."""
    result = converter_bench.measure(waveform.read_table(table), vdd, vref, PERIOD, 0.4)
    found = result["codes"]
    if found.size != CONVERSIONS:
        raise SimulationError(f"{found.size} codes, not {CONVERSIONS}")
    if [int(value >= 512) for value in found[:CHECK]] != [int(higher) for higher in decisions]:
        raise SimulationError("the codes in the table disagree with the decisions read while trimming")
    expected = np.array(LEVELS)
    if not np.allclose(result["input"][FIRST_LEVEL:], expected, atol=2e-3):
        raise SimulationError("the sampled inputs are not the DC levels")
    errors = result["error"][FIRST_LEVEL:]
    converter_bench.report(result, FIRST_LEVEL)
    return {"trim_code": code, "shorted_code": int(found[CHECK]), "max_code_error_lsb": int(np.max(np.abs(errors))),
            "mean_code_error_lsb": float(np.mean(errors))}


def main(argv=None):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        if not os.environ.get(variable):
            print(f"converter_trim: {variable} is not set; run this through signoff", file=sys.stderr)
            return 1
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    converter = Converter(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    decisions = []
    try:
        def decide(code):
            decisions.append(converter.decide(code))
            return decisions[-1]

        # The transistor runs carry no noise, so a step takes one conversion in place of
        # the production procedure's majority of trim.PRODUCTION_VOTES; noiseless repeats
        # differ only by what the reference carries from one conversion to the next.
        print("trimming with the inputs shorted, one conversion a bit", flush=True)
        code = trim.search(decide)
        print(f"trim code found: {code}", flush=True)
        converter.set_code(code)
        print("converting the check and the DC levels", flush=True)
        figures = measure(converter.finish(), vdd, vref, code, decisions)
    except (SimulationError, trim.TrimError, ValueError) as error:
        print(f"converter_trim: {error}", file=sys.stderr)
        return 1
    finally:
        converter.close()
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"converter_trim: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
