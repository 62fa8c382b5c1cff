#!/usr/bin/env python3
"""Bar chart of each block group's current in deep sleep, light sleep and shut-down, from the leakage decks' runs."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.waves import MeasureError  # noqa: E402
from scripts.leakage_deck import GROUPS, MODES, VDD_GROUPS, VDDP_GROUPS  # noqa: E402

LABELS = {"array": "array and clamp", "replicas": "replica lines", "latches": "input latches and control",
          "controller": "controller state", "sequencer": "controller sequencer", "clock": "clock gate", "feet": "FOOT drivers",
          "precharge": "PRE_B driver", "header": "header and its driver", "buffers": "control buffers",
          "decoders": "decoders", "rows": "row drivers", "timing": "dummy wordlines and SAE chain",
          "writers": "write drivers", "amps": "sense amplifiers", "logic": "output logic and pins"}
TITLES = {"deep": "deep sleep", "light": "light sleep", "shut": "shut-down"}

# the sum of the groups and the deck's own total may differ by rounding in the printout
TOTAL_TOLERANCE = 0.01

# a group is settled when its two windows agree within 5% or 1 nA
SETTLED_PART = 0.05
SETTLED_NA = 1.0


def read_figure(path, text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is {found[0]!r}") from None


def read_currents(path):
    """Each group's current in nA and the total in uA, as printed by a leakage deck's measures.

    The header's figure carries every VDDP group, so it is returned less their sum, and the
    groups then add up to the total.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    total = read_figure(path, text, "i_total_ua")
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"{path}: i_total_ua is {total}")
    currents = {}
    for group in GROUPS:
        value = read_figure(path, text, f"i_{group}_na")
        early = read_figure(path, text, f"i_{group}_early_na")
        if not math.isfinite(early) or abs(value - early) > max(SETTLED_PART * abs(value), SETTLED_NA):
            raise MeasureError(f"{path}: i_{group}_na is {value}, {early} in the window before; not settled")
        # a VDDP group near 0 V can read a hair below zero
        lowest = -TOTAL_TOLERANCE * total * 1e3 if group in VDDP_GROUPS else 0.0
        if not math.isfinite(value) or value < lowest:
            raise MeasureError(f"{path}: i_{group}_na is {value}")
        currents[group] = max(value, 0.0)
    drawn = sum(currents[group] for group in VDD_GROUPS) * 1e-3
    if abs(drawn - total) > TOTAL_TOLERANCE * total:
        raise MeasureError(f"{path}: the groups add up to {drawn:.4f} uA, the deck's total is {total:.4f} uA")
    behind = sum(currents[group] for group in VDDP_GROUPS)
    own = currents["header"] - behind
    if own < -TOTAL_TOLERANCE * currents["header"]:
        raise MeasureError(f"{path}: the VDDP groups draw {behind:.1f} nA, more than the header's "
                           f"{currents['header']:.1f} nA")
    currents["header"] = max(own, 0.0)
    return currents, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for mode in MODES:
        parser.add_argument(f"--{mode}", type=Path, required=True, help=f"run.log of the leakage_{mode} bench")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="current by block, fast corner (1.32 V, 85 C)")
    arguments = parser.parse_args()
    try:
        runs = {mode: read_currents(getattr(arguments, mode)) for mode in MODES}
    except MeasureError as error:
        print(f"plot_leakage: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = sorted(GROUPS, key=lambda group: max(runs[mode][0][group] for mode in MODES))
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    height = 0.8 / len(MODES)
    for offset, mode in enumerate(MODES):
        currents, total = runs[mode]
        positions = [index + (offset - 1) * height for index in range(len(order))]
        axes.barh(positions, [currents[group] for group in order], height=height,
                  label=f"{TITLES[mode]}, {total:.2f} uA in all")
    axes.set_yticks(range(len(order)))
    axes.set_yticklabels([LABELS[group] for group in order])
    axes.set_xscale("log")
    axes.set_xlabel("current (nA)")
    axes.set_title(arguments.title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(arguments.out)
    for mode in MODES:
        currents, total = runs[mode]
        print(f"{mode}: " + ", ".join(f"{group} {currents[group]:.1f} nA" for group in reversed(order)) +
              f"; total {total:.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
