"""Shut-down benches: supply current in the hold, or every row written and read back after the release."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
import argparse

from benches.retention import (MODES, WAKE_SAVES, Segment, check_cycle, hold_deck, hold_plan, run, settled_levels,
                               settled_mean, wake_deck, window_means)
from meas.waves import MeasureError, crossing, read_wrdata

# VGND floats up to its shut-down level, which the operating point gives. Two windows
# of 500 ns that agree within 5 % or 10 nA, or a falling current, count as settled.
HOLD = Segment("clock_low", "low", 0, 2000.0)
WINDOWS_NS = ((1000.0, 1500.0), (1500.0, 2000.0))
HOLD_SAVES = ["vdd#branch", "v(supply)", "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.shut)", "v(xdut.iso)"]

# The read-back needs only VGND well up and the contents lost, which half a microsecond gives.
ROWS_HOLD_NS = 500.0
FIRST_EDGE_NS = ROWS_HOLD_NS + 15.0

# The contents are undefined after a shut-down, so every row is written before it is read.
# Row r holds r in every group of four columns, so each word differs and each column stores both values.
WORDS = {row: row * 0x1111 for row in range(pattern.ROWS)}
CYCLES = [pattern.Cycle("idle", pd_req=1, pd_mode=MODES["shut"]), pattern.Cycle("idle")] + \
    [pattern.Cycle("write", a=row, d=WORDS[row]) for row in range(pattern.ROWS)] + \
    [pattern.Cycle("read", a=row) for row in range(pattern.ROWS)]


def hold_current(levels, vdd, folder):
    plan = hold_plan([HOLD])
    run(hold_deck(levels, vdd, "shut", plan, HOLD_SAVES, "shut.txt"), folder, "shut")
    waves = read_wrdata(folder / "shut.txt", expect=HOLD_SAVES)
    time = waves.time * 1e9
    held = time > 10.0
    for name in ("v(xdut.shut)", "v(xdut.iso)"):
        if waves[name][held].min() < vdd / 2:
            raise MeasureError(f"{name} falls to {waves[name][held].min():.3f} V during the shut-down hold")
    return settled_mean(window_means(time, -waves["vdd#branch"], WINDOWS_NS, "shut-down"),
                        "shut-down supply current", falling=True)


def read_back_errors(waves, vdd):
    """Wrong output bits over the reads that follow the writes."""
    rows = {row: 0 for row in range(pattern.ROWS)}
    errors = 0
    for index, cycle in enumerate(CYCLES):
        if cycle.op == "write":
            rows[cycle.a] = cycle.d
        elif cycle.op == "read":
            wrong, _, _ = check_cycle(waves, index, cycle, rows, vdd, FIRST_EDGE_NS)
            errors += wrong
    return errors


def read_back(levels, vdd, folder):
    changes = [0.0] + [pattern.edge_ns(index, FIRST_EDGE_NS) + pattern.HOLD_NS for index in range(len(CYCLES) - 1)]
    end = pattern.edge_ns(len(CYCLES), FIRST_EDGE_NS) + 1.0
    saves = WAKE_SAVES + [f"v(xdut.rwl{r})" for r in range(16)] + \
        [f"v(xdut.rbl{c})" for c in range(16)] + [f"v(xdut.ref_and{g})" for g in range(4)] + \
        [f"v(xdut.ref_nor{g})" for g in range(4)] + pattern.output_vectors()
    run(wake_deck(levels, CYCLES, changes, FIRST_EDGE_NS, end, vdd, vdd, "shut", saves, ROWS_HOLD_NS), folder, "rows")
    waves = read_wrdata(folder / "wake.txt", expect=saves)
    crossing(waves.time * 1e9, waves["v(pd_req)"], vdd / 2, "fall", ROWS_HOLD_NS, end)
    return read_back_errors(waves, vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", action="store_true", help="write and read back every row after the release")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd, "shut")
    print(f"vgnd_shut_mv = {levels['v(vgnd)'] * 1e3:.1f}")
    if arguments.rows:
        print(f"errors = {read_back(levels, vdd, folder)}")
    else:
        print(f"i_shut_ua = {hold_current(levels, vdd, folder) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"shutdown: {error}", file=sys.stderr)
        sys.exit(1)
