"""Comparator schematic generator tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_comparator", ROOT / "scripts" / "gen_comparator.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def test_committed_files_are_generated(tmp_path):
    print("writing the comparator files to a scratch folder")
    assert gen.main(["--out", str(tmp_path)]) == 0
    for name in ("trim_bank.sym", "comparator.sym", "comparator.sch"):
        print(f"comparing xschem/{name}")
        assert (ROOT / "xschem" / name).read_text() == (tmp_path / name).read_text(), \
            f"xschem/{name} differs from scripts/gen_comparator.py; run the script and commit its output"


def test_symbols_carry_every_line_in_order():
    print("reading the pins of both symbols")
    lines = [f"TRIMP{line}" for line in range(32)] + [f"TRIMN{line}" for line in range(32)]
    bank = list(gen.pin_positions(gen.trim_bank_symbol()))
    assert bank == ["VSS"] + lines + ["INTP", "INTN"]
    comparator = list(gen.pin_positions(gen.comparator_symbol()))
    assert comparator[:5] == ["VDDA", "VSS", "INP", "INN", "CLKC"]
    assert comparator[5:69] == lines
    assert comparator[-2:] == ["OUTP", "OUTN"]


def test_pin_positions_known_answer():
    print("pin boxes of a two-pin symbol")
    text = "B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=in}\nB 5 97.5 57.5 102.5 62.5 {name=INTP dir=inout}\n"
    assert gen.pin_positions(text) == {"VSS": (-100, 20), "INTP": (100, 60)}
