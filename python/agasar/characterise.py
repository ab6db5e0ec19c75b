"""Block parameters of the converter model"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import comparator_bench as comparator
from . import trim
from .comparator_bench import SimulationError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TOP_LEVEL = ROOT / "spice" / "agasar.spice"

# The bridges' delay in the top level, {vdd < LOW ? SLOW : vdd > HIGH ? FAST : TYPICAL}
LOGIC_DELAY = re.compile(r"^\.param logic_delay = \{vdd < ([\d.]+) \? (\S+) : vdd > ([\d.]+) \? (\S+) : (\S+)\}",
                         re.MULTILINE)
DRIVER_DELAY = re.compile(r"^delay_\w+_ns = (\S+)", re.MULTILINE)
HALVES = [f"{step}{half}" for step in range(1, 10) for half in "ab"] + ["10"]
BOTTOM_SAMPLED = ("6a", "6b")
SIDES = ("p", "n")
INPUT_CM = 0.6
SOURCE_OHM = 50.0
CLOCK_PERIOD = 3.906e-9
CAPTURE_BUDGET = 0.45e-9
AC_FREQUENCY = 1e6
TRIP_RESOLUTION = 10e-6
# Half-width of the back-to-back trip bisection around the trip point from reset.
# Kickback of the opposite decision moves the trip point by up to 50 uV.
TRIP_WINDOW = 60e-6
OVERDRIVES = (1e-3, 0.1e-3)
ERRORS = comparator.ERRORS + ("failed",)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}

ARRAY_DECK = """* array capacitances, termination and top-plate parasitic in hold
.include {header}
.include {netlist}
.include {stdcells}

* supplies and static levels of the hold state
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref vref 0 {{vref}}
vlow low 0 0
vhigh high 0 {{vdd}}
vinp vinp 0 {cm}
vinn vinn 0 {cm}
vcpara cpara 0 {{cap_cpara}}

* switches open, as after the sampling instant
xswitchp vdda 0 low vinp vinn top_p boost_p bootswitch
xswitchn vdda 0 low vinn vinp top_n boost_n bootswitch
xcrossp boost_p top_n cap_cmim w=2.4u l=2.4u
xcrossn boost_n top_p cap_cmim w=2.4u l=2.4u

* arrays, every bottom plate and the termination on its own source at its tracking level
{arrays}
* drivers in hold on their own outputs, so only their step-6 shorts reach the top plates
{drivers}
* comparator in reset at trim code 32 (lines 1 to 16 on INTP), loaded by its output buffers
xcomparator vdda 0 top_p top_n low
+ high low low low low low low low low low low low low low low low low high high high high high high high high high high high high high high high
+ low high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low
+ outp outn comparator
xbufp comp_p outp vddd 0 sg13g2_buf_2
xbufn comp_n outn vddd 0 sg13g2_buf_2

* top plates at the input common mode
vtopp top_p 0 dc {cm} ac 1
vtopn top_n 0 dc {cm} ac 0

.control
set w = {omega}
op
let cpara = v(cpara)
echo "cap_cpara = $&cpara"
{measures}
.endc
.end
"""


# One half of each step, rising and falling in turn on its own
STEPS = range(1, 11)
BOTTOM_HALVES = [f"{step}a" for step in range(1, 10)] + ["10"]
BOTTOM_START = 0.5e-9
BOTTOM_HOLD = 1.5e-9
BOTTOM_LEAD = 0.1e-9
BOTTOM_EDGE = 60e-12
BOTTOM_SWING_MIN = 0.5
BOTTOM_CHARGE_MAX = 1e-11

BOTTOM_DECK = """* bottom-plate charge from VREF beyond the array's coupling
.include {header}
.include {netlist}
.include {stdcells}

* supplies, an ideal reference and the top plate held at the input common mode
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref vref 0 {{vref}}
vtop top 0 {cm}
vlow low 0 0

* one half of each step rises and falls in turn through its control inverter, the others stay at VSS
{sources}
{inverters}

* drivers enabled and the step-6 shorts open, as after the takeover
xdriver vref 0 vdda low low top {controls}
+ {plates} cdac_driver
xdac top 0 {plates} cdac

.control
tran 5p {stop} 0 10p
{measures}
.endc
.end
"""


LEAK_DECK = """* reference decoupling leakage at VREF
.include {header}
.include {netlist}

vref vref 0 {{vref}}
xdecap vref 0 vref_decap

.control
op
let leak = -i(vref)
echo "leak_a = $&leak"
.endc
.end
"""


class CharacterisationError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (9.9f, 2.4u, 1meg) as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise CharacterisationError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse_figures(text, names):
    """The last 'name = number' of each name in simulator output, as floats.

    Lines that are no figure are passed over, so each name must be printed by the deck.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise CharacterisationError(f"no value of {name} in the simulator output")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise CharacterisationError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def check_log(text, source):
    """Raise on an ngspice error line; printed figures and warnings pass."""
    for line in text.splitlines():
        if VALUE.match(line) or line.lower().lstrip().startswith("warning"):
            continue
        if any(word in line.lower() for word in ERRORS):
            raise SimulationError(f"{source}: {line.strip()}")


