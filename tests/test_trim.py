"""Trim procedure and its measurements"""

from pathlib import Path

import numpy as np
import pytest

from agasar import trim
from agasar.comparator_bench import (Comparator, SimulationError, landing_step, largest_step, ramp_trip, report_range,
                                     trim_range)

CASES = Path(__file__).parent / "cases"
STEP = 0.66


class FakeComparator:
    """Offset in mV rising by STEP a code, zero at the bank centre for no intrinsic offset."""

    def __init__(self, intrinsic):
        self.intrinsic = intrinsic
        self.decisions = 0

    def offset(self, code):
        return self.intrinsic + (code - 31.5) * STEP

    def decide(self, code, level=0.0):
        self.decisions += 1
        return level > self.offset(code)


def best(comparator):
    return min(range(64), key=lambda code: abs(comparator.offset(code)))


# Search

def test_search_lands_on_known_code():
    print("search with -5 mV intrinsic offset")
    comparator = FakeComparator(-5.0)
    assert trim.search(comparator.decide) == 39
    assert comparator.decisions == 6


@pytest.mark.parametrize("intrinsic", [-19.7, -12.3, -4.1, -0.2, 0.2, 3.3, 8.8, 17.5])
def test_search_within_one_step_of_best(intrinsic):
    print(f"search with {intrinsic} mV intrinsic offset")
    comparator = FakeComparator(intrinsic)
    assert abs(trim.search(comparator.decide) - best(comparator)) <= 1


@pytest.mark.parametrize("intrinsic, code", [(30.0, 0), (-30.0, 63)])
def test_search_saturates(intrinsic, code):
    print(f"search saturating at code {code}")
    assert trim.search(FakeComparator(intrinsic).decide) == code


# Best-code walk

@pytest.mark.parametrize("start", [30, 39, 48])
def test_best_code_walks_to_smallest_offset(start):
    print(f"best-code walk from {start}")
    comparator = FakeComparator(-5.0)
    code, measured = trim.best_code(comparator.offset, start)
    assert code == 39
    assert measured[39] == pytest.approx(-5.0 + 7.5 * STEP)
    assert 38 in measured and 40 in measured


def test_best_code_stops_at_the_end_codes():
    print("best-code walk at both ends")
    assert trim.best_code(FakeComparator(30.0).offset, 2)[0] == 0
    assert trim.best_code(FakeComparator(-30.0).offset, 61)[0] == 63


def test_best_code_rejects_nan_and_bad_start():
    print("best-code walk on a broken measurement")
    with pytest.raises(trim.TrimError):
        trim.best_code(lambda code: float("nan"), 10)
    with pytest.raises(trim.TrimError):
        trim.best_code(FakeComparator(0.0).offset, 64)


# Bisection

@pytest.mark.parametrize("low, high", [(-2e-3, 2e-3), (-40e-3, -30e-3), (10e-3, 11e-3)])
def test_bisect_finds_trip_point(low, high):
    print(f"bisection from {low}..{high}")
    found = trim.bisect(lambda level: level > 1.234e-3, low, high, 1e-6)
    assert found == pytest.approx(1.234e-3, abs=1e-6)


def test_bisect_gives_up():
    print("bisection with no trip point")
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda level: False, -1e-3, 1e-3, 1e-6)
    with pytest.raises(trim.TrimError):
        trim.bisect(lambda level: True, 1e-3, -1e-3, 1e-6)


# Slow ramp

def test_ramp_trip_midway():
    print("ramp trip point")
    levels = np.arange(10) * 0.1
    decisions = [False] * 4 + [True] * 6
    assert ramp_trip(levels, decisions) == pytest.approx(0.35)


@pytest.mark.parametrize("decisions", [[False, False, True, False, True, True], [False, False, True, True, False, True]])
def test_ramp_trip_middle_of_toggling_band(decisions):
    print(f"ramp with decisions {decisions}")
    levels = np.arange(6) * 0.02
    first = decisions.index(True)
    last = len(decisions) - 1 - decisions[::-1].index(False)
    assert ramp_trip(levels, decisions) == pytest.approx(0.01 * (first + last))


def test_ramp_trip_single_toggle():
    print("ramp that toggled once after its first high decision")
    levels = (np.arange(16) * 0.02 - 0.162) * 1e-3
    decisions = [False] * 9 + [True, False] + [True] * 5
    assert ramp_trip(levels, decisions) == pytest.approx(0.028e-3)


@pytest.mark.parametrize("decisions", [[True] * 5, [False] * 5, [False, True, True, False], [False, True]])
def test_ramp_trip_rejects_bad_ramps(decisions):
    print(f"ramp with decisions {decisions}")
    with pytest.raises(trim.TrimError):
        ramp_trip(np.arange(len(decisions)) * 0.1 if len(decisions) > 2 else [0.0], decisions)


