#!/usr/bin/env python3
"""Macro area estimate: the drawn column sixteen times, the periphery at the kit's standard-cell density."""
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")
THICK_DIFFUSION_UM = 0.38


def subcircuits(path):
    """Devices (model, width in um) and instances (subcircuit name) of every subcircuit in a file."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found, name = {}, None
    for line in text.splitlines():
        line = line.split("$")[0]
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"devices": [], "instances": [], "drawn": 0.0}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            width = re.search(r"\bw=([\d.]+)(u|n)", line)
            if nodes[-1] in THICK:
                # thick-oxide devices are counted at their own finger pitch, not the logic density
                length = re.search(r"\bl=([\d.]+)u", line)
                found[name]["drawn"] += float(width[1]) * (float(length[1]) + THICK_DIFFUSION_UM)
            elif nodes[-1] in MOS:
                if not width:
                    raise ValueError(f"{path}: no width on {words[0]} of {name}")
                found[name]["devices"].append(float(width[1]) * (1e-3 if width[2] == "n" else 1))
            else:
                found[name]["instances"].append(nodes[-1])
    return found


def flatten(library, name, counts):
    """Total device width (um) and device count of a subcircuit, with its standard cells counted apart."""
    cell = library[name]
    width, devices = sum(cell["devices"]), len(cell["devices"])
    if cell["drawn"]:
        counts["drawn"] += cell["drawn"]
    for child in cell["instances"]:
        if child not in library:
            raise ValueError(f"{name} instantiates {child}, which no file defines")
        if child.startswith("sg13g2_"):
            counts[child] += 1
            continue
        child_width, child_devices = flatten(library, child, counts)
        width, devices = width + child_width, devices + child_devices
    return width, devices


def liberty_areas(path):
    return {name: float(area) for name, area in
            re.findall(r"cell \((\w+)\) \{\s*area : ([\d.]+);", Path(path).read_text())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="the drawn column")
    arguments = parser.parse_args()

    library = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        library.update(subcircuits(path))
    library.update(subcircuits(ROOT / "build" / "controller" / "controller.spice"))
    standard = subcircuits(CELLS / "spice" / "sg13g2_stdcell.spice")
    library.update(standard)
    areas = liberty_areas(CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

    # drawn column
    top = gdstk.read_gds(arguments.gds).top_level()
    (x0, y0), (x1, y1) = top[0].bounding_box()
    column_area = (x1 - x0) * (y1 - y0)

    # standard-cell density of the controller: cell area per um of device width
    counts = Counter()
    flatten(library, "controller", counts)
    logic_area = sum(areas[cell] * count for cell, count in counts.items())
    logic_width = sum(sum(standard[cell]["devices"]) * count for cell, count in counts.items())
    density = logic_area / logic_width

    # periphery: every instance of the top level but the columns
    rows = []
    for block, count in sorted(Counter(library["blazerow"]["instances"]).items()):
        if block in ("column", "controller"):
            continue
        drawn = Counter()
        width, devices = flatten(library, block, drawn)
        rows.append((block, count, devices * count, width * count,
                     (width * density + drawn["drawn"]) * count))
    periphery = sum(row[4] for row in rows) + logic_area
    array = 16 * column_area

    print(f"column: {x1 - x0:.2f} x {y1 - y0:.2f} um = {column_area:.1f} um2")
    print(f"controller: {sum(counts.values())} standard cells, {logic_area:.1f} um2, "
          f"{logic_width:.1f} um of device width, {density:.2f} um2 per um")
    print(f"{'block':<14}{'copies':>7}{'devices':>9}{'width um':>10}{'area um2':>10}")
    for block, count, devices, width, area in rows:
        print(f"{block:<14}{count:>7}{devices:>9}{width:>10.1f}{area:>10.0f}")
    print(f"array_um2 = {array:.0f}")
    print(f"periphery_um2 = {periphery:.0f}")
    print(f"macro_um2 = {array + periphery:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
