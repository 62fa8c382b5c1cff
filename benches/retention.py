"""Retention bench: deep-sleep leakage, wake-up time and retained bits, and the power-down helpers."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.compute_post import margin_mv, signed_distance
from benches.ngspice import includes
from benches.ngspice import run as run_ngspice
from meas.waves import MeasureError, crossing, crossings, read_wrdata, value_at, worst

MODES = {"deep": 0, "light": 1, "shut": 2}
STATE_BITS = {"deep": {"iso": 1, "retain": 1}, "light": {"iso": 0, "retain": 1}, "shut": {"iso": 1, "retain": 0}}

# The hold starts from the power-down operating point, so the current is flat within tens of
# ns. A change between the two windows of under 5 % or under 10 nA (half a percent of the
# leakage limit) counts as settled, and so does a fall, since the later window then bounds the
# settled current from above.
LEAK_END_NS = 200.0
LEAK_WINDOWS_NS = ((100.0, 150.0), (150.0, 200.0))
LEAK_SETTLED = 0.05
LEAK_SETTLED_A = 10e-9
COMPUTE = pattern.Cycle("compute", a=0, b=5)
RESET_NS = 2.0
# hold before a release that measures no leakage, long enough for the reset to end
WAKE_HOLD_NS = 20.0
VDDP_BAND = 0.010


def run(deck, folder, name):
    """ngspice run that also fails on an .ic that names no node, so a renamed net cannot start unset,
    and on an operating point that no stepping found, so ngspice's transient fallback never picks a start."""
    text = run_ngspice(deck, folder, name)
    missing = re.search(r"(?mi)^Warning : (?:IC|nodeset) on non-existent node - ([^\s,]+)", text)
    if missing:
        raise MeasureError(f"{name}.sp sets {missing[1]}, which the netlist does not have")
    if re.search(r"(?i)source stepping failed", text):
        raise MeasureError(f"source stepping found no operating point for {name}.sp")
    return text


def stored_rows():
    rows = pattern.initial_rows()
    rows.update(pattern.WRITTEN)
    return rows


# power-down start state

def footer_node(column, row, top="xdut."):
    """A cell's own ground behind its footer, a piece of VGND in the extracted column."""
    return f"v({top}xcol{column}.xc{row}_src)"


def settled_levels(folder, supply_pd, mode="deep"):
    """Operating point of the array, replicas and power gate with power-down bias."""
    rows = stored_rows()
    shut = supply_pd if mode == "shut" else 0
    lines = [f"blazerow array in {mode} power-down, operating point"] + includes()
    lines.append(f"VDD supply 0 {supply_pd}")
    lines.append(f"XPG 0 {shut} vgnd supply 0 power_gate")
    for group in range(4):
        lines.append(f"XREP{group} 0 ref_and{group} ref_nor{group} supply supply 0 replica")
    idle = " ".join(["0"] * 16)
    feet = " ".join(["supply"] * 16)
    for column in range(pattern.WIDTH):
        lines.append(f"XCOL{column} rbl{column} supply supply {idle} {idle} {feet} supply supply vgnd 0 column")
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            high, low = ("{0}".format(supply_pd), "0.3") if pattern.bit(rows[row], column) else ("0.3", "{0}".format(supply_pd))
            lines.append(f".nodeset {pattern.cell_node(column, row, 'q', top='')}={high} "
                         f"{pattern.cell_node(column, row, 'qb', top='')}={low}")
    cells = [probe for r in range(pattern.ROWS) for c in range(pattern.WIDTH)
             for probe in (pattern.cell_node(c, r, "q", top=""), pattern.cell_node(c, r, "qb", top=""),
                           footer_node(c, r, top=""))]
    probes = ["v(vgnd)"] + [f"v(rbl{c})" for c in range(16)] + [f"v(ref_and{g})" for g in range(4)] + \
             [f"v(ref_nor{g})" for g in range(4)] + cells
    lines += [".control", "op"] + [f"print {probe}" for probe in probes] + [".endc", ".end"]
    text = run("\n".join(lines) + "\n", folder, f"settle_{mode}")
    levels = {}
    for probe in probes:
        found = re.search(rf"(?m)^{re.escape(probe)} = (\S+)", text)
        if not found:
            raise MeasureError(f"the power-down operating point printed no {probe}")
        levels[probe] = float(found[1])

    # after a shut-down the contents are undefined
    if mode != "shut":
        for row in range(pattern.ROWS):
            for column in range(pattern.WIDTH):
                q = levels[pattern.cell_node(column, row, "q", top="")]
                if (q > supply_pd / 2) != bool(pattern.bit(rows[row], column)):
                    raise MeasureError(f"the power-down operating point lost cell row {row} column {column}")
    return levels


