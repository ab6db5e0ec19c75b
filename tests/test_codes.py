"""Code arithmetic"""

import numpy as np
import pytest

from agasar import codes


def test_weights_add_up_to_full_code():
    assert sum(codes.WEIGHTS) == codes.FULL_CODE
    assert codes.WEIGHTS[:4] == (384, 256, 160, 96)


def test_ideal_code_known_points():
    vref = 1.0
    lsb = 2.0 / 1024
    assert codes.ideal_code(0.0, vref) == 512
    assert codes.ideal_code(-lsb / 2, vref) == 511
    assert codes.ideal_code(0.5, vref) == 768
    assert codes.ideal_code(-0.5, vref) == 256
    assert codes.ideal_code(-0.9, vref) == 51
    assert codes.ideal_code(0.9, vref) == 972
    assert codes.ideal_code(-1.2, vref) == 0
    assert codes.ideal_code(1.2, vref) == 1023


def test_ideal_code_follows_the_reference():
    assert codes.ideal_code(0.25, 0.5) == 768


def test_code_error_sign_and_size():
    vdiff = np.array([0.0, 0.5, -0.5])
    assert list(codes.code_error(np.array([514, 767, 256]), vdiff, 1.0)) == [2, -1, 0]


@pytest.mark.parametrize("bad", [
    (np.array([512, 512]), np.array([0.0])),
    (np.array([1024]), np.array([0.0])),
    (np.array([], dtype=int), np.array([])),
    (np.array([512]), np.array([np.nan])),
])
def test_code_error_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        codes.code_error(*bad, 1.0)


def test_lsb_refuses_a_zero_reference():
    with pytest.raises(ValueError):
        codes.lsb_volts(0.0)


def test_successive_approximation_matches_ideal_quantizer():
    print("converting 4096 inputs across full scale")
    for vdiff_lsb in np.linspace(-515.3, 515.3, 4096):
        decisions = codes.successive_approximation(vdiff_lsb)
        assert codes.corrected_code(decisions) == codes.ideal_code(vdiff_lsb * 2.0 / 1024, 1.0)


def test_redundancy_absorbs_a_wrong_first_decision():
    # Input 100.4 LSB above mid-scale, first decision forced low: the steps that follow recover.
    residue, decisions = 100.4, [0]
    residue += codes.STEPS[0]
    for step in codes.STEPS[1:] + (0,):
        decisions.append(int(residue > 0))
        residue += -step if residue > 0 else step
    assert codes.corrected_code(decisions) == 612


def test_corrected_code_refuses_wrong_length():
    with pytest.raises(ValueError):
        codes.corrected_code([1] * 10)
    with pytest.raises(ValueError):
        codes.corrected_code([2] + [0] * 10)
