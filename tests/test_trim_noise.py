"""Trim search side by side on a noisy comparator"""

from pathlib import Path

import numpy as np
import pytest

from agasar import trim, trim_noise

CASES = Path(__file__).parent / "cases"
STEP = 0.66e-3


def exact_converter(trip_points):
    """A shorted input reads 512 when the trip point lies below zero."""
    return np.where(np.asarray(trip_points) < 0, 512, 511)


def test_search_lands_on_known_code():
    print("search with -5 mV intrinsic offset and 0.66 mV steps")
    bank = trim_noise.uniform_bank(STEP)
    intrinsic = np.array([[-5e-3]])
    landed = trim_noise.search(exact_converter, lambda codes: intrinsic + bank[codes])
    assert landed.tolist() == [[39]]
    best, steps, residual = trim_noise.landing([-5e-3], bank, landed)
    assert best.tolist() == [39]
    assert residual[0, 0] == pytest.approx(-5e-3 + 7.5 * STEP)


def test_search_agrees_with_the_production_procedure():
    print("side-by-side search against trim.search on 41 offsets")
    bank = trim_noise.uniform_bank(0.649e-3)
    intrinsic = np.linspace(-25e-3, 25e-3, 41)[:, None]
    landed = trim_noise.search(exact_converter, lambda codes: intrinsic + bank[np.broadcast_to(codes, intrinsic.shape)])
    for offset, code in zip(intrinsic[:, 0], landed[:, 0]):
        assert code == trim.search(lambda trial: offset + bank[trial] < 0)


class ScriptedConverter:
    """Hands out the next code of a script for every search, one conversion at a time."""

    def __init__(self, script):
        self.script = list(script)
        self.calls = 0

    def __call__(self, trip_points):
        code = self.script[self.calls % len(self.script)]
        self.calls += 1
        return np.full(np.shape(trip_points), code)


def test_votes_keep_the_bit_of_the_majority():
    print("three conversions a step: high, low, high keeps every bit; low, high, low drops every bit")
    bank = trim_noise.uniform_bank(STEP)
    intrinsic = np.array([[0.0]])
    keep = ScriptedConverter([512, 511, 512])
    assert trim_noise.search(keep, lambda codes: intrinsic + bank[codes], votes=3).tolist() == [[63]]
    assert keep.calls == 3 * trim.BITS
    drop = ScriptedConverter([511, 512, 511])
    assert trim_noise.search(drop, lambda codes: intrinsic + bank[codes], votes=3).tolist() == [[0]]


def test_votes_on_an_exact_converter_change_nothing():
    print("five conversions a step on the noiseless converter, -5 mV offset")
    bank = trim_noise.uniform_bank(STEP)
    intrinsic = np.array([[-5e-3]])
    assert trim_noise.search(exact_converter, lambda codes: intrinsic + bank[codes], votes=5).tolist() == [[39]]


@pytest.mark.parametrize("votes", [0, 2, -1])
def test_votes_must_be_odd_and_positive(votes):
    bank = trim_noise.uniform_bank(STEP)
    with pytest.raises(ValueError):
        trim_noise.search(exact_converter, lambda codes: bank[codes], votes=votes)


@pytest.mark.parametrize("order", [(1, -3), (-3, 1)])
def test_summary_picks_the_worst_in_either_order(order):
    print(f"steps from best {order}")
    steps = np.array([[0, order[0], 0, order[1]]])
    residual = np.array([[-0.1e-3, 0.5e-3, -1.3e-3, 0.2e-3]])
    figures = trim_noise.summary(steps, residual)
    assert figures["steps_from_best_worst"] == -3
    assert figures["within_one_step"] == 3
    assert figures["within_one_step_pct"] == pytest.approx(75.0)
    assert figures["residual_min_mv"] == pytest.approx(-1.3)
    assert figures["residual_max_mv"] == pytest.approx(0.5)
    assert figures["residual_outside_limit"] == 1


def test_uniform_bank_is_centred():
    bank = trim_noise.uniform_bank(STEP)
    assert bank[0] == pytest.approx(-bank[63])
    assert np.diff(bank) == pytest.approx(np.full(63, STEP))


def test_offsets_case_is_the_drawn_one():
    print("the typed offsets against their generator")
    assert trim_noise.read_offsets(CASES / "trim_noise_offsets.txt") == pytest.approx(trim_noise.draw_offsets(), abs=1e-9)


def test_synthetic_bank_is_read():
    bank = trim_noise.read_bank(CASES / "trim_offsets.txt")
    assert bank.size == 64
    assert bank[41] - bank[40] == pytest.approx(0.91e-3)


@pytest.mark.parametrize("text", ["", "# none\n", "0.001\n2 mV\n", "0.001\nnan\n", "0.5\n"])
def test_garbled_offsets_fail(tmp_path, text):
    path = tmp_path / "offsets.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_noise.read_offsets(path)


def test_garbled_or_short_bank_fails(tmp_path):
    print("banks with a missing code, a falling step and a bad line")
    good = [f"{code} {(code - 31.5) * STEP!r}" for code in range(64)]
    for lines in (good[:-1], good[:5] + [good[6], good[5]] + good[7:], good[:10] + ["10 oops"] + good[11:],
                  good[:3] + ["3 -0.1"] + good[4:]):
        path = tmp_path / "bank.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(ValueError):
            trim_noise.read_bank(path)
    with pytest.raises(ValueError):
        trim_noise.read_bank(CASES / "trim_offsets_garbled.txt")


def test_landing_rejects_a_wrong_shape():
    with pytest.raises(ValueError):
        trim_noise.landing([0.0, 1e-3], trim_noise.uniform_bank(STEP), np.array([[3]]))


def test_missing_records_fail(tmp_path):
    print("a model run that writes no record")
    with pytest.raises(RuntimeError):
        convert = trim_noise.ModelConverter(tmp_path / "absent.vvp", tmp_path, tmp_path / "params.txt", "trim-1", 0)
        convert(np.zeros(4))
    with pytest.raises(ValueError):
        trim_noise.ModelConverter(tmp_path / "absent.vvp", tmp_path, tmp_path / "params.txt", "trim", 0)
