import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402
from benches.retention import flipped, stored_rows  # noqa: E402
from meas import MeasureError, Waves  # noqa: E402

SUPPLY = 1.32
VGND = 0.3


def hold_record(changes=(), drop=None, supply=SUPPLY, vgnd=VGND):
    """Two samples of every storage node in a clean hold, with changes {(row, column): (q, qb)} at the end."""
    rows = stored_rows()
    names, columns = ["v(supply)", "v(xdut.vgnd)"], [np.array([supply, supply]), np.array([vgnd, vgnd])]
    changes = dict(changes)
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            high, low = (supply, vgnd) if pattern.bit(rows[row], column) else (vgnd, supply)
            q, qb = changes.get((row, column), (high, low))
            for node, end in (("q", q), ("qb", qb)):
                name = pattern.cell_node(column, row, node)
                if name != drop:
                    names.append(name)
                    columns.append(np.array([high if node == "q" else low, end]))
    return Waves("hold.txt", "time", names, [np.array([0.0, 3e-6])] + columns)


def test_clean_hold_loses_nothing():
    assert flipped(hold_record()) == 0


def test_each_flip_counts_once_on_either_value():
    rows = stored_rows()
    one = next(column for column in range(pattern.WIDTH) if pattern.bit(rows[0], column))
    zero = next(column for column in range(pattern.WIDTH) if not pattern.bit(rows[0], column))
    record = hold_record({(0, one): (VGND, SUPPLY), (0, zero): (SUPPLY, VGND)})
    assert flipped(record) == 2


def test_a_cell_half_way_is_lost():
    rows = stored_rows()
    column = next(column for column in range(pattern.WIDTH) if pattern.bit(rows[5], column))
    middle = (SUPPLY + VGND) / 2
    assert flipped(hold_record({(5, column): (middle + 0.2, middle - 0.2)})) == 1
    assert flipped(hold_record({(5, column): (middle + 0.3, middle - 0.3)})) == 0


def test_missing_node_or_no_hold_voltage_fails():
    with pytest.raises(MeasureError, match="no vector"):
        flipped(hold_record(drop=pattern.cell_node(3, 7, "qb")))
    with pytest.raises(MeasureError, match="no hold voltage"):
        flipped(hold_record(vgnd=SUPPLY))


# windows, settling and the wake-up figures

from benches.retention import (Segment, check_cycle, hold_plan, hold_stimulus, hold_windows,  # noqa: E402
                               peak_current, report_wakes, settle_time, settled_mean, window_means)


def test_window_mean_is_weighted_by_time():
    # 1 uA for 90 ns then 11 uA for 10 ns, sampled densely only in the burst
    time = np.concatenate((np.arange(0.0, 90.0, 10.0), [89.99], np.linspace(90.0, 101.0, 111)))
    current = np.where(time < 90.0, 1e-6, 11e-6)
    mean = window_means(time, current, [(0.0, 100.0)], "test")[0]
    assert mean == pytest.approx(2e-6, rel=0.01)


def test_window_outside_the_record_fails():
    time = np.arange(0.0, 1000.0, 1.0)
    with pytest.raises(MeasureError, match="outside"):
        window_means(time, np.ones_like(time), [(900.0, 1100.0)], "test")
    with pytest.raises(MeasureError, match="points"):
        window_means(time[::100], np.ones(10), [(0.0, 300.0)], "test")


