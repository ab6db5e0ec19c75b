"""DC-level converter bench with the model on the same inputs"""

import os
import stat

import numpy as np
import pytest

from agasar import adc_dc
from agasar import characterise as charz
from agasar import codes, converter_bench, model_agreement
from test_converter_bench import PERIOD, VDD, synthetic_run

CASES = model_agreement.model_run.ROOT / "tests" / "cases"
DECK = """agasar DC levels
.include ../spice/agasar.spice
.param vdd=1.2 vref=1.0
.param period=3.90625n edge=50p
.param tstop={frame0 + 12*16*period}
vdda vdda 0 {vdd}
.tran 20p {tstop} uic
.control
run
.endc
.end
"""


def test_command_deck_takes_signoff_models_and_the_filled_in_top():
    print("command deck from a bench deck")
    lines = adc_dc.command_deck(DECK, "/run/header.spice", "/run/cells.spice", "/kit/stdcells.spice",
                                "/run/agasar_top.spice").splitlines()
    assert lines[0] == "agasar DC levels"
    assert lines[1:5] == [".include /run/header.spice", ".include /run/cells.spice", ".include /kit/stdcells.spice",
                          ".include /run/agasar_top.spice"]
    assert ".param period=3.90625n edge=50p" in lines
    assert ".param tstop={frame0 + 12*16*period}" in lines
    assert not any("vdd=1.2" in line or "vref=1.0" in line for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "vdda vdda 0 {vdd}" in lines


def test_bench_deck_is_read_with_one_thread():
    print("benches/adc_dc.sp as the command writes it")
    text = adc_dc.command_deck(adc_dc.DECK.read_text(), "h", "n", "s", "t")
    assert text.count("set num_threads=1") == 1
    assert "wrdata adc_dc.txt" in text
    assert ".include t" in text and "spice/agasar.spice" not in text


@pytest.mark.parametrize("broken, message", [
    (DECK.replace(".include ../spice/agasar.spice\n", ""), "does not include"),
    (DECK.replace(".include ../spice/agasar.spice\n", ".include ../spice/agasar.spice\n" * 2), "twice"),
    (DECK.replace(".param vdd", ".lib /kit/models.lib tt\n.param vdd"), "more than the top level"),
    (DECK.replace(".control\nrun\n.endc\n", ""), ".control blocks"),
    ("", "empty"),
])
def test_deck_of_another_form_fails(broken, message):
    print(f"garbled deck: {message}")
    with pytest.raises(charz.CharacterisationError, match=message):
        adc_dc.command_deck(broken, "h", "n", "s", "t")


def fake_ngspice(folder, body, status=0, table=None):
    """An ngspice on PATH that prints body, copies table to adc_dc.txt and exits with status."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    copy = f"cp {table} adc_dc.txt\n" if table else ""
    script.write_text(f"#!/bin/sh\n{copy}cat <<'EOF'\n{body}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def write_table(path, table):
    names = list(table)
    with path.open("w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([table[name] for name in names]), fmt="%.9e")


def signoff_environment(monkeypatch, folder):
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VREF": "1.0"}.items():
        monkeypatch.setenv(name, value)


INPUTS = [-0.9, 0.0, 0.5]
TRANSISTOR_CODES = [51, 514, 767]


@pytest.mark.parametrize("differences", [[1, -2, 0], [0, -2, 1], [2, 0, -1]])
def test_figures_of_both_runs_and_the_worst_difference(tmp_path, monkeypatch, capsys, differences):
    print(f"model codes off the transistor codes by {differences}")
    table = tmp_path / "synthetic.txt"
    write_table(table, synthetic_run(INPUTS, TRANSISTOR_CODES))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "No. of Data Rows : 3", table=table))
    signoff_environment(monkeypatch, tmp_path)
    nominal = charz.read_parameters(CASES / "model_params_nominal.txt")
    monkeypatch.setattr(charz, "characterise", lambda corner, parts, unsimulated: nominal)
    model_codes = np.array(TRANSISTOR_CODES) + differences

    def model(folder, parameters, levels, logic):
        assert np.allclose(levels, INPUTS, atol=1e-6)
        return {"code": model_codes, "ideal_code": model_codes}

    monkeypatch.setattr(model_agreement, "convert_on_model", model)
    assert adc_dc.main([]) == 0
    out = capsys.readouterr().out
    assert "conversion 1: input +0.00000 V, code 514, error +2 LSB" in out
    assert "max_code_error_lsb = 2" in out
    assert f"transistors 514, model {514 + differences[1]}" in out
    assert f"model_diff_lsb = {max(abs(value) for value in differences)}" in out
    assert (tmp_path / "adc_dc.sp").is_file() and (tmp_path / "block_parameters.txt").is_file()


@pytest.mark.parametrize("body, status, with_table", [("Error: singular matrix", 0, True),
                                                       ("No. of Data Rows : 3", 1, True),
                                                       ("No. of Data Rows : 3", 0, False),
                                                       ("doAnalyses: TRAN:  Timestep too small", 0, True)])
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys, body, status, with_table):
    print(f"ngspice printing {body!r} with status {status}, table written: {with_table}")
    table = tmp_path / "synthetic.txt"
    write_table(table, synthetic_run(INPUTS, TRANSISTOR_CODES))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body, status, table if with_table else None))
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(charz, "characterise", lambda *arguments: pytest.fail("characterised after a failed run"))
    assert adc_dc.main([]) == 1
    assert "model_diff_lsb" not in capsys.readouterr().out


def test_garbled_table_exits_non_zero(tmp_path, monkeypatch, capsys):
    print("ngspice leaves a garbled table")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "No. of Data Rows : 3",
                                            table=CASES / "converter_garbled.txt"))
    signoff_environment(monkeypatch, tmp_path)
    assert adc_dc.main([]) == 1
    assert "max_code_error_lsb" not in capsys.readouterr().out


def test_outside_signoff_exits_non_zero(monkeypatch):
    print("no sign-off environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert adc_dc.main([]) == 1


def test_model_converts_the_given_levels_near_the_ideal_code(tmp_path):
    print("model on the nominal set, noise off, three levels")
    levels = [-0.9, 0.0009765625, 0.5]
    record = model_agreement.convert_on_model(tmp_path, CASES / "model_params_nominal.txt", levels)
    assert list(record["input_v"]) == pytest.approx(levels)
    assert np.max(np.abs(codes.code_error(record["code"], np.array(levels), 1.0))) <= 1
    assert list(record["code"][:1]) != list(record["code"][1:2])


def test_model_without_levels_fails(tmp_path):
    print("model given no level")
    with pytest.raises(RuntimeError):
        model_agreement.convert_on_model(tmp_path, CASES / "model_params_nominal.txt", [])
