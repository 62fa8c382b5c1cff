#!/usr/bin/env python3
"""Plot the read bitlines of one replica group against their references in the first two-row compute."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

CYCLE = 4          # compute of rows 0 and 2
LINES = {"v(xdut.rbl0)": "RBL0, n = 0", "v(xdut.rbl1)": "RBL1, n = 1",
         "v(xdut.rbl2)": "RBL2, n = 1", "v(xdut.rbl3)": "RBL3, n = 2"}
REFERENCES = {"v(xdut.ref_and0)": "REF_AND0", "v(xdut.ref_nor0)": "REF_NOR0"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, help="compute.txt of a compute bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="compute bench, typical corner, extracted column")
    arguments = parser.parse_args()

    names = list(LINES) + list(REFERENCES) + ["v(xdut.sae)"]
    waves = read_wrdata(arguments.waves, expect=names)
    time = waves.time * 1e9
    edge = pattern.edge_ns(CYCLE)
    window = (time >= edge) & (time <= edge + 4.0)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in LINES.items():
        axes.plot(time[window] - edge, waves[name][window], label=label)
    for name, label in REFERENCES.items():
        axes.plot(time[window] - edge, waves[name][window], "--", label=label)
    axes.plot(time[window] - edge, waves["v(xdut.sae)"][window], ":", color="grey", label="SAE")
    axes.set_xlabel("time after CLK rises (ns)")
    axes.set_ylabel("V")
    axes.set_title(arguments.title, fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
