#!/usr/bin/env python3
"""Write the per-block leakage decks, one for each power-down mode, each block group on its own supply."""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "blazerow.spice"

ROWS = 16
WIDTH = 16
END_NS = 3000
WINDOW_NS = (2500, 3000)
MODES = {"deep": 0, "light": 1, "shut": 2}

# Block groups and their supply. Groups on VDD have their own source. Groups on VDDP draw
# from the header's output through a 0 V source each, so the header's own figure holds all of them.
GROUP_SUPPLY = {
    "array": "VDD", "replicas": "VDD", "latches": "VDD", "controller": "VDD", "clock": "VDD", "feet": "VDD",
    "precharge": "VDD", "writers": "VDD", "header": "VDD",
    "sequencer": "VDDP", "buffers": "VDDP", "decoders": "VDDP", "rows": "VDDP", "timing": "VDDP", "amps": "VDDP", "logic": "VDDP",
}
GROUPS = list(GROUP_SUPPLY)
VDD_GROUPS = [group for group in GROUPS if GROUP_SUPPLY[group] == "VDD"]
VDDP_GROUPS = [group for group in GROUPS if GROUP_SUPPLY[group] == "VDDP"]

# Instance of cells/blazerow.spice to group, first match wins. A single group takes every
# supply port of the instance; a pair gives the group of its VDD and of its VDDP port.
# OUTPUT marks the header's VDDP port, which drives the VDDP net itself.
OUTPUT = "output"
INSTANCE_GROUP = [
    ("XCG", "clock"),
    ("XLC", "latches"),
    ("XLA*", "latches"),
    ("XLB*", "latches"),
    ("XLD*", "latches"),
    ("XCTL", {"VDD": "controller", "VDDP": "sequencer"}),
    ("XHDR", {"VDD": "header", "VDDP": OUTPUT}),
    ("XB*", "buffers"),
    ("XDA", "decoders"),
    ("XDB", "decoders"),
    ("XRD*", {"VDD": "feet", "VDDP": "rows"}),
    ("XDW", {"VDD": "precharge", "VDDP": "timing"}),
    ("XSAE", "timing"),
    ("XREP*", "replicas"),
    ("XCOL*", "array"),
    ("XPG", "array"),
    ("XWD*", "writers"),
    ("XSA*", "amps"),
    ("XCL*", "logic"),
]

# host pins parked low; the others get their own source or load
PARKED = {"CLK", "OP1", "OP0"} | {f"A{i}" for i in range(4)} | {f"B{i}" for i in range(4)} | \
    {f"D{i}" for i in range(WIDTH)}
FUNCTIONS = ("AND", "NAND", "OR", "NOR", "XOR")


class DeckError(Exception):
    pass


