import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from meas import MeasureError, worst  # noqa: E402
from meas.runs import figures, run_folders, supply  # noqa: E402
from plot_levels import gaps_mv, read_levels  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUN = CASES / "runs" / "spec" / "sensing" / "sf_temp_85.0"


# run folders and logs

def test_run_folders_by_corner_and_temperature():
    folders = run_folders(CASES / "runs", "sensing")
    assert list(folders) == [("sf", 85.0)]
    assert folders[("sf", 85.0)] == RUN


def test_no_runs_of_a_bench_fails():
    with pytest.raises(MeasureError):
        run_folders(CASES / "runs", "compute")


def test_figures_from_a_sensing_log():
    values = figures(RUN / "run.log", ["rbl0", "rbl3", "ref_nor", "closest_mv"])
    assert values == {"rbl0": 1.088312, "rbl3": 0.6905628, "ref_nor": 0.7998945, "closest_mv": 82.8289}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="t_access_ns"):
        figures(RUN / "run.log", ["rbl0", "t_access_ns"])


@pytest.mark.parametrize("case", ["runs_garbled.log", "runs_nan.log", "runs_twice.log", "no_such.log"])
def test_bad_log_fails(case):
    with pytest.raises(MeasureError):
        figures(CASES / case, ["rbl0", "rbl1", "t_access_ns"])


def test_supply_of_a_deck():
    assert supply(RUN / "run.sp") == 1.08


@pytest.mark.parametrize("case", ["runs_supply_two.sp", "runs_garbled.log", "no_such.sp"])
def test_bad_supply_fails(case):
    with pytest.raises(MeasureError):
        supply(CASES / case)


# margins of the levels plot

LEVELS = {"rbl0": 1.20, "rbl1": 0.96, "rbl2": 0.95, "rbl3": 0.72, "ref_and": 1.08, "ref_nor": 0.85}


def test_gaps_known_answer():
    gaps = gaps_mv(LEVELS)
    assert gaps["n = 0 above REF_AND"] == pytest.approx(120.0)
    assert gaps["n = 1 below REF_AND"] == pytest.approx(120.0)
    assert gaps["n = 1 above REF_NOR"] == pytest.approx(100.0)
    assert gaps["n = 2 below REF_NOR"] == pytest.approx(130.0)


def test_closest_one_cell_line_in_either_order():
    for first, second in ((0.96, 0.95), (0.95, 0.96)):
        levels = dict(LEVELS, rbl1=first, rbl2=second)
        assert worst(gaps_mv(levels), largest=False) == ("n = 1 above REF_NOR", pytest.approx(100.0))
    for first, second in ((1.07, 0.95), (0.95, 1.07)):
        levels = dict(LEVELS, rbl1=first, rbl2=second)
        assert worst(gaps_mv(levels), largest=False) == ("n = 1 below REF_AND", pytest.approx(10.0))


def test_wrong_side_is_negative():
    levels = dict(LEVELS, rbl3=0.90)
    assert worst(gaps_mv(levels), largest=False) == ("n = 2 below REF_NOR", pytest.approx(-50.0))


def test_levels_plot_needs_every_corner():
    with pytest.raises(MeasureError, match="typical"):
        read_levels(CASES / "runs")


# access plot

from plot_access import read_access  # noqa: E402

ACCESS = CASES / "access"
SLOW = {("slow", -40.0), ("slow", 85.0)}


def test_access_figures_from_every_out_folder():
    table = read_access(ACCESS / "good", required=SLOW | {("typical", 27.0)})
    assert sorted(table) == [("slow", -40.0), ("slow", 85.0), ("typical", 27.0)]
    assert table[("slow", 85.0)]["t_access_ns"] == 2.0
    assert table[("slow", 85.0)]["t_clk_out_ns"] == 2.6
    assert table[("slow", -40.0)]["t_access_ns"] == 1.94
    assert table[("typical", 27.0)]["t_clk_out_ns"] == 1.5428
    assert table[("typical", 27.0)]["vdd"] == 1.2


@pytest.mark.parametrize("case, required", [
    ("twice", {("slow", 85.0)}),
    ("wrong", {("slow", 85.0)}),
    ("good", SLOW | {("fast", 85.0)}),
    ("missing", SLOW),
])
def test_access_refuses_bad_runs(case, required):
    with pytest.raises(MeasureError):
        read_access(ACCESS / case, required=required)


# timing diagram

import numpy as np  # noqa: E402
import plot_timing  # noqa: E402
import pd_entry_run  # noqa: E402
from benches import pattern  # noqa: E402
from meas.waves import Waves  # noqa: E402


def ideal_entry(ready_edge=pd_entry_run.READY_EDGE, second_and=0):
    """Waves of an ideal run: each signal steps 0.5 ns after the edge that moves it."""
    time = np.arange(0.0, pattern.edge_ns(len(pd_entry_run.CYCLES)), 0.05)
    edge = pattern.edge_ns
    step = lambda t: (time > t).astype(float) * 1.2
    sample, release = edge(pd_entry_run.REQUEST_EDGE) + 0.5, edge(pd_entry_run.RELEASE_EDGE) + 0.2
    after = edge(pd_entry_run.COMPUTE_EDGE) + 2.0
    columns = {
        "v(pd_req)": step(edge(0) + 0.2) - step(release),
        "v(ready)": 1.2 - step(sample) + step(edge(ready_edge) + 0.5),
        "v(xdut.pg_en)": 1.2 - step(sample) + step(release),
        "v(xdut.iso)": step(sample) - step(edge(pd_entry_run.READY_EDGE) + 0.5),
        "v(xdut.sleep)": step(sample) - step(release),
    }
    shown = step(edge(0) + 2.0) - step(sample) + step(edge(pd_entry_run.READY_EDGE) + 0.5)
    columns["v(y_and0)"] = shown - (0 if second_and else step(after))
    columns["v(y_xor1)"] = shown - step(after)
    names = list(columns)
    return Waves("ideal", "time", names, [time * 1e-9] + [columns[name] for name in names])


def test_timing_events_of_an_ideal_run():
    entry, release = plot_timing.check_events(ideal_entry(), 1.2)
    assert entry == (pattern.edge_ns(0) - 2.0, pattern.edge_ns(1) + 14.0)
    assert release[0] == pattern.edge_ns(pd_entry_run.RELEASE_EDGE) - 2.0


def test_timing_events_out_of_place_fail():
    with pytest.raises(MeasureError, match="READY rises"):
        plot_timing.check_events(ideal_entry(ready_edge=pd_entry_run.READY_EDGE + 1), 1.2)
    with pytest.raises(MeasureError, match="y_and0"):
        plot_timing.check_events(ideal_entry(second_and=1), 1.2)
    waves = ideal_entry()
    with pytest.raises(MeasureError, match="no vector"):
        plot_timing.check_events(Waves("cut", "time", waves.names[1:], [waves.time] + [waves[name] for name in
                                                                                        waves.names[1:]]), 1.2)
