#!/usr/bin/env python3
"""Run the macro through a compute, deep sleep and a compute after release, for the timing diagram."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402

# cycle 0 computes rows 0 and 5, PD_REQ rises 0.2 ns after its edge and is sampled on
# edge 1; PD_REQ falls 0.2 ns after the last edge of the hold, READY rises on the next
# edge, and the compute is issued on the edge after that. The two computes give opposite
# Y_AND0 and Y_XOR1 (1 and 1, then 0 and 0), so the first outputs after release show.
HOLD_CYCLES = 30
CYCLES = ([pattern.Cycle("compute", a=0, b=5)] + [pattern.Cycle("idle", pd_req=1, pd_mode=0)] * HOLD_CYCLES
          + [pattern.Cycle("idle"), pattern.Cycle("compute", a=15, b=5), pattern.Cycle("idle")])
REQUEST_EDGE = 1
RELEASE_EDGE = HOLD_CYCLES
READY_EDGE = HOLD_CYCLES + 1
COMPUTE_EDGE = HOLD_CYCLES + 2

SAVES = ["v(clk)", "v(xdut.clk_g)", "v(op1)", "v(op0)", "v(pd_req)", "v(ready)", "v(xdut.pg_en)", "v(xdut.iso)",
         "v(xdut.sleep)", "v(xdut.vddp)", "v(xdut.vgnd)", "v(xdut.sae)", "v(y_and0)", "v(y_xor1)"]


def corner_lines(run):
    """Model and corner lines of a signoff run: its header.spice, or what a deck's run.sp has before its cells."""
    header = run / "header.spice"
    if header.is_file():
        return [f".include {header}"]
    deck = (run / "run.sp").read_text().splitlines()
    try:
        end = deck.index(".include cells.spice")
    except ValueError:
        raise SystemExit(f"pd_entry_run: {run / 'run.sp'} includes no cells.spice") from None
    return deck[1:end]


def deck(run):
    rows = pattern.initial_rows()
    rows.update(pattern.WRITTEN)
    end_ns = pattern.edge_ns(len(CYCLES)) + 2.0
    lines = ["blazerow deep-sleep entry and exit around a compute"] + corner_lines(run)
    lines += [f".include {run / 'cells.spice'}", f".include {ROOT / 'cells/blazerow.spice'}",
              ".option num_threads=1", "VDD supply 0 {vdd}"]
    lines += pattern.macro_lines()
    lines += pattern.stimulus(CYCLES, end_ns, steady=True)
    lines += pattern.storage_ic(rows)

    # 1 ns steps at most, as in the power-down benches' holds
    lines.append(f".tran 50p {end_ns}n 0 1n uic")
    lines += [".control", "save " + " ".join(SAVES), "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata pd_entry.txt " + " ".join(SAVES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff run folder holding cells.spice and header.spice or run.sp")
    parser.add_argument("out", type=Path, help="folder for the deck, its log and pd_entry.txt")
    arguments = parser.parse_args()
    run = arguments.run.resolve()

    # the kit's OSDI models are loaded by the .spiceinit of the signoff run's --out folder
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    for path in (run / "cells.spice", spiceinit):
        if not path.is_file():
            print(f"pd_entry_run: no {path}", file=sys.stderr)
            return 1
    if not (run / "header.spice").is_file() and not (run / "run.sp").is_file():
        print(f"pd_entry_run: neither header.spice nor run.sp in {run}", file=sys.stderr)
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
