#!/usr/bin/env python3
"""Timing diagram of a write, a compute, a read, deep-sleep entry and wake-up, drawn from simulation."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402
from benches.retention import LEAK_END_NS  # noqa: E402
from meas.waves import MeasureError, crossing, read_wrdata  # noqa: E402

# compute bench cycles: write row 0, compute rows 0 and 5, read row 0
WINDOWS = (("write row 0", 0, "write"), ("compute rows 0 and 5", 4, "compute"), ("read row 0", 9, "read"))
BEFORE_NS = 1.5
AFTER_NS = 8.5

# power-down entry run: compute at 5 ns, PD_REQ up 0.2 ns later and sampled at 15 ns
ENTRY_REQUEST_NS = 5.0
ENTRY_WINDOW_NS = (3.5, 27.0)

# retention bench, wake_late: released 0.2 ns after the first edge after the hold, compute two edges later
WAKE_FIRST_EDGE_NS = LEAK_END_NS + 15.0
WAKE_WINDOW_NS = (WAKE_FIRST_EDGE_NS - 1.5, WAKE_FIRST_EDGE_NS + 28.5)

OUTPUT = "v(y_and0)"
ROWS = (
    ("CLK", "v(clk)"),
    ("OP1", "v(op1)"),
    ("OP0", "v(op0)"),
    ("PRE_B", "v(xdut.pre_b)"),
    ("RWL0 (A)", "v(xdut.rwl0)"),
    ("RWL5 (B)", "v(xdut.rwl5)"),
    ("WWL0", "v(xdut.wwl0)"),
    ("SAE", "v(xdut.sae)"),
    ("Y_AND0", OUTPUT),
    ("PD_REQ", "v(pd_req)"),
    ("READY", "v(ready)"),
    ("PG_EN", "v(xdut.pg_en)"),
    ("ISO", "v(xdut.iso)"),
    ("VDDP", "v(xdut.vddp)"),
    ("VGND", "v(xdut.vgnd)"),
)


def check_cycles():
    """The windows must sit on the operations the compute bench runs."""
    for title, index, operation in WINDOWS:
        cycle = pattern.COMPUTE_SEQUENCE[index]
        if cycle.op != operation or cycle.a != 0 or (operation == "compute" and cycle.b != 5):
            raise MeasureError(f"compute bench cycle {index} is now {cycle}, not '{title}'")


def panels(compute, entry, wake, vdd):
    """Time windows of the diagram: (title, time in ns, waves, first edge in the window)."""
    chosen = []
    time = compute.time * 1e9
    for title, index, _ in WINDOWS:
        edge = pattern.edge_ns(index)
        crossing(time, compute["v(clk)"], vdd / 2, "rise", edge - 1, edge + 1)
        chosen.append((title, time, compute, (edge - BEFORE_NS, edge + AFTER_NS)))
    time = entry.time * 1e9
    request = crossing(time, entry["v(pd_req)"], vdd / 2, "rise", ENTRY_REQUEST_NS - 1, ENTRY_WINDOW_NS[1])
    if not ENTRY_REQUEST_NS < request < ENTRY_REQUEST_NS + 1:
        raise MeasureError(f"PD_REQ rises at {request:.2f} ns, not just after the edge at {ENTRY_REQUEST_NS} ns")
    chosen.append(("compute, then deep sleep", time, entry, ENTRY_WINDOW_NS))
    time = wake.time * 1e9
    release = crossing(time, wake["v(pd_req)"], vdd / 2, "fall", WAKE_FIRST_EDGE_NS - 1, WAKE_WINDOW_NS[1])
    if not WAKE_FIRST_EDGE_NS < release < WAKE_FIRST_EDGE_NS + 1:
        raise MeasureError(f"PD_REQ falls at {release:.2f} ns, not just after the edge at {WAKE_FIRST_EDGE_NS} ns")
    chosen.append(("wake-up from deep sleep, then compute rows 0 and 5", time, wake, WAKE_WINDOW_NS))
    return chosen


def plot(chosen, vdd, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [window[1] - window[0] for _, _, _, window in chosen]
    figure, grid = plt.subplots(len(ROWS), len(chosen), figsize=(9.6, 7.2), dpi=100, sharey=True,
                                gridspec_kw={"width_ratios": widths, "hspace": 0.12, "wspace": 0.06})
    for column, (title, time, waves, (start, stop)) in enumerate(chosen):
        inside = (time >= start) & (time <= stop)
        edges = [t for t in _rising(time, waves["v(clk)"], vdd / 2) if start <= t <= stop]
        for row, (label, name) in enumerate(ROWS):
            axes = grid[row][column]
            axes.plot(time[inside], waves[name][inside], linewidth=0.9, color="tab:blue")
            for edge in edges:
                axes.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
            axes.set_xlim(start, stop)
            axes.set_ylim(-0.15 * vdd, 1.15 * vdd)
            axes.set_yticks([])
            axes.tick_params(labelsize=6, length=2)
            for side in ("top", "right"):
                axes.spines[side].set_visible(False)
            if row < len(ROWS) - 1:
                axes.set_xticklabels([])
            if column == 0:
                axes.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=7)
        grid[0][column].set_title(title, fontsize=7)
        grid[-1][column].set_xlabel("ns", fontsize=6)
    figure.text(0.5, 0.005, caption, ha="center", fontsize=6.5)
    figure.subplots_adjust(left=0.08, right=0.99, top=0.95, bottom=0.08)
    figure.savefig(path)
    plt.close(figure)


def _rising(time, values, level):
    above = values > level
    return [time[i] for i in range(1, len(values)) if above[i] and not above[i - 1]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("compute", type=Path, help="compute.txt of a compute bench run")
    parser.add_argument("entry", type=Path, help="pd_entry.txt of scripts/pd_entry_run.py")
    parser.add_argument("wake", type=Path, help="wake_late.txt of a retention bench run")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--caption", default="typical, 1.2 V, 27 C, extracted column. Write, compute, read: "
                        "compute bench (make access-runs). Power-down: scripts/pd_entry_run.py, wake-up: "
                        "retention bench, wake_late (both make timing-run).")
    arguments = parser.parse_args()
    check_cycles()
    names = [name for _, name in ROWS]
    compute = read_wrdata(arguments.compute, expect=names)
    entry = read_wrdata(arguments.entry, expect=names)
    wake = read_wrdata(arguments.wake, expect=names)
    plot(panels(compute, entry, wake, arguments.vdd), arguments.vdd, arguments.out, arguments.caption)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_timing: {error}", file=sys.stderr)
        sys.exit(1)
