"""Code-density DNL and INL"""

import numpy as np
import pytest

from agasar import linearity

CODES = 1024


def ideal_transitions():
    """Transition k (code k starts) at k LSB, for k = 1 to 1023."""
    return np.arange(1, CODES, dtype=float)


def widen(transitions, code, extra, spread_from, spread_count):
    """Make one code wider by extra LSB and the next spread_count codes from spread_from narrower to pay for it."""
    widths = np.diff(np.concatenate(([0.0], transitions)))[1:]
    widths[code - 1] += extra
    widths[spread_from - 1:spread_from - 1 + spread_count] -= extra / spread_count
    return np.concatenate(([transitions[0]], transitions[0] + np.cumsum(widths)))


def quantize(levels, transitions):
    return np.searchsorted(transitions, levels, side="right")


def ramp(transitions, per_code=400):
    return quantize(np.linspace(-2.0, CODES + 2.0, (CODES + 4) * per_code), transitions)


def sine(transitions, samples=2**18):
    # Coherent phases, each sample on its own phase
    phases = 2 * np.pi * 104729 * np.arange(samples) / samples
    return quantize(CODES / 2 + 0.51 * CODES * np.sin(phases), transitions)


@pytest.mark.parametrize("kind, make", [("ramp", ramp), ("sine", sine)])
def test_ideal_converter_reads_zero(kind, make):
    dnl, inl = linearity.dnl_inl(make(ideal_transitions()), kind)
    assert dnl.size == CODES - 2 and inl.size == CODES - 1
    assert np.max(np.abs(dnl)) < 0.03
    assert np.max(np.abs(inl)) < 0.03


@pytest.mark.parametrize("kind, make", [("ramp", ramp), ("sine", sine)])
def test_known_pattern_reads_back(kind, make):
    # Code 300 is 0.5 LSB wide and code 301 1.5 LSB wide
    transitions = ideal_transitions()
    transitions[300] -= 0.5
    dnl, inl = linearity.dnl_inl(make(transitions), kind)
    assert dnl[300 - 1] == pytest.approx(-0.5, abs=0.03)
    assert dnl[301 - 1] == pytest.approx(0.5, abs=0.03)
    assert inl[301 - 1] == pytest.approx(-0.5, abs=0.03)
    assert np.max(np.abs(np.delete(dnl, [299, 300]))) < 0.03


@pytest.mark.parametrize("kind, make", [("ramp", ramp), ("sine", sine)])
def test_worst_is_found_in_either_order(kind, make, capsys):
    # +0.8 LSB at one code and -0.5 LSB at another, each paid back over the next codes
    for wide, narrow in ((200, 700), (700, 200)):
        transitions = widen(ideal_transitions(), wide, 0.8, wide + 1, 80)
        transitions = widen(transitions, narrow, -0.5, narrow + 1, 50)
        dnl_max, inl_max = linearity.report(make(transitions), kind)
        out = capsys.readouterr().out
        assert dnl_max == pytest.approx(0.8, abs=0.03)
        assert inl_max == pytest.approx(0.8, abs=0.03)
        assert f"worst_dnl_code = {wide}" in out
        printed = dict(line.split(" = ") for line in out.splitlines())
        assert float(printed["dnl_max_lsb"]) == pytest.approx(0.8, abs=0.03)


def test_input_short_of_an_end_code_fails():
    codes = ramp(ideal_transitions())
    with pytest.raises(ValueError):
        linearity.dnl_inl(codes[codes < 1023], "ramp")


@pytest.mark.parametrize("codes", [
    np.array([], dtype=int),
    np.array([0, 5, 1024]),
    np.array([0.0, 5.0, 1023.0]),
    np.array([-1, 5, 1023]),
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        linearity.dnl_inl(codes, "ramp")


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        linearity.dnl_inl(ramp(ideal_transitions()), "square")