def read_macro(path=NETLIST):
    """Port list and element lines (continuations joined) of the blazerow subcircuit."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"(?ms)^\.subckt blazerow (.*?)$(.*?)^\.ends", text)
    if not found:
        raise DeckError(f"{path}: no blazerow subcircuit")
    elements = [line.split() for line in found[2].splitlines() if line.strip() and not line.startswith("*")]
    return found[1].split(), elements


def group_of(instance):
    for pattern, group in INSTANCE_GROUP:
        if fnmatch.fnmatchcase(instance, pattern):
            return group if isinstance(group, dict) else {"VDD": group, "VDDP": group}
    raise DeckError(f"instance {instance} of the macro has no group in INSTANCE_GROUP")


def place(elements):
    """The macro's elements at the top level, each supply port on its group's net."""
    lines, used = [], set()
    for tokens in elements:
        name = tokens[0]
        if not name.upper().startswith("X"):
            raise DeckError(f"element {name} of the macro is not an instance; give it a group")
        groups = group_of(name)
        placed = [name]
        for net in tokens[1:-1]:
            if net in ("VDD", "VDDP"):
                group = groups[net]
                if group == OUTPUT:
                    placed.append("vddp")
                    continue
                if GROUP_SUPPLY.get(group) != net:
                    raise DeckError(f"{name} has its {net} port in group {group}, which sits on "
                                    f"{GROUP_SUPPLY.get(group, 'no supply')}")
                used.add(group)
                placed.append(group)
            elif net == "VSS" or net in PARKED:
                placed.append("0")
            else:
                placed.append(net)
        lines.append(" ".join(placed + [tokens[-1]]))
    missing = [group for group in GROUPS if group not in used]
    if missing:
        raise DeckError(f"no instance of the macro is in group {', '.join(missing)}")
    return lines


def start_ic(mode):
    """Nodes forced while the operating point is taken, released when the transient starts.

    VDDP, VGND, the read lines and every block's internal nodes are left to the operating
    point, so the run starts from the mode's settled levels rather than from where a uic
    start would leave them (the macro's power-down state is not held by a uic start).
    """
    lines = ["* cells hold a checkerboard, only the high side is forced"]
    for row in range(ROWS):
        for column in range(WIDTH):
            side = "q" if (row + column) % 2 else "qb"
            lines.append(f".ic v(xcol{column}.xc{row}_{side})={{vdd}}")
    lines += ["* clock gate's enable latch shut, as PG_EN low and CLK low leave it",
              ".ic v(xcg.held)=0 v(xcg.heldb)={vdd}"]

    # With VDDP up and SAE low, the amplifiers' outputs and the output logic's SAME latch
    # are held only by keepers. Left free, the operating point put them at their
    # metastable points and drew 1.8 mA from VDDP.
    if mode == "light":
        lines.append("* amplifier outputs and SAME latches hold their last value")
        for column in range(WIDTH):
            lines.append(f".ic v(nand{column})={{vdd}} v(or{column})={{vdd}} v(xcl{column}.slb)={{vdd}}")
    return lines


def deck(mode, netlist=NETLIST):
    code = MODES[mode]
    ports, elements = read_macro(netlist)
    expected = {"RST_N", "PD_REQ", "PD_MODE1", "PD_MODE0", "READY", "VDD", "VSS"} | PARKED
    outputs = {f"Y_{function}{column}" for function in FUNCTIONS for column in range(WIDTH)}
    if set(ports) != expected | outputs:
        raise DeckError(f"{netlist}: blazerow ports are not the ones this deck drives")

    lines = [f"blazerow per-block leakage in {mode} power-down (generated by scripts/leakage_deck.py)",
             ".option num_threads=1", ""]
    lines.append("* supplies and current probes")
    for group in VDD_GROUPS:
        lines.append(f"V{group.upper()} {group} 0 {{vdd}}")
    for group in VDDP_GROUPS:
        lines.append(f"V{group.upper()} vddp {group} 0")
    lines.append("")

    # A reset with PD_REQ high loads the requested mode, so no clock edge is needed. RST_N
    # is low at the operating point, so the controller's state is set there too.
    lines += ["* power-down request and mode, reset released at 2 ns, clock stopped low",
              "VRST rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
              "RRST rst_src RST_N 500",
              "VPDREQ PD_REQ 0 {vdd}",
              f"VPDM1 PD_MODE1 0 {'{vdd}' if code >> 1 & 1 else 0}",
              f"VPDM0 PD_MODE0 0 {'{vdd}' if code & 1 else 0}",
              "CREADY READY 0 10f"]
    lines += [f"CY_{function}{column} Y_{function}{column} 0 10f" for function in FUNCTIONS for column in range(WIDTH)]
    lines.append("")

    lines.append("* macro, flattened one level")
    lines += place(elements)
    lines.append("")
    lines += start_ic(mode)
    lines.append("")

    # no uic: the transient starts from the operating point of the mode
    lines.append(f".tran 1n {END_NS}n 0 20n")
    start, stop = WINDOW_NS
    for group in GROUPS:
        sign = "-" if group in VDD_GROUPS else ""
        lines.append(f".meas tran i_{group}_na avg par('{sign}i(V{group.upper()})*1e9') from={start}n to={stop}n")
        lines.append(f".meas tran i_{group}_early_na avg par('{sign}i(V{group.upper()})*1e9') "
                     f"from={start - 500}n to={start}n")
    total = " + ".join(f"i_{group}_na" for group in VDD_GROUPS)
    lines.append(f".meas tran i_total_ua param='({total})*1e-3'")
    for node in ("pg_en", "iso", "sleep", "shut", "ready"):
        lines.append(f".meas tran {node}_v find v({node}) at={stop - 100}n")
    lines.append(f".meas tran vddp_v find v(vddp) at={stop - 100}n")
    lines.append(f".meas tran vddp_early_v find v(vddp) at={start - 100}n")
    lines.append(f".meas tran vgnd_v find v(vgnd) at={stop - 100}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, nargs="?", default=Path("build/bench/leakage_deep.sp"))
    parser.add_argument("--mode", choices=MODES, default="deep")
    arguments = parser.parse_args()
    try:
        text = deck(arguments.mode)
    except DeckError as error:
        print(f"leakage_deck: {error}", file=sys.stderr)
        sys.exit(1)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
