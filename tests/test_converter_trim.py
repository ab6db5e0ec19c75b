"""In-converter trim bench measurement"""

import numpy as np
import pytest

from agasar import codes, converter_trim
from agasar.comparator_bench import SimulationError
from test_converter_bench import PERIOD, VDD, synthetic_run

SHORTED = [512, 511, 512, 512, 511, 511, 512]


def write(tmp_path, reported, levels=converter_trim.LEVELS):
    inputs = [0.0] * converter_trim.FIRST_LEVEL + list(levels)
    table = synthetic_run(inputs, reported)
    path = tmp_path / "adc_trimmed.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name][::4] for name in names]), header=" ".join(names), comments="", fmt="%.9g")
    return path


def level_codes(offset=0):
    return [int(code) + offset for code in codes.ideal_code(np.array(converter_trim.LEVELS), 1.0)]


def test_inputs_hold_the_common_mode_while_trimming():
    print("checking the input points")
    points = [float(value) for value in converter_trim.input_points(1).split()]
    times, values = points[0::2], points[1::2]
    first = converter_trim.frame(converter_trim.FIRST_LEVEL) - 20e-9
    assert all(value == 0.6 for time, value in zip(times, values) if time <= first)
    assert values[-1] == pytest.approx(0.6 + 0.95 / 2)
    assert values[2] == pytest.approx(0.6 - 0.95 / 2)
    assert converter_trim.CONVERSIONS == 19


def test_figures_of_a_known_run(tmp_path, capsys):
    print("measuring a run trimmed to code 37 whose levels read one code high")
    path = write(tmp_path, SHORTED + level_codes(1))
    decisions = [code >= 512 for code in SHORTED[:6]]
    figures = converter_trim.measure(path, VDD, 1.0, 37, decisions)
    assert figures == {"trim_code": 37, "shorted_code": 512, "max_code_error_lsb": 1, "mean_code_error_lsb": 1.0}
    assert "conversions = 12" in capsys.readouterr().out


def test_worst_level_in_either_order(tmp_path):
    print("putting the worst level first and last")
    for index in (0, 11):
        reported = level_codes()
        reported[index] += 3 if index else -3
        figures = converter_trim.measure(write(tmp_path, SHORTED + reported), VDD, 1.0, 37, [code >= 512 for code in SHORTED[:6]])
        assert figures["max_code_error_lsb"] == 3


def test_decisions_must_match_the_codes(tmp_path):
    print("reading a decision that the table does not hold")
    path = write(tmp_path, SHORTED + level_codes())
    decisions = [code >= 512 for code in SHORTED[:6]]
    decisions[1] = not decisions[1]
    with pytest.raises(SimulationError, match="disagree"):
        converter_trim.measure(path, VDD, 1.0, 37, decisions)


def test_missing_conversion_fails(tmp_path):
    print("dropping the last level")
    path = write(tmp_path, SHORTED + level_codes()[:-1], converter_trim.LEVELS[:-1])
    with pytest.raises(SimulationError, match="codes"):
        converter_trim.measure(path, VDD, 1.0, 37, [code >= 512 for code in SHORTED[:6]])