# Range figures

def test_report_range_known_bank():
    print("range figures of a linear bank")
    offsets = [(-0.7 + (code - 31.5) * STEP) * 1e-3 for code in range(64)]
    figures = report_range(offsets)
    assert figures["centre_mv"] == pytest.approx(-0.7)
    assert figures["span_neg_mv"] == pytest.approx(-31.5 * STEP)
    assert figures["span_pos_mv"] == pytest.approx(31.5 * STEP)
    assert figures["step_max_mv"] == pytest.approx(STEP)
    assert figures["shift_code32_mv"] == pytest.approx(0.5 * STEP)


@pytest.mark.parametrize("where", [0, 31, 62])
def test_report_range_picks_largest_step(where):
    print(f"range figures with a wide step after code {where}")
    steps = np.full(63, 0.6)
    steps[where] = 0.9
    offsets = np.concatenate([[0.0], np.cumsum(steps)]) * 1e-3
    figures = report_range(offsets)
    assert figures["step_max_mv"] == pytest.approx(0.9)
    assert figures["step_min_mv"] == pytest.approx(0.6)


def read_offsets(name):
    """Offsets of a case file as the strings it holds, in code order."""
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    return [value for _, value in rows]


def test_report_range_synthetic_bank():
    print("range figures of the synthetic bank in tests/cases")
    figures = report_range([float(value) for value in read_offsets("trim_offsets.txt")])
    assert figures["centre_mv"] == pytest.approx(-0.7)
    assert figures["span_neg_mv"] == pytest.approx(-20.915)
    assert figures["span_pos_mv"] == pytest.approx(20.915)
    assert figures["step_max_mv"] == pytest.approx(0.91)
    assert figures["step_min_mv"] == pytest.approx(0.62)
    assert figures["step_mean_mv"] == pytest.approx(41.83 / 63)
    assert figures["shift_code31_mv"] == pytest.approx(16 * 0.62 + 15 * 0.70 - 20.915)
    assert figures["shift_code32_mv"] == pytest.approx(16 * 0.62 + 16 * 0.70 - 20.915)


def test_report_range_rejects_garbled_case():
    print("range figures of a garbled offset list")
    with pytest.raises(trim.TrimError):
        report_range(read_offsets("trim_offsets_garbled.txt"))


@pytest.mark.parametrize("offsets", [[0.0] * 63, [0.0] * 65, [], [0.0] * 31 + [float("nan")] + [0.0] * 32,
                                     [0.0] * 63 + ["oops"], None])
def test_report_range_rejects_missing_or_garbled(offsets):
    print(f"range figures of {offsets if offsets is None else len(offsets)} offsets")
    with pytest.raises(trim.TrimError):
        report_range(offsets)


@pytest.mark.parametrize("first, second", [(5, 50), (50, 5)])
def test_largest_step_in_either_order(first, second):
    print(f"largest step with 0.9 mV after code {first} and 0.85 mV after code {second}")
    steps = np.full(63, 0.6)
    steps[first] = 0.9
    steps[second] = 0.85
    offsets = np.concatenate([[-20.0], -20.0 + np.cumsum(steps)]) * 1e-3
    step, code = largest_step(offsets)
    assert step == pytest.approx(0.9)
    assert code == first


def test_largest_step_rejects_short_list():
    with pytest.raises(trim.TrimError):
        largest_step([0.0, 1e-3])


# Local step at the landing code

def test_landing_step_is_the_step_above():
    print("local step at landing code 39")
    measured = {38: -1.25, 39: -0.61, 40: 0.04, 41: 0.66}
    assert landing_step(measured, 39) == pytest.approx(0.65)
    assert landing_step(measured, 38) == pytest.approx(0.64)


def test_landing_step_at_the_top_code():
    print("local step at the top code")
    assert landing_step({62: -1.5, 63: -0.8}, 63) == pytest.approx(0.7)


@pytest.mark.parametrize("measured", [{39: -0.6}, {39: -0.6, 40: float("nan")}, {39: -0.6, 40: -0.7},
                                      {38: -1.2, 39: -0.6}])
def test_landing_step_rejects_missing_or_falling(measured):
    print(f"local step from {measured}")
    with pytest.raises(trim.TrimError):
        landing_step(measured, 39)


# Parsing

def test_parse_values_takes_last_value():
    print("parsing printed values")
    text = "decision = 1.2\nnoise\ndecision = -1.10000e+00\n"
    assert trim.parse_values(text, ["decision"]) == {"decision": -1.1}


