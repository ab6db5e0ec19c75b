"""Small-residue resolution measurement"""

from pathlib import Path

import numpy as np
import pytest

from agasar import comparator_bench as bench
from agasar.comparator_bench import SimulationError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RAMP = 20e-12
SAMPLE = 1e-12
SCHEDULE = bench.residue_schedule(bench.RESIDUE_PERIOD)
EDGE = SCHEDULE["edge"]


def trace(time, start, changes):
    """Piecewise-linear level from start through each (centre, target, ramp) in time order."""
    instants, levels = [0.0], [start]
    for centre, target, ramp in changes:
        instants += [centre - ramp / 2, centre + ramp / 2]
        levels += [levels[-1], target]
    return np.interp(time, instants + [time[-1]], levels + [levels[-1]])


def waveforms(preset_high, final_high, flip, clock_ramp=RAMP, output_ramp=RAMP):
    """CLKC at the three edges of the schedule and the latch moving at flip."""
    time = np.arange(0.0, SCHEDULE["stop"], SAMPLE)
    edges = [bench.FIRST_EDGE, bench.FIRST_EDGE + bench.RESIDUE_PERIOD, EDGE]
    clock = [(instant + shift, level, clock_ramp) for instant in edges
             for shift, level in ((0.0, VDD), (bench.RESIDUE_PERIOD / 2, 0.0))]
    changes = preset_high != final_high
    outp = trace(time, VDD * preset_high, [(flip, VDD * final_high, output_ramp)] * changes)
    outn = trace(time, VDD * (not preset_high), [(flip, VDD * (not final_high), output_ramp)] * changes)
    return time, trace(time, 0.0, clock), outp, outn


def regeneration(residue, slowdown):
    """0.4 ns at 1 mV and 0.1 ns more a decade below."""
    return slowdown * (0.4e-9 + 0.1e-9 * np.log10(1e-3 / abs(residue)))


class FakeComparator:
    """Trip point set by the latch state before the edge, and a logarithmic regeneration delay."""

    period = bench.RESIDUE_PERIOD
    vdd = VDD

    def __init__(self, from_outn, from_outp, slowdown_outp=1.0, slowdown_outn=1.0, wrong_band=None, stuck=False):
        self.trips = {False: from_outn, True: from_outp}
        self.slowdown = {True: slowdown_outp, False: slowdown_outn}
        self.wrong_band = wrong_band
        self.stuck = stuck
        self.runs = 0

    def residue(self, code, preset, level):
        assert code == 32
        self.runs += 1
        if self.stuck:
            return waveforms(True, True, EDGE)
        held = preset > 0.5 * (self.trips[False] + self.trips[True])
        residue = level - self.trips[held]
        if abs(residue) < 1e-9:
            return waveforms(held, held, EDGE)
        decision = residue > 0
        if self.wrong_band and self.wrong_band[0] < abs(residue) < self.wrong_band[1]:
            decision = not decision
        return waveforms(held, decision, EDGE + regeneration(residue, self.slowdown[decision]))


def figure_values(figures, name):
    return [value for key, value in figures if key == name]


# Schedule

def test_schedule_gates_clkc_in_the_low_half():
    print("enable changes against CLK")
    period = bench.RESIDUE_PERIOD
    for instant, _ in SCHEDULE["enable"][1:]:
        phase = (instant - bench.FIRST_EDGE) % period
        assert 0.5 * period < phase < period
    assert SCHEDULE["edge"] == pytest.approx(bench.FIRST_EDGE + 6 * period)
    assert SCHEDULE["edge"] - SCHEDULE["step"] > 4 * period


# Resolve time

def test_resolve_time_known_answer():
    print("resolve time with unequal clock and output ramps")
    data = waveforms(False, True, EDGE + 0.7e-9, clock_ramp=60e-12, output_ramp=200e-12)
    seconds = bench.resolve_time(data, EDGE, bench.RESIDUE_PERIOD, VDD, True)
    assert seconds == pytest.approx(0.7e-9, abs=1e-12)


