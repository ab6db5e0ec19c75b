"""Model parameters from block runs"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from agasar import characterise as charz
from agasar import comparator_bench as bench
from agasar.comparator_bench import SimulationError

CASES = Path(__file__).parent / "cases"
UNIT = 4.096e-15
UNITS = dict(zip(charz.HALVES, [96, 96, 64, 64, 40, 40, 24, 24, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1]))


# Numbers and figures

def test_spice_numbers_carry_their_scale():
    print("SPICE suffixes")
    assert charz.spice_number("9.9f") == pytest.approx(9.9e-15)
    assert charz.spice_number("2.4u") == pytest.approx(2.4e-6)
    assert charz.spice_number("1meg") == pytest.approx(1e6)
    assert charz.spice_number("1m") == pytest.approx(1e-3)
    assert charz.spice_number("290n") == pytest.approx(2.9e-7)
    assert charz.spice_number("-0.95") == pytest.approx(-0.95)
    with pytest.raises(charz.CharacterisationError):
        charz.spice_number("{cm}")


def test_figures_take_the_last_value_of_each_name():
    print("figures from a log")
    text = "No. of Data Rows : 1\nheld_pos            =  9.505249e-01\ntau_max_ns = 0.1\ntau_max_ns = 0.117364\n"
    figures = charz.parse_figures(text, ["held_pos", "tau_max_ns"])
    assert figures == {"held_pos": pytest.approx(0.9505249), "tau_max_ns": pytest.approx(0.117364)}


def test_missing_figure_fails():
    print("figure not printed")
    with pytest.raises(charz.CharacterisationError, match="no value of decap_pf"):
        charz.parse_figures("leakage_ua = 0.01\n", ["decap_pf"])


@pytest.mark.parametrize("value", ["nan", "inf", "0.3.1", "********"])
def test_garbled_figure_fails(value):
    print(f"figure printed as {value}")
    with pytest.raises(charz.CharacterisationError):
        charz.parse_figures(f"decap_pf = {value}\n", ["decap_pf"])


def test_garbled_log_fails():
    print("a log cut off in the middle of the array's figures")
    text = (CASES / "characterise_garbled.log").read_text()
    names = ["total_p", "termination_p"] + [f"cap_p_{half}" for half in charz.HALVES]
    with pytest.raises(charz.CharacterisationError):
        charz.parse_figures(text, names)


def test_error_lines_fail_and_figures_pass():
    print("ngspice errors against figures whose names hold 'error'")
    charz.check_log("gain_error_pct = 0.056\nWarning: redefinition of .subckt strongarm, ignored\n", "run.log")
    for line in ["Error: measure held_pos failed", "doAnalyses: TRAN:  Timestep too small", "error: edge of BOT1A not found",
                 "meas tran tend failed!"]:
        with pytest.raises(SimulationError):
            charz.check_log(f"held_neg = 0.9\n{line}\n", "run.log")


# Deck adaptation

DECK = """bench title
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=1.0
.param cm=0.6 vdd=1.2 level1=0.95
.param cross={2.4u}
vdda vdda 0 {vdd}
.control
meas tran held_pos find held at=117.378n
meas tran held_zero find held at=242.378n
meas tran taken_pos find held at=119.5n
.endc
.end
"""


def test_adapted_deck_takes_signoff_models_and_the_corner_supply():
    print("includes and parameters of an adapted deck")
    lines = charz.adapt(DECK, "/run/header.spice", "/run/cells.spice", "/kit/stdcell.spice").splitlines()
    assert lines[0] == "bench title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /kit/stdcell.spice"]
    assert ".param cm=0.6 level1=0.95" in lines
    assert ".param cross={2.4u}" in lines
    assert not any("vdd=" in line or "vref=" in line for line in lines)
    assert "vdda vdda 0 {vdd}" in lines


def test_deck_without_netlist_fails():
    print("a deck that includes no block")
    with pytest.raises(charz.CharacterisationError):
        charz.adapt("title\nr1 a 0 1k\n.end\n", "h", "n", "s")


def test_zero_level_is_read_after_the_takeover():
    print("taken_zero at held_zero plus the takeover delay")
    held_zero = charz.deck_value(DECK, r"^\s*meas\s+tran\s+held_zero\s+find\s+held\s+at\s*=\s*(\S+)")
    takeover = (charz.deck_value(DECK, r"^\s*meas\s+tran\s+taken_pos\s+find\s+held\s+at\s*=\s*(\S+)")
                - charz.deck_value(DECK, r"^\s*meas\s+tran\s+held_pos\s+find\s+held\s+at\s*=\s*(\S+)"))
    assert held_zero + takeover == pytest.approx(244.5e-9)
    deck = charz.insert_after(DECK, r"meas\s+tran\s+held_zero\s", "meas tran taken_zero find held at=244.5n")
    lines = deck.splitlines()
    assert lines[lines.index("meas tran held_zero find held at=242.378n") + 1].startswith("meas tran taken_zero")


def test_deck_anchor_missing_or_repeated_fails():
    print("insertion anchors")
    with pytest.raises(charz.CharacterisationError):
        charz.insert_after(DECK, r"meas tran nothing", "x")
    with pytest.raises(charz.CharacterisationError):
        charz.insert_after(DECK, r"meas tran", "x")
    with pytest.raises(charz.CharacterisationError):
        charz.deck_value(DECK, r"at=(\S+)")


def test_top_wire_is_read_from_the_array_only():
    print("TOP wire estimate inside .subckt cdac")
    netlist = """.subckt cdac_driver TOP VSS
