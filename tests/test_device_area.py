import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "device_area.py"
spec = importlib.util.spec_from_file_location("device_area", SCRIPT)
device_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(device_area)


def test_known_netlist():
    print("summing the devices of a three-device netlist")
    gate, mim, count = device_area.device_area("tests/cases/device_area.spice")
    assert gate == pytest.approx(2 * 0.5 + 2 * 1 * 0.13)
    assert mim == pytest.approx(1.6 * 1.6)
    assert count == 3


def test_netlist_without_devices_fails(tmp_path):
    print("a netlist with no kit device")
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt empty A\nR1 A 0 1k\n.ends\n")
    with pytest.raises(ValueError, match="no kit device"):
        device_area.device_area(path)


def test_device_without_length_fails(tmp_path):
    print("a MOS line that lost its length")
    path = tmp_path / "broken.spice"
    path.write_text("XM1 A B 0 0 sg13_lv_nmos w=2u ng=1 m=1\n")
    with pytest.raises(ValueError, match="no w or l"):
        device_area.device_area(path)
