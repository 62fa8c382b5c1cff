import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.deep_sleep import SEGMENTS, case_figures, check_state  # noqa: E402
from benches.light_sleep import check_state as check_light  # noqa: E402
from benches.retention import Segment, hold_plan  # noqa: E402
from meas import MeasureError, Waves  # noqa: E402

PLAN = hold_plan([Segment("first", "low", 0, 2000.0), Segment("second", "run", 1, 600.0)])


def hold_record(first_ua, second_ua, vddp_first=0.02, vddp_second=0.05, drift=0.0):
    time = np.arange(0.0, 2600.5, 0.5)
    current = np.where(time < 2000.0, first_ua, second_ua) * 1e-6
    current = current * (1 + drift * time / 2600.0)
    vddp = np.where(time < 2000.0, vddp_first, vddp_second)
    return Waves("deep.txt", "time", ["vdd#branch", "v(xdut.vddp)"], [time * 1e-9, -current, vddp])


def test_each_case_settles_to_its_level():
    currents, levels = case_figures(hold_record(0.6, 0.7), PLAN)
    assert currents["first"] == pytest.approx(0.6e-6, rel=1e-3)
    assert currents["second"] == pytest.approx(0.7e-6, rel=1e-3)
    assert levels == pytest.approx({"first": 0.02, "second": 0.05})


def test_worst_case_in_either_order():
    high_first, _ = case_figures(hold_record(0.7, 0.6), PLAN)
    high_second, _ = case_figures(hold_record(0.6, 0.7), PLAN)
    assert max(high_first.values()) == pytest.approx(0.7e-6, rel=1e-3)
    assert max(high_second.values()) == pytest.approx(0.7e-6, rel=1e-3)
    assert max(high_first, key=high_first.get) == "first"
    assert max(high_second, key=high_second.get) == "second"


def test_vddp_spike_inside_a_window_counts():
    record = hold_record(0.6, 0.7)
    vddp = record["v(xdut.vddp)"]
    vddp[np.argmin(np.abs(record.time * 1e9 - 2500.0))] = 0.2
    assert case_figures(record, PLAN)[1]["second"] == pytest.approx(0.2)


def test_rising_current_fails_and_falling_is_an_upper_bound():
    with pytest.raises(MeasureError, match="not settled"):
        case_figures(hold_record(0.6, 0.7, drift=0.5), PLAN)
    currents, _ = case_figures(hold_record(0.6, 0.7, drift=-0.3), PLAN)
    # the later window's mean, above the level at the end of the case
    assert currents["second"] == pytest.approx(0.7e-6 * (1 - 0.3 * 2525 / 2600), rel=2e-3)


def test_rising_vddp_fails():
    record = hold_record(0.6, 0.7)
    record["v(xdut.vddp)"][:] = np.linspace(0.0, 0.3, len(record.time))
    with pytest.raises(MeasureError, match="VDDP still rising"):
        case_figures(record, PLAN)
    record["v(xdut.vddp)"][:] = np.linspace(0.3, 0.0, len(record.time))
    assert case_figures(record, PLAN)[1]["second"] == pytest.approx(0.3 * 300 / 2600, rel=0.01)


def test_short_record_fails():
    record = hold_record(0.6, 0.7)
    short = Waves("deep.txt", "time", ["vdd#branch", "v(xdut.vddp)"],
                  [record.time[:4000], record["vdd#branch"][:4000], record["v(xdut.vddp)"][:4000]])
    with pytest.raises(MeasureError, match="outside"):
        case_figures(short, PLAN)


def test_every_case_is_planned():
    names = [segment.name for segment in SEGMENTS]
    for clock in ("low", "running", "high"):
        for pins in ("low", "high"):
            assert f"clock_{clock}_pins_{pins}" in names
    assert all(segment.pins == (segment.name.endswith("high")) for segment in SEGMENTS)
    hold_plan(SEGMENTS)


def state_record(clk_g=None, pg_en=0.0, iso=1.32, ready=0.0, vddp=0.02):
    time = np.linspace(0.0, 100e-9, 101)
    clock = np.zeros_like(time) if clk_g is None else clk_g
    names = ["v(xdut.clk_g)", "v(xdut.pg_en)", "v(xdut.iso)", "v(ready)", "v(xdut.vddp)"]
    columns = [clock] + [np.full_like(time, value) for value in (pg_en, iso, ready, vddp)]
    return Waves("deep.txt", "time", names, [time] + columns)


def test_state_must_be_deep_sleep():
    check_state(state_record(), 1.32)
    clock = np.zeros(101)
    clock[50:55] = 1.32
    with pytest.raises(MeasureError, match="gated clock"):
        check_state(state_record(clk_g=clock), 1.32)
    with pytest.raises(MeasureError, match="pg_en"):
        check_state(state_record(pg_en=1.32), 1.32)
    with pytest.raises(MeasureError, match="iso"):
        check_state(state_record(iso=0.0), 1.32)
    with pytest.raises(MeasureError, match="ready"):
        check_state(state_record(ready=1.32), 1.32)


def test_state_must_be_light_sleep():
    check_light(state_record(iso=0.0, vddp=1.32), 1.32)
    with pytest.raises(MeasureError, match="VDDP"):
        check_light(state_record(iso=0.0, vddp=0.3), 1.32)
    with pytest.raises(MeasureError, match="iso"):
        check_light(state_record(iso=1.32, vddp=1.32), 1.32)
