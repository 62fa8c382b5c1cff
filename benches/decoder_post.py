"""Figures of the decoder bench: wrong, missing or extra wordlines, and the slowest rise."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import decoder_pattern as steps
from meas.waves import MeasureError, crossing, read_wrdata, value_at, worst


def wrong_lines(waves, time, moment, high, vdd):
    """Lines whose level at moment disagrees with the set of lines that must be high."""
    wrong = []
    for name in steps.line_names():
        if (value_at(time, waves[f"v({name})"], moment) > vdd / 2) != (name in high):
            wrong.append(name)
    return wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vectors = ["v(rd_en_c)", "v(wr_en_c)"] + [f"v({name})" for name in steps.line_names()]
    waves = read_wrdata(folder / "decoder.txt", expect=vectors)
    time = waves.time * 1e9
    half = vdd / 2
    if time[-1] < steps.end_ns() - 0.5:
        raise MeasureError(f"the record ends at {time[-1]:.2f} ns, before the last step")

    errors = 0
    rises = {}
    for index, step in enumerate(steps.steps()):
        edge = steps.edge_ns(index)
        enable = "v(wr_en_c)" if step.mode == "write" else "v(rd_en_c)"
        start = crossing(time, waves[enable], half, "rise", edge - 0.5, edge + 0.5)
        stop = crossing(time, waves[enable], half, "fall", start, start + steps.PERIOD_NS)
        high = steps.expected_high(step)
        during = wrong_lines(waves, time, start + steps.SAMPLE_NS, high, vdd)
        after = wrong_lines(waves, time, stop + steps.SAMPLE_NS, steps.idle_high(), vdd)
        for name in during:
            print(f"# step {index} {step.mode} A={step.a} B={step.b}: {name} wrong during the enable", file=sys.stderr)
        for name in after:
            print(f"# step {index} {step.mode} A={step.a} B={step.b}: {name} wrong after the enable", file=sys.stderr)
        errors += len(during) + len(after)

        # wordline rise from the enable at the buffer input
        for name in sorted(high - steps.idle_high()):
            if name not in during:
                rise = crossing(time, waves[f"v({name})"], half, "rise", start, start + steps.SAMPLE_NS)
                rises[f"step {index} {name}"] = (rise - start) * 1e3

    if not rises:
        raise MeasureError("no wordline rose in any step")
    slowest, t_rise = worst(rises, largest=True)
    print(f"errors = {errors}")
    print(f"t_rise_ps = {t_rise:.1f}")
    print(f"# slowest rise in {slowest}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"decoder_post: {error}", file=sys.stderr)
        sys.exit(1)
