"""Figures of the compute bench: wrong or unchecked bits, access time, sensing margin, VDDP droop."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pattern
from meas.waves import MeasureError, crossing, crossings, read_wrdata, value_at, worst

FUNCTIONS = ("AND", "NAND", "OR", "NOR", "XOR")
OFFSET_SIGMA_MV = 8.0      # the specification's offset limit, counted five times in the margin
ACCESS_LIMIT_NS = 3.0      # outputs are first sampled this long after the later wordline


def signed_distance(line, reference, mode, conducting):
    """Distance of a line from its reference, negative when the line is on the wrong side.

    AND mode must see no conducting cell above REF_AND and one or two below it; NOR mode
    must see none or one above REF_NOR and two below it. Units are those of the levels.
    """
    if mode == "AND":
        limit = 0
    elif mode == "NOR":
        limit = 1
    else:
        raise MeasureError(f"unknown sensing mode {mode!r}")
    if conducting not in (0, 1, 2):
        raise MeasureError(f"{conducting!r} conducting cells on one line")
    if conducting <= limit:
        return line - reference
    return reference - line


def margin_mv(distance_mv):
    return distance_mv - 5 * OFFSET_SIGMA_MV


def vddp_drops(time, vddp, sae, vdd, start):
    """VDD less VDDP at the lowest SAE rising edge, and VDD less the lowest VDDP, from start on (mV)."""
    edges = [t for t in crossings(time, sae, vdd / 2, "rise") if t >= start]
    if not edges:
        raise MeasureError(f"SAE never rises after {start:.6g}")
    later = time >= start
    if later.sum() < 2:
        raise MeasureError(f"no record after {start:.6g}")
    at_sae = min(value_at(time, vddp, t) for t in edges)
    return (vdd - at_sae) * 1e3, (vdd - float(vddp[later].min())) * 1e3


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    outputs = [f"v(y_{name}{column})" for name in FUNCTIONS for column in range(pattern.WIDTH)]
    waves = read_wrdata(folder / "compute.txt", expect=["v(clk)", "v(xdut.sae)", "v(xdut.vddp)"] + outputs)
    time = waves.time * 1e9
    sae = waves["v(xdut.sae)"]
    half = vdd / 2

    cycles = pattern.COMPUTE_SEQUENCE
    rows = pattern.initial_rows()
    expected = pattern.expected(cycles, rows)
    wanted_computes = {(c, a, b) for c in range(pattern.WIDTH) for a in (0, 1) for b in (0, 1)}
    wanted_reads = {(c, v) for c in range(pattern.WIDTH) for v in (0, 1)}
    seen_computes, seen_reads = set(), set()

    errors = 0
    access, clock_to_output, distances, one_cell_drops = {}, {}, {}, []
    stored = dict(rows)
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            stored[cycle.a] = cycle.d
        if index not in expected:
            continue
        edge = pattern.edge_ns(index)
        selected = {cycle.a} | ({cycle.b} if cycle.op == "compute" else set())
        clock = crossing(time, waves["v(clk)"], half, "rise", edge - 1, edge + 1)
        rwl = max(crossing(time, waves[f"v(xdut.rwl{row})"], half, "rise", edge, edge + 5) for row in selected)
        strobe = crossing(time, sae, half, "rise", edge, edge + 5)
        next_edge = edge + pattern.PERIOD_NS
        later = crossings(time, sae, half, "rise")
        later = [t for t in later if next_edge < t < next_edge + 5]
        window_end = later[0] - 0.05 if later else time[-1]

        # every output stays right from the access limit until the next SAE
        samples = [rwl + ACCESS_LIMIT_NS, (rwl + ACCESS_LIMIT_NS + window_end) / 2, window_end]
        for name in FUNCTIONS:
            word = expected[index][name]
            for column in range(pattern.WIDTH):
                trace = waves[f"v(y_{name}{column})"]
                want = pattern.bit(word, column)
                if any(logic_level(value_at(time, trace, t), vdd) != want for t in samples):
                    errors += 1
        for column in range(pattern.WIDTH):
            a = pattern.bit(stored[cycle.a], column)
            if cycle.op == "read":
                seen_reads.add((column, a))
            else:
                seen_computes.add((column, a, pattern.bit(stored[cycle.b], column)))

        # last output edge after the later wordline, and after the clock
        last = None
        for trace_name in (f"v(y_{name}{column})" for name in FUNCTIONS for column in range(pattern.WIDTH)):
            edges = [t for t in crossings(time, waves[trace_name], half, "either") if rwl <= t <= rwl + 5]
            if edges:
                last = max(edges) if last is None else max(last, max(edges))
        if last is not None:
            access[f"cycle {index}"] = last - rwl
            clock_to_output[f"cycle {index}"] = last - clock

        # distances at the amplifier inputs at SAE; NOR mode only where its decision is used
        two_rows = cycle.op == "compute" and cycle.a != cycle.b
        for column in range(pattern.WIDTH):
            group = column // 4
            line = value_at(time, waves[f"v(xdut.rbl{column})"], strobe)
            conducting = sum(1 - pattern.bit(stored[row], column) for row in selected)
            reference_and = value_at(time, waves[f"v(xdut.ref_and{group})"], strobe)
            distances[f"cycle {index} column {column} AND"] = \
                signed_distance(line, reference_and, "AND", conducting) * 1e3
            if two_rows:
                reference_nor = value_at(time, waves[f"v(xdut.ref_nor{group})"], strobe)
                distances[f"cycle {index} column {column} NOR"] = \
                    signed_distance(line, reference_nor, "NOR", conducting) * 1e3
                if conducting == 1:
                    one_cell_drops.append((vdd - line) * 1e3)

    unchecked = len(wanted_computes - seen_computes) * len(FUNCTIONS) + len(wanted_reads - seen_reads)
    if not access:
        raise MeasureError("no output changed in any read or compute cycle")
    if not one_cell_drops:
        raise MeasureError("no compute cycle had a column with one conducting cell")
    slowest, t_access = worst(access, largest=True)
    slowest_clock, t_clock_to_output = worst(clock_to_output, largest=True)
    closest, distance = worst(distances, largest=False)
    print(f"errors = {errors + unchecked}")
    print(f"unchecked_cases = {unchecked}")
    print(f"t_access_ns = {t_access:.4f}")
    print(f"t_clk_out_ns = {t_clock_to_output:.4f}")
    print(f"margin_mv = {margin_mv(distance):.2f}")
    print(f"dv1_min_mv = {min(one_cell_drops):.1f}")
    print(f"dv1_max_mv = {max(one_cell_drops):.1f}")
    at_sae, lowest = vddp_drops(time, waves["v(xdut.vddp)"], sae, vdd, pattern.edge_ns(0))
    print(f"vddp_sae_drop_mv = {at_sae:.1f}")
    print(f"vddp_drop_max_mv = {lowest:.1f}")
    print(f"# slowest access in {slowest}, slowest clock to output in {slowest_clock}, "
          f"closest level in {closest}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"compute_post: {error}", file=sys.stderr)
        sys.exit(1)