def adapt(text, header, netlist, stdcells):
    """A bench deck with sign-off's models and cells in place of the project's netlists.

    The deck's own supply and reference parameters are dropped, so those of the corner hold.
    """
    lines = text.splitlines()
    adapted = [lines[0]]
    included = False
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\S*(build/netlist/\w+|spice/agasar)\.spice\s*$", line, re.I):
            if not included:
                adapted += [f".include {header}", f".include {netlist}"]
                included = True
            continue
        if re.match(r"\s*\.include\s+sg13g2_stdcell\.spice\s*$", line, re.I):
            adapted.append(f".include {stdcells}")
            continue
        if re.match(r"\s*\.param\s", line, re.I):
            kept = [item for item in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+))", line)
                    if item.split("=")[0].strip().lower() not in ("vdd", "vref")]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        adapted.append(line)
    if not included:
        raise CharacterisationError("the deck includes no block netlist")
    return "\n".join(adapted) + "\n"


def deck_value(text, pattern):
    """A number that the deck itself states, by a regular expression with one group."""
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise CharacterisationError(f"{len(found)} matches of {pattern!r} in the deck, not 1")
    return spice_number(found[0])


def insert_after(text, pattern, line):
    """The deck with one line added after the single line that matches pattern."""
    lines = text.splitlines()
    index = [number for number, content in enumerate(lines) if re.search(pattern, content, re.I)]
    if len(index) != 1:
        raise CharacterisationError(f"{len(index)} lines match {pattern!r} in the deck, not 1")
    lines.insert(index[0] + 1, line)
    return "\n".join(lines) + "\n"


