#!/usr/bin/env python3
"""Run the macro into deep sleep after a compute, for the timing diagram."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402

# PD_REQ rises 0.2 ns after the compute's edge and is sampled on the next one
CYCLES = [pattern.Cycle("compute", a=0, b=5)] + [pattern.Cycle("idle", pd_req=1)] * 3
SAVES = ["v(clk)", "v(op1)", "v(op0)", "v(xdut.pre_b)", "v(xdut.rwl0)", "v(xdut.rwl5)", "v(xdut.wwl0)",
         "v(xdut.sae)", "v(y_and0)", "v(pd_req)", "v(ready)", "v(xdut.pg_en)", "v(xdut.iso)", "v(xdut.vddp)",
         "v(xdut.vgnd)"]


def deck(run):
    """Deck on the models and cells of a signoff run folder (header.spice, cells.spice)."""
    rows = pattern.initial_rows()
    rows.update(pattern.WRITTEN)
    end_ns = pattern.edge_ns(len(CYCLES)) + 2.0
    lines = ["blazerow power-down entry after a compute",
             f".include {run / 'header.spice'}", f".include {run / 'cells.spice'}",
             f".include {ROOT / 'cells/blazerow.spice'}", ".option num_threads=1", "VDD supply 0 {vdd}"]
    lines += pattern.macro_lines()
    lines += pattern.stimulus(CYCLES, end_ns)
    lines += pattern.storage_ic(rows)
    lines.append(f".tran 50p {end_ns}n 0 200p uic")
    lines += [".control", "save " + " ".join(SAVES), "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata pd_entry.txt " + " ".join(SAVES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff run folder holding header.spice and cells.spice")
    parser.add_argument("out", type=Path, help="folder for the deck, its log and pd_entry.txt")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    # the kit's OSDI models are loaded by the .spiceinit of the signoff run's --out folder
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    for path in (run / "header.spice", run / "cells.spice", spiceinit):
        if not path.is_file():
            print(f"pd_entry_run: no {path}", file=sys.stderr)
            return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / ".spiceinit").write_text(spiceinit.read_text())
    (arguments.out / "pd_entry.txt").unlink(missing_ok=True)
    path = arguments.out / "pd_entry.sp"
    path.write_text(deck(run))
    log = arguments.out / "pd_entry.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=arguments.out, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^error|simulation interrupted|timestep too small", text):
        print(f"pd_entry_run: ngspice failed; see {log}", file=sys.stderr)
        return 1
    if not (arguments.out / "pd_entry.txt").is_file():
        print(f"pd_entry_run: ngspice wrote no pd_entry.txt; see {log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
