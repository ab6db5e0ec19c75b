"""Verilator build of the real-number model against Icarus"""

import os
import subprocess

import pytest

from agasar import model_record, model_run

from test_model import CASES, NOMINAL, edited

SINE_FREQUENCY = 7799815.594448044


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("icarus"), logic=model_run.LOGIC)


@pytest.fixture(scope="module")
def verilator():
    """The Makefile's build; a missing or stale one fails here."""
    return model_run.verilated()


def both_runs(icarus, verilator, folder, **plusargs):
    """Records and printed figures of one run in each simulator."""
    results = []
    for name, image in (("icarus", icarus), ("verilator", verilator)):
        out = folder / f"{name}.txt"
        printed, _ = model_run.run(image, folder / f"{name}.log", out=out, **plusargs)
        results.append((out.read_text(), model_run.model_figures(printed)))
    return results


@pytest.mark.parametrize("noise, amplitude, extra", [
    (1, 0.944, {}),
    (0, 1.02, {}),
    (0, 1.02, dict(settle_fraction=0.5, vref_hold_decision=5)),
])
def test_simulators_give_the_same_sine_record(icarus, verilator, tmp_path, noise, amplitude, extra):
    print(f"256 conversions of a sine at {amplitude} V, noise {noise}, {extra or 'default settings'}, in both simulators")
    (first, first_figures), (second, second_figures) = both_runs(
        icarus, verilator, tmp_path, params=NOMINAL, input="sine", amplitude_v=amplitude,
        frequency_hz=SINE_FREQUENCY, samples=256, seed="agree-1", noise=noise, **extra)
    assert first == second
    assert first_figures == second_figures

    # The record is a real conversion, not an empty or constant one
    codes = model_record.read_record(tmp_path / "icarus.txt")["code"]
    assert codes.size == 256 and codes.min() < 100 and codes.max() > 900


def test_simulators_give_the_same_level_record(icarus, verilator, tmp_path):
    print("shorted input with four trip points, noise off, in both simulators")
    levels = tmp_path / "levels.txt"
    levels.write_text("0\n0.25\n-0.5\n.125\n")
    offsets = tmp_path / "offsets.txt"
    offsets.write_text("5e-3\n-5E-3\n0\n+1e-3\n")
    (first, _), (second, _) = both_runs(icarus, verilator, tmp_path, params=NOMINAL, input="file", levels=levels,
                                        offsets=offsets, noise=0)
    assert first == second
    assert model_record.read_record(tmp_path / "icarus.txt")["code"][0] == 509


@pytest.mark.parametrize("value", ["0.15 ns", "0.15ns", ".", "1e", "e5", "+", "1;", "x1"])
def test_garbled_value_stops_both_simulators(icarus, verilator, tmp_path, value):
    params = edited(tmp_path, ("comp_tau_s = 0.15e-9", f"comp_tau_s = {value}"))
    for image in (icarus, verilator):
        print(f"comp_tau_s = {value} in {image.name}")
        with pytest.raises(RuntimeError, match="value of comp_tau_s is not a number"):
            model_run.run(image, tmp_path / "run.log", params=params, input="sine", amplitude_v=0.5,
                          frequency_hz=1e6, samples=2, seed="test-1", out=tmp_path / "record.txt")


def test_number_forms_read_alike(icarus, verilator, tmp_path):
    print("the same values written as 0.15e-9, +1.5E-10 and .00000000015")
    records = []
    for index, value in enumerate(("0.15e-9", "+1.5E-10", ".00000000015")):
        params = edited(tmp_path, ("comp_tau_s = 0.15e-9", f"comp_tau_s = {value}"))
        for image in (icarus, verilator):
            out = tmp_path / f"record_{index}_{image.suffix or 'verilator'}.txt"
            model_run.run(image, tmp_path / "run.log", params=params, input="sine", amplitude_v=0.944,
                          frequency_hz=SINE_FREQUENCY, samples=32, seed="forms-1", out=out)
            records.append(out.read_text())
    assert len(set(records)) == 1


def test_stale_or_missing_build_is_refused(tmp_path):
    print("a Verilator build older than its source, and none at all")
    source = tmp_path / "agasar_model.sv"
    source.write_text("// model\n")
    image = tmp_path / "agasar_model"
    image.write_text("")
    os.utime(image, (1_000_000, 1_000_000))
    with pytest.raises(RuntimeError, match="older than"):
        model_run.verilated(image, [source])
    os.utime(image, None)
    os.utime(source, (1_000_000, 1_000_000))
    assert model_run.verilated(image, [source]) == image
    with pytest.raises(RuntimeError, match="not built"):
        model_run.verilated(tmp_path / "absent", [source])


def test_verilator_takes_only_the_project_logic(tmp_path):
    print("model_run --simulator verilator with other logic")
    with pytest.raises(ValueError, match="holds rtl/sar_logic.sv only"):
        model_run.main(["--params", str(NOMINAL), "--out", str(tmp_path), "--simulator", "verilator",
                        "--logic", str(CASES / "sar_logic_ports.sv")])


def test_fatal_run_is_an_error(verilator, tmp_path):
    print("a Verilator run without a parameter file")
    with pytest.raises(RuntimeError, match="cannot be opened"):
        model_run.run(verilator, tmp_path / "run.log", params=tmp_path / "absent.txt", input="sine",
                      amplitude_v=0.5, frequency_hz=1e6, samples=2, seed="test-1", out=tmp_path / "record.txt")
    result = subprocess.run([str(verilator), f"+params={tmp_path / 'absent.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