def top_wire(netlist):
    """Estimated wire capacitance on the array's TOP in farads, before the corner's factor."""
    body = re.search(r"^\.subckt\s+cdac\s.*?^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise CharacterisationError("no cdac subcircuit in the netlist")
    loads = re.findall(r"^x\S*\s+top\s+vss\s+cparasitic\s+c\s*=\s*(\S+)", body[0], re.I | re.M)
    return sum(spice_number(value) for value in loads)


# Derived figures

def ideal_gain(caps, termination, parasitic, coupling=0.0):
    """Top-plate gain of an ideal array with these capacitances, the step-6 pair bottom-plate sampled.

    parasitic holds the coupling to the other top plate once, and a differential input sees it twice.
    """
    total = sum(caps.values()) + termination + parasitic + coupling
    bottom = sum(caps[half] for half in BOTTOM_SAMPLED)
    if not total > bottom > 0:
        raise CharacterisationError("the array's capacitances are not positive")
    return (total - bottom) / total


def sampler_figures(held, span, ideal):
    """Gain and offset in volts of the held value, from the differential top plates after the step-6 takeover.

    An ideal array with these capacitances scales the held value by ideal at the takeover, so both
    figures are referred back through it.
    """
    if not span > 0 or not ideal > 0:
        raise CharacterisationError("the input span and the ideal gain must be positive")
    return {"sampler_gain": (held["taken_pos"] - held["taken_neg"]) / (span * ideal),
            "sampler_offset_v": held["taken_zero"] / ideal}


def common_mode_ron(ron):
    """R_on at the input common mode, between the readings at 0.5 V and 0.7 V."""
    return 0.5 * (ron["ron_0p5_ohm"] + ron["ron_0p7_ohm"])


def tracking_tau(ron_ohm, capacitance):
    """Tracking time constant through the source and the switch."""
    if not ron_ohm > 0 or not capacitance > 0:
        raise CharacterisationError("R_on and the array's capacitance must be positive")
    return (SOURCE_OHM + ron_ohm) * capacitance


def regeneration_tau(t_large, t_small, ratio=10.0):
    """Regeneration time constant from the delays at two overdrives ratio apart."""
    tau = (t_small - t_large) / math.log(ratio)
    if not tau > 0:
        raise CharacterisationError(f"the smaller overdrive resolves no later ({t_small:.4g} s against {t_large:.4g} s)")
    return tau


def comparator_timing(delays):
    """Delay at 1 mV and regeneration time constant, the worst of both signs.

    delays maps (overdrive in volts, sign) to seconds.
    """
    signs = sorted({sign for _, sign in delays})
    missing = [(level, sign) for level in OVERDRIVES for sign in signs if (level, sign) not in delays]
    if not signs or missing:
        raise CharacterisationError(f"comparator delays missing: {missing or 'all'}")
    large, small = OVERDRIVES
    return {"comp_t1mv_s": max(delays[(large, sign)] for sign in signs),
            "comp_tau_s": max(regeneration_tau(delays[(large, sign)], delays[(small, sign)], large / small)
                              for sign in signs)}


# Simulation runs

class Corner:
    """Sign-off's run folder, models, cells and conditions."""

    def __init__(self, environment=os.environ):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_VREF")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise CharacterisationError(f"{', '.join(missing)} not set; run this through signoff")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.name = environment["SIGNOFF_CORNER"]
        self.seed = environment.get("SIGNOFF_SEED", "")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vref = float(environment["SIGNOFF_VREF"])
        self.stdcells = os.path.expandvars(comparator.STDCELLS)
        self.cpu = {}

    def describe(self):
        devices = f"mismatch sample {self.seed}" if self.seed else "nominal devices"
        return f"{self.name}, {self.vdd:g} V, {self.temp:g} C, {devices}"

    def run(self, name, text, figures):
        """Write and run one deck in the run folder, and return its figures."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        print(f"{name}: running {deck.name}", flush=True)
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT)
        output = log.read_text()
        check_log(output, log.name)
        if result.returncode != 0:
            raise SimulationError(f"ngspice stopped with status {result.returncode}; see {log.name}")
        return parse_figures(output, figures)

    def bench(self, name):
        return adapt((BENCHES / f"{name}.sp").read_text(), self.header, self.netlist, self.stdcells)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def array_deck(corner):
    """The hold-state deck that measures both arrays, their terminations and C_p."""
    arrays, drivers, measures = [], [], []
    levels = ["{vref}" if half[-1] in "a0" else "0" for half in HALVES]
    controls = " ".join("low" if half[-1] in "a0" else "high" for half in HALVES)
    for side in SIDES:
        plates = " ".join(f"b{side}{half}" for half in HALVES)
        outputs = " ".join(f"d{side}{half}" for half in HALVES)
        arrays.append(f"xdac{side} top_{side} term{side} {plates} cdac")
        arrays.append(f"vterm{side} term{side} 0 0")
        arrays += [f"vb{side}{half} b{side}{half} 0 {level}" for half, level in zip(HALVES, levels)]
        drivers.append(f"xdriver{side} vref 0 vdda low boost_{side} top_{side} {controls}\n+ {outputs} cdac_driver")
        if side == "n":
            measures += ["alter vtopp ac = 0", "alter vtopn ac = 1"]
        measures.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for node, probe in (("total", f"vtop{side}"), ("termination", f"vterm{side}")):
            measures += [f"let c = abs(imag(i({probe}))) / $w", f'echo "{node}_{side} = $&c"']
        other = SIDES[1 - SIDES.index(side)]
        measures += [f"let c = imag(i(vtop{other})) / $w", f'echo "coupling_{side} = $&c"']
        for half in HALVES:
            measures += [f"let c = abs(imag(i(vb{side}{half}))) / $w", f'echo "cap_{side}_{half} = $&c"']
    return ARRAY_DECK.format(header=corner.header, netlist=corner.netlist, stdcells=corner.stdcells, cm=INPUT_CM,
                             omega=f"{2 * math.pi * AC_FREQUENCY:.10g}", arrays="\n".join(arrays) + "\n",
                             drivers="\n".join(drivers) + "\n", measures="\n".join(measures))


def characterise_array(corner):
    """Group capacitances, terminations and C_p of both sides in farads."""
    names = ["cap_cpara"] + [f"{kind}_{side}" for side in SIDES for kind in ("total", "termination", "coupling")]
    names += [f"cap_{side}_{half}" for side in SIDES for half in HALVES]
    figures = corner.run("array", array_deck(corner), names)
    wire = top_wire(Path(corner.netlist).read_text()) * figures["cap_cpara"]
    return array_parameters(figures, wire)


def array_parameters(figures, wire):
    """Model parameters from the array deck's currents in farads and the array's own TOP wire load.

    The array's TOP wire estimate shares the termination's VSS pin but is routing, so it goes to C_p.
    Each side's total holds the capacitance to the other top plate, which that run holds at AC
    ground; the coupling is the current that the held plate takes, the mean of both runs.
    """
    parameters = {}
    couplings = [figures[f"coupling_{side}"] for side in SIDES]
    if min(couplings) < 0:
        raise CharacterisationError(f"the top plates couple with a negative capacitance ({min(couplings):.4g} F)")
    parameters["cp_pn_f"] = sum(couplings) / len(couplings)
    for side in SIDES:
        caps = {half: figures[f"cap_{side}_{half}"] for half in HALVES}
        termination = figures[f"termination_{side}"] - wire
        parasitic = figures[f"total_{side}"] - sum(caps.values()) - termination
        if min(caps.values()) <= 0 or termination <= 0 or parasitic <= parameters["cp_pn_f"]:
            raise CharacterisationError(f"a capacitance of side {side.upper()} is not positive")
        parameters.update({f"cap_{side}_{half}_f": value for half, value in caps.items()})
        parameters[f"cap_{side}_term_f"] = termination
        parameters[f"cp_{side}_f"] = parasitic
    return parameters


def side_total(parameters, side):
    return (sum(parameters[f"cap_{side}_{half}_f"] for half in HALVES) + parameters[f"cap_{side}_term_f"]
            + parameters[f"cp_{side}_f"])


def bottom_deck(corner):
    """The deck that measures the charge each step's driver draws from VREF beyond its array coupling."""
    sources, measures = [], []
    for index, step in enumerate(STEPS):
        half = BOTTOM_HALVES[index]
        rise = BOTTOM_START + 2 * index * BOTTOM_HOLD
        fall = rise + BOTTOM_HOLD
        sources.append(f"vd{half} d{half} 0 pwl(0 0 {rise:.4g} 0 {rise + BOTTOM_EDGE:.4g} {{vdd}} {fall:.4g} {{vdd}} "
                       f"{fall + BOTTOM_EDGE:.4g} 0)")
        for edge, start in (("rise", rise), ("fall", fall)):
            window = f"from={start - BOTTOM_LEAD:.4g} to={start + BOTTOM_HOLD - BOTTOM_LEAD:.4g}"
            # A failed measure keeps its last value, so each starts from one that fails the checks
            measures += ["let qref = 1", "let qtop = 1", "let before = -1", "let after = -1",
                         f"meas tran qref integ i(vref) {window}", f"meas tran qtop integ i(vtop) {window}",
                         f"meas tran before find v(b{half}) at={start - BOTTOM_LEAD:.4g}",
                         f"meas tran after find v(b{half}) at={start + BOTTOM_HOLD - BOTTOM_LEAD:.4g}",
                         f'echo "{edge}_{step}_charge = $&qref"', f'echo "{edge}_{step}_top = $&qtop"',
                         f'echo "{edge}_{step}_before = $&before"', f'echo "{edge}_{step}_after = $&after"']
    inverters = [f"xi{half} c{half} {f'd{half}' if half in BOTTOM_HALVES else 'low'} vddd 0 sg13g2_inv_2"
                 for half in HALVES]
    return BOTTOM_DECK.format(header=corner.header, netlist=corner.netlist, stdcells=corner.stdcells, cm=INPUT_CM,
                              sources="\n".join(sources), inverters="\n".join(inverters),
                              controls=" ".join(f"c{half}" for half in HALVES),
                              plates=" ".join(f"b{half}" for half in HALVES),
                              stop=f"{BOTTOM_START + 2 * len(STEPS) * BOTTOM_HOLD:.4g}", measures="\n".join(measures))


def bottom_parameters(figures):
    """Charge per volt of plate swing that VREF gives beyond the array's coupling, by step and edge.

    A rising plate takes its coupling charge from VREF, which the held top plate returns, so the
    top plate's charge comes off; a falling plate's coupling charge flows to VSS. A fall may give
    charge back, through the PMOS gate overlap as its gate rises, but a whole cycle must not.
    """
    parameters = {}
    for step in STEPS:
        for edge in ("rise", "fall"):
            swing = figures[f"{edge}_{step}_after"] - figures[f"{edge}_{step}_before"]
            if (swing > 0) != (edge == "rise") or abs(swing) < BOTTOM_SWING_MIN:
                raise CharacterisationError(f"the step-{step} plate swung {swing:.4g} V on its {edge}")
            if max(abs(figures[f"{edge}_{step}_{kind}"]) for kind in ("charge", "top")) > BOTTOM_CHARGE_MAX:
                raise CharacterisationError(f"no charge measured on the step-{step} {edge}")
            charge = -figures[f"{edge}_{step}_charge"]
            if edge == "rise":
                charge -= figures[f"{edge}_{step}_top"]
            parameters[f"bottom_{edge}_{step}_f"] = charge / abs(swing)
        rise, fall = parameters[f"bottom_rise_{step}_f"], parameters[f"bottom_fall_{step}_f"]
        if rise < 0 or rise + fall < 0:
            raise CharacterisationError(f"VREF gains charge over a rise and a fall of the step-{step} plate")
    return parameters


def characterise_reference(corner):
    decap = corner.run("vref_decap", corner.bench("vref_decap"), ["decap_pf"])
    leak = corner.run("vref_leak", LEAK_DECK.format(header=corner.header, netlist=corner.netlist), ["leak_a"])
    if leak["leak_a"] < 0:
        raise CharacterisationError(f"the decoupling gives {-leak['leak_a']:.4g} A to VREF")
    names = [f"{edge}_{step}_{kind}" for step in STEPS for edge in ("rise", "fall")
             for kind in ("charge", "top", "before", "after")]
    bottom = corner.run("bottom", bottom_deck(corner), names)
    return {"vref_decap_f": decap["decap_pf"] * 1e-12, "vref_leak_a": leak["leak_a"], **bottom_parameters(bottom)}


def logic_delay(vdd, top=TOP_LEVEL):
    """Clock-to-output delay that the converter's d_cosim bridges carry at this supply."""
    match = LOGIC_DELAY.search(Path(top).read_text())
    if not match:
        raise CharacterisationError(f"{top}: no logic_delay parameter of the expected form")
    low, slow, high, fast, typical = match.groups()
    if vdd < float(low):
        return spice_number(slow)
    if vdd > float(high):
        return spice_number(fast)
    return spice_number(typical)


def control_delay(bridge, driver_delays, tau):
    """Clock edge to the start of a plate's exponential settling.

    The bridge delay reaches the driver's input, and the plate crosses mid-swing ln 2 time
    constants after its exponential starts.
    """
    if not driver_delays:
        raise CharacterisationError("cdac_settle printed no driver delay")
    return bridge + max(driver_delays) - math.log(2) * tau


def characterise_driver(corner):
    settle = corner.run("cdac_settle", corner.bench("cdac_settle"), ["tau_max_ns"])
    delays = [float(value) * 1e-9 for value in DRIVER_DELAY.findall((corner.folder / "cdac_settle.log").read_text())]
    tau = settle["tau_max_ns"] * 1e-9
    return {"driver_tau_s": tau, "control_delay_s": control_delay(logic_delay(corner.vdd), delays, tau)}


def characterise_sampler(corner, array):
    """Sampled gain and offset against the ideal array, and the tracking time constant."""
    deck = corner.bench("bootswitch_gain")

    # Read the zero level after the step-6 drivers take over, as the deck does for the other two
    held_zero = deck_value(deck, r"^\s*meas\s+tran\s+held_zero\s+find\s+held\s+at\s*=\s*(\S+)")
    takeover = (deck_value(deck, r"^\s*meas\s+tran\s+taken_pos\s+find\s+held\s+at\s*=\s*(\S+)")
                - deck_value(deck, r"^\s*meas\s+tran\s+held_pos\s+find\s+held\s+at\s*=\s*(\S+)"))
    deck = insert_after(deck, r"^\s*meas\s+tran\s+held_zero\s", f"meas tran taken_zero find held at={held_zero + takeover:.6g}")
    span = deck_value(deck, r"^\.param\s+fs\s*=\s*(\S+)") * (deck_value(deck, r"^\.param\s+level1\s*=\s*(\S+)")
                                                            - deck_value(deck, r"^\.param\s+level2\s*=\s*(\S+)"))
    held = corner.run("bootswitch_gain", deck, ["taken_pos", "taken_neg", "taken_zero"])
    gains = [ideal_gain({half: array[f"cap_{side}_{half}_f"] for half in HALVES}, array[f"cap_{side}_term_f"],
                        array[f"cp_{side}_f"], array["cp_pn_f"]) for side in SIDES]
    parameters = sampler_figures(held, span, sum(gains) / len(gains))

    ron = corner.run("bootswitch_ron", corner.bench("bootswitch_ron"), ["ron_0p5_ohm", "ron_0p7_ohm"])
    capacitance = sum(side_total(array, side) for side in SIDES) / len(SIDES)
    parameters["track_tau_s"] = tracking_tau(common_mode_ron(ron), capacitance)
    return parameters


def characterise_comparator(corner):
    """Offset at the converter's trim code, its skew with the bottom plates, and the delays at 1 mV and 0.1 mV.

    Every run holds the top plates at the lowest common mode that the converter gives them at a decision.
    """
    bench = comparator.open_comparator("comp_delay", comparator.RESIDUE_PERIOD, lowest=True)
    try:
        trip, delays = comparator_delays(bench)
    finally:
        bench.close()
    parameters = {"comp_offset_v": trip, **comparator_timing(delays)}
    skew = SkewBench(corner, comparator.lowest_common_mode(corner.vdd))
    try:
        parameters["comp_skew_v"] = comparator_skew(skew_trips(skew, trip))
    finally:
        skew.close()
    noise = corner.run("comp_noise", corner.bench("comp_noise"), ["input_noise_mv_rms"])
    parameters["comp_noise_v"] = noise["input_noise_mv_rms"] * 1e-3
    return parameters


class Unresolved(Exception):
    def __init__(self, level):
        super().__init__(f"unresolved at {level * 1e3:.4f} mV")
        self.level = level


def reset_trip(bench, code):
    """Trip point from reset in volts; a level that leaves the latch unresolved lies on it."""

    def decide(level):
        try:
            return bench.decide(code, level)
        except SimulationError as error:
            if "unresolved" not in str(error):
                raise
            raise Unresolved(level) from None

    try:
        return trim.bisect(decide, -2e-3, 2e-3, TRIP_RESOLUTION)
    except Unresolved as balanced:
        print(f"decision from reset unresolved at {balanced.level * 1e3:.4f} mV, taken as its trip point", flush=True)
        return balanced.level


def comparator_delays(bench, code=comparator.RESIDUE_CODE):
    """Trip point in volts and the delays by (overdrive, sign), back to back after the opposite decision.

    The trip point from reset brackets the back-to-back one, which needs fewer of the longer residue runs.
    """
    schedule = comparator.residue_schedule(bench.period)

    def run(level, sign):
        waveforms = bench.residue(code, level - sign * comparator.PRESET, level)
        if comparator.latch_state(waveforms, schedule["edge"], bench.vdd) == (sign > 0):
            raise SimulationError(f"the preset before {level * 1e3:.4f} mV did not hold the latch")
        return waveforms

    def decide(level):
        waveforms = run(level, 1)
        return comparator.latch_state(waveforms, waveforms[0][-1], bench.vdd)

    start = reset_trip(bench, code)
    trip = trim.bisect(decide, start - TRIP_WINDOW, start + TRIP_WINDOW, TRIP_RESOLUTION)
    print(f"trip point at code {code}: {start * 1e3:.4f} mV from reset, {trip * 1e3:.4f} mV back to back", flush=True)
    delays = {}
    for overdrive in OVERDRIVES:
        for sign in (1, -1):
            waveforms = run(trip + sign * overdrive, sign)
            delays[(overdrive, sign)] = comparator.resolve_time(waveforms, schedule["edge"], bench.period, bench.vdd,
                                                                sign > 0)
            print(f"{sign * overdrive * 1e3:+.1f} mV: {delays[(overdrive, sign)] * 1e9:.4f} ns", flush=True)
    return trip, delays


# The comparator's kickback on floating top plates over the arrays and their drivers
SKEW_DECK = """* comparator trip on floating top plates over both arrays and their drivers
.include {header}
.include {netlist}
.include {stdcells}

* supplies, and the reference through 50 ohm onto its decoupling as in the converter
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref vref_source 0 {{vref}}
rref vref_source vref {source_ohm}
xdecap vref 0 vref_decap
vlow low 0 0

* sampling switches open at the input common mode
vinp vinp 0 {cm}
vinn vinn 0 {cm}
xswitchp vdda 0 low vinp vinn top_p boost_p bootswitch
xswitchn vdda 0 low vinn vinp top_n boost_n bootswitch
xcrossp boost_p top_n cap_cmim w=2.4u l=2.4u
xcrossn boost_n top_p cap_cmim w=2.4u l=2.4u

* arrays and their drivers in hold, a control low for a bottom plate at VREF
{arrays}
* top plates held at the common mode and the level through 500 ohm until HOLD falls, then floating
vlevel level 0 dc 0
eholdp holdp 0 vol='{cm} + v(level) / 2'
eholdn holdn 0 vol='{cm} - v(level) / 2'
vhold hold 0 pwl(0 1 {release:.6g} 1 {release_end:.6g} 0)
sholdp holdp top_p hold 0 plate_switch
sholdn holdn top_n hold 0 plate_switch
.model plate_switch sw vt=0.5 vh=0 ron=500 roff=1e15

* comparator at trim code {code}, CLKC through the AND gate with its first edge gated off
vclk clk_src 0 pulse(0 {{vdd}} {first_edge:.6g} 50p 50p {high_time:.6g} {period:.6g})
rclk clk_src clk 50
venable enable 0 pwl(0 0 {enable:.6g} 0 {enable_end:.6g} {{vdd}})
xgate clkc clk enable vddd 0 sg13g2_and2_2
{trim}
xcomparator vdda 0 top_p top_n clkc
+ {trim_nodes}
+ outp outn comparator
xbufp comp_p outp vddd 0 sg13g2_buf_2
xbufn comp_n outn vddd 0 sg13g2_buf_2
.end
"""

# Control of every bottom plate of a side after a conversion of ones or zeros, high for VSS: the higher side
# takes all its plates to VSS and the lower side all to VREF
SKEW_PATTERNS = {"ones": {"p": True, "n": False}, "zeros": {"p": False, "n": True}}
SKEW_WINDOW = 1e-3


def skew_deck(corner, cm, code=comparator.RESIDUE_CODE):
    """The floating-plate deck, and the time after its one decision at which a run reads the latch."""
    period = comparator.RESIDUE_PERIOD
    first = comparator.FIRST_EDGE
    arrays = []
    for side in SIDES:
        plates = " ".join(f"b{side}{half}" for half in HALVES)
        controls = " ".join(f"c{side}{half}" for half in HALVES)
        arrays.append(f"xdac{side} top_{side} 0 {plates} cdac")
        arrays.append(f"xdriver{side} vref 0 vdda low boost_{side} top_{side} {controls}\n+ {plates} cdac_driver")
        arrays += [f"vc{side}{half} c{side}{half} 0 dc 0" for half in HALVES]
    segments = trim.segments(code)
    levels = [(f"trimp{line}", not on) for line, on in enumerate(segments)]
    levels += [(f"trimn{line}", on) for line, on in enumerate(segments)]
    deck = SKEW_DECK.format(header=corner.header, netlist=corner.netlist, stdcells=corner.stdcells, cm=cm,
                            source_ohm=SOURCE_OHM, arrays="\n".join(arrays) + "\n", release=first + 0.5 * period,
                            release_end=first + 0.5 * period + 50e-12, code=code, first_edge=first,
                            high_time=period / 2 - 50e-12, period=period, enable=first + 0.75 * period,
                            enable_end=first + 0.75 * period + 50e-12,
                            trim="\n".join(f"v{node} {node} 0 {{vdd * {int(high)}}}" for node, high in levels),
                            trim_nodes=" ".join(node for node, _ in levels))
    return deck, first + 1.5 * period + 0.4e-9


class SkewBench:
    """The floating-plate deck in one ngspice process, with a settable bottom-plate pattern and level."""

    def __init__(self, corner, cm):
        text, self.stop = skew_deck(corner, cm)
        deck = corner.folder / "comp_skew.sp"
        deck.write_text(text)
        print(f"comp_skew: running {deck.name}, top plates at {cm:.3f} V", flush=True)
        self.vdd = corner.vdd
        self.spice = comparator.Spice(deck, corner.folder / "comp_skew.log")
        self.spice.run(["save outp outn"])

    def set_pattern(self, pattern):
        levels = SKEW_PATTERNS[pattern]
        self.spice.run([f"alter vc{side}{half} dc = {self.vdd * levels[side]:.6g}" for side in SIDES
                        for half in HALVES])

    def decide(self, level):
        value = comparator.latch_difference(self.spice, level, self.stop, "comp_skew: ")
        if abs(value) < 0.1 * self.vdd:
            raise Unresolved(level)
        return value > 0

    def close(self):
        self.spice.close()


def skew_trips(bench, centre):
    """Trip point in volts for each bottom-plate pattern; a level that leaves the latch unresolved lies on it."""
    trips = {}
    for pattern in SKEW_PATTERNS:
        bench.set_pattern(pattern)
        try:
            trips[pattern] = trim.bisect(bench.decide, centre - SKEW_WINDOW, centre + SKEW_WINDOW, TRIP_RESOLUTION)
        except Unresolved as balanced:
            trips[pattern] = balanced.level
        print(f"trip point on floating plates after a conversion of {pattern}: {trips[pattern] * 1e3:.4f} mV",
              flush=True)
    return trips


def comparator_skew(trips):
    """Half the trip point's fall from the bottom plates of a conversion of zeros to those of a conversion of ones."""
    missing = [pattern for pattern in SKEW_PATTERNS if pattern not in trips]
    if missing:
        raise CharacterisationError(f"no trip point for {', '.join(missing)}")
    return 0.5 * (trips["zeros"] - trips["ones"])


# Parameter file

GROUPS = [
    ("array", "array.sp", "group capacitances, termination and top-plate C_p in hold, from the AC currents of each plate",
     [f"cap_{side}_{half}_f" for side in SIDES for half in HALVES]
     + [f"cap_{side}_term_f" for side in SIDES] + [f"cp_{side}_f" for side in SIDES] + ["cp_pn_f"]),
    ("sampler", "bootswitch_gain.sp and bootswitch_ron.sp",
     "held value after the step-6 takeover against the ideal array with this C_p; tau is (50 ohm + R_on at the "
     "input common mode) times the side's total capacitance from array.sp", ["sampler_gain", "sampler_offset_v",
                                                                            "track_tau_s"]),
    ("driver", "cdac_settle.sp", "largest bottom-plate settling time constant, and the clock edge to the start of the "
     "settling: the d_cosim bridges' logic delay of spice/agasar.spice plus the slowest driver's delay to mid-swing, "
     "less ln 2 time constants", ["driver_tau_s", "control_delay_s"]),
    ("comparator", "comp_delay.sp, comp_skew.sp and comp_noise.sp",
     "trip point at trim code 32 and delays at the lowest top-plate common mode, INP above INN when the top-plate "
     "difference exceeds comp_offset_v; skew is half the trip point's fall on floating top plates over the arrays "
     "and drivers, from every bottom plate of P at VREF and of N at VSS to the reverse; tau from "
     "t(0.1 mV) - t(1 mV) = tau ln 10; noise from .noise",
     ["comp_offset_v", "comp_skew_v", "comp_noise_v", "comp_t1mv_s", "comp_tau_s"]),
    ("reference", "vref_decap.sp, vref_leak.sp and bottom.sp",
     "decoupling capacitance at 1 MHz and its leakage at VREF; charge per volt of swing that VREF gives each step's "
     "plate beyond its array coupling (wiring, drain junctions, crossover), one half of side P, rising and falling",
     ["vref_decap_f", "vref_leak_a"] + [f"bottom_{edge}_{step}_f" for step in STEPS for edge in ("rise", "fall")]),
    ("conditions", None, "the bench's reference and clock, and the corner", ["vref_v", "vref_source_ohm",
                                                                              "clock_period_s", "capture_budget_s",
                                                                              "temp_c"]),
]
KEYS = [key for *_, keys in GROUPS for key in keys]


def write_parameters(path, parameters, title, unsimulated):
    """The parameter file, one group of figures under a comment naming the deck that made them.

    unsimulated maps a group to the reason it was not simulated in this run.
    """
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise CharacterisationError(f"parameters missing {missing}, unknown {extra}")
    lines = [f"# agasar model parameters, {title}", "# Written by python/agasar/characterise.py", ""]
    for group, deck, about, keys in GROUPS:
        if group in unsimulated:
            lines.append(f"# {group}: not simulated in this run, {unsimulated[group]}")
        elif deck:
            lines.append(f"# {group}: {deck}, {about}")
        else:
            lines.append(f"# {group}: {about}")
        for key in keys:
            value = parameters[key]
            if not math.isfinite(value):
                raise CharacterisationError(f"{key} is {value}")
            lines.append(f"{key} = {value:.8g}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def read_parameters(path):
    """Parameters of a written file, exactly the model's keys."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise CharacterisationError(f"{path}:{number}: not 'name = value'")
        try:
            parameters[match[1]] = float(match[2])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: {match[2]} is not a number") from None
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise CharacterisationError(f"{path}: no {', '.join(missing)}")
    return parameters


# Values of the parts that a run leaves out: an ideal sampler and a comparator with no offset and
# noise that resolves every decision 1 ps after CLKC, since the model needs a positive delay
IDEAL = {
    "sampler": {"sampler_gain": 1.0, "sampler_offset_v": 0.0, "track_tau_s": 0.0},
    "comparator": {"comp_offset_v": 0.0, "comp_skew_v": 0.0, "comp_noise_v": 0.0, "comp_t1mv_s": 1e-12,
                   "comp_tau_s": 0.0},
}


PARTS = ("array", "driver", "reference", "sampler", "comparator")
LEFT_OUT = {
    "sampler": "ideal, since a linear gain, offset and tracking lag leave code-density DNL and INL against the endpoint "
               "line unchanged",
    "comparator": "ideal, since its offset acts as an input offset that the correction absorbs, the code-density "
                  "record runs with noise off, and its delay run would cost five times the array's (the model bench "
                  "judges late decisions with the simulated delay)",
}


def characterise(corner, parts, unsimulated):
    """Every part in parts, the others at their ideal values, with CPU seconds by part."""
    parameters = {}
    steps = [("array", lambda: characterise_array(corner)), ("driver", lambda: characterise_driver(corner)),
             ("reference", lambda: characterise_reference(corner)),
             ("sampler", lambda: characterise_sampler(corner, parameters)),
             ("comparator", lambda: characterise_comparator(corner))]
    for part, step in steps:
        if part not in parts:
            parameters.update(IDEAL[part])
            print(f"{part}: not simulated, {unsimulated[part]}", flush=True)
            continue
        before = children_cpu()
        parameters.update(step())
        corner.cpu[part] = children_cpu() - before
        print(f"{part}: {corner.cpu[part]:.1f} CPU-s", flush=True)
    parameters.update({"vref_v": corner.vref, "vref_source_ohm": SOURCE_OHM, "clock_period_s": CLOCK_PERIOD,
                       "capture_budget_s": CAPTURE_BUDGET, "temp_c": corner.temp})
    return parameters


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs at one corner under signoff")
    parser.add_argument("--out", default="block_parameters.txt", help="parameter file, in the run folder")
    parser.add_argument("--array-only", action="store_true",
                        help="simulate the arrays, drivers and reference only, for code-density DNL and INL")
    options = parser.parse_args(arguments)
    try:
        corner = Corner()
        parts = set(PARTS)
        unsimulated = {}
        if options.array_only:
            parts -= set(IDEAL)
            unsimulated = LEFT_OUT
        print(f"characterising at {corner.describe()}", flush=True)
        parameters = characterise(corner, parts, unsimulated)
        path = corner.folder / options.out
        write_parameters(path, parameters, corner.describe(), unsimulated)
    except (CharacterisationError, SimulationError, trim.TrimError, OSError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr, flush=True)
        return 1
    for key in KEYS:
        print(f"  {key}: {parameters[key]:.6g}")
    print(f"parameters written to {path}", flush=True)
    print(f"characterisation_cpu_s = {sum(corner.cpu.values()):.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
