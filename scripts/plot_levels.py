#!/usr/bin/env python3
"""Plot the read line and reference levels at SAE of the sensing bench, every corner at both temperature ends."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.runs import figures, run_folders, supply  # noqa: E402
from meas.waves import MeasureError, worst  # noqa: E402

CORNERS = ("typical", "slow", "fast", "sf", "fs")
TEMPERATURES = (-40.0, 85.0)
LEVELS = ("rbl0", "rbl1", "rbl2", "rbl3", "ref_and", "ref_nor")
COMMAND = "make sensing"


def gaps_mv(levels):
    """Distance of each line from the reference it must clear, negative on the wrong side."""
    one_cell = (levels["rbl1"], levels["rbl2"])
    return {
        "n = 0 above REF_AND": (levels["rbl0"] - levels["ref_and"]) * 1e3,
        "n = 1 below REF_AND": (levels["ref_and"] - max(one_cell)) * 1e3,
        "n = 1 above REF_NOR": (min(one_cell) - levels["ref_nor"]) * 1e3,
        "n = 2 below REF_NOR": (levels["ref_nor"] - levels["rbl3"]) * 1e3,
    }


def read_levels(out):
    folders = run_folders(out, "sensing")
    table = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = folders.get((corner, temperature))
            if folder is None:
                raise MeasureError(f"{out}: no sensing run at {corner}, {temperature:g} C")
            levels = figures(folder / "run.log", LEVELS)
            table[(corner, temperature)] = (supply(folder / "run.sp"), levels)
    return table


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.2, 3.8), dpi=100)
    styles = {"rbl0": ("o", "tab:green", "n = 0"), "rbl1": ("^", "tab:orange", "n = 1"),
              "rbl2": ("^", "tab:orange", None), "rbl3": ("s", "tab:purple", "n = 2")}
    offsets = {"rbl0": -0.15, "rbl1": -0.05, "rbl2": 0.05, "rbl3": 0.15}
    labels = []
    for x, ((corner, temperature), (vdd, levels)) in enumerate(table.items()):
        drop = {name: (vdd - value) * 1e3 for name, value in levels.items()}
        for name, style, label in (("ref_and", "--", "REF_AND"), ("ref_nor", ":", "REF_NOR")):
            axes.hlines(drop[name], x - 0.32, x + 0.32, colors="black", linestyles=style,
                        label=label if x == 0 else None)
        for name, (marker, color, label) in styles.items():
            axes.plot(x + offsets[name], drop[name], marker, color=color, markersize=5,
                      label=label if x == 0 else None)
        closest, gap = worst(gaps_mv(levels), largest=False)
        axes.text(x, -45, f"{gap:.0f}", ha="center", fontsize=7)
        labels.append(f"{corner}\n{temperature:g} C\n{vdd:g} V")

    axes.text(-0.6, -45, "closest\n(mV)", ha="right", va="center", fontsize=7)
    axes.set_xticks(range(len(labels)), labels, fontsize=7)
    axes.set_xlim(-0.6, len(labels) - 0.4)
    axes.set_ylim(-60, 660)
    axes.invert_yaxis()
    axes.set_ylabel("drop below VDD at SAE (mV)")
    axes.set_title(f"sensing bench, extracted column ({COMMAND})", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="--out folder of the sensing runs")
    parser.add_argument("out", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    table = read_levels(arguments.runs)
    for (corner, temperature), (vdd, levels) in table.items():
        closest, gap = worst(gaps_mv(levels), largest=False)
        print(f"{corner} {temperature:g} C: closest {gap:.1f} mV ({closest})")
    plot(table, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_levels: {error}", file=sys.stderr)
        sys.exit(1)
