"""Parameter file and run settings of the real-number model"""

import math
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
    (("control_delay_s = 0.87e-9\n", ""), "", "parameter control_delay_s is missing"),
    (None, "control_delay_s = 1e-9\n", "parameter control_delay_s given twice"),
    (("control_delay_s = 0.87e-9", "control_delay_s = 1.96e-9"), "", "control_delay_s must lie within half"),
    (("control_delay_s = 0.87e-9", "control_delay_s = -0.1e-9"), "", "control_delay_s must lie within half"),
    (("cp_pn_f = 0", "cp_pn_f = -1e-15"), "", "cp_pn_f must not be negative"),
    (("cp_pn_f = 0", "cp_pn_f = 50e-15"), "", "must lie within each side's C_p"),
    (("cp_pn_f = 0\n", ""), "", "parameter cp_pn_f is missing"),
    (("bottom_rise_3_f = 0", "bottom_rise_3_f = -1e-15"), "", "must not give VREF charge"),
    (("bottom_fall_3_f = 0", "bottom_fall_3_f = -1e-15"), "", "must not give VREF charge"),
    (("bottom_fall_10_f = 0\n", ""), "", "parameter bottom_fall_10_f is missing"),
    (("vref_leak_a = 0", "vref_leak_a = -1e-6"), "", "vref_leak_a must not be negative"),
    (("vref_leak_a = 0", "vref_leak_a = 0.03"), "", "must leave VREF above zero"),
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
    (dict(vref_hold_decision=12), "+vref_hold_decision takes 0 (never) or a decision from 1 to 11"),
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
    assert values["control_delay_s"] == 0.87e-9


# Runs through the real logic

LOGIC = model_run.ROOT / "rtl" / "sar_logic.sv"
HALF_PERIOD = 3.906e-9 / 2
DRIVER_TAU = 0.2e-9


@pytest.fixture(scope="module")
def converter(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("converter"), logic=LOGIC)


def shorted_run(converter, folder, params, offsets=None, **plusargs):
    """Conversions of a shorted input, one per comparator offset, noise off."""
    offsets = offsets or [0.0] * 4
    levels = folder / "levels.txt"
    levels.write_text("0\n" * len(offsets))
    trips = folder / "offsets.txt"
    trips.write_text("".join(f"{value!r}\n" for value in offsets))
    printed, _ = model_run.run(converter, folder / "run.log", params=params, input="file", levels=levels,
                               offsets=trips, noise=0, out=folder / "record.txt", **plusargs)
    return model_record.read_record(folder / "record.txt"), model_run.model_figures(printed)


@pytest.mark.parametrize("delay", [0.0, 0.87e-9, 1.3e-9])
def test_plate_error_follows_the_control_delay(converter, tmp_path, delay):
    print(f"plate error at decision 5 with the plates switched {delay} s after the edge")
    params = tmp_path / "params.txt"
    params.write_text(NOMINAL.read_text().replace("vref_source_ohm = 50", "vref_source_ohm = 0")
                      .replace("control_delay_s = 0.87e-9", f"control_delay_s = {delay!r}"))
    _, figures = shorted_run(converter, tmp_path, params)

    # Step 4 (48 LSB) is the largest one still settling at a decision without redundancy
    expected = 48 * math.exp(-(HALF_PERIOD - delay) / DRIVER_TAU)
    assert figures["plate_error_max_lsb"] == pytest.approx(expected, rel=0.02)
    assert figures["plate_error_worst_decision"] == 5


def test_comparator_offsets_move_the_shorted_code(converter, tmp_path):
    print("shorted input with trip points of +5 mV, -5 mV, 0 and +1 mV")
    record, _ = shorted_run(converter, tmp_path, NOMINAL, [5e-3, -5e-3, 0.0, 1e-3])

    # A trip point above zero reads the input as negative, 1.8975 mV of top plate a code
    assert list(record["code"][[0, 1, 3]]) == [509, 514, 511]


@pytest.mark.parametrize("text, message", [("0.001\n0.002\n", "2 comparator offsets for 4 conversions"),
                                           ("0.001\n2 mV\n0\n0\n", "not one comparator offset")])
def test_bad_offset_file_stops_the_run(image, tmp_path, text, message):
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n" * 4)
    offsets = tmp_path / "offsets.txt"
    offsets.write_text(text)
    status, out = run(image, tmp_path, NOMINAL, input="file", levels=levels, offsets=offsets)
    assert status != 0
    assert message in out


def test_held_reference_stops_the_climb(converter, tmp_path):
    print("VREF over decisions 5 to 11, connected and held")
    _, connected = shorted_run(converter, tmp_path, NOMINAL)
    _, held = shorted_run(converter, tmp_path, NOMINAL, vref_hold_decision=5)

    # Held, the small steps only draw from the decoupling, at most 0.1 pC on 415 pF
    assert connected["vref_climb_mean_mv"] > 0.5
    assert -0.35 < held["vref_climb_mean_mv"] < 0.0
    assert held["vref_drop_mean_mv"] > connected["vref_drop_mean_mv"]


