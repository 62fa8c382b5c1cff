import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402


def test_mode_holds_through_the_release():
    cycles = [pattern.Cycle("idle", pd_req=1, pd_mode=1), pattern.Cycle("idle"), pattern.Cycle("read"),
              pattern.Cycle("idle", pd_req=1, pd_mode=2), pattern.Cycle("idle")]
    assert pattern.requested_modes(cycles) == [1, 1, 1, 2, 2]
    assert pattern.requested_modes([pattern.Cycle("read"), pattern.Cycle("idle", pd_req=1, pd_mode=2)]) == [2, 2]
    assert pattern.requested_modes([pattern.Cycle("read")]) == [0]


def test_mode_pins_in_the_stimulus():
    cycles = [pattern.Cycle("idle", pd_req=1, pd_mode=2), pattern.Cycle("idle")]
    lines = pattern.stimulus(cycles, 30.0)
    assert "VPD_MODE1 PD_MODE1_src 0 PWL(0.0000n {vdd} 30.0000n {vdd})" in lines
    assert "VPD_MODE0 PD_MODE0_src 0 PWL(0.0000n 0 30.0000n 0)" in lines


def test_macro_port_order():
    lines = pattern.macro_lines()
    assert lines[2] == "+ PD_REQ PD_MODE1 PD_MODE0 READY"
    assert lines[-1].startswith("CY_") and lines[-1].endswith("10f")
