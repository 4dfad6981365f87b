# ==============================================================
# test_net_caps.py  Wiring capacitance per net
# ==============================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("net_caps", ROOT / "layout" / "net_caps.py")
net_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_caps)


def test_known_netlist():
    total, to_ground = net_caps.net_caps(ROOT / "tests" / "cases" / "net_caps" / "small.spice")
    assert total["a"] == pytest.approx(3.5e-15)
    assert total["b"] == pytest.approx(2.5e-15)
    assert to_ground["a"] == pytest.approx(1.5e-15)
    assert to_ground["b"] == pytest.approx(0.5e-15)


def test_no_capacitor_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty a gnd\nR1 a gnd 1k\n.ends\n")
    with pytest.raises(ValueError):
        net_caps.net_caps(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("Cw0 gnd a 1.5x\n")
    with pytest.raises(ValueError):
        net_caps.net_caps(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        net_caps.net_caps(tmp_path / "none.spice")
