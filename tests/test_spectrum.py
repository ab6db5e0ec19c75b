"""Coherent SNDR"""

from pathlib import Path

import numpy as np
import pytest

from agasar import model_record, spectrum

CASES = Path(__file__).parent / "cases"
SAMPLES = 4096
RATE = 1 / (16 * 3.906e-9)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(SAMPLES) / SAMPLES + phase)


def test_coherent_bin_is_a_prime_near_7_8_mhz():
    bin_ = spectrum.coherent_bin(SAMPLES, 7.8e6, RATE)
    assert bin_ == 1997
    assert abs(bin_ * RATE / SAMPLES - 7.8e6) < 2 * RATE / SAMPLES


def test_ideal_10_bit_sine_gives_61_96_db():
    bin_ = spectrum.coherent_bin(SAMPLES, 7.8e6, RATE)
    found = np.clip(np.floor(512 + tone(bin_, 512)), 0, 1023)
    assert spectrum.sndr_db(found, bin_) == pytest.approx(61.96, abs=0.1)


def test_known_ratio_catches_factor_of_two_and_sign():
    # A harmonic 40 dB below the fundamental is the only distortion
    values = tone(101, 1000.0) + tone(303, 10.0, 0.4) + 3.0
    assert spectrum.sndr_db(values, 101) == pytest.approx(40.0, abs=1e-6)


def test_unequal_spurs_count_in_either_order():
    first = tone(101, 1000.0) + tone(303, 10.0) + tone(505, 20.0)
    second = tone(101, 1000.0) + tone(303, 20.0) + tone(505, 10.0)
    expected = 10 * np.log10(1000.0**2 / (10.0**2 + 20.0**2))
    assert spectrum.sndr_db(first, 101) == pytest.approx(expected, abs=1e-6)
    assert spectrum.sndr_db(second, 101) == pytest.approx(expected, abs=1e-6)


def test_wrong_fundamental_bin_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(101, 1000.0) + tone(303, 10.0), 303)


def test_garbled_values_fail():
    values = tone(101, 1000.0)
    values[7] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(values, 101)
    with pytest.raises(ValueError):
        spectrum.sndr_db(values[:4], 1)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(101, 1000.0), SAMPLES)


def test_record_of_model_is_read(tmp_path):
    record = tmp_path / "sine.txt"
    record.write_text("# code input_v decisions ideal_code late_decisions wrong_redundant_decisions\n"
                      "967 8.941871821e-01 11111000111 966 0 0\n"
                      "71 -8.678015937e-01 00001000111 71 1 2\n")
    columns = model_record.read_record(record)
    assert list(columns["code"]) == [967, 71]
    assert list(columns["late_decisions"]) == [0, 1]
    assert columns["decisions"].shape == (2, 11)
    assert columns["input_v"][1] == pytest.approx(-0.8678015937)


@pytest.mark.parametrize("line", [
    "967 8.94e-01 11111000111 966 0",
    "967 8.94e-01 1111100011 966 0 0",
    "967 8.94e-01 11111000121 966 0 0",
    "1024 8.94e-01 11111000111 966 0 0",
    "96x 8.94e-01 11111000111 966 0 0",
    "967 nan 11111000111 966 0 0",
])
def test_garbled_record_fails(tmp_path, line):
    record = tmp_path / "sine.txt"
    record.write_text(f"967 8.941871821e-01 11111000111 966 0 0\n{line}\n")
    with pytest.raises(ValueError):
        model_record.read_record(record)


def test_empty_or_missing_record_fails(tmp_path):
    record = tmp_path / "sine.txt"
    record.write_text("# code input_v decisions ideal_code late_decisions wrong_redundant_decisions\n")
    with pytest.raises(ValueError):
        model_record.read_record(record)
    with pytest.raises(OSError):
        model_record.read_record(tmp_path / "absent.txt")


def test_nominal_parameters_parse():
    values = model_record.read_parameters(CASES / "model_params_nominal.txt")
    assert values["clock_period_s"] == pytest.approx(3.906e-9)
    assert values["cap_p_1a_f"] == pytest.approx(96 * 4.1e-15)
    assert values["cap_n_term_f"] == pytest.approx(5 * 4.1e-15)
    assert len(values) == 80


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vref_v = 1.0\nclock_period_s 3.9e-9\n")
    with pytest.raises(ValueError):
        model_record.read_parameters(path)
    path.write_text("vref_v = one\n")
    with pytest.raises(ValueError):
        model_record.read_parameters(path)