@pytest.mark.parametrize("text", ["", "decision = nan\n", "decision = oops\n", "other = 1\n"])
def test_parse_values_rejects_missing_or_garbled(text):
    print(f"parsing {text!r}")
    with pytest.raises(trim.TrimError):
        trim.parse_values(text, ["decision"])


def test_parse_values_rejects_simulator_log():
    print("parsing a log with a failed run")
    with pytest.raises(trim.TrimError):
        trim.parse_values((CASES / "trim_failed_run.log").read_text(), ["decision"])


def test_simulation_error_is_a_runtime_error():
    assert issubclass(SimulationError, RuntimeError)


# Range walk

class BankComparator:
    """Trip points of a bank whose steps alternate, with one wide step, bisected as the bench does."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.decisions = 0

    def offset(self, code, low, high, resolution):
        def decide(level):
            self.decisions += 1
            return level > self.offsets[code]
        return trim.bisect(decide, low, high, resolution)


def test_trim_range_walks_every_code():
    print("walking a synthetic bank")
    offsets = [float(value) for value in read_offsets("trim_offsets.txt")]
    comparator = BankComparator(offsets)
    found = trim_range(comparator)
    assert len(found) == 64
    assert np.allclose(found, offsets, atol=10e-6)
    assert comparator.decisions < 64 * 8


# Trim lines

def test_segments_known_codes():
    print("decoding codes 0, 1, 32, 33 and 63")
    assert trim.segments(0) == [False] * 32
    assert trim.segments(63) == [True] * 32
    assert trim.segments(32) == [False] + [True] * 16 + [False] * 15
    assert trim.segments(33) == [True] + [True] * 16 + [False] * 15
    assert trim.segments(1) == [True] + [False] * 31


def test_segments_count_the_code_and_carry_by_three_units():
    print("units on INTP at every code")
    units = [segments[0] + 2 * sum(segments[1:]) for segments in map(trim.segments, range(64))]
    assert units == list(range(64))
    for code in range(1, 64):
        before, after = trim.segments(code - 1), trim.segments(code)
        switched = (before[0] != after[0]) + 2 * sum(a != b for a, b in zip(before[1:], after[1:]))
        assert switched <= 3


def test_segments_refuse_a_code_out_of_range():
    print("codes -1 and 64")
    for code in (-1, 64):
        with pytest.raises(trim.TrimError):
            trim.segments(code)

# Retry after a failed transient

class ScriptedSpice:
    """Replies in turn to each batch of commands, raising where a reply is an exception."""

    def __init__(self, replies):
        self.replies = list(replies)
        self.batches = []

    def run(self, commands):
        self.batches.append(commands)
        reply = self.replies.pop(0)
        if isinstance(reply, Exception):
            raise reply
        return reply


def scripted_comparator(replies):
    comparator = Comparator.__new__(Comparator)
    comparator.vdd, comparator.period, comparator.code, comparator.decisions = 1.2, 3.906e-9, 5, 0
    comparator.spice = ScriptedSpice(replies)
    return comparator


def test_decide_runs_again_after_timestep_too_small():
    print("decision after one failed transient")
    stop = SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.6e-09")
    comparator = scripted_comparator([stop, "", "decision = -1.19\n"])
    assert comparator.decide(5, 1e-3) is False
    assert any(command.startswith("tran 2p") for command in comparator.spice.batches[-1])
    assert comparator.decisions == 1


def test_decide_stops_on_other_errors():
    print("decision after a singular matrix")
    comparator = scripted_comparator([SimulationError("ngspice: singular matrix")])
    with pytest.raises(SimulationError):
        comparator.decide(5, 1e-3)


def test_decide_stops_when_the_retry_fails():
    print("decision after two failed transients")
    stop = SimulationError("ngspice: Timestep too small")
    comparator = scripted_comparator([stop, "", stop])
    with pytest.raises(SimulationError):
        comparator.decide(5, 1e-3)


def test_majority_keeps_what_most_conversions_read():
    print("three conversions a step: two of three high keeps the bit, one of three drops it")
    readings = iter([True, False, True, False, True, False])
    decide = trim.majority(lambda code: next(readings), votes=3)
    assert decide(32) is True
    assert decide(32) is False


def test_majority_converts_votes_times():
    calls = []
    decide = trim.majority(lambda code: calls.append(code) or True, votes=5)
    assert decide(7) is True
    assert calls == [7] * 5


@pytest.mark.parametrize("votes", [0, 2, -3])
def test_majority_needs_an_odd_count(votes):
    with pytest.raises(trim.TrimError):
        trim.majority(lambda code: True, votes=votes)