def controller_state_ic(vdd, mode):
    """.ic lines that start the controller and the nets it drives in the power-down state of mode.

    Both state flip-flops and the nets they drive start at the mode's levels, and RST_N is low
    for the first RESET_NS of every run with PD_REQ high, so the flip-flops' asynchronous set and
    reset hold the requested mode while the rest of the macro settles from its start.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ports = re.search(r"(?m)^\.subckt controller (.*)$", netlist)
    instance = re.search(r"(?m)^XCTL ((?:.|\n\+)*?) controller$", (ROOT / "cells/blazerow.spice").read_text())
    if not ports or not instance:
        raise MeasureError("no controller subcircuit in the netlist or no XCTL instance in cells/blazerow.spice")
    outer = dict(zip(ports[1].split(), instance[1].replace("\n+", " ").split()))
    flops = re.findall(r"(?m)^X\S+ (\S+) (\S+) CLK (?:state_)?(\w+)_request .* sg13g2_sdfbbp_1$", netlist)
    if sorted(name for _, _, name in flops) != sorted(STATE_BITS[mode]):
        raise MeasureError(f"expected the state flip-flops {', '.join(STATE_BITS[mode])} in the controller, "
                           f"found {', '.join(name for _, _, name in flops) or 'none'}")
    lines = []
    for q, q_n, name in flops:
        value = STATE_BITS[mode][name]
        for net, level in ((q, value), (q_n, 1 - value)):
            node = f"xdut.{outer[net].lower()}" if net in outer else f"xdut.xctl.{net.lower()}"
            lines.append(f".ic v({node})={vdd if level else 0}")
    iso = vdd if mode in ("deep", "shut") else 0
    shut = vdd if mode == "shut" else 0
    lines += [f".ic v(xdut.pg_en)=0 v(xdut.pre)={vdd} v(ready)=0",
              f".ic v(xdut.sleep)={iso} v(xdut.shut)={shut}",
              f".ic v(xdut.clk_g)=0 v(xdut.pre_b)={vdd}"]
    return lines


def start_ic(levels, supply, mode, drained=False):
    """Start of a macro transient in the power-down state of mode.

    ngspice solves the whole macro's operating point before the transient, with RST_N low and
    PD_REQ high, so the header's stages, the power gate, the clock gate and the controller start
    at their power-down levels. The array's levels are held through that solution with .ic,
    because a .nodeset alone let dynamic gmin stepping flip half the cells. With drained, VDDP
    is held at 0 V as well, the largest wake-up charge. FOOT is left to its drivers, because a
    FOOT held at the supply through the solution feeds any driver that sits on VDDP and lifts
    VDDP with it.
    """
    lines = []
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            lines.append(f".ic {pattern.cell_node(column, row, 'q')}="
                         f"{levels[pattern.cell_node(column, row, 'q', top='')]} "
                         f"{pattern.cell_node(column, row, 'qb')}={levels[pattern.cell_node(column, row, 'qb', top='')]} "
                         f"{footer_node(column, row)}={levels[footer_node(column, row, top='')]}")
    lines.append(f".ic v(xdut.vgnd)={levels['v(vgnd)']}")
    lines += [f".ic v(xdut.rbl{c})={levels[f'v(rbl{c})']}" for c in range(16)]
    lines += [f".ic v(xdut.ref_and{g})={levels[f'v(ref_and{g})']} v(xdut.ref_nor{g})={levels[f'v(ref_nor{g})']}"
              for g in range(4)]
    lines += [f".ic v(xdut.wbl{c})={supply} v(xdut.wblb{c})={supply}" for c in range(16)]
    if drained:
        lines.append(".ic v(xdut.vddp)=0")
    lines += controller_state_ic(supply, mode)
    return lines


def deck_head(title, levels, supply, mode, drained=False):
    lines = [title] + includes() + [f".include {ROOT / 'cells/blazerow.spice'}"]
    lines.append(f"* start: operating point in {mode} power-down, the array held at its own levels")
    lines += start_ic(levels, supply, mode, drained)

    # Newton iteration from the plain start fails after its 100 tries, so the deck goes
    # straight to gmin stepping (about 200 more). Source stepping alone took 90 at fast but
    # failed at slow, -40 C.
    lines.append(".option noopiter")
    lines += pattern.macro_lines()
    return lines


def deck_tail(lines, saves, data, step):
    lines += [step, ".control", "save " + " ".join(saves), "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# holds

@dataclass
class Segment:
    """Part of a hold: the clock low, high or running at 100 MHz, and every host pin low or high."""
    name: str
    clock: str
    pins: int
    length_ns: float


def hold_plan(segments):
    """Start and stop of each segment, end to end from 0."""
    plan, start = [], 0.0
    for segment in segments:
        if segment.clock not in ("low", "high", "run"):
            raise MeasureError(f"clock {segment.clock!r} in segment {segment.name}")
        if segment.clock == "run" and segment.length_ns % pattern.PERIOD_NS:
            raise MeasureError(f"segment {segment.name} holds no whole number of clock periods")
        plan.append((segment, start, start + segment.length_ns))
        start += segment.length_ns
    return plan


def hold_windows(start, stop, window_ns):
    """The last two windows of a segment, each window_ns long."""
    if stop - start < 3 * window_ns:
        raise MeasureError(f"a segment of {stop - start:.0f} ns leaves no settling time before two "
                           f"windows of {window_ns:.0f} ns")
    return ((stop - 2 * window_ns, stop - window_ns), (stop - window_ns, stop))


def hold_stimulus(plan, mode):
    end = plan[-1][2]
    clock_values, clock_changes, pin_values, pin_changes = [], [], [], []
    for segment, start, stop in plan:
        pin_values.append(segment.pins)
        pin_changes.append(start)
        if segment.clock == "run":
            edges = np.arange(start + pattern.PERIOD_NS / 4, stop, pattern.PERIOD_NS / 2)
            clock_values += [0] + [index % 2 == 0 for index in range(len(edges))]
            clock_changes += [start] + list(edges)
        else:
            clock_values.append(segment.clock == "high")
            clock_changes.append(start)
    clock_values = [int(value) for value in clock_values]
    lines = pattern.pin("CLK", pattern.step_points(clock_values, clock_changes, end))
    lines += pattern.pin("RST_N", [(0.0, "0"), (RESET_NS, "0"), (RESET_NS + pattern.EDGE_NS, "{vdd}"),
                                   (end, "{vdd}")])
    lines += pattern.pin("PD_REQ", [(0.0, "{vdd}"), (end, "{vdd}")])
    code = MODES[mode]
    for name, value in (("PD_MODE1", code >> 1 & 1), ("PD_MODE0", code & 1)):
        level = "{vdd}" if value else "0"
        lines += pattern.pin(name, [(0.0, level), (end, level)])
    host = ["OP1", "OP0"] + [f"A{i}" for i in range(4)] + [f"B{i}" for i in range(4)] + \
        [f"D{i}" for i in range(pattern.WIDTH)]
    for name in host:
        lines += pattern.pin(name, pattern.step_points(pin_values, pin_changes, end))
    return lines


def hold_deck(levels, supply, mode, plan, saves, data):
    lines = deck_head(f"blazerow held in {mode} power-down", levels, supply, mode)
    lines.append(f"VDD supply 0 {supply}")
    lines += hold_stimulus(plan, mode)
    return deck_tail(lines, saves, data, f".tran 1n {plan[-1][2]}n 0 1n")


def window_means(time_ns, current, windows, run_name):
    """Mean supply current in each window of a hold, weighted by time."""
    means = []
    for start, stop in windows:
        inside = (time_ns > start) & (time_ns < stop)
        if time_ns[0] > start or time_ns[-1] < stop:
            raise MeasureError(f"window {start} to {stop} ns lies outside the {run_name} run")
        if inside.sum() < 5:
            raise MeasureError(f"only {inside.sum()} points between {start} and {stop} ns of the {run_name} run")
        times = np.concatenate(([start], time_ns[inside], [stop]))
        values = np.concatenate(([np.interp(start, time_ns, current)], current[inside],
                                 [np.interp(stop, time_ns, current)]))
        means.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start)))
    return means


def settled_mean(means, what, fraction=LEAK_SETTLED, floor=LEAK_SETTLED_A, falling=False):
    """The later window's mean, once it agrees with the earlier one.

    With falling, a current still falling is accepted, because its later window is then an
    upper bound of the settled value.
    """
    if not all(np.isfinite(means)) or min(means) <= 0:
        raise MeasureError(f"{what} not positive: {means[0]:.4e} then {means[1]:.4e} A")
    change = abs(means[1] - means[0])
    if falling and means[1] <= means[0]:
        return means[1]
    if change > fraction * means[1] and change > floor:
        raise MeasureError(f"{what} not settled: {means[0]:.4e} then {means[1]:.4e} A")
    return means[1]


def storage_nodes():
    return [pattern.cell_node(c, r, node) for r in range(pattern.ROWS) for c in range(pattern.WIDTH)
            for node in ("q", "qb")]


def flipped(waves, at_ns=None):
    """Cells whose latch at at_ns (default: the end of the record) is not clearly on the stored side.

    A cell holds between the supply and VGND, which sits a few hundred mV up in power-down,
    so the two storage nodes are compared with each other and not with ground.
    """
    time = waves.time * 1e9
    sample = lambda name: waves[name][-1] if at_ns is None else value_at(time, waves[name], at_ns)
    swing = sample("v(supply)") - sample("v(xdut.vgnd)")
    if swing <= 0:
        raise MeasureError(f"no hold voltage across the cells at the end of {waves.path}")
    rows = stored_rows()
    count = 0
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            difference = sample(pattern.cell_node(column, row, "q")) - sample(pattern.cell_node(column, row, "qb"))
            if not pattern.bit(rows[row], column):
                difference = -difference
            if difference < swing / 2:
                count += 1
    return count


# wake-up

def check_cycle(waves, index, cycle, stored, vdd, first, sample_end=None):
    """Wrong output bits of one read or compute, the time of its last output edge and its
    levels at SAE, each level signed by the side it must be on (mV)."""
    time = waves.time * 1e9
    half = vdd / 2
    edge = pattern.edge_ns(index, first)
    want = pattern.expected([cycle], stored)[0]
    selected = {cycle.a} | ({cycle.b} if cycle.op == "compute" else set())
    rwl = max(crossing(time, waves[f"v(xdut.rwl{row})"], half, "rise", edge, edge + 5) for row in selected)
    strobe = crossing(time, waves["v(xdut.sae)"], half, "rise", edge, edge + 5)
    end = min(edge + pattern.PERIOD_NS, time[-1]) if sample_end is None else sample_end
    samples = [rwl + 3.0, end]
    wrong = 0
    last = strobe
    for name in pattern.FUNCTIONS:
        for column in range(pattern.WIDTH):
            trace = waves[f"v(y_{name.lower()}{column})"]
            expected = pattern.bit(want[name], column)
            values = [value_at(time, trace, t) for t in samples]
            if not all((value > 0.8 * vdd) if expected else (value < 0.2 * vdd) for value in values):
                wrong += 1
            edges = [t for t in crossings(time, trace, half, "either") if edge <= t <= samples[0]]
            if edges:
                last = max(last, max(edges))

    distances = {}
    two_rows = cycle.op == "compute" and cycle.a != cycle.b
    for column in range(pattern.WIDTH):
        group = column // 4
        line = value_at(time, waves[f"v(xdut.rbl{column})"], strobe)
        conducting = sum(1 - pattern.bit(stored[row], column) for row in selected)
        reference = value_at(time, waves[f"v(xdut.ref_and{group})"], strobe)
        distances[f"column {column} AND"] = signed_distance(line, reference, "AND", conducting) * 1e3
        if two_rows:
            reference = value_at(time, waves[f"v(xdut.ref_nor{group})"], strobe)
            distances[f"column {column} NOR"] = signed_distance(line, reference, "NOR", conducting) * 1e3
    return wrong, last, distances


def settle_time(time, values, target, band, start, stop):
    """Time after start at which a rising supply first comes within band of target, before stop.

    Later dips belong to the operations that follow and are judged by the compute bench.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no record between {start:.6g} and {stop:.6g}")
    if values[inside][0] >= target - band:
        return 0.0
    try:
        return crossing(time, values, target - band, "rise", start, stop) - start
    except MeasureError:
        raise MeasureError(f"VDDP stays more than {band * 1e3:.0f} mV under {target:.3f} V "
                           f"from {start:.6g} to {stop:.6g}") from None


