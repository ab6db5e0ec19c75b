"""Parameter file and run settings of the real-number model"""

import subprocess
from pathlib import Path

import pytest

from agasar import model_record, model_run

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_params_nominal.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    """The model around logic that never converts, so every run stops on its own."""
    return model_run.build(tmp_path_factory.mktemp("model"), logic=CASES / "sar_logic_ports.sv")


def run(image, folder, params, **plusargs):
    settings = dict(params=params, input="sine", amplitude_v=0.5, frequency_hz=1e6, samples=4, seed="test-1",
                    out=folder / "record.txt")
    settings.update(plusargs)
    command = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def edited(tmp_path, replace=None, append=""):
    text = NOMINAL.read_text()
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "params.txt"
    path.write_text(text + append)
    return path


def test_nominal_file_is_read_and_the_watchdog_stops_a_silent_logic(image, tmp_path):
    status, out = run(image, tmp_path, NOMINAL)
    assert status != 0
    assert "no VALID for 64 cycles" in out


@pytest.mark.parametrize("replace, append, message", [
    (None, "sampler_delay_s = 1e-12\n", "unknown parameter sampler_delay_s"),
    (("vref_decap_f = 415e-12\n", ""), "", "parameter vref_decap_f is missing"),
    (("cap_n_7b_f =", "cap_n_7b_f"), "", "not a `name = value` line"),
    (("comp_tau_s = 0.15e-9", "comp_tau_s = 0.15 ns"), "", "value of comp_tau_s is not a number"),
    (None, "temp_c = 105\n", "parameter temp_c given twice"),
    (("driver_tau_s = 0.2e-9", "driver_tau_s = -0.2e-9"), "", "must not be negative"),
])
def test_bad_parameter_file_stops_the_run(image, tmp_path, replace, append, message):
    status, out = run(image, tmp_path, edited(tmp_path, replace, append))
    assert status != 0
    assert message in out


def test_missing_parameter_file_stops_the_run(image, tmp_path):
    status, out = run(image, tmp_path, tmp_path / "absent.txt")
    assert status != 0
    assert "cannot be opened" in out


@pytest.mark.parametrize("plusargs, message", [
    (dict(seed="seven"), "does not read NAME-NUMBER"),
    (dict(input="square"), "unknown input square"),
    (dict(settle_fraction=1.5), "+settle_fraction must lie in (0, 1]"),
    (dict(noise=2), "+noise takes 0 or 1"),
])
def test_bad_run_settings_stop_the_run(image, tmp_path, plusargs, message):
    status, out = run(image, tmp_path, NOMINAL, **plusargs)
    assert status != 0
    assert message in out


def test_garbled_level_file_stops_the_run(image, tmp_path):
    levels = tmp_path / "levels.txt"
    levels.write_text("0.25\n0.5 V\n")
    status, out = run(image, tmp_path, NOMINAL, input="file", levels=levels)
    assert status != 0
    assert "not one input voltage" in out


def test_build_failure_is_reported(tmp_path):
    with pytest.raises(RuntimeError):
        model_run.build(tmp_path, logic=tmp_path / "absent.sv")


def test_nominal_set_says_what_it_is():
    first = NOMINAL.read_text().splitlines()[0]
    assert first.startswith("#") and "hand-typed nominal" in first.lower()
    values = model_record.read_parameters(NOMINAL)
    units = [values[f"cap_p_{step}a_f"] / 4.1e-15 for step in range(1, 10)]
    assert units == pytest.approx([96, 64, 40, 24, 16, 8, 4, 2, 1])
    assert values["cp_p_f"] + values["cap_p_term_f"] == pytest.approx(16 * 4.1e-15)