XCW_TOP TOP VSS cparasitic C=50f
.ends
.subckt cdac TOP VSS BOT1A
XC1A_0 TOP BOT1A cap_cmim w=1.6e-6 l=1.6e-6 m=1
XCW_TOP TOP VSS cparasitic C=9.9f
XCW_BOT1A BOT1A VSS cparasitic C=46.4f
.ends
"""
    assert charz.top_wire(netlist) == pytest.approx(9.9e-15)
    with pytest.raises(charz.CharacterisationError):
        charz.top_wire(".subckt comparator A B\n.ends\n")


# Array

def array_figures(term_units=4.0, wire=9.9e-15, parasitic=40e-15, skew=1.0, coupling=(1.7e-15, 1.7e-15)):
    figures = {}
    for side, scale, held in (("p", 1.0, coupling[0]), ("n", skew, coupling[1])):
        caps = {half: units * UNIT * scale for half, units in UNITS.items()}
        figures.update({f"cap_{side}_{half}": value for half, value in caps.items()})
        figures[f"termination_{side}"] = term_units * UNIT + wire
        figures[f"total_{side}"] = sum(caps.values()) + term_units * UNIT + wire + parasitic
        figures[f"coupling_{side}"] = held
    return figures


def test_array_wire_goes_to_the_parasitic():
    print("termination and C_p from the plate currents")
    parameters = charz.array_parameters(array_figures(skew=1.01), 9.9e-15)
    assert parameters["cap_p_term_f"] == pytest.approx(4 * UNIT)
    assert parameters["cp_p_f"] == pytest.approx(49.9e-15)
    assert parameters["cp_n_f"] == pytest.approx(49.9e-15)
    assert parameters["cap_n_1a_f"] == pytest.approx(96 * UNIT * 1.01)
    assert parameters["cap_p_10_f"] == pytest.approx(UNIT)
    assert charz.side_total(parameters, "p") == pytest.approx(511 * UNIT + 4 * UNIT + 49.9e-15)
    assert parameters["cp_pn_f"] == pytest.approx(1.7e-15)


@pytest.mark.parametrize("coupling", [(1.6e-15, 1.8e-15), (1.8e-15, 1.6e-15)])
def test_coupling_is_the_mean_of_both_runs(coupling):
    print(f"held plate currents {coupling}")
    assert charz.array_parameters(array_figures(coupling=coupling), 9.9e-15)["cp_pn_f"] == pytest.approx(1.7e-15)


@pytest.mark.parametrize("coupling", [(-1.7e-15, 1.7e-15), (1.7e-15, -1.7e-15), (45e-15, 45e-15)])
def test_negative_or_oversized_coupling_fails(coupling):
    print(f"held plate currents {coupling}")
    with pytest.raises(charz.CharacterisationError):
        charz.array_parameters(array_figures(parasitic=40e-15, coupling=coupling), 0.0)


def test_negative_parasitic_fails():
    print("a total below the sum of the plates")
    with pytest.raises(charz.CharacterisationError):
        charz.array_parameters(array_figures(parasitic=-20e-15), 0.0)


def test_array_deck_measures_every_plate_of_both_sides():
    print("array deck")

    class Stub:
        header, netlist, stdcells = "h.spice", "n.spice", "s.spice"

    deck = charz.array_deck(Stub())
    for side in charz.SIDES:
        for half in charz.HALVES:
            assert f'echo "cap_{side}_{half} = $&c"' in deck
            assert f"vb{side}{half} b{side}{half} 0 " in deck
    assert "vbp1a bp1a 0 {vref}" in deck and "vbp1b bp1b 0 0" in deck and "vbp10 bp10 0 {vref}" in deck
    assert deck.index("alter vtopn ac = 1") > deck.index('echo "cap_p_10 = $&c"')
    assert deck.index('let c = imag(i(vtopn)) / $w') < deck.index("alter vtopn ac = 1") < deck.index(
        'let c = imag(i(vtopp)) / $w')


# Sampler

def test_ideal_gain_of_the_nominal_array():
    print("512 of 528 units")
    caps = {half: units * UNIT for half, units in UNITS.items()}
    assert charz.ideal_gain(caps, 4 * UNIT, 13 * UNIT) == pytest.approx(512 / 528)
    assert charz.ideal_gain(caps, 4 * UNIT, 12 * UNIT, UNIT) == pytest.approx(512 / 528)


def test_sampler_gain_and_offset_known_answer():
    print("held values from a known gain and offset")
    ideal, gain, offset = 0.97, 1.001, 1e-4
    held = {"taken_pos": ideal * (gain * 0.95 + offset), "taken_neg": ideal * (-gain * 0.95 + offset),
            "taken_zero": ideal * offset}
    figures = charz.sampler_figures(held, 1.9, ideal)
    assert figures["sampler_gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["sampler_offset_v"] == pytest.approx(offset, rel=1e-9)

    # Swapped levels give a negative gain, not the same one
    swapped = dict(held, taken_pos=held["taken_neg"], taken_neg=held["taken_pos"])
    assert charz.sampler_figures(swapped, 1.9, ideal)["sampler_gain"] == pytest.approx(-gain)


def test_tracking_tau_known_answer():
    print("(50 ohm + R_on) C")
    ron = charz.common_mode_ron({"ron_0p5_ohm": 60.0, "ron_0p7_ohm": 64.0})
    assert ron == pytest.approx(62.0)
    assert charz.tracking_tau(ron, 2.0e-12) == pytest.approx(224e-12)
    with pytest.raises(charz.CharacterisationError):
        charz.tracking_tau(62.0, 0.0)


# Comparator

def test_tau_from_two_delays():
    print("t(0.1 mV) - t(1 mV) = tau ln 10")
    tau = 30e-12
    assert charz.regeneration_tau(0.48e-9, 0.48e-9 + tau * math.log(10)) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(charz.CharacterisationError):
        charz.regeneration_tau(0.48e-9 + tau * math.log(10), 0.48e-9)


@pytest.mark.parametrize("slow", [1, -1])
def test_comparator_timing_takes_the_worst_sign(slow):
    print(f"slower sign {slow:+d}")
    delays = {}
    for sign in (1, -1):
        t1, tau = (0.50e-9, 40e-12) if sign == slow else (0.45e-9, 20e-12)
        delays[(1e-3, sign)] = t1
        delays[(0.1e-3, sign)] = t1 + tau * math.log(10)
    timing = charz.comparator_timing(delays)
    assert timing["comp_t1mv_s"] == pytest.approx(0.50e-9)
    assert timing["comp_tau_s"] == pytest.approx(40e-12)


def test_comparator_timing_with_a_missing_delay_fails():
    print("0.1 mV of one sign missing")
    with pytest.raises(charz.CharacterisationError):
        charz.comparator_timing({(1e-3, 1): 0.5e-9, (1e-3, -1): 0.5e-9, (0.1e-3, 1): 0.55e-9})


class FakeBench:
    """Trip point from reset and back to back, delay t1 + tau ln(1 mV / residue) to the buffered output."""

    period = bench.RESIDUE_PERIOD
    vdd = 1.2

    def __init__(self, trip_reset, trip, t1=0.45e-9, tau=25e-12, unresolved=0.0):
        self.trip_reset, self.trip, self.t1, self.tau = trip_reset, trip, t1, tau
        self.unresolved = unresolved
        self.schedule = bench.residue_schedule(self.period)

    def decide(self, code, level):
        if abs(level - self.trip_reset) < self.unresolved:
            raise SimulationError(f"the latch is unresolved at code {code}, {level * 1e3:.4f} mV (0.030 V)")
        return level > self.trip_reset

    def residue(self, code, preset, level):
        time = np.arange(0.0, self.schedule["stop"], 1e-12)
        edges = [bench.FIRST_EDGE + n * self.period for n in range(2)] + [self.schedule["edge"]]
        clock = np.zeros_like(time)
        for edge in edges:
            clock[(time >= edge) & (time < edge + self.period / 2)] = self.vdd
        held = preset > self.trip
        residue = level - self.trip
        flip = self.schedule["edge"] + self.t1 + self.tau * math.log(1e-3 / abs(residue))
        final = residue > 0
        outp = np.where(time < flip, self.vdd * held, self.vdd * final)
        return time, clock, outp, self.vdd - outp


@pytest.mark.parametrize("unresolved", [0.0, 30e-6])
def test_back_to_back_trip_and_delays_known_answer(unresolved):
    print(f"trip 40 uV above the trip from reset, 25 ps regeneration, unresolved within {unresolved * 1e6:.0f} uV")
    fake = FakeBench(trip_reset=0.30e-3, trip=0.34e-3, unresolved=unresolved)
    trip, delays = charz.comparator_delays(fake)
    assert trip == pytest.approx(0.34e-3, abs=charz.TRIP_RESOLUTION)
    timing = charz.comparator_timing(delays)
    assert timing["comp_t1mv_s"] == pytest.approx(0.45e-9, abs=5e-12)
    assert timing["comp_tau_s"] == pytest.approx(25e-12, rel=0.1)
    assert timing["comp_tau_s"] > 0


def test_reset_trip_passes_other_errors_on():
    print("a stopped simulation is no trip point")

    class Stopped(FakeBench):
        def decide(self, code, level):
            raise SimulationError("ngspice stopped; see comp_delay.log")

    with pytest.raises(SimulationError):
        charz.reset_trip(Stopped(0.3e-3, 0.3e-3), 32)


class FakeSkew:
    """Trip point set by the bottom-plate pattern, unresolved within a band about it."""

    def __init__(self, trips, unresolved=0.0):
        self.trips, self.unresolved = trips, unresolved
        self.pattern = None

    def set_pattern(self, pattern):
        self.pattern = pattern

    def decide(self, level):
        if abs(level - self.trips[self.pattern]) < self.unresolved:
            raise charz.Unresolved(level)
        return level > self.trips[self.pattern]


@pytest.mark.parametrize("unresolved", [0.0, 30e-6])
def test_skew_known_answer(unresolved):
    print(f"trip at +0.86 mV over the plates of a conversion of zeros and -0.25 mV over those of ones, "
          f"unresolved within {unresolved * 1e6:.0f} uV")
    trips = charz.skew_trips(FakeSkew({"zeros": 0.86e-3, "ones": -0.25e-3}, unresolved), 0.305e-3)
    assert trips["zeros"] == pytest.approx(0.86e-3, abs=max(charz.TRIP_RESOLUTION, unresolved))
    assert trips["ones"] == pytest.approx(-0.25e-3, abs=max(charz.TRIP_RESOLUTION, unresolved))
    assert charz.comparator_skew(trips) == pytest.approx(0.555e-3, abs=max(charz.TRIP_RESOLUTION, unresolved))


def test_skew_beyond_the_window_is_found():
    print("trip 2.5 mV away from the centre, outside the first bracket")
    trips = charz.skew_trips(FakeSkew({"zeros": 2.8e-3, "ones": -2.2e-3}), 0.3e-3)
    assert charz.comparator_skew(trips) == pytest.approx(2.5e-3, abs=charz.TRIP_RESOLUTION)


def test_skew_needs_both_patterns():
    print("only the plates of a conversion of ones")
    with pytest.raises(charz.CharacterisationError):
        charz.comparator_skew({"ones": -0.25e-3})


def test_skew_patterns_put_the_higher_side_at_vss():
    print("controls high for VSS, side P higher in a conversion of ones")
    assert charz.SKEW_PATTERNS["ones"] == {"p": True, "n": False}
    assert charz.SKEW_PATTERNS["zeros"] == {"p": False, "n": True}


def test_skew_deck_floats_the_plates_over_both_arrays():
    print("deck at trim code 32, plates released before the gated first edge")

    class Corner:
        header, netlist, stdcells = "header.spice", "cells.spice", "stdcells.spice"

    deck, stop = charz.skew_deck(Corner(), 0.575)
    for side in charz.SIDES:
        assert f"xdac{side} top_{side} 0 b{side}1a" in deck
        assert f"xdriver{side} vref 0 vdda low boost_{side} top_{side} c{side}1a" in deck
        assert all(f"vc{side}{half} c{side}{half} 0 dc 0" in deck for half in charz.HALVES)
        assert f"shold{side} hold{side} top_{side} hold 0 plate_switch" in deck
    assert "vtrimp0 trimp0 0 {vdd * 1}" in deck and "vtrimp1 trimp1 0 {vdd * 0}" in deck
    assert "vtrimn0 trimn0 0 {vdd * 0}" in deck and "vtrimn1 trimn1 0 {vdd * 1}" in deck
    assert "xdecap vref 0 vref_decap" in deck and "rref vref_source vref 50" in deck
    edge = bench.FIRST_EDGE + bench.RESIDUE_PERIOD
    assert edge < stop < edge + bench.RESIDUE_PERIOD


# Bottom-plate charge

def bottom_figures(rise=73e-15, fall=-7e-15, swing=1.0):
    """Figures of the bottom deck for plates that draw rise and fall farads beyond a coupling of 100 fF."""
    figures = {}
    for step in charz.STEPS:
        coupling = 100e-15 / step
        figures.update({f"rise_{step}_before": 0.0, f"rise_{step}_after": swing,
                        f"rise_{step}_charge": -(coupling + rise / step) * swing, f"rise_{step}_top": coupling * swing,
                        f"fall_{step}_before": swing, f"fall_{step}_after": 0.0,
                        f"fall_{step}_charge": -fall / step * swing, f"fall_{step}_top": -coupling * swing})
    return figures


@pytest.mark.parametrize("swing", [1.0, 0.5])
def test_bottom_charge_known_answer(swing):
    print(f"plates swinging {swing} V")
    parameters = charz.bottom_parameters(bottom_figures(swing=swing))
    assert parameters["bottom_rise_1_f"] == pytest.approx(73e-15)
    assert parameters["bottom_fall_1_f"] == pytest.approx(-7e-15)
    assert parameters["bottom_rise_10_f"] == pytest.approx(7.3e-15)
    assert len(parameters) == 2 * len(charz.STEPS)


@pytest.mark.parametrize("change", [{"rise_3_after": 0.2}, {"fall_3_after": 0.9}, {"rise_5_charge": 1.0},
                                    {"fall_1_top": -1.0}, {"rise_2_charge": -20e-15}, {"fall_4_charge": 30e-15}])
def test_bottom_charge_of_a_failed_or_odd_run_fails(change):
    print(f"bottom deck figures with {change}")
    with pytest.raises(charz.CharacterisationError):
        charz.bottom_parameters({**bottom_figures(), **change})


def test_bottom_deck_runs_each_step_in_turn():
    print("bottom deck")

    class Stub:
        header, netlist, stdcells = "h.spice", "n.spice", "s.spice"

    deck = charz.bottom_deck(Stub())
    for half in charz.BOTTOM_HALVES:
        assert f"vd{half} d{half} 0 pwl(" in deck and f"xi{half} c{half} d{half} vddd 0 sg13g2_inv_2" in deck
    assert "xi1b c1b low vddd 0 sg13g2_inv_2" in deck
    assert deck.count("meas tran qref integ i(vref)") == 2 * len(charz.STEPS)
    assert deck.count("let qref = 1") == 2 * len(charz.STEPS)
    assert 'echo "fall_10_after = $&after"' in deck


class ReferenceRuns:
    """A corner whose reference runs print the given figures."""

    def __init__(self, leak):
        self.leak = leak
        self.header, self.netlist, self.stdcells = "h.spice", "n.spice", "s.spice"
        self.decks = {}

    def bench(self, name):
        return f"* {name}\n"

    def run(self, name, text, figures):
        self.decks[name] = text
        return {"vref_decap": {"decap_pf": 439.4}, "vref_leak": {"leak_a": self.leak}, "bottom": bottom_figures()}[name]


def test_reference_takes_the_decoupling_its_leakage_and_the_bottom_charge():
    print("reference runs at 439.4 pF and 1.3 uA")
    corner = ReferenceRuns(1.3e-6)
    parameters = charz.characterise_reference(corner)
    assert parameters["vref_decap_f"] == pytest.approx(439.4e-12)
    assert parameters["vref_leak_a"] == pytest.approx(1.3e-6)
    assert parameters["bottom_rise_1_f"] == pytest.approx(73e-15)
    assert ".include h.spice" in corner.decks["vref_leak"] and "vref vref 0 {vref}" in corner.decks["vref_leak"]


def test_decoupling_that_gives_current_fails():
    print("reference runs with the decoupling sourcing 1 nA")
    with pytest.raises(charz.CharacterisationError):
        charz.characterise_reference(ReferenceRuns(-1e-9))


# Parameter file

def full_parameters():
    parameters = charz.array_parameters(array_figures(), 9.9e-15)
    parameters.update({"sampler_gain": 1.0005, "sampler_offset_v": 3e-5, "track_tau_s": 2.4e-10,
                       "driver_tau_s": 1.2e-10, "control_delay_s": 8.7e-10, "comp_offset_v": 3e-4,
                       "comp_skew_v": 5.5e-4, "comp_noise_v": 1.7e-4, "comp_t1mv_s": 4.8e-10,
                       "comp_tau_s": 2.9e-11, "vref_decap_f": 4.4e-10, "vref_v": 1.0, "vref_source_ohm": 50.0,
                       "clock_period_s": 3.906e-9, "capture_budget_s": 0.45e-9, "temp_c": 27.0})
    parameters.update(charz.bottom_parameters(bottom_figures()))
    parameters["vref_leak_a"] = 1.3e-6
    return parameters


def test_parameter_file_round_trip(tmp_path):
    print("written and read back")
    path = tmp_path / "parameters.txt"
    charz.write_parameters(path, full_parameters(), "tt", {})
    assert charz.read_parameters(path) == pytest.approx(full_parameters(), rel=1e-7)
    text = path.read_text()
    assert "# array: array.sp" in text and "# comparator: comp_delay.sp, comp_skew.sp and comp_noise.sp" in text
    assert len([line for line in text.splitlines() if "=" in line and not line.startswith("#")]) == len(charz.KEYS)


def test_parameter_file_names_what_was_not_simulated(tmp_path):
    print("array-only file")
    path = tmp_path / "parameters.txt"
    charz.write_parameters(path, full_parameters(), "tt", {"comparator": "offset only shifts the codes"})
    assert "# comparator: not simulated in this run, offset only shifts the codes" in path.read_text()


def test_parameter_file_missing_or_unknown_key_fails(tmp_path):
    print("keys of the model")
    parameters = full_parameters()
    del parameters["cp_n_f"]
    with pytest.raises(charz.CharacterisationError):
        charz.write_parameters(tmp_path / "a.txt", parameters, "tt", {})
    with pytest.raises(charz.CharacterisationError):
        charz.write_parameters(tmp_path / "b.txt", dict(full_parameters(), cp_x_f=1.0), "tt", {})
    with pytest.raises(charz.CharacterisationError):
        charz.write_parameters(tmp_path / "c.txt", dict(full_parameters(), cp_n_f=math.nan), "tt", {})


def test_garbled_parameter_file_fails(tmp_path):
    print("parameter file with a broken line")
    path = tmp_path / "parameters.txt"
    charz.write_parameters(path, full_parameters(), "tt", {})
    path.write_text(path.read_text().replace("comp_tau_s = ", "comp_tau_s = x"))
    with pytest.raises(charz.CharacterisationError):
        charz.read_parameters(path)


# Runs

def test_corner_needs_signoff_environment():
    print("outside signoff")
    with pytest.raises(charz.CharacterisationError, match="SIGNOFF_HEADER"):
        charz.Corner({"SIGNOFF_DIR": "/tmp"})


def fake_ngspice(folder, body, status=0):
    """An ngspice on PATH that prints body and exits with status."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{body}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def corner_in(folder):
    return charz.Corner({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                         "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.0"})