def peak_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no record between {start:.6g} and {stop:.6g}")
    return float(current[inside].max())


WAKE_SAVES = ["vdd#branch", "v(supply)", "v(pd_req)", "v(xdut.sae)", "v(clk)", "v(ready)", "v(xdut.pg_en)",
              "v(xdut.vgnd)", "v(xdut.vddp)", "v(xdut.iso)", "v(xdut.pre_b)", "v(op1)", "v(op0)", "v(xdut.wwl0)"]
# Largest step through a wake-up, the compute bench's. A source with a corner every 0.2 ns did
# the same at about twice the time points, because ngspice cuts its step to a tenth of the
# interval after every corner.
STEP = "200p"


def wake_deck(levels, cycles, changes, first, end_ns, supply_pd, vdd, mode, saves, hold_ns):
    lines = deck_head(f"blazerow wake-up from {mode} power-down", levels, supply_pd, mode, drained=mode != "light")
    lines.append(f"* the macro holds in {mode} power-down for {hold_ns:.0f} ns and settles there before the release")
    if supply_pd == vdd:
        lines.append("VDD supply 0 {vdd}")
    else:
        ramp = changes[1] - 2.0
        lines.append(f"VDD supply 0 PWL(0 {supply_pd} {ramp - 1.0}n {supply_pd} {ramp}n {{vdd}})")
    lines += pattern.stimulus(cycles, end_ns, reset_ns=RESET_NS, first=first, pd_changes=changes)
    return deck_tail(lines, saves, "wake.txt", f".tran 50p {end_ns}n 0 {STEP}")


