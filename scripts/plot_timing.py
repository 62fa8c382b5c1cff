#!/usr/bin/env python3
"""Timing diagram of deep-sleep entry and exit around a compute, drawn from scripts/pd_entry_run.py."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from benches import pattern  # noqa: E402
from meas.waves import MeasureError, crossing, crossings, read_wrdata, value_at  # noqa: E402
import pd_entry_run as run  # noqa: E402

BEFORE_NS = 2.0
AFTER_NS = 14.0

ROWS = (
    ("CLK", "v(clk)"),
    ("CLK_G", "v(xdut.clk_g)"),
    ("OP1", "v(op1)"),
    ("PD_REQ", "v(pd_req)"),
    ("READY", "v(ready)"),
    ("PG_EN", "v(xdut.pg_en)"),
    ("ISO", "v(xdut.iso)"),
    ("SLEEP", "v(xdut.sleep)"),
    ("VDDP", "v(xdut.vddp)"),
    ("VGND", "v(xdut.vgnd)"),
    ("SAE", "v(xdut.sae)"),
    ("Y_AND0", "v(y_and0)"),
    ("Y_XOR1", "v(y_xor1)"),
)


def check_events(waves, vdd):
    """Entry and exit must happen on the edges the run sets them to; returns the two windows in ns."""
    time = waves.time * 1e9
    half = vdd / 2
    request = pattern.edge_ns(0)
    sample = pattern.edge_ns(run.REQUEST_EDGE)
    release = pattern.edge_ns(run.RELEASE_EDGE)
    ready = pattern.edge_ns(run.READY_EDGE)
    compute = pattern.edge_ns(run.COMPUTE_EDGE)

    rise = crossing(time, waves["v(pd_req)"], half, "rise", request, sample)
    if not request < rise < request + 1:
        raise MeasureError(f"PD_REQ rises at {rise:.2f} ns, not just after the edge at {request} ns")
    for name, edge in (("v(ready)", "fall"), ("v(xdut.pg_en)", "fall"), ("v(xdut.iso)", "rise"),
                       ("v(xdut.sleep)", "rise")):
        moved = crossing(time, waves[name], half, edge, request + 1, release)
        if not sample < moved < sample + 3:
            raise MeasureError(f"{name} does not {edge} on the sampling edge at {sample} ns ({moved:.2f} ns)")
    fall = crossing(time, waves["v(pd_req)"], half, "fall", release - 1, ready)
    if not release < fall < release + 1:
        raise MeasureError(f"PD_REQ falls at {fall:.2f} ns, not just after the edge at {release} ns")
    up = crossing(time, waves["v(ready)"], half, "rise", release, None)
    if not ready < up < ready + 3:
        raise MeasureError(f"READY rises at {up:.2f} ns, not on the edge at {ready} ns")

    # first compute after release: rows 15 and 5 give 0 on both outputs, the compute before it 1
    rows = pattern.initial_rows()
    rows.update(pattern.WRITTEN)
    expected = pattern.expected(run.CYCLES, rows)
    for index, edge in ((0, request), (run.COMPUTE_EDGE, compute)):
        for name, function, column in (("v(y_and0)", "AND", 0), ("v(y_xor1)", "XOR", 1)):
            want = pattern.bit(expected[index][function], column)
            level = value_at(time, waves[name], edge + pattern.PERIOD_NS - pattern.SETUP_NS)
            if (level > half) != bool(want):
                raise MeasureError(f"{name} is {level:.3f} V after the compute at {edge} ns, expected {want}")
    return (request - BEFORE_NS, sample + AFTER_NS), (release - BEFORE_NS, compute + AFTER_NS - 2.0)


def plot(waves, windows, vdd, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves.time * 1e9
    widths = [stop - start for start, stop in windows]
    figure, grid = plt.subplots(len(ROWS), len(windows), figsize=(8.0, 6.4), dpi=100, sharey=True,
                                gridspec_kw={"width_ratios": widths, "hspace": 0.15, "wspace": 0.08})
    titles = ("compute, then deep-sleep entry", "release after the hold, then compute")
    for column, (start, stop) in enumerate(windows):
        inside = (time >= start) & (time <= stop)
        edges = [edge for edge in crossings(time, waves["v(clk)"], vdd / 2, "rise") if start <= edge <= stop]
        for row, (label, name) in enumerate(ROWS):
            axes = grid[row][column]
            axes.plot(time[inside], waves[name][inside], linewidth=0.9, color="tab:blue")
            for edge in edges:
                axes.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
            axes.set_xlim(start, stop)
            axes.set_ylim(-0.15 * vdd, 1.2 * vdd)
            axes.set_yticks([])
            axes.tick_params(labelsize=6, length=2)
            for side in ("top", "right"):
                axes.spines[side].set_visible(False)
            if row < len(ROWS) - 1:
                axes.set_xticklabels([])
            if column == 0:
                axes.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=7)
        grid[0][column].set_title(titles[column], fontsize=7)
        grid[-1][column].set_xlabel("ns", fontsize=6)
    figure.text(0.5, 0.005, caption, ha="center", fontsize=6.5)
    figure.subplots_adjust(left=0.09, right=0.99, top=0.95, bottom=0.09)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, help="pd_entry.txt of scripts/pd_entry_run.py")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--caption", default="typical, 1.2 V, 27 C, extracted column, scripts/pd_entry_run.py "
                        "(make timing-run). Dotted lines are rising CLK edges. The 290 ns hold between the panels is cut. "
                        "VDDP has not drained at typical by the release (1.26 V).")
    arguments = parser.parse_args()
    waves = read_wrdata(arguments.waves, expect=[name for _, name in ROWS])
    windows = check_events(waves, arguments.vdd)
    plot(waves, windows, arguments.vdd, arguments.out, arguments.caption)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_timing: {error}", file=sys.stderr)
        sys.exit(1)