def test_model_figures_must_all_be_printed():
    print("reading the closing figures of a run")
    text = "".join(f"{name} = 1.5\n" for name in model_run.MODEL_FIGURES)
    assert model_run.model_figures(text)["plate_error_max_lsb"] == 1.5
    with pytest.raises(RuntimeError, match="printed no vref_drop_mean_mv"):
        model_run.model_figures(text.replace("vref_drop_mean_mv = 1.5\n", ""))
    with pytest.raises(RuntimeError, match="nan"):
        model_run.model_figures(text.replace("plate_error_max_lsb = 1.5", "plate_error_max_lsb = nan"))


def test_settings_replace_only_known_keys(tmp_path):
    print("overriding control_delay_s, and a key the file does not hold")
    path, values = model_run.overridden(NOMINAL, ["control_delay_s=1.3e-9"], tmp_path)
    assert values["control_delay_s"] == 1.3e-9
    assert model_record.read_parameters(path)["control_delay_s"] == 1.3e-9
    for setting in ("control_delay=1e-9", "control_delay_s", "control_delay_s=fast"):
        with pytest.raises(ValueError):
            model_run.overridden(NOMINAL, [setting], tmp_path)


def level_run(converter, folder, params, levels):
    """Codes and closing figures for DC levels, noise off."""
    path = folder / "levels.txt"
    path.write_text("".join(f"{level!r}\n" for level in levels))
    printed, _ = model_run.run(converter, folder / "run.log", params=params, input="file", levels=path, noise=0,
                               out=folder / "record.txt")
    return model_record.read_record(folder / "record.txt"), model_run.model_figures(printed)


@pytest.mark.parametrize("coupling_units", [2, 4])
def test_top_plate_coupling_raises_the_gain(converter, tmp_path, coupling_units):
    print(f"{coupling_units} units between the top plates, out of the 11 units of C_p")
    levels = [-0.9, 0.0009765625, 0.9]
    coupled = edited(tmp_path, ("cp_pn_f = 0", f"cp_pn_f = {coupling_units * 4.1e-15!r}"))
    plain, _ = level_run(converter, tmp_path, NOMINAL, levels)
    record, _ = level_run(converter, tmp_path, coupled, levels)

    # The plates move apart, so the coupling charges twice and the 511 sampled units gain it once more
    change = record["code"] - plain["code"]
    expected = 0.9 / (2 / 1024) * coupling_units / 511
    assert change[1] == 0
    assert expected - 1 <= change[2] <= expected + 1 and -expected - 1 <= change[0] <= -expected + 1


def test_comparator_skew_follows_the_plates_at_vref(converter, tmp_path):
    print("trip point 4 mV lower with side N's whole array at VREF, levels near both ends and mid scale")
    levels = [-0.9, 0.0009765625, 0.9]
    plain, _ = level_run(converter, tmp_path, NOMINAL, levels)
    record, _ = level_run(converter, tmp_path, edited(tmp_path, ("comp_skew_v = 0.0", "comp_skew_v = 4e-3")), levels)

    # Near +0.9 V side P holds about 0.9 of its array less at VREF than side N, so the trip point falls
    # by about 3.6 mV, 1.9 codes of 1.8975 mV, and near -0.9 V it rises by as much
    change = record["code"] - plain["code"]
    assert 1 <= change[2] <= 3 and -3 <= change[0] <= -1
    assert abs(change[1]) <= 1


@pytest.mark.parametrize("rise, fall", [(100e-15, 0.0), (100e-15, -50e-15)])
def test_bottom_plate_charge_adds_to_the_reference_current(converter, tmp_path, rise, fall):
    print(f"step-1 plates drawing {rise} F rising and {fall} F falling beyond their coupling")
    levels = [-0.5, 0.25, 0.5, -0.25] * 4
    params = edited(tmp_path, ("bottom_rise_1_f = 0", f"bottom_rise_1_f = {rise!r}"))
    params.write_text(params.read_text().replace("bottom_fall_1_f = 0", f"bottom_fall_1_f = {fall!r}"))
    _, plain = level_run(converter, tmp_path, NOMINAL, levels)
    _, loaded = level_run(converter, tmp_path, params, levels)

    # One step-1 half of a side rises at decision 1 and one at the return to tracking, 1 V each
    expected = 2 * (rise + fall) * 1.0 / (16 * 3.906e-9) * 1e6
    assert loaded["reference_current_ua"] - plain["reference_current_ua"] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("leak", [10e-6, 20e-6])
def test_decoupling_leakage_lowers_the_reference(converter, tmp_path, leak):
    print(f"decoupling leaking {leak} A behind 50 ohm")
    levels = [-0.5, 0.25, 0.5, -0.25] * 2
    _, plain = level_run(converter, tmp_path, NOMINAL, levels)
    _, leaking = level_run(converter, tmp_path, edited(tmp_path, ("vref_leak_a = 0", f"vref_leak_a = {leak!r}")),
                           levels)

    # The leakage is a steady current, so VREF rests 50 ohm times it lower
    assert leaking["vref_drop_mean_mv"] - plain["vref_drop_mean_mv"] == pytest.approx(50 * leak * 1e3, rel=0.02)
    assert leaking["reference_current_ua"] - plain["reference_current_ua"] == pytest.approx(leak * 1e6, rel=0.02)