def test_settled_mean_takes_the_later_window_in_either_order():
    assert settled_mean([1.00e-6, 1.04e-6], "test") == pytest.approx(1.04e-6)
    assert settled_mean([1.04e-6, 1.00e-6], "test") == pytest.approx(1.00e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean([1.0e-6, 1.1e-6], "test")
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean([1.1e-6, 1.0e-6], "test")
    with pytest.raises(MeasureError, match="not positive"):
        settled_mean([float("nan"), 1e-6], "test")
    assert settled_mean([1.1e-6, 1.0e-6], "test", falling=True) == pytest.approx(1.0e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean([1.0e-6, 1.1e-6], "test", falling=True)


def test_settle_time_of_a_ramp():
    time = np.linspace(0.0, 20.0, 2001)
    vddp = np.clip(1.2 * time / 4.0, 0.0, 1.2)
    # within 10 mV of 1.2 V from 3.967 ns, released at 1 ns
    assert settle_time(time, vddp, 1.2, 0.010, 1.0, 20.0) == pytest.approx(2.9667, abs=0.02)
    slower = np.clip(1.2 * time / 8.0, 0.0, 1.2)
    assert settle_time(time, slower, 1.2, 0.010, 1.0, 20.0) == pytest.approx(6.9333, abs=0.02)
    with pytest.raises(MeasureError, match="stays"):
        settle_time(time, vddp * 0.95, 1.2, 0.010, 1.0, 20.0)


def test_settle_time_ignores_a_later_dip():
    time = np.linspace(0.0, 20.0, 2001)
    vddp = np.clip(1.2 * time / 4.0, 0.0, 1.2)
    vddp[(time > 7.0) & (time < 8.0)] = 1.15
    assert settle_time(time, vddp, 1.2, 0.010, 1.0, 20.0) == pytest.approx(2.9667, abs=0.02)
    assert settle_time(time, np.full_like(time, 1.2), 1.2, 0.010, 1.0, 20.0) == 0.0


def test_peak_current_inside_its_window():
    time = np.linspace(0.0, 10.0, 101)
    current = np.zeros_like(time)
    current[20] = 5e-3
    current[80] = 9e-3
    assert peak_current(time, current, 0.0, 5.0) == pytest.approx(5e-3)
    assert peak_current(time, current, 5.0, 10.0) == pytest.approx(9e-3)
    with pytest.raises(MeasureError, match="no record"):
        peak_current(time, current, 11.0, 12.0)


def test_hold_plan_and_windows():
    plan = hold_plan([Segment("first", "low", 0, 2000.0), Segment("second", "run", 1, 600.0)])
    assert [(start, stop) for _, start, stop in plan] == [(0.0, 2000.0), (2000.0, 2600.0)]
    assert hold_windows(2000.0, 2600.0, 150.0) == ((2300.0, 2450.0), (2450.0, 2600.0))
    with pytest.raises(MeasureError, match="whole number"):
        hold_plan([Segment("odd", "run", 0, 605.0)])
    with pytest.raises(MeasureError, match="clock"):
        hold_plan([Segment("odd", "stopped", 0, 600.0)])
    with pytest.raises(MeasureError, match="settling"):
        hold_windows(0.0, 400.0, 150.0)


def test_hold_clock_runs_only_in_its_segment():
    plan = hold_plan([Segment("still", "low", 0, 100.0), Segment("running", "run", 1, 100.0),
                      Segment("high", "high", 1, 100.0)])
    lines = hold_stimulus(plan, "deep")
    clock = next(line for line in lines if line.startswith("VCLK "))
    points = [float(field[:-1]) for field in clock.split("(")[1].split()[0::2]]
    # ten periods in the running segment, then a rise into the high segment at 200 ns
    assert len([t for t in points if 100.0 < t < 199.9]) == 40
    assert [t for t in points if 199.9 < t < 300.0] == [199.95, 200.05]
    assert not [t for t in points if 0.0 < t < 100.0]
    assert "VPD_MODE1 PD_MODE1_src 0 PWL(0.0000n 0 300.0000n 0)" in lines
    shut = hold_stimulus(plan, "shut")
    assert "VPD_MODE1 PD_MODE1_src 0 PWL(0.0000n {vdd} 300.0000n {vdd})" in shut


def wake_record(distance_mv=60.0, wrong_column=None, vdd=1.2):
    """A compute of rows 0 and 5 on the edge at 35 ns, outputs right unless wrong_column."""
    cycle = pattern.Cycle("compute", a=0, b=5)
    rows = stored_rows()
    want = pattern.expected([cycle], rows)[0]
    time = np.linspace(0.0, 48.0, 4801)
    step = lambda at: np.where(time >= at, vdd, 0.0)
    names, columns = [], []
    for row in range(pattern.ROWS):
        names.append(f"v(xdut.rwl{row})")
        columns.append(step(35.6) * (time < 40.0) if row in (0, 5) else np.zeros_like(time))
    names.append("v(xdut.sae)")
    columns.append(step(36.5) * (time < 40.0))
    for name in pattern.FUNCTIONS:
        for column in range(pattern.WIDTH):
            value = pattern.bit(want[name], column)
            if column == wrong_column and name == "XOR":
                value = 1 - value
            names.append(f"v(y_{name.lower()}{column})")
            columns.append(step(37.5) if value else np.zeros_like(time))
    for group in range(4):
        names += [f"v(xdut.ref_and{group})", f"v(xdut.ref_nor{group})"]
        columns += [np.full_like(time, 0.9), np.full_like(time, 0.7)]
    for column in range(pattern.WIDTH):
        conducting = sum(1 - pattern.bit(rows[row], column) for row in (0, 5))
        # every line sits distance_mv on its right side of the nearer reference
        level = {0: 0.9 + distance_mv / 1e3, 1: 0.9 - distance_mv / 1e3 - 0.1, 2: 0.7 - distance_mv / 1e3}[conducting]
        if conducting == 1:
            level = 0.7 + distance_mv / 1e3
        names.append(f"v(xdut.rbl{column})")
        columns.append(np.full_like(time, level))
    return Waves("wake.txt", "time", names, [time * 1e-9] + columns), cycle, rows


def test_first_compute_known_answer():
    waves, cycle, rows = wake_record(distance_mv=60.0)
    wrong, last, distances = check_cycle(waves, 2, cycle, rows, 1.2, 15.0, sample_end=48.0)
    assert wrong == 0
    assert last == pytest.approx(37.5, abs=0.02)
    assert min(distances.values()) == pytest.approx(60.0, abs=0.01)
    waves, cycle, rows = wake_record(wrong_column=3)
    assert check_cycle(waves, 2, cycle, rows, 1.2, 15.0, sample_end=48.0)[0] == 1


def test_first_compute_without_sae_fails():
    waves, cycle, rows = wake_record()
    with pytest.raises(MeasureError):
        check_cycle(waves, 3, cycle, rows, 1.2, 15.0, sample_end=48.0)


def wake_result(distance, errors=0, surge=2e-3, settle=1.5):
    return {"distances": {"column 0 AND": distance}, "errors": errors, "surge": surge, "t_vddp": settle}


def test_wake_report_takes_the_worst_in_either_order(capsys):
    report_wakes({"late": wake_result(70.0, surge=2e-3, settle=1.5), "early": wake_result(65.0, surge=3e-3, settle=1.2)})
    first = capsys.readouterr().out
    report_wakes({"late": wake_result(65.0, surge=3e-3, settle=1.2), "early": wake_result(70.0, surge=2e-3, settle=1.5)})
    assert capsys.readouterr().out == first
    assert "wake_margin_mv = 25.00" in first
    assert "i_wake_peak_ma = 3.000" in first
    assert "t_vddp_settle_ns = 1.500" in first


def test_wrong_first_compute_ends_the_bench(capsys):
    with pytest.raises(MeasureError, match="wrong"):
        report_wakes({"late": wake_result(70.0, errors=2)})
    assert "wake_errors = 2" in capsys.readouterr().out
    with pytest.raises(MeasureError, match="no figures"):
        report_wakes({"late": {"distances": {}, "errors": 0, "surge": 0, "t_vddp": 0}})


# operating point

from benches import retention  # noqa: E402


def test_failed_source_stepping_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(retention, "run_ngspice", lambda deck, folder, name: "Warning: source stepping failed\n")
    with pytest.raises(MeasureError, match="source stepping"):
        retention.run("deck", tmp_path, "wake_late")
    monkeypatch.setattr(retention, "run_ngspice", lambda deck, folder, name: "Note: Source stepping completed\n")
    assert "completed" in retention.run("deck", tmp_path, "wake_late")
