"""ngspice runs of the command benches, on the netlists that signoff provides."""
import os
import re
import subprocess

from meas.waves import MeasureError


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^error|simulation interrupted|timestep too small", text):
        raise MeasureError(f"ngspice failed on {path}; see {log}")
    return text


def includes():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".option num_threads=1"]