def wake(levels, hold_ns, offset_ns, supply_pd, vdd, folder, name, mode="deep"):
    """Power-down held for hold_ns, released offset_ns after the next rising edge, READY on
    the edge after the release and a compute on the edge after that.

    Returns the waves and the wake-up time, the bits lost, the first compute's wrong bits and
    levels at SAE, and from release to the compute's edge the peak supply current and VDDP's
    settling time.
    """
    first = hold_ns + 15.0
    cycles = [pattern.Cycle("idle", pd_req=1, pd_mode=MODES[mode]), pattern.Cycle("idle"), COMPUTE]
    changes = [0.0, first + offset_ns, first + pattern.PERIOD_NS + pattern.HOLD_NS]
    end = first + 2 * pattern.PERIOD_NS + 8.0
    saves = WAKE_SAVES + [f"v(xdut.rwl{r})" for r in range(16)] + [f"v(xdut.rbl{c})" for c in range(16)] + \
        [f"v(xdut.ref_and{g})" for g in range(4)] + [f"v(xdut.ref_nor{g})" for g in range(4)] + \
        pattern.output_vectors() + storage_nodes()
    run(wake_deck(levels, cycles, changes, first, end, supply_pd, vdd, mode, saves, hold_ns), folder, name)
    (folder / "wake.txt").rename(folder / f"{name}.txt")
    waves = read_wrdata(folder / f"{name}.txt", expect=saves)
    time = waves.time * 1e9
    release = crossing(time, waves["v(pd_req)"], vdd / 2, "fall", hold_ns, end)
    compute_edge = first + 2 * pattern.PERIOD_NS
    wrong, last, distances = check_cycle(waves, 2, COMPUTE, stored_rows(), vdd, first, sample_end=time[-1])
    return waves, {"t_wake": last - release, "lost": lost(waves, vdd), "errors": wrong, "distances": distances,
                   "surge": peak_current(time, -waves["vdd#branch"], release, compute_edge),
                   "t_vddp": settle_time(time, waves["v(xdut.vddp)"], vdd, VDDP_BAND, release, compute_edge)}


