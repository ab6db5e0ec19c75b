"""Effective sampling instant measurement"""

import numpy as np
import pytest

from agasar import aperture, converter_bench

PERIOD = 1 / 256e6
VDD = 1.2
FRAME = 16 * PERIOD
SLOPE = 6e6
GAIN = 0.9697
OFFSET = -2e-3


def ramp_run(instant, levels=(None, None, 0.25, -0.25), gate_delay=0.7e-9, falling_shift=0.0):
    """Conversions on a rising ramp, a falling ramp and DC levels (None marks a ramp), held at instant after the edge."""
    step = 10e-12
    time = np.arange(0, (len(levels) + 1) * FRAME, step)
    edges = np.array([4 * PERIOD + index * FRAME for index in range(len(levels))])
    source = np.zeros_like(time)
    held = np.zeros_like(time)
    tracking = np.zeros_like(time, dtype=bool)
    ramps = 0
    for index, (edge, level) in enumerate(zip(edges, levels)):
        window = (time >= edge - 4 * PERIOD) & (time < edge + 12 * PERIOD)
        if level is None:
            sign = 1 if ramps % 2 == 0 else -1
            ramps += 1
            source[window] = sign * SLOPE * (time[window] - edge - 0.5e-9)
            shift = falling_shift if sign < 0 else 0.0
            value = sign * SLOPE * (edge + instant + shift - edge - 0.5e-9)
        else:
            source[window] = level
            value = level
        tracking |= (time >= edge - 4 * PERIOD) & (time < edge + gate_delay)
        hold = (time >= edge + gate_delay) & (time < edge + 12 * PERIOD)
        held[hold] = GAIN * value + OFFSET
    held = np.where(tracking, source, held)
    table = {"time": time, "v(clk)": ((time % PERIOD) < PERIOD / 2) * VDD}
    table["v(xadc.clkc)"] = np.zeros_like(time)
    for edge in edges:
        for k in range(1, 12):
            rise = edge + k * PERIOD + 0.1e-9
            table["v(xadc.clkc)"][(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    table["v(inp_source)"], table["v(inn_source)"] = 0.6 + source / 2, 0.6 - source / 2
    table["v(vinp)"], table["v(vinn)"] = table["v(inp_source)"], table["v(inn_source)"]
    table["v(xadc.top_p)"], table["v(xadc.top_n)"] = 0.6 + held / 2, 0.6 - held / 2
    for gate, side in converter_bench.SIDES:
        table[gate] = table[side] + np.where(tracking, VDD, 0.0)
    return table


def test_known_instant_is_found(capsys):
    for instant in (0.45e-9, 0.2e-9):
        print(f"holding the ramps at {instant * 1e9} ns after the clock edge")
        ramps, gain, offset = aperture.effective_instants(ramp_run(instant), VDD, 0.4)
        assert gain == pytest.approx(GAIN, rel=1e-4)
        assert offset == pytest.approx(OFFSET, abs=1e-6)
        assert [entry["slope"] > 0 for entry in ramps] == [True, False]
        for entry in ramps:
            assert entry["instant"] - entry["edge"] == pytest.approx(instant, abs=2e-12)
        aperture.report(ramps, gain, offset)
        out = capsys.readouterr().out
        assert f"effective_instant_ns = {instant * 1e9:.4f}" in out
        assert "clock_to_gate_ns = 0.70" in out


def test_rising_and_falling_are_told_apart(capsys):
    print("holding the falling ramp 0.1 ns later than the rising one")
    ramps, gain, offset = aperture.effective_instants(ramp_run(0.4e-9, falling_shift=0.1e-9), VDD, 0.4)
    aperture.report(ramps, gain, offset)
    out = capsys.readouterr().out
    assert "effective_instant_rising_ns = 0.4000" in out
    assert "effective_instant_falling_ns = 0.5000" in out
    assert "effective_instant_ns = 0.4500" in out


def test_dc_levels_in_either_order():
    print("swapping the DC levels")
    first = aperture.effective_instants(ramp_run(0.3e-9, (None, None, 0.25, -0.25)), VDD, 0.4)
    second = aperture.effective_instants(ramp_run(0.3e-9, (None, None, -0.25, 0.25)), VDD, 0.4)
    assert first[1] == pytest.approx(second[1], rel=1e-6)
    assert first[2] == pytest.approx(second[2], abs=1e-9)


def test_one_dc_level_is_not_enough():
    print("leaving one DC level for the gain")
    with pytest.raises(ValueError, match="DC conversions"):
        aperture.effective_instants(ramp_run(0.3e-9, (None, None, 0.25)), VDD, 0.4)


def test_no_ramp_fails():
    print("converting DC levels only")
    with pytest.raises(ValueError, match="moving input"):
        aperture.effective_instants(ramp_run(0.3e-9, (0.1, 0.25, -0.25)), VDD, 0.4)


def test_missing_top_plate_fails():
    print("dropping the N top plate")
    table = ramp_run(0.3e-9)
    del table["v(xadc.top_n)"]
    with pytest.raises(ValueError, match="lacks"):
        aperture.effective_instants(table, VDD, 0.4)


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    print("running the post script on a garbled table")
    (tmp_path / "adc_aperture.txt").write_text("time v(clk)\n0 0\n1e-9 zero\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert aperture.main(["adc_aperture.txt"]) == 1
    assert "unreadable row" in capsys.readouterr().err
