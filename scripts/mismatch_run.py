#!/usr/bin/env python3
"""Read-port, replica and amplifier mismatch of one replica group and four columns: the sensing bench over fixed seeds."""
import argparse
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELLS = ["buffer", "dummy_wl", "sae_chain", "replica", "row_driver", "sense_amp", "col_logic", "bitcell"]
FIGURES = ["dv1_mv", "and_high_mv", "and_low_mv", "nor_high_mv", "nor_low_mv"]
EXPECTED = {"y_and0": 1, "y_or0": 1, "y_xor0": 0, "y_and1": 0, "y_or1": 1, "y_xor1": 1,
         "y_and2": 0, "y_or2": 1, "y_xor2": 1, "y_and3": 0, "y_or3": 0, "y_xor3": 0}


def deck(seed, process, vdd, temp):
    header = [f"* sensing bench, {process} with mismatch, {vdd} V, {temp} C, seed {seed}",
              f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}_mismatch",
              f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
              f".option seed={seed} reltol=1e-4 method=gear",
              f".temp {temp}", f".param vdd={vdd}"]
    header += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    body = (ROOT / "benches" / "sensing.sp").read_text().splitlines()[1:]
    body = [line.replace(".include cells/", f".include {ROOT}/cells/") for line in body]
    return "\n".join(header + body) + "\n"


def run(seed, folder, process, vdd, temp):
    path = folder / f"sample_{seed}.sp"
    path.write_text(deck(seed, process, vdd, temp))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=environment)
    text = done.stdout + done.stderr
    (folder / f"sample_{seed}.log").write_text(text)
    values = {}
    for name in FIGURES + list(EXPECTED):
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if done.returncode != 0 or not found:
            raise RuntimeError(f"seed {seed}: no {name} (see {folder}/sample_{seed}.log)")
        values[name] = float(found[1])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--process", default="sf")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mismatch")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # the kit's PSP models load through its .spiceinit, read from the working folder
    shutil.copy(MODELS.parent / ".spiceinit", arguments.out / ".spiceinit")

    seeds = range(1, arguments.samples + 1)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda seed: run(seed, arguments.out, arguments.process, arguments.vdd,
                                                 arguments.temp), seeds))

    high = arguments.vdd / 2
    wrong = 0
    for values in results:
        wrong += sum((values[name] > high) != bool(want) for name, want in EXPECTED.items())
    print(f"{arguments.samples} samples at {arguments.process}, {arguments.vdd} V, {arguments.temp} C")
    for name in FIGURES:
        column = [values[name] for values in results]
        print(f"{name}: min {min(column):.1f}, mean {statistics.mean(column):.1f}, "
              f"sigma {statistics.stdev(column):.1f}")
    closest = min(min(values[name] for name in FIGURES[1:]) for values in results)
    print(f"closest level to its reference: {closest:.1f} mV")
    print(f"wrong output bits: {wrong} of {len(EXPECTED) * arguments.samples}")


if __name__ == "__main__":
    main()
