#!/usr/bin/env python3
"""Plot access time and clock to output of the compute bench against temperature, one line per corner."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.runs import figures, run_folders, supply  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

FIGURES = ("errors", "t_access_ns", "t_clk_out_ns")
CORNERS = ("typical", "slow", "fast", "sf", "fs")
REQUIRED = {("typical", -40.0), ("typical", 27.0), ("typical", 85.0),
            ("slow", -40.0), ("slow", 85.0), ("fast", -40.0), ("fast", 85.0)}
ACCESS_LIMIT_NS = 3.0
ACCESS_STRETCH_NS = 2.0
COMMAND = "make access-runs"
POST_LOG = "post.log"


def read_access(out, required=REQUIRED):
    """Figures of every compute run under the --out folders inside out, keyed by (corner, temperature)."""
    out = Path(out)
    if not out.is_dir():
        raise MeasureError(f"{out}: no such folder")
    table = {}
    for runs in sorted(path for path in out.iterdir() if (path / "spec" / "compute").is_dir()):
        for key, folder in run_folders(runs, "compute").items():
            if key in table:
                raise MeasureError(f"{folder}: {key[0]}, {key[1]:g} C was also run in {table[key]['folder']}")
            values = figures(folder / POST_LOG, FIGURES)
            if values["errors"] != 0:
                raise MeasureError(f"{folder}: {values['errors']:g} wrong or unchecked output bits")
            table[key] = dict(values, vdd=supply(folder / "run.sp"), folder=folder)
    missing = sorted(set(required) - set(table))
    if missing:
        raise MeasureError(f"{out}: no compute run at " + ", ".join(f"{c} {t:g} C" for c, t in missing))
    unknown = sorted(corner for corner, _ in table if corner not in CORNERS)
    if unknown:
        raise MeasureError(f"{out}: runs at unknown corners {', '.join(unknown)}")
    return table


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.6, 3.8), dpi=100)
    colors = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:orange", "tab:green")))
    for corner in CORNERS:
        keys = sorted(key for key in table if key[0] == corner)
        if not keys:
            continue
        temperatures = [key[1] for key in keys]
        vdd = table[keys[0]]["vdd"]
        axes.plot(temperatures, [table[key]["t_access_ns"] for key in keys], "o-", color=colors[corner],
                  label=f"{corner}, {vdd:g} V")
        axes.plot(temperatures, [table[key]["t_clk_out_ns"] for key in keys], "s--", color=colors[corner],
                  markersize=4)
    axes.axhline(ACCESS_LIMIT_NS, color="grey", linewidth=1)
    axes.text(-38, ACCESS_LIMIT_NS + 0.04, "access limit, 3 ns (slow)", fontsize=7, color="grey")
    axes.axhline(ACCESS_STRETCH_NS, color="grey", linewidth=1, linestyle=":")
    axes.text(-38, ACCESS_STRETCH_NS + 0.04, "stretch goal, 2 ns (slow)", fontsize=7, color="grey")
    axes.plot([], [], "k-", label="access, RWL to output")
    axes.plot([], [], "k--", label="CLK to output")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("ns")
    axes.set_xticks([-40, 27, 85])
    axes.set_ylim(0, 3.4)
    axes.set_title(f"compute bench, extracted column ({COMMAND})", fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding the --out folders of the compute runs")
    parser.add_argument("out", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    table = read_access(arguments.runs)
    for (corner, temperature), values in sorted(table.items()):
        print(f"{corner} {temperature:g} C, {values['vdd']:g} V: access {values['t_access_ns']:.2f} ns, "
              f"clock to output {values['t_clk_out_ns']:.2f} ns ({values['folder']})")
    plot(table, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_access: {error}", file=sys.stderr)
        sys.exit(1)
