"""Standby bench: supply current of the macro with the clock stopped low, PD_REQ low and OP idle.

Runs as a command bench, the way the retention bench does. In standby the power gate and the
precharge are on, so no node floats and the levels are known: the transient starts from them,
runs two idle cycles and then holds the clock low until the current is flat. An operating point
of the array, as the retention bench takes, finds every cell at its metastable point here.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.ngspice import includes, run
from benches.retention import flipped, storage_nodes, stored_rows, window_means
from meas.waves import MeasureError, read_wrdata

END_NS = 1200.0
WINDOWS_NS = ((900.0, 1050.0), (1050.0, 1200.0))
# At typical the current still falls by about 10 % per 100 ns at 500 ns, so the hold runs to
# 1.2 us. A change between the two windows under 2 % or under 2 nA counts as settled.
SETTLED = 0.02
SETTLED_A = 2e-9
CYCLES = [pattern.Cycle("idle"), pattern.Cycle("idle")]


def macro_deck(vdd):
    lines = ["blazerow standby, clock stopped low"] + includes() + [f".include {ROOT / 'cells/blazerow.spice'}"]
    lines.append("VDD supply 0 {vdd}")
    lines += pattern.macro_lines()
    lines += pattern.stimulus(CYCLES, END_NS, steady=True)

    # precharged lines, grounded VGND, stored rows
    rows = stored_rows()
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            q, qb = (vdd, 0) if pattern.bit(rows[row], column) else (0, vdd)
            lines.append(f".ic {pattern.cell_node(column, row, 'q')}={q} {pattern.cell_node(column, row, 'qb')}={qb}")
    lines.append(".ic v(xdut.vgnd)=0")
    lines += [f".ic v(xdut.rbl{c})={vdd}" for c in range(pattern.WIDTH)]
    lines += [f".ic v(xdut.ref_and{g})={vdd} v(xdut.ref_nor{g})={vdd}" for g in range(4)]
    lines += [f".ic v(xdut.wbl{c})={vdd} v(xdut.wblb{c})={vdd}" for c in range(pattern.WIDTH)]
    lines += [f".ic v(xdut.foot{r})={vdd}" for r in range(pattern.ROWS)]

    # Nothing switches after the second cycle, and 1 ns steps keep the start from a
    # "timestep too small", as in the retention bench's leakage hold.
    saves = ["vdd#branch", "v(supply)", "v(clk)", "v(xdut.pg_en)", "v(xdut.pre_b)", "v(xdut.vgnd)"] + storage_nodes()
    lines.append(f".tran 1n {END_NS}n 0 1n uic")
    lines += [".control", "save " + " ".join(saves), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata standby.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_current(time_ns, current, windows=WINDOWS_NS):
    """Mean current of the last window, once it agrees with the window before it."""
    means = window_means(time_ns, current, windows, "standby")
    if not all(np.isfinite(means)) or min(means) <= 0:
        raise MeasureError(f"standby supply current not positive: {means[0]:.4e} then {means[1]:.4e} A")
    change = abs(means[1] - means[0])
    if change > SETTLED * means[1] and change > SETTLED_A:
        raise MeasureError(f"standby supply current not settled: {means[0]:.4e} then {means[1]:.4e} A")
    return means[1]


def check_state(waves, vdd):
    """The hold must be standby: clock low, power gate on, precharge on."""
    for name, high in (("v(clk)", False), ("v(xdut.pg_en)", True), ("v(xdut.pre_b)", False)):
        level = waves[name][-1]
        if (level > vdd / 2) != high:
            raise MeasureError(f"{name} is {level:.3f} V at the end of the standby run")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run(macro_deck(vdd), folder, "standby")
    waves = read_wrdata(folder / "standby.txt", expect=["vdd#branch", "v(supply)", "v(clk)", "v(xdut.pg_en)",
                                                         "v(xdut.pre_b)", "v(xdut.vgnd)"] + storage_nodes())
    check_state(waves, vdd)
    current = settled_current(waves.time * 1e9, -waves["vdd#branch"])
    print(f"standby_ua = {current * 1e6:.4f}")
    print(f"lost_bits = {flipped(waves)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
