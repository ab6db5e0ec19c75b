"""Model against transistor codes"""

import numpy as np
import pytest

from agasar import model_agreement as agreement


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_in_either_order(order):
    print(f"differences {order:+d}")
    transistor = np.array([10, 500, 1000])
    model = transistor + np.array([1, -2, 0])[::order]
    assert np.max(np.abs(agreement.code_differences(model, transistor))) == 2
    assert list(agreement.code_differences(model, transistor)) == list(np.array([1, -2, 0])[::order])


def test_unequal_counts_fail():
    print("one model code missing")
    with pytest.raises(ValueError):
        agreement.code_differences([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        agreement.code_differences([], [])


def test_levels_file_holds_one_level_a_line(tmp_path):
    print("levels file")
    agreement.write_levels(tmp_path / "levels.txt", [-0.95, 0.0004882812, 0.95])
    lines = [line for line in (tmp_path / "levels.txt").read_text().splitlines() if not line.startswith("#")]
    assert [float(line) for line in lines] == pytest.approx([-0.95, 0.0004882812, 0.95])