@pytest.mark.parametrize("body, status", [("decap_pf = 439.4", 0), ("decap_pf = 439.4\nError: no such vector", 0),
                                          ("decap_pf = 439.4", 1), ("leakage_ua = 0.1", 0), ("decap_pf = ***", 0)])
def test_simulation_run_fails_unless_clean(tmp_path, monkeypatch, body, status):
    clean = status == 0 and body == "decap_pf = 439.4"
    print(f"ngspice printing {body!r} with status {status}: {'passes' if clean else 'fails'}")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body, status))
    corner = corner_in(tmp_path)
    if clean:
        assert corner.run("vref_decap", "deck\n", ["decap_pf"]) == {"decap_pf": pytest.approx(439.4)}
        assert (tmp_path / "vref_decap.sp").is_file() and (tmp_path / "vref_decap.log").is_file()
    else:
        with pytest.raises((charz.CharacterisationError, SimulationError)):
            corner.run("vref_decap", "deck\n", ["decap_pf"])


def test_main_exits_non_zero_when_a_simulation_fails(tmp_path, monkeypatch):
    print("whole characterisation with ngspice failing")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Error: singular matrix", 1))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "n"),
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VREF": "1.0"}.items():
        monkeypatch.setenv(name, value)
    assert charz.main(["--array-only"]) == 1
    assert not (tmp_path / "block_parameters.txt").exists()