def test_resolve_time_negative_side():
    print("resolve time on OUTN")
    data = waveforms(True, False, EDGE + 0.45e-9)
    assert bench.resolve_time(data, EDGE, bench.RESIDUE_PERIOD, VDD, False) == pytest.approx(0.45e-9, abs=1e-12)


def test_resolve_time_keeps_a_late_decision():
    print("decision later than the half cycle")
    data = waveforms(False, True, EDGE + 2.5e-9)
    assert bench.resolve_time(data, EDGE, bench.RESIDUE_PERIOD, VDD, True) == pytest.approx(2.5e-9, abs=1e-12)


@pytest.mark.parametrize("preset_high, final_high, positive, message", [
    (False, False, True, "wrong decision"),
    (True, True, False, "wrong decision"),
    (True, True, True, "already high"),
    (False, True, False, "already high"),
])
def test_resolve_time_rejects_missing_flip(preset_high, final_high, positive, message):
    print(f"latch from {preset_high} to {final_high}, timed for {positive}")
    data = waveforms(preset_high, final_high, EDGE + 0.5e-9)
    with pytest.raises(SimulationError, match=message):
        bench.resolve_time(data, EDGE, bench.RESIDUE_PERIOD, VDD, positive)


def test_resolve_time_rejects_unresolved_latch():
    print("latch stuck midway")
    time, clock, _, _ = waveforms(False, True, EDGE + 0.5e-9)
    middle = np.full_like(time, VDD / 2)
    with pytest.raises(SimulationError, match="unresolved"):
        bench.resolve_time((time, clock, middle, middle), EDGE, bench.RESIDUE_PERIOD, VDD, True)


def test_resolve_time_rejects_missing_clock():
    print("no CLKC edge near the measured edge")
    time, _, outp, outn = waveforms(False, True, EDGE + 0.5e-9)
    with pytest.raises(SimulationError, match="CLKC"):
        bench.resolve_time((time, np.zeros_like(time), outp, outn), EDGE, bench.RESIDUE_PERIOD, VDD, True)


# Whole measurement

def test_comp_residue_known_answer():
    print("residues about 0.31 mV from OUTN and 0.27 mV from OUTP")
    comparator = FakeComparator(0.31e-3, 0.27e-3, slowdown_outn=1.2)
    figures = bench.comp_residue(comparator)
    assert [name for name, _ in figures] == (["trip_point_mv"] + ["t_resolve_0p1mv_ns"] * 2 + ["t_resolve_ns"] * 2
                                             + ["both_high_ns"])
    assert figure_values(figures, "trip_point_mv")[0] == pytest.approx(0.29, abs=0.005)
    assert figure_values(figures, "t_resolve_0p1mv_ns") == pytest.approx([0.5, 0.6], abs=0.003)
    assert figure_values(figures, "t_resolve_ns") == pytest.approx([0.4, 0.48], abs=0.003)
    assert figure_values(figures, "both_high_ns") == pytest.approx([0.0], abs=0.002)
    print(f"{comparator.runs} runs")
    assert comparator.runs < 30


@pytest.mark.parametrize("slowdown_outp, slowdown_outn", [(1.3, 1.0), (1.0, 1.3)])
def test_comp_residue_worst_in_either_order(slowdown_outp, slowdown_outn):
    print(f"slowdown {slowdown_outp} on OUTP, {slowdown_outn} on OUTN")
    figures = bench.comp_residue(FakeComparator(-0.2e-3, -0.2e-3, slowdown_outp, slowdown_outn))
    worst = bench.worst(figures)
    assert worst["t_resolve_0p1mv_ns"] == pytest.approx(0.65, abs=0.003)
    assert worst["t_resolve_ns"] == pytest.approx(0.52, abs=0.003)
    assert bench.worst(list(reversed(figures))) == worst


