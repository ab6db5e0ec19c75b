"""Reset test runner"""

from pathlib import Path

import pytest

from agasar import reset_test

CASES = Path(__file__).parent / "cases"

PRINTOUT = """fields sample:1 dac_p:3 valid:1
note release 0 ps from a rising edge: SAMPLE high 3 rising edges later
check 100 01000
check 2453 0x100
check 3806 0100z
check 4406 0x101
done 4
"""


def test_unknown_bits_are_named_from_the_msb():
    names, checks, notes = reset_test.parse(PRINTOUT)
    assert names == ["sample", "dac_p[2]", "dac_p[1]", "dac_p[0]", "valid"]
    assert len(checks) == 4
    assert notes == ["release 0 ps from a rising edge: SAMPLE high 3 rising edges later"]


def test_each_unknown_bit_counts_once_at_its_first_check(capsys):
    assert reset_test.report(PRINTOUT) == 2
    first = reset_test.unknown_outputs(*reset_test.parse(PRINTOUT)[:2])
    assert first == {"dac_p[2]": 2453, "valid": 3806}
    assert "unknown_outputs = 2" in capsys.readouterr().out


def test_a_known_printout_counts_nothing(capsys):
    text = PRINTOUT.replace("x", "1").replace("z", "0")
    assert reset_test.report(text) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out


@pytest.mark.parametrize("broken", [
    "",
    PRINTOUT.replace("done 4\n", ""),
    PRINTOUT.replace("done 4", "done 5"),
    PRINTOUT.replace("check 3806 0100z", "check 3806 0100"),
    PRINTOUT.replace("check 3806 0100z", "check 3806 0100q"),
    PRINTOUT.replace("fields sample:1 dac_p:3 valid:1\n", ""),
    PRINTOUT.replace("dac_p:3", "dac_p"),
    "fields sample:1\ndone 0\n",
])
def test_a_garbled_or_missing_printout_fails(broken):
    with pytest.raises(reset_test.TestError):
        reset_test.parse(broken)


def test_icarus_counts_a_known_unknown(tmp_path, capsys):
    # The stand-in leaves VALID undriven and DOUT[9:8] floating
    assert reset_test.main(["--folder", str(tmp_path), "--logic", str(CASES / "sar_logic_unknown.sv")]) == 0
    output = capsys.readouterr().out
    assert "unknown_outputs = 3" in output
    assert "unknown: valid" in output and "unknown: dout[9]" in output


def test_a_missing_source_fails(tmp_path):
    assert reset_test.main(["--folder", str(tmp_path), "--logic", str(tmp_path / "absent.sv")]) == 1
