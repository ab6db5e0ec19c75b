"""Decision timing measurement"""

from pathlib import Path

import numpy as np
import pytest

from agasar import codes, converter_bench, timing_review

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 256e6
VDD = 1.2
VREF = 1.0
RAMP = 20e-12
GATE = 30e-12
APERTURE = 0.3e-9
TRACK_DELAY = 0.6e-9
LEVELS = {"p": 0.55, "n": 0.65}
PLATES = [name for step in range(1, 11) for name in timing_review.plates(step)]


class Wave:
    """A piecewise-linear signal built from transitions in time order."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def move(self, centre, target, width=RAMP):
        self.points += [(centre - width / 2, self.level), (centre + width / 2, target)]
        self.level = target

    def dip(self, centre, depth, width=2 * RAMP):
        self.points += [(centre - width / 2, self.level), (centre, self.level - depth), (centre + width / 2, self.level)]


def resting(name, level):
    """Level of a bottom plate in the tracking state."""
    place = name[11:-1]
    if place in ("6a", "6b"):
        return level
    return VREF if place.endswith("a") or place == "10" else 0.0


def moving_plates(step, higher):
    """(plate, rail) pairs that switch when a step is decided."""
    if step == 10:
        return [("v(xadc.botp10)", 0.0)] if higher else [("v(xadc.botn10)", 0.0)]
    if higher:
        return [(f"v(xadc.botp{step}a)", 0.0), (f"v(xadc.botn{step}b)", VREF)]
    return [(f"v(xadc.botp{step}b)", VREF), (f"v(xadc.botn{step}a)", 0.0)]


def synthetic_run(decisions, latch=None, driver=None, residue=None, droop=None, regeneration=1.0e-9, step6_skew=10e-12, coupling=0.0,
                  common=None):
    """A run of len(decisions) conversions with the given timing; returns (table, frame start times)."""
    conversions = len(decisions)
    latch = latch or {}
    driver = driver or {}
    residue = residue or {}
    droop = droop or {}
    common = common or {}
    start = [2 * PERIOD + 16 * index * PERIOD for index in range(conversions + 1)]
    stop = start[-1] + 2 * PERIOD
    waves = {name: Wave(0.0) for name in ("v(xadc.clk_buf)", "v(xadc.clkc)", "v(xadc.outp)", "v(valid)")}
    waves["v(xadc.outn)"] = Wave(VDD)
    waves["v(vref)"] = Wave(VREF)
    for name in timing_review.REGENERATION:
        waves[name] = Wave(VDD)
    for side in "pn":
        waves[f"v(xadc.boost_{side})"] = Wave(LEVELS[side])
        waves[f"v(xadc.top_{side})"] = Wave(LEVELS[side])
    for name in PLATES:
        waves[name] = Wave(resting(name, LEVELS[name[10]]))
    for name in converter_bench.BITS:
        waves[name] = Wave(0.0)

    # Draw the clock
    edge = PERIOD
    while edge < stop:
        waves["v(xadc.clk_buf)"].move(edge, VDD)
        waves["v(xadc.clk_buf)"].move(edge + PERIOD / 2, 0.0)
        edge += PERIOD

    for index, bits in enumerate(decisions):
        cycle = start[index]

        # Track and sample on both sides
        sampled = {"p": cycle + 4 * PERIOD + APERTURE, "n": cycle + 4 * PERIOD + APERTURE + step6_skew}
        for side in "pn":
            gate = waves[f"v(xadc.boost_{side})"]
            gate.move(cycle + APERTURE, LEVELS[side] + VDD)
            gate.move(sampled[side] - 5e-12, LEVELS[side], width=30e-12)
            for name in timing_review.plates(6, side):
                waves[name].move(sampled[side] - 0.2e-9, LEVELS[side] - coupling, width=0.2e-9)

        # Release the step-6 halves on the cycle-4 falling edge
        release = cycle + 4.5 * PERIOD + TRACK_DELAY
        for name in timing_review.plates(6):
            waves[name].move(release, VREF if name.endswith("a)") else 0.0)

        # Compare, latch and switch each step
        for k, higher in enumerate(bits, start=1):
            rise = cycle + (4 + k) * PERIOD
            fall = rise + PERIOD / 2
            waves["v(xadc.clkc)"].move(rise + GATE, VDD)
            level = common.get((index, k), 0.6)
            waves["v(xadc.top_p)"].move(rise - 0.3e-9, level + 1e-3)
            waves["v(xadc.top_n)"].move(rise - 0.3e-9, level - 1e-3)
            winner = timing_review.REGENERATION[0 if higher else 1]
            waves[winner].move(rise + GATE + regeneration, 0.0)
            settled = rise + GATE + latch.get((index, k), 1.2e-9)
            high, low = ("v(xadc.outp)", "v(xadc.outn)") if higher else ("v(xadc.outn)", "v(xadc.outp)")
            if waves[high].level < VDD / 2:
                waves[low].move(settled - RAMP, 0.0)
                waves[high].move(settled, VDD)
            waves["v(xadc.clkc)"].move(fall + GATE, 0.0)
            waves[winner].move(fall + 2 * GATE, VDD)
            if k == 11:
                continue
            for name, rail in moving_plates(k, higher):
                error = residue.get((index, k), 0.2e-3)
                near = rail + error if rail == 0.0 else rail - error
                waves[name].move(fall + driver.get((index, k), 0.5e-9), near)
                waves[name].move(fall + PERIOD / 2 + 0.2e-9, rail)

        # Return every plate to its tracking state
        for name in PLATES:
            waves[name].move(cycle + 15.5 * PERIOD + 0.1e-9, resting(name, LEVELS[name[10]]))

        # Dip the reference at chosen comparisons
        for k in range(1, 12):
            if (index, k) in droop:
                waves["v(vref)"].dip(cycle + (4 + k) * PERIOD + GATE, droop[(index, k)])

        # Report the ideal code one frame later
        code = codes.ideal_code(LEVELS["p"] - LEVELS["n"], VREF)
        waves["v(valid)"].move(start[index + 1] + 0.3e-9, VDD)
        waves["v(valid)"].move(start[index + 1] + 0.3e-9 + PERIOD, 0.0)
        for position, name in enumerate(converter_bench.BITS):
            waves[name].move(start[index + 1] + 0.3e-9, VDD * ((int(code) >> (9 - position)) & 1))

    breaks = np.concatenate([np.array(wave.points)[:, 0] for wave in waves.values()])
    time = np.union1d(np.arange(0.0, stop, 20e-12), breaks[(breaks >= 0) & (breaks <= stop)])
    table = {"time": time}
    for name, wave in waves.items():
        points = np.array(wave.points)
        table[name] = np.interp(time, points[:, 0], points[:, 1])
    table["v(clk)"] = table["v(xadc.clk_buf)"]
    table["v(vinp)"] = np.full_like(time, LEVELS["p"])
    table["v(vinn)"] = np.full_like(time, LEVELS["n"])
    table["v(inp_source)"] = table["v(vinp)"]
    table["v(inn_source)"] = table["v(vinn)"]
    return table, start


BITS = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1], [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]]


def step6_expected(start, skew=10e-12):
    """The step-6 figure of a conversion starting at start, from the ramp geometry."""
    release = start + 4.5 * PERIOD + TRACK_DELAY - RAMP / 2
    parted = release + RAMP * 2 * timing_review.MOVEMENT / VREF
    return [parted - (start + 4 * PERIOD + APERTURE), parted - (start + 4 * PERIOD + APERTURE + skew)]


def test_figures_of_a_known_run(capsys):
    print("measuring a two-conversion run with known timing")
    latch = {(1, 2): 1.5e-9}
    driver = {(0, 3): 0.8e-9}
    residue = {(0, 4): 2e-3, (1, 1): 1e-3, (1, 7): -3e-3}
    droop = {(0, 3): 5e-3, (0, 7): 1.5e-3, (1, 5): 1e-3}
    table, start = synthetic_run(BITS, latch, driver, residue, droop)
    result = timing_review.measure(table, VDD, VREF, PERIOD, 0.4)

    # Conversion 0 holds the SR latch at decisions 4 and 6
    margin, output, regeneration = result[0]["latch"][1]
    assert margin == pytest.approx(PERIOD / 2 - GATE - 1.2e-9, abs=1e-12)
    assert output == "v(xadc.outn)"
    assert regeneration == pytest.approx(PERIOD / 2 - GATE - 1.0e-9, abs=1e-12)
    assert result[0]["latch"][3][0] is None
    assert result[1]["latch"][1][0] == pytest.approx(PERIOD / 2 - GATE - 1.5e-9, abs=1e-12)
    assert result[1]["latch"][1][1] == "v(xadc.outp)"

    # Driver delay and plate distance, signed, with the half's own units
    assert result[0]["steps"][2][0] == pytest.approx(0.8e-9, abs=1e-12)
    delay, plate, distance, lsb = result[0]["steps"][3]
    assert delay == pytest.approx(0.5e-9, abs=1e-12)
    assert distance == pytest.approx(2e-3, abs=1e-9)
    assert lsb == pytest.approx(2e-3 * 24 / VREF, abs=1e-9)
    assert result[1]["steps"][0][3] == pytest.approx(1e-3 * 96 / VREF, abs=1e-9)
    assert result[1]["steps"][6][3] == pytest.approx(-3e-3 * 4 / VREF, abs=1e-9)

    # The reference dip at decision 3 lies before the window of decisions 5 to 11
    assert result[0]["vref"][2] == pytest.approx(VREF - 5e-3, abs=1e-9)
    assert result[0]["droop"] == pytest.approx(1.5e-3, abs=1e-9)
    assert result[1]["droop"] == pytest.approx(1e-3, abs=1e-9)

    assert np.allclose(result[0]["step6"], step6_expected(start[0]), atol=0.1e-12)

    timing_review.report(result)
    out = capsys.readouterr().out
    assert f"latch_margin_min_ns = {(PERIOD / 2 - GATE - 1.5e-9) * 1e9:.4f}" in out
    assert "comp_delay_max_ns = 1.5000" in out
    assert "driver_delay_max_ns = 0.8000" in out
    assert "plate_error_max_lsb = 0.0960" in out
    assert "plate_error_late_max_lsb = 0.0480" in out
    assert "vref_droop_max_mv = 1.5000" in out
    assert f"step6_after_sampling_ns = {min(step6_expected(start[0])) * 1e9:.4f}" in out


def test_worst_is_found_in_either_order():
    print("swapping the conversion that holds each worst value")
    figures = []
    for first, second in ((0, 1), (1, 0)):
        table, _ = synthetic_run(
            [BITS[0], BITS[0]],
            latch={(first, 3): 1.7e-9},
            driver={(second, 5): 0.9e-9},
            residue={(first, 2): -4e-3},
            droop={(second, 9): 2.5e-3},
        )
        figures.append(timing_review.summary(timing_review.measure(table, VDD, VREF, PERIOD, 0.4)))
    assert figures[0] == pytest.approx(figures[1], abs=1e-6)
    assert figures[0]["latch_margin_min_ns"] == pytest.approx((PERIOD / 2 - GATE - 1.7e-9) * 1e9, abs=1e-3)
    assert figures[0]["comp_delay_max_ns"] == pytest.approx(1.7, abs=1e-3)
    assert figures[0]["driver_delay_max_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures[0]["plate_error_max_lsb"] == pytest.approx(4e-3 * 64, abs=1e-6)
    assert figures[0]["vref_droop_max_mv"] == pytest.approx(2.5, abs=1e-6)


def test_late_latch_gives_a_negative_margin():
    print("latching 0.1 ns after the falling edge")
    table, _ = synthetic_run(BITS, latch={(0, 5): PERIOD / 2 - GATE + 0.1e-9})
    figures = timing_review.summary(timing_review.measure(table, VDD, VREF, PERIOD, 0.4))
    assert figures["latch_margin_min_ns"] == pytest.approx(-0.1, abs=1e-3)


def test_step6_moving_before_sampling_is_negative():
    print("releasing the N-side switch 0.4 ns after the step-6 drivers move")
    table, start = synthetic_run(BITS, step6_skew=TRACK_DELAY + PERIOD / 2 + 0.4e-9 - APERTURE)
    result = timing_review.measure(table, VDD, VREF, PERIOD, 0.4)
    assert result[0]["step6"][1] < 0
    assert timing_review.summary(result)["step6_after_sampling_ns"] < 0


def test_turn_off_coupling_is_not_a_driver_movement():
    print("moving both step-6 halves 10 mV together as the switch opens")
    table, start = synthetic_run(BITS[:1], coupling=10e-3)
    result = timing_review.measure(table, VDD, VREF, PERIOD, 0.4)
    assert np.allclose(result[0]["step6"], step6_expected(start[0]), atol=0.1e-12)
    assert min(result[0]["step6_plate"]) < 0


@pytest.mark.parametrize("name", ["v(xadc.botn7b)", "v(xadc.clkc)", "v(vref)", "v(xadc.xcomparator.rgn)", "v(xadc.top_n)"])
def test_missing_column_raises(name):
    print(f"dropping {name}")
    table, _ = synthetic_run(BITS[:1])
    del table[name]
    with pytest.raises(ValueError, match="lacks"):
        timing_review.measure(table, VDD, VREF, PERIOD, 0.4)


def test_non_finite_column_raises():
    print("writing nan into a bottom plate")
    table, _ = synthetic_run(BITS[:1])
    table["v(xadc.botp3a)"][100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        timing_review.measure(table, VDD, VREF, PERIOD, 0.4)


def test_unresolved_comparator_raises():
    print("holding both regeneration nodes high")
    table, _ = synthetic_run(BITS[:1])
    for name in timing_review.REGENERATION:
        table[name][:] = VDD
    with pytest.raises(ValueError, match="never resolved"):
        timing_review.measure(table, VDD, VREF, PERIOD, 0.4)


def test_stuck_step_raises():
    print("holding the step-2 plates at their rails")
    table, _ = synthetic_run(BITS[:1])
    for name in timing_review.plates(2):
        table[name][:] = resting(name, 0.6)
    with pytest.raises(ValueError, match="step 2"):
        timing_review.measure(table, VDD, VREF, PERIOD, 0.4)


def test_missing_decision_raises():
    print("removing the last comparator clock pulse")
    table, start = synthetic_run(BITS[:1])
    late = table["time"] > start[0] + 15 * PERIOD
    table["v(xadc.clkc)"][late] = 0.0
    with pytest.raises(ValueError, match="CLKC"):
        timing_review.measure(table, VDD, VREF, PERIOD, 0.4)


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def test_main_prints_figures_and_codes(tmp_path, monkeypatch, capsys):
    print("running the post script on a written table")
    table, _ = synthetic_run(BITS)
    write_table(tmp_path / "adc_timing.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert timing_review.main(["adc_timing.txt"]) == 0
    out = capsys.readouterr().out
    assert "step6_after_sampling_ns = " in out
    assert "max_code_error_lsb = 0" in out


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    print("running the post script on a garbled table")
    (tmp_path / "adc_timing.txt").write_text((CASES / "timing_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert timing_review.main(["adc_timing.txt"]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_main_fails_without_a_table_or_supply(tmp_path, monkeypatch, capsys):
    print("running the post script with nothing to read")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    assert timing_review.main(["adc_timing.txt"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert timing_review.main(["adc_timing.txt"]) == 1
    assert "SIGNOFF_VDD not set" in capsys.readouterr().err


def test_top_plate_common_mode_at_each_decision(capsys):
    print("lowering the top-plate common mode at two decisions")
    table, _ = synthetic_run(BITS, common={(0, 3): 0.571, (1, 9): 0.562, (1, 3): 0.590})
    result = timing_review.measure(table, VDD, VREF, PERIOD, 0.4)
    assert result[0]["top_cm"][2] == pytest.approx(0.571, abs=1e-9)
    assert result[1]["top_cm"][8] == pytest.approx(0.562, abs=1e-9)
    assert result[0]["top_cm"][0] == pytest.approx(0.6, abs=1e-9)
    timing_review.report(result)
    out = capsys.readouterr().out
    assert "top_cm_decision3_min_v = 0.5710" in out
    assert "top_cm_decision9_min_v = 0.5620" in out
    assert "top_cm_decision1_min_v = 0.6000" in out
    assert "top_cm_min_v = 0.5620" in out


def test_lowest_common_mode_in_either_order():
    print("swapping the conversion that holds the lowest common mode")
    lowest = []
    for first, second in ((0, 1), (1, 0)):
        table, _ = synthetic_run(BITS, common={(first, 6): 0.55, (second, 6): 0.58})
        lowest.append(timing_review.summary(timing_review.measure(table, VDD, VREF, PERIOD, 0.4))["top_cm_min_v"])
    assert lowest == pytest.approx([0.55, 0.55], abs=1e-9)
