"""Input offset and lowest-level decisions of the sense amplifier from offset.txt."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasureError, crossings, read_wrdata, values_at  # noqa: E402

VECTORS = ["v(vdd)", "v(sae)", "v(inp)", "v(inn)", "v(out)", "v(outb)"]

# A sweep holds the reference line still; strobes taken while it moves
# between levels fall outside every group of at least this many.
SWEEP_STROBES = 20
SAME_LEVEL = 0.005

# The last group holds exactly these strobes, in mV of INP above INN.
LOW_LEVEL_INPUTS = [-40, 40, -40, 30, -30]
LOW_LEVEL_TOLERANCE = 0.003


def strobes(waves):
    """Input and decision of every SAE pulse."""
    time = waves.time
    supply = float(np.median(waves["v(vdd)"]))
    if not 0.9 < supply < 1.5:
        raise MeasureError(f"supply reads {supply:.4g} V")
    half = supply / 2

    rises = crossings(time, waves["v(sae)"], half, "rise")
    falls = crossings(time, waves["v(sae)"], half, "fall")
    if len(rises) < 2 * SWEEP_STROBES:
        raise MeasureError(f"only {len(rises)} SAE pulses in the record")
    ends = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise MeasureError(f"SAE rises at {rise * 1e9:.3f} ns and never falls")
        ends.append(later[0])
    ends = np.array(ends)

    inp = values_at(time, waves["v(inp)"], rises)
    inn = values_at(time, waves["v(inn)"], rises)
    out = values_at(time, waves["v(out)"], ends)
    outb = values_at(time, waves["v(outb)"], ends)
    split = out - outb
    resolved = np.abs(split) >= half
    return rises, inp - inn, inn, split > 0, resolved, supply


def groups(levels):
    """Runs of consecutive strobes with the reference line at one level."""
    runs = []
    start = 0
    for k in range(1, len(levels) + 1):
        if k == len(levels) or abs(levels[k] - levels[k - 1]) > SAME_LEVEL:
            runs.append((start, k))
            start = k
    return [run for run in runs if run[1] - run[0] >= 3]


def flip(difference, decision, resolved, rises):
    """Input at which OUT turns from 0 to 1 in one sweep."""
    taken = np.flatnonzero(resolved)
    if len(taken) < SWEEP_STROBES:
        raise MeasureError(f"only {len(taken)} resolved strobes in a sweep")
    values = decision[taken]
    if values[0] or not values[-1]:
        raise MeasureError(
            f"no flip inside the sweep from {difference[0] * 1e3:+.2f} "
            f"to {difference[-1] * 1e3:+.2f} mV"
        )
    changes = np.flatnonzero(values[1:] != values[:-1])
    if len(changes) != 1:
        times = ", ".join(f"{rises[taken[k + 1]] * 1e9:.1f}" for k in changes)
        raise MeasureError(f"decision changes {len(changes)} times (at {times} ns)")
    below, above = taken[changes[0]], taken[changes[0] + 1]

    # A strobe that lands on the threshold may still be metastable when SAE
    # falls; that is allowed only between the last 0 and the first 1.
    stray = np.flatnonzero(~resolved)
    stray = stray[(stray < below) | (stray > above)]
    if len(stray):
        raise MeasureError(f"unresolved strobe away from the flip at {rises[stray[0]] * 1e9:.1f} ns")
    if difference[above] <= difference[below]:
        raise MeasureError(f"input difference falls across the flip at {rises[above] * 1e9:.1f} ns")
    return (difference[below] + difference[above]) / 2, difference[above] - difference[below]


def delay(waves, rise, end, half):
    """SAE rise to the later of the OUT and OUTB crossings before end."""
    time = waves.time
    last = []
    for name in ("v(out)", "v(outb)"):
        found = np.concatenate([crossings(time, waves[name], half, "rise"),
                                crossings(time, waves[name], half, "fall")])
        found = found[(found > rise) & (found < end)]
        if not len(found):
            raise MeasureError(f"{name} did not toggle after SAE rose at {rise * 1e9:.3f} ns")
        last.append(found.max())
    return max(last) - rise


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    waves = read_wrdata(os.path.join(folder, "offset.txt"), expect=VECTORS)
    rises, difference, level, decision, resolved, supply = strobes(waves)

    # lowest level: the last strobes, each decided by the sign of its input
    count = len(LOW_LEVEL_INPUTS)
    low = np.arange(len(rises) - count, len(rises))
    wanted = np.array(LOW_LEVEL_INPUTS) * 1e-3
    for k, value in zip(low, wanted):
        if abs(difference[k] - value) > LOW_LEVEL_TOLERANCE:
            raise MeasureError(
                f"strobe at {rises[k] * 1e9:.2f} ns has {difference[k] * 1e3:+.1f} mV, "
                f"expected {value * 1e3:+.0f} mV"
            )
        if not resolved[k] or decision[k] != (value > 0):
            raise MeasureError(
                f"wrong decision at {level[k]:.3f} V with {difference[k] * 1e3:+.1f} mV "
                f"(SAE at {rises[k] * 1e9:.2f} ns)"
            )
    if np.ptp(level[low]) > LOW_LEVEL_TOLERANCE:
        raise MeasureError("reference line moves during the lowest-level strobes")
    ends = np.append(rises[1:], waves.time[-1])
    slowest = max(delay(waves, rises[k], ends[k], supply / 2) for k in low[1:3])

    runs = groups(level[:low[0]])
    sweeps = [run for run in runs if run[1] - run[0] >= SWEEP_STROBES]
    if len(sweeps) != 2:
        sizes = ", ".join(str(b - a) for a, b in runs)
        raise MeasureError(f"expected two sweeps, found groups of {sizes} strobes")

    offsets = []
    for start, stop in sweeps:
        part = slice(start, stop)
        offset, step = flip(difference[part], decision[part], resolved[part], rises[part])
        reference = float(np.median(level[part]))
        print(f"reference at {reference:.3f} V: offset {offset * 1e3:+.2f} mV "
              f"(strobes {step * 1e3:.2f} mV apart)")
        offsets.append(offset)
    print(f"reference at {float(np.median(level[low])):.3f} V: {count} decisions right, "
          f"40 mV decided in {slowest * 1e12:.0f} ps (slower edge)")

    worst = max(offsets, key=abs)
    print(f"offset_mv = {worst * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        sys.exit(1)
