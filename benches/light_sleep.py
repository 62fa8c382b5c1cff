"""Light-sleep bench: supply current at fast with the clock running."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.retention import (Segment, flipped, hold_deck, hold_plan, hold_windows, run, settled_levels,
                               settled_mean, storage_nodes, window_means)
from meas.waves import MeasureError, read_wrdata

# The hold starts settled in light sleep from its operating point, so the clock stays low only
# until the reset is over and then runs at 100 MHz. The running part counts as settled when its
# last two quarters agree within 5 % or 10 nA.
SEGMENTS = [Segment("clock_low", "low", 0, 20.0), Segment("clock_running", "run", 0, 200.0)]
SAVES = ["vdd#branch", "v(supply)", "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.iso)", "v(xdut.pg_en)"]


def check_state(waves, vdd, reset_ns=10.0):
    """The hold must be light sleep: header on, power gate off, no isolation."""
    late = waves.time * 1e9 > reset_ns
    if waves["v(xdut.vddp)"][late].min() < 0.9 * vdd:
        raise MeasureError(f"VDDP falls to {waves['v(xdut.vddp)'][late].min():.3f} V in light sleep")
    for name in ("v(xdut.iso)", "v(xdut.pg_en)"):
        if waves[name][late].max() > vdd / 2:
            raise MeasureError(f"{name} rises to {waves[name][late].max():.3f} V in light sleep")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd, "light")
    plan = hold_plan(SEGMENTS)
    saves = SAVES + storage_nodes()
    run(hold_deck(levels, vdd, "light", plan, saves, "light.txt"), folder, "light")
    waves = read_wrdata(folder / "light.txt", expect=saves)
    check_state(waves, vdd)
    running, start, stop = plan[-1]
    windows = hold_windows(start, stop, running.length_ns / 4)
    current = settled_mean(window_means(waves.time * 1e9, -waves["vdd#branch"], windows, "light-sleep"),
                           "light-sleep supply current")
    print(f"i_light_ua = {current * 1e6:.4f}")
    print(f"lost_bits = {flipped(waves)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"light_sleep: {error}", file=sys.stderr)
        sys.exit(1)