def test_comp_residue_fails_on_a_wrong_decision():
    print("comparator deciding wrongly 0.08 mV to 0.12 mV from its trip point")
    with pytest.raises(SimulationError, match="wrong decision"):
        bench.comp_residue(FakeComparator(0.31e-3, 0.31e-3, wrong_band=(0.08e-3, 0.12e-3)))


def test_comp_residue_fails_on_a_stuck_latch():
    print("latch stuck at OUTP")
    with pytest.raises(SimulationError, match="preset"):
        bench.comp_residue(FakeComparator(0.1e-3, 0.1e-3, stuck=True))


# Reading the waveforms

def test_read_residue_round_trip(tmp_path):
    print("reading a written table")
    time, clock, outp, outn = waveforms(False, True, EDGE + 0.5e-9)
    path = tmp_path / "residue.txt"
    np.savetxt(path, np.column_stack([time, clock, outp, outn]), header="time v(clkc) v(bufp) v(bufn)", comments="")
    read = bench.read_residue(path)
    assert np.allclose(read[2], outp)


def test_read_residue_rejects_missing_file(tmp_path):
    print("reading a table that ngspice never wrote")
    with pytest.raises(SimulationError):
        bench.read_residue(tmp_path / "residue.txt")


def test_read_residue_rejects_garbled_table():
    print("reading a table cut short by an error")
    with pytest.raises(SimulationError):
        bench.read_residue(CASES / "residue_garbled.txt")


@pytest.mark.parametrize("header, row", [
    ("time v(bufp) v(bufn)", "0 0 1.2\n1e-9 0 1.2\n"),
    ("time v(clkc) v(bufp) v(bufn)", "0 0 0 1.2\n1e-9 nan 0 1.2\n"),
    ("time v(clkc) v(bufp) v(bufn)", "0 0 0 1.2\n"),
    ("time v(clkc) v(outp) v(outn)", "0 0 0 1.2\n1e-9 0 0 1.2\n"),
])
def test_read_residue_rejects_incomplete_table(tmp_path, header, row):
    print(f"reading {header!r} over {row!r}")
    path = tmp_path / "residue.txt"
    path.write_text(header + "\n" + row)
    with pytest.raises(SimulationError):
        bench.read_residue(path)


# Outputs both high

@pytest.mark.parametrize("first, second", [(0.3e-9, 0.0), (0.0, 0.3e-9)])
def test_both_high_time_known_answer(first, second):
    print(f"OUTP rising {first * 1e9:.1f} ns and OUTN falling {second * 1e9:.1f} ns after the flip")
    time = np.arange(0.0, SCHEDULE["stop"], SAMPLE)
    flip = EDGE + 0.5e-9
    outp = trace(time, 0.0, [(flip - first, VDD, RAMP)])
    outn = trace(time, VDD, [(flip - second, 0.0, RAMP)])
    overlap = bench.both_high_time((time, time * 0, outp, outn), VDD)
    assert overlap == pytest.approx(max(first - second, 0.0), abs=3e-12)


def test_both_high_time_counts_a_glitch():
    print("both outputs high for 0.4 ns before the loser falls")
    time = np.arange(0.0, SCHEDULE["stop"], SAMPLE)
    outp = trace(time, 0.0, [(EDGE + 0.2e-9, VDD, RAMP)])
    outn = trace(time, VDD, [(EDGE + 0.6e-9, 0.0, RAMP)])
    assert bench.both_high_time((time, time * 0, outp, outn), VDD) == pytest.approx(0.4e-9, abs=3e-12)
    assert bench.both_high_time((time, time * 0, outn, outp), VDD) == pytest.approx(0.4e-9, abs=3e-12)


def test_worst_takes_the_largest_under_each_name():
    print("worst of repeated figures")
    assert bench.worst([("a", 1.0), ("b", 2.0), ("a", 3.0)]) == {"a": 3.0, "b": 2.0}
    assert bench.worst([("a", 3.0), ("b", 2.0), ("a", 1.0)]) == {"a": 3.0, "b": 2.0}
