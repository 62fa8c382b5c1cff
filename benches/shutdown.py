"""Shut-down bench: supply current at fast with the clock stopped, then a release, a write of
every row and a read back of every row. Runs as a command bench on the retention bench's helpers.

After a shut-down the contents are undefined, so both runs start from the operating point of
the array with its clamp open, and the words written are new.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.ngspice import run
from benches.retention import (MODES, WAKE_SAVES, Segment, check_cycle, hold_deck, hold_plan, hold_windows,
                               settled_levels, settled_mean, wake_deck, window_means)
from meas.waves import MeasureError, crossing, read_wrdata

# VGND floats up to its shut-down level, which the operating point gives. Two windows
# of 500 ns that agree within 5 % or 10 nA count as settled.
HOLD = Segment("clock_low", "low", 0, 2000.0)
HOLD_SAVES = ["vdd#branch", "v(supply)", "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.shut)", "v(xdut.iso)"]
FIRST_EDGE_NS = 15.0

# row r holds r in every group of four columns, so each word differs and each column stores both values
WORDS = {row: row * 0x1111 for row in range(pattern.ROWS)}
CYCLES = [pattern.Cycle("idle", pd_req=1, pd_mode=MODES["shut"]), pattern.Cycle("idle")] + \
    [pattern.Cycle("write", a=row, d=WORDS[row]) for row in range(pattern.ROWS)] + \
    [pattern.Cycle("read", a=row) for row in range(pattern.ROWS)]


def hold_current(levels, vdd, folder):
    plan = hold_plan([HOLD])
    run(hold_deck(levels, vdd, "shut", plan, HOLD_SAVES, "shut.txt"), folder, "shut")
    waves = read_wrdata(folder / "shut.txt", expect=HOLD_SAVES)
    late = waves.time * 1e9 > 10.0
    for name in ("v(xdut.shut)", "v(xdut.iso)"):
        if waves[name][late].min() < vdd / 2:
            raise MeasureError(f"{name} falls to {waves[name][late].min():.3f} V during the shut-down hold")
    windows = hold_windows(0.0, HOLD.length_ns, HOLD.length_ns / 4)
    return settled_mean(window_means(waves.time * 1e9, -waves["vdd#branch"], windows, "shut-down"),
                        "shut-down supply current")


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd, "shut")
    print(f"vgnd_shut_mv = {levels['v(vgnd)'] * 1e3:.1f}")
    print(f"i_shut_ua = {hold_current(levels, vdd, folder) * 1e6:.4f}")

    changes = [0.0, FIRST_EDGE_NS + pattern.HOLD_NS] + \
        [pattern.edge_ns(index, FIRST_EDGE_NS) + pattern.HOLD_NS for index in range(1, len(CYCLES) - 1)]
    end = pattern.edge_ns(len(CYCLES), FIRST_EDGE_NS) + 1.0
    saves = WAKE_SAVES + [f"v(xdut.rwl{r})" for r in range(16)] + [f"v(xdut.rbl{c})" for c in range(16)] + \
        [f"v(xdut.ref_and{g})" for g in range(4)] + [f"v(xdut.ref_nor{g})" for g in range(4)] + \
        pattern.output_vectors()
    run(wake_deck(levels, CYCLES, changes, FIRST_EDGE_NS, end, vdd, vdd, "shut", saves), folder, "rows")
    waves = read_wrdata(folder / "wake.txt", expect=saves)
    crossing(waves.time * 1e9, waves["v(pd_req)"], vdd / 2, "fall", 0, end)
    print(f"errors = {read_back_errors(waves, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"shutdown: {error}", file=sys.stderr)
        sys.exit(1)
