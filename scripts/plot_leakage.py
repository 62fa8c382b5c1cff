#!/usr/bin/env python3
"""Bar chart of each block group's share of the power-down current, from a leakage bench run."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.waves import MeasureError  # noqa: E402
from scripts.leakage_deck import GROUPS  # noqa: E402

LABELS = {"array": "array and clamp", "amps": "sense amplifiers", "logic": "output logic and pins",
          "rows": "row drivers", "decoders": "decoders", "writers": "write drivers",
          "latches": "input latches", "timing": "timing and replicas", "buffers": "control buffers",
          "controller": "controller"}

# the sum of the groups and the deck's own total may differ by rounding in the printout
TOTAL_TOLERANCE = 0.01


def read_currents(path):
    """Each group's current in nA and the total in uA, as printed by the leakage deck's measures."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    currents = {}
    for group in GROUPS:
        found = re.findall(rf"(?m)^\s*i_{group}_na\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines give i_{group}_na")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: i_{group}_na is {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: i_{group}_na is {value}")
        currents[group] = value
    found = re.findall(r"(?m)^\s*i_total_ua\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give i_total_ua")
    try:
        total = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: i_total_ua is {found[0]!r}") from None
    if abs(sum(currents.values()) * 1e-3 - total) > TOTAL_TOLERANCE * total:
        raise MeasureError(f"{path}: the groups add up to {sum(currents.values()) * 1e-3:.4f} uA, "
                           f"the deck's total is {total:.4f} uA")
    return currents, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="run.log of a leakage bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="power-down current by block, fast corner (1.32 V, 85 C)")
    arguments = parser.parse_args()
    try:
        currents, total = read_currents(arguments.log)
    except MeasureError as error:
        print(f"plot_leakage: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = sorted(currents, key=currents.get)
    values = [currents[group] for group in order]
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    bars = axes.barh([LABELS[group] for group in order], values, color="tab:blue")
    for bar, value in zip(bars, values):
        share = 100.0 * value / (total * 1e3)
        axes.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {value:.0f} nA ({share:.0f}%)",
                  va="center", fontsize=8)
    axes.set_xlim(0, max(values) * 1.35)
    axes.set_xlabel("current in power-down (nA)")
    axes.set_title(f"{arguments.title}, {total:.2f} uA in all", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    for group in reversed(order):
        print(f"{group}: {currents[group]:.1f} nA")
    print(f"total: {total:.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
