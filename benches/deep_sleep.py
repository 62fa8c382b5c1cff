"""Deep-sleep bench: supply current, VDDP and retained bits at fast."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.retention import (Segment, flipped, hold_deck, hold_plan, hold_windows, run, settled_levels,
                               settled_mean, storage_nodes, window_means)
from meas.waves import MeasureError, crossings, read_wrdata, worst

# One hold walks through every clock and pin case, changing one at a time. VDDP drains over
# microseconds after a pin edge, and the current with it, so a case counts as settled when its
# last quarter is under its third quarter or agrees with it within 5 % or 10 nA. A falling
# figure then bounds the settled one from above. The running cases are short, because every
# clock edge costs about a dozen time points. The still cases are long, so that the hold lasts
# 2.8 us: a row whose footers are off in deep sleep keeps more than half its swing for about
# 2 us from the settled start, and must have lost it by the end.
SEGMENTS = [Segment("clock_low_pins_low", "low", 0, 600.0),
            Segment("clock_running_pins_low", "run", 0, 200.0),
            Segment("clock_high_pins_low", "high", 0, 600.0),
            Segment("clock_high_pins_high", "high", 1, 600.0),
            Segment("clock_running_pins_high", "run", 1, 200.0),
            Segment("clock_low_pins_high", "low", 1, 600.0)]
# VDDP must not rise by more than a tenth of its 0.1 V limit between the two windows
VDDP_SETTLED = 0.010
SAVES = ["vdd#branch", "v(supply)", "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.clk_g)", "v(xdut.pg_en)",
         "v(xdut.iso)", "v(ready)"]


def case_figures(waves, plan):
    """Settled current (A) and highest VDDP over the two windows (V) of every case."""
    time = waves.time * 1e9
    current = -waves["vdd#branch"]
    vddp = waves["v(xdut.vddp)"]
    currents, levels = {}, {}
    for segment, start, stop in plan:
        windows = hold_windows(start, stop, segment.length_ns / 4)
        means = window_means(time, current, windows, segment.name)
        currents[segment.name] = settled_mean(means, f"deep-sleep current with {segment.name}", falling=True)
        drift = window_means(time, vddp, windows, segment.name)
        if drift[1] - drift[0] > VDDP_SETTLED:
            raise MeasureError(f"VDDP still rising with {segment.name}: {drift[0] * 1e3:.1f} then "
                               f"{drift[1] * 1e3:.1f} mV")
        inside = (time >= windows[0][0]) & (time <= windows[1][1])
        levels[segment.name] = float(vddp[inside].max())
    return currents, levels


def check_state(waves, vdd, reset_ns=10.0):
    """The hold must be deep sleep: gated clock still, power gate off, isolation on, READY low."""
    time = waves.time * 1e9
    late = time > reset_ns
    if late.sum() < 2:
        raise MeasureError("the hold record ends before the reset")
    edges = crossings(time[late], waves["v(xdut.clk_g)"][late], vdd / 2, "rise")
    if len(edges):
        raise MeasureError(f"the gated clock rises at {edges[0]:.1f} ns in deep sleep")
    for name, high in (("v(xdut.pg_en)", False), ("v(xdut.iso)", True), ("v(ready)", False)):
        values = waves[name][late]
        wrong = values < vdd / 2 if high else values > vdd / 2
        if wrong.any():
            raise MeasureError(f"{name} is {values[wrong][0]:.3f} V during the deep-sleep hold")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = settled_levels(folder, vdd)
    plan = hold_plan(SEGMENTS)
    saves = SAVES + storage_nodes()
    run(hold_deck(levels, vdd, "deep", plan, saves, "deep.txt"), folder, "deep")
    waves = read_wrdata(folder / "deep.txt", expect=saves)
    check_state(waves, vdd)
    currents, vddp = case_figures(waves, plan)
    for name, current in currents.items():
        print(f"i_{name}_ua = {current * 1e6:.4f}")
    case, current = worst(currents, largest=True)
    print(f"i_deep_ua = {current * 1e6:.4f}")
    high = {name: level for name, level in vddp.items() if name.endswith("pins_high")}
    low = {name: level for name, level in vddp.items() if name.endswith("pins_low")}
    print(f"vddp_pins_high_mv = {worst(high, largest=True)[1] * 1e3:.1f}")
    print(f"vddp_pins_low_mv = {worst(low, largest=True)[1] * 1e3:.1f}")
    print(f"lost_bits = {flipped(waves)}")
    print(f"# highest current with {case}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"deep_sleep: {error}", file=sys.stderr)
        sys.exit(1)