def lost(waves, supply):
    rows = stored_rows()
    count = 0
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            q = waves[pattern.cell_node(column, row, "q")][-1]
            stored = pattern.bit(rows[row], column)
            if not ((q > 0.8 * supply) if stored else (q < 0.2 * supply)):
                count += 1
    return count


def report_wakes(wakes, prefix=""):
    """Print the worst of several wake-up runs; a wrong first compute ends the bench."""
    closest, distance = worst({f"{name} {key}": value for name, result in wakes.items()
                               for key, value in result["distances"].items()}, largest=False)
    errors = sum(result["errors"] for result in wakes.values())
    print(f"{prefix}wake_errors = {errors}")
    print(f"{prefix}wake_margin_mv = {margin_mv(distance):.2f}")
    print(f"{prefix}i_wake_peak_ma = {max(result['surge'] for result in wakes.values()) * 1e3:.3f}")
    print(f"{prefix}t_vddp_settle_ns = {max(result['t_vddp'] for result in wakes.values()):.3f}")
    print(f"# closest level after wake-up in {closest}", file=sys.stderr)
    if errors:
        raise MeasureError(f"the first compute after wake-up has {errors} wrong outputs")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-pd", type=float, help="supply during power-down (default: the corner's)")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply_pd = arguments.supply_pd if arguments.supply_pd else vdd
    levels = settled_levels(folder, supply_pd)
    print(f"vgnd_pd_mv = {levels['v(vgnd)'] * 1e3:.1f}")

    # release just after a rising edge, the longest wake-up, after the leakage hold
    waves, late = wake(levels, LEAK_END_NS, pattern.HOLD_NS, supply_pd, vdd, folder, "wake_late")
    wakes = {"wake_late": late}
    time = waves.time * 1e9
    means = window_means(time, -waves["vdd#branch"], LEAK_WINDOWS_NS, "leakage")
    if supply_pd == vdd:
        current = settled_mean(means, "deep-sleep supply current", falling=True)
    elif min(means) <= 0:
        raise MeasureError(f"deep-sleep supply current not positive: {means[0]:.4e} then {means[1]:.4e} A")
    else:
        current = means[1]
    print(f"vgnd_hold_mv = {value_at(time, waves['v(xdut.vgnd)'], LEAK_END_NS) * 1e3:.1f}")
    lost_bits = late["lost"] + flipped(waves, LEAK_END_NS)
    if supply_pd == vdd:
        print(f"i_leak_ua = {current * 1e6:.4f}")

        # release one setup time before a rising edge, the shortest settling, from the same start.
        # Its own operating point is taken again: started from the late release's solution as a
        # .nodeset, the run stopped on a time step too small at the clock gate at slow, -40 C.
        _, early = wake(levels, WAKE_HOLD_NS, pattern.PERIOD_NS - pattern.SETUP_NS, supply_pd, vdd, folder,
                        "wake_early")
        wakes["wake_early"] = early
        print(f"t_wake_early_ns = {early['t_wake']:.3f}")
        lost_bits += early["lost"]
    print(f"lost_bits = {lost_bits}")
    report_wakes(wakes)
    print(f"t_wake_ns = {max(result['t_wake'] for result in wakes.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
