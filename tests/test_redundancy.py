"""Early MSB decisions against the settled run"""

import numpy as np
import pytest

from agasar import codes, redundancy


def sine_record(samples=8192, amplitude=1.02):
    """Codes and ideal decisions of an overdriven sine, with no wrong decision."""
    phase = 2 * np.pi * 1031 * np.arange(samples) / samples
    volts = amplitude * np.sin(phase)
    decisions = np.array([codes.successive_approximation(value / codes.lsb_volts(1.0)) for value in volts])
    found = np.array([codes.corrected_code(bits) for bits in decisions])
    return {"code": found, "input_v": volts, "decisions": decisions,
            "wrong_redundant_decisions": np.zeros(samples, dtype=int)}


def early_copy(record, changes):
    """The record with conversion index taking new decisions from decision k on and a code step."""
    early = {name: values.copy() for name, values in record.items()}
    for index, decision, step in changes:
        early["decisions"][index, decision - 1] ^= 1
        early["code"][index] += step
        if decision <= redundancy.REDUNDANT:
            early["wrong_redundant_decisions"][index] += 1
    return early


def test_known_departures_and_unchanged_codes():
    print("three wrong MSB decisions that the redundancy absorbs")
    settled = sine_record()
    early = early_copy(settled, [(10, 2, 0), (20, 3, 0), (30, 3, 0)])
    figures = redundancy.compare(settled, early)
    assert figures["wrong_msb_decisions"] == 3
    assert figures["departures_at_decision_2"] == 1
    assert figures["departures_at_decision_3"] == 2
    assert figures["codes_changed"] == 0
    assert figures["dnl_change_max_lsb"] == 0.0
    assert figures["early_dnl_max_lsb"] == figures["settled_dnl_max_lsb"]


@pytest.mark.parametrize("order", [(1, -2), (-2, 1)])
def test_largest_code_change_in_either_order(order):
    print(f"code changes of {order[0]} and {order[1]} LSB")
    settled = sine_record()
    early = early_copy(settled, [(100, 5, order[0]), (4000, 6, order[1])])
    figures = redundancy.compare(settled, early)
    assert figures["code_change_max_lsb"] == -2
    assert figures["codes_changed"] == 2
    assert figures["codes_changed_after_wrong_msb"] == 0
    assert figures["departures_at_decision_5"] == 1
    assert figures["departures_after_decision_5"] == 1
    assert figures["dnl_change_max_lsb"] != 0.0


def test_first_difference_counts_from_one():
    settled = np.zeros((3, 11), dtype=int)
    early = settled.copy()
    early[1, 0] = 1
    early[2, 10] = 1
    assert list(redundancy.first_difference(early, settled)) == [0, 1, 11]


def test_different_inputs_or_lengths_fail():
    print("runs of other inputs and of other lengths")
    settled = sine_record()
    moved = {name: values.copy() for name, values in settled.items()}
    moved["input_v"][5] += 1e-6
    with pytest.raises(ValueError, match="same inputs"):
        redundancy.compare(settled, moved)
    short = {name: values[:-1] for name, values in settled.items()}
    with pytest.raises(ValueError, match="conversions"):
        redundancy.compare(settled, short)
    with pytest.raises(ValueError, match="without decisions"):
        redundancy.compare(settled, {name: values for name, values in settled.items() if name != "decisions"})
