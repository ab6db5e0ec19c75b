"""Reference options judged at the transitions of decision 5"""

from pathlib import Path

import numpy as np
import pytest

from agasar import codes, model_record, reference_study

NOMINAL = Path(__file__).parent / "cases" / "model_params_nominal.txt"


@pytest.mark.parametrize("transition, decision", [(512, 1), (320, 2), (704, 2), (160, 5), (864, 5), (1, 11)])
def test_deciding_decision_known(transition, decision):
    assert reference_study.deciding_decision(transition) == decision


def test_near_full_scale_transitions_of_decision_5():
    assert reference_study.decision_transitions() == [64, 160, 224, 800, 864, 960]
    with pytest.raises(ValueError):
        reference_study.deciding_decision(1024)


@pytest.mark.parametrize("order", [(0.3, -0.5), (-0.5, 0.3)])
def test_transition_dnl_takes_the_worse_side_in_either_order(order):
    print(f"DNL {order} on codes 159 and 160")
    dnl = np.zeros(codes.FULL_CODE - 1)
    dnl[158], dnl[159] = order
    assert reference_study.transition_dnl(dnl, [160, 864]) == {160: -0.5, 864: 0.0}


def test_transition_dnl_needs_every_code():
    with pytest.raises(ValueError):
        reference_study.transition_dnl(np.zeros(100), [160])


@pytest.mark.parametrize("gain", [0.002, -0.004])
def test_gain_errors_known(gain):
    print(f"codes with a gain error of {gain}")
    volts = 1.02 * np.sin(2 * np.pi * 1031 * np.arange(16384) / 16384)
    ideal = codes.ideal_code(volts, 1.0)
    record = {"code": codes.ideal_code(volts * (1 + gain), 1.0), "ideal_code": ideal, "input_v": volts}
    total, reference = reference_study.gain_errors(record, 1.0)
    assert total == pytest.approx(100 * gain, abs=0.01)
    assert reference == pytest.approx(100 * gain, abs=0.01)


def test_gain_errors_need_unclipped_codes():
    record = {"code": np.full(500, 1023), "ideal_code": np.full(500, 1023), "input_v": np.full(500, 1.1)}
    with pytest.raises(ValueError):
        reference_study.gain_errors(record, 1.0)


def test_seeded_array_draws_each_capacitor():
    print("mismatch seeds 0 and 1 on the nominal array")
    parameters = model_record.read_parameters(NOMINAL)
    assert reference_study.seeded_array(parameters, 0) == parameters
    drawn = reference_study.seeded_array(parameters, 1)
    assert drawn["cp_p_f"] == parameters["cp_p_f"]
    assert drawn == reference_study.seeded_array(parameters, 1)
    relative = [drawn[name] / parameters[name] - 1 for name in parameters if name.startswith("cap_")]
    assert all(value != 0 for value in relative)
    assert abs(drawn["cap_p_1a_f"] / parameters["cap_p_1a_f"] - 1) < 5 * 0.0063 / np.sqrt(96)
    with pytest.raises(ValueError):
        reference_study.seeded_array(dict(parameters, cap_p_10_f=5e-15), 1)


@pytest.mark.parametrize("values", [(0.2, -0.7, 0.5), (0.5, -0.7, 0.2)])
def test_worst_of_in_either_order(values):
    assert reference_study.worst_of(values) == -0.7
    with pytest.raises(ValueError):
        reference_study.worst_of([])
