"""Converter bench measurement"""

from pathlib import Path

import numpy as np
import pytest

from agasar import codes, converter_bench, waveform

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 256e6
VDD = 1.2


def synthetic_run(inputs, reported, threshold=0.4, aperture=0.3e-9):
    """A run whose switches open aperture after each cycle-4 clock edge and report the given codes."""
    step = 10e-12
    frame = 16 * PERIOD
    time = np.arange(0, (len(inputs) + 1) * frame + 2 * PERIOD, step)
    table = {"time": time}
    clock = ((time % PERIOD) < PERIOD / 2) * VDD
    table["v(clk)"] = clock
    sample_edges = np.array([4 * PERIOD + index * frame for index in range(len(inputs))]) + aperture
    level = np.zeros_like(time)
    for index, value in enumerate(inputs):
        level[time >= (sample_edges[index] - 10 * PERIOD if index else 0)] = value
    table["v(vinp)"] = 0.6 + level / 2
    table["v(vinn)"] = 0.6 - level / 2
    table["v(inp_source)"] = table["v(vinp)"]
    table["v(inn_source)"] = table["v(vinn)"]
    for gate, source in converter_bench.SIDES:
        tracking = np.zeros_like(time, dtype=bool)
        for edge in sample_edges:
            tracking |= (time > edge - 4 * PERIOD) & (time < edge)
        table[gate] = table[source] + np.where(tracking, VDD, 0.0)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in converter_bench.BITS}
    for index, code in enumerate(reported):
        start = sample_edges[index] - aperture + 12 * PERIOD
        window = (time >= start) & (time < start + PERIOD)
        valid[window] = VDD
        later = time >= start
        for position, name in enumerate(converter_bench.BITS):
            bits[name][later] = VDD * ((code >> (9 - position)) & 1)
    table["v(valid)"] = valid
    table.update(bits)
    return table


def test_codes_and_errors_at_the_sampling_instant():
    inputs = [-0.9, 0.0, 0.5, 0.9]
    table = synthetic_run(inputs, [51, 514, 767, 972])
    result = converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)
    assert list(result["codes"]) == [51, 514, 767, 972]
    assert list(result["error"]) == [0, 2, -1, 0]
    assert np.allclose(result["input"], inputs)
    assert np.allclose(result["aperture"], 0.3e-9, atol=20e-12)


def test_worst_error_is_found_in_either_order(capsys):
    for reported in ([514, 509], [509, 514]):
        table = synthetic_run([0.0, 0.0], reported)
        converter_bench.report(converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4), 0)
        assert "max_code_error_lsb = 3" in capsys.readouterr().out


def test_skipped_conversion_is_not_judged(capsys):
    table = synthetic_run([0.0, 0.0], [600, 512])
    converter_bench.report(converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4), 1)
    out = capsys.readouterr().out
    assert "max_code_error_lsb = 0" in out
    assert "conversions = 1" in out


def test_run_without_valid_fails():
    table = synthetic_run([0.0], [512])
    table["v(valid)"][:] = 0
    with pytest.raises(ValueError):
        converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)


def test_bit_between_levels_fails():
    table = synthetic_run([0.0], [512])
    table["v(dout3)"][:] = VDD / 2
    with pytest.raises(ValueError):
        converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        waveform.read_table(CASES / "converter_garbled.txt")
    with pytest.raises(FileNotFoundError):
        waveform.read_table(CASES / "converter_missing.txt")


def test_crossings_find_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(waveform.crossings(time, signal, 0.25, "rise"), [0.25])
    assert np.allclose(waveform.crossings(time, signal, 0.25, "fall"), [2.75])
    with pytest.raises(ValueError):
        waveform.crossings(time, signal, 0.25, "up")


def moving_run(signal, conversions, instant, lag, aperture=0.7e-9):
    """A run on a moving input whose codes are ideal at instant after each cycle-4 edge and whose top plates lag by lag."""
    step = 10e-12
    frame = 16 * PERIOD
    time = np.arange(0, (conversions + 1) * frame + 2 * PERIOD, step)
    table = {"time": time, "v(clk)": ((time % PERIOD) < PERIOD / 2) * VDD}
    edges = np.array([4 * PERIOD + index * frame for index in range(conversions)])
    table["v(inp_source)"] = 0.6 + signal(time) / 2
    table["v(inn_source)"] = 0.6 - signal(time) / 2
    table["v(vinp)"], table["v(vinn)"] = table["v(inp_source)"], table["v(inn_source)"]
    table["v(xadc.top_p)"] = 0.6 + signal(time - lag) / 2
    table["v(xadc.top_n)"] = 0.6 - signal(time - lag) / 2
    for gate, source in converter_bench.SIDES:
        tracking = np.zeros_like(time, dtype=bool)
        for edge in edges:
            tracking |= (time > edge - 4 * PERIOD + aperture) & (time < edge + aperture)
        table[gate] = table[source] + np.where(tracking, VDD, 0.0)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in converter_bench.BITS}
    reported = codes.ideal_code(signal(edges + instant), 1.0)
    for edge, code in zip(edges, reported):
        start = edge + 12 * PERIOD
        valid[(time >= start) & (time < start + PERIOD)] = VDD
        for position, name in enumerate(converter_bench.BITS):
            bits[name][time >= start] = VDD * ((int(code) >> (9 - position)) & 1)
    table["v(valid)"] = valid
    table.update(bits)
    return table


def sine(time):
    return 0.95 * np.sin(2 * np.pi * 1e6 * time + 0.3)


def test_effective_instant_removes_the_slope_error(capsys):
    print("converting a sine whose codes are ideal 0.45 ns after the clock edge")
    table = moving_run(sine, 8, 0.45e-9, 0.25e-9)
    result = converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4, 0.45e-9)
    assert np.all(result["error"] == 0)
    assert np.max(np.abs(result["error_at_edge"])) >= 1
    converter_bench.report(result, 0)
    out = capsys.readouterr().out
    assert "max_code_error_lsb = 0" in out
    assert "effective_instant_ns = 0.4500" in out
    assert "clock_to_gate_ns = 0.70" in out


def test_gate_instant_is_the_default():
    print("taking the ideal at the gate without an effective instant")
    table = moving_run(sine, 8, 0.7e-9, 0.0)
    result = converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)
    assert result["instant"] is None
    assert np.all(np.abs(result["error"]) <= 1)


def test_rc_lag_of_the_top_plates(capsys):
    for lag in (0.25e-9, 0.6e-9):
        print(f"lagging the top plates by {lag * 1e9} ns")
        table = moving_run(sine, 8, 0.45e-9, lag)
        result = converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)
        assert result["lag"] == pytest.approx(lag, rel=0.02)
        converter_bench.report(result, 0)
        assert f"rc_lag_ns = {lag * 1e9:.2f}" in capsys.readouterr().out


def test_rc_lag_needs_a_moving_input():
    print("fitting the lag on DC levels")
    table = synthetic_run([-0.5, 0.5], [256, 768])
    table["v(xadc.top_p)"] = table["v(vinp)"]
    table["v(xadc.top_n)"] = table["v(vinn)"]
    assert converter_bench.measure(table, VDD, 1.0, PERIOD, 0.4)["lag"] is None