def test_logic_delay_follows_the_top_level_rule(tmp_path):
    print("reading the bridges' delay at the three supplies")
    top = tmp_path / "top.spice"
    top.write_text("* top\n.param logic_delay = {vdd < 1.14 ? 0.45n : vdd > 1.26 ? 0.21n : 0.30n}\n")
    assert charz.logic_delay(1.08, top) == pytest.approx(0.45e-9)
    assert charz.logic_delay(1.2, top) == pytest.approx(0.30e-9)
    assert charz.logic_delay(1.32, top) == pytest.approx(0.21e-9)


def test_logic_delay_of_another_form_fails(tmp_path):
    print("a top level whose bridge delay is written another way")
    top = tmp_path / "top.spice"
    top.write_text("* top\n.param logic_delay = 0.3n\n")
    with pytest.raises(charz.CharacterisationError, match="logic_delay"):
        charz.logic_delay(1.2, top)


def test_control_delay_takes_the_slowest_driver_less_ln2_tau():
    print("clock edge to the start of settling from a known bridge and driver")
    tau = 0.145e-9
    expected = 0.45e-9 + 0.42e-9 - 0.6931471805599453 * tau
    assert charz.control_delay(0.45e-9, [0.42e-9, 0.30e-9], tau) == pytest.approx(expected)
    assert charz.control_delay(0.45e-9, [0.30e-9, 0.42e-9], tau) == pytest.approx(expected)
    assert charz.control_delay(0.45e-9, [0.42e-9], tau) != pytest.approx(0.45e-9 + 2 * 0.42e-9 - 0.69 * tau)


def test_control_delay_without_driver_figures_fails():
    print("a settling run that printed no driver delay")
    with pytest.raises(charz.CharacterisationError, match="no driver delay"):
        charz.control_delay(0.45e-9, [], 1e-10)
