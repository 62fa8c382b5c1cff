"""Shut-down benches: supply current in the hold, or every row written and read back after the release."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.retention import (MODES, WAKE_HOLD_NS, WAKE_SAVES, Segment, check_cycle, hold_deck, hold_plan, run,
                               settled_levels, settled_mean, wake_deck, window_means)
from meas.waves import MeasureError, crossing, read_wrdata

# VGND floats up to its shut-down level, which the operating point gives. Two windows
# of 100 ns that agree within 5 % or 10 nA, or a falling current, count as settled.
HOLD = Segment("clock_low", "low", 0, 400.0)
WINDOWS_NS = ((200.0, 300.0), (300.0, 400.0))
HOLD_SAVES = ["vdd#branch", "v(supply)", "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.shut)", "v(xdut.iso)"]

# The read-back needs VGND at its shut-down level, which the operating point starts it at.
FIRST_EDGE_NS = WAKE_HOLD_NS + 15.0

# Each run writes and reads back its own block of ROWS_PER_RUN rows, from SIGNOFF_ROWS, so the
# blocks of the spec row's runs together cover the array once. The 34 cycles of all 16 rows in one
# transient did not finish within an hour at fast.
ROWS_PER_RUN = 4


def row_words(first):
    """Words of the block of rows from first on.

    Each even row holds its own number in every nibble and the next row the complement, so
    every word differs and every column stores both values within any block of even start.
    """
    if first % 2 or first < 0 or first + ROWS_PER_RUN > pattern.ROWS:
        raise MeasureError(f"no block of {ROWS_PER_RUN} rows starts at row {first}")
    words = {}
    for row in range(first, first + ROWS_PER_RUN):
        even = row - row % 2
        words[row] = even * 0x1111 ^ (0xFFFF if row % 2 else 0)
    return words


def row_cycles(words):
    """Release from shut-down, then a write of every row in words and a read of each."""
    return [pattern.Cycle("idle", pd_req=1, pd_mode=MODES["shut"]), pattern.Cycle("idle")] + \
        [pattern.Cycle("write", a=row, d=word) for row, word in words.items()] + \
        [pattern.Cycle("read", a=row) for row in words]


def first_row():
    value = os.environ.get("SIGNOFF_ROWS")
    if value is None:
        raise MeasureError("SIGNOFF_ROWS is not set, so no block of rows is chosen")
    try:
        number = float(value)
    except ValueError:
        number = None
    if number is None or number != int(number):
        raise MeasureError(f"SIGNOFF_ROWS = {value!r} is no row number")
    return int(number)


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


def read_back_errors(waves, cycles, vdd):
    """Wrong output bits over the reads that follow the writes."""
    rows = {row: 0 for row in range(pattern.ROWS)}
    errors = 0
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            rows[cycle.a] = cycle.d
        elif cycle.op == "read":
            wrong, _, _ = check_cycle(waves, index, cycle, rows, vdd, FIRST_EDGE_NS)
            errors += wrong
    return errors


def read_back(levels, vdd, folder, first):
    cycles = row_cycles(row_words(first))
    changes = [0.0] + [pattern.edge_ns(index, FIRST_EDGE_NS) + pattern.HOLD_NS for index in range(len(cycles) - 1)]
    end = pattern.edge_ns(len(cycles), FIRST_EDGE_NS) + 1.0
    saves = WAKE_SAVES + [f"v(xdut.rwl{r})" for r in range(16)] + \
        [f"v(xdut.rbl{c})" for c in range(16)] + [f"v(xdut.ref_and{g})" for g in range(4)] + \
        [f"v(xdut.ref_nor{g})" for g in range(4)] + pattern.output_vectors()
    run(wake_deck(levels, cycles, changes, FIRST_EDGE_NS, end, vdd, vdd, "shut", saves, WAKE_HOLD_NS), folder, "rows")
    waves = read_wrdata(folder / "wake.txt", expect=saves)
    crossing(waves.time * 1e9, waves["v(pd_req)"], vdd / 2, "fall", WAKE_HOLD_NS, end)
    return read_back_errors(waves, cycles, vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", action="store_true",
                        help="write and read back the block of rows from SIGNOFF_ROWS on after the release")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    first = first_row() if arguments.rows else None
    levels = settled_levels(folder, vdd, "shut")
    print(f"vgnd_shut_mv = {levels['v(vgnd)'] * 1e3:.1f}")
    if arguments.rows:
        print(f"errors = {read_back(levels, vdd, folder, first)}")
    else:
        print(f"i_shut_ua = {hold_current(levels, vdd, folder) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"shutdown: {error}", file=sys.stderr)
        sys.exit(1)
