"""Model against transistor codes"""

import numpy as np
import pytest

from agasar import characterise as charz
from agasar import model_agreement as agreement

DECK = """* run at ss_cold, 1.08 V, -40 C
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08
.param vref=1.0
.include cells.spice
agasar DC levels from power-up
.param vdd=1.2 vref=1.0
.end
"""


def test_header_is_the_deck_ahead_of_its_cells():
    print("header lines of a sign-off deck")
    header = agreement.header_from_deck(DECK).splitlines()
    assert header[0] == ".lib /kit/cornerMOSlv.lib mos_ss"
    assert header[-1] == ".param vref=1.0"
    assert ".param vdd=1.08" in header and ".param vdd=1.2 vref=1.0" not in header


@pytest.mark.parametrize("broken", [DECK.replace(".include cells.spice\n", ""), DECK.replace(".temp -40\n", ""),
                                    DECK.replace(".lib", "*lib")])
def test_deck_without_header_or_cells_fails(broken):
    print("deck with a part of its header missing")
    with pytest.raises(charz.CharacterisationError):
        agreement.header_from_deck(broken)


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
