"""Retention bench: leakage in power-down, wake-up time and retained bits.

Runs as a command bench. An operating point of the array in power-down gives the
levels that VGND, the read bitlines and the reference lines settle to, which take
microseconds to reach in a transient. The macro transient then starts from them.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.ngspice import includes, run
from meas.waves import MeasureError, crossing, crossings, read_wrdata, value_at

LEAK_END_NS = 3000.0
LEAK_WINDOWS_NS = ((2000.0, 2500.0), (2500.0, 3000.0))
# Cold corners still drift after microseconds, by a few nA. A change between the two
# windows of under 5 % or under 10 nA (half a percent of the leakage limit) counts as settled.
LEAK_SETTLED = 0.05
LEAK_SETTLED_A = 10e-9
COMPUTE = pattern.Cycle("compute", a=0, b=5)


def stored_rows():
    rows = pattern.initial_rows()
    rows.update(pattern.WRITTEN)
    return rows


def settled_levels(folder, supply_pd):
    """Operating point of the array, replicas and power gate with power-down bias."""
    rows = stored_rows()
    lines = ["blazerow array in power-down, operating point"] + includes()
    lines.append(f"VDD supply 0 {supply_pd}")
    lines.append("XPG 0 vgnd supply 0 power_gate")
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
    probes = ["v(vgnd)"] + [f"v(rbl{c})" for c in range(16)] + [f"v(ref_and{g})" for g in range(4)] + \
             [f"v(ref_nor{g})" for g in range(4)] + \
        [pattern.cell_node(c, r, "q", top="") for r in range(16) for c in range(16)]
    lines += [".control", "op"] + [f"print {probe}" for probe in probes] + [".endc", ".end"]
    text = run("\n".join(lines) + "\n", folder, "settle")
    levels = {}
    for probe in probes:
        found = re.search(rf"(?m)^{re.escape(probe)} = (\S+)", text)
        if not found:
            raise MeasureError(f"the power-down operating point printed no {probe}")
        levels[probe] = float(found[1])
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            q = levels[pattern.cell_node(column, row, "q", top="")]
            if (q > supply_pd / 2) != bool(pattern.bit(rows[row], column)):
                raise MeasureError(f"the power-down operating point lost cell row {row} column {column}")
    return levels


def controller_state_ic(vdd):
    """.ic lines that put the controller's power-down flip-flop in the set state with CLK low."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"(?m)^(X\S+) pd_q CLK PD_REQ RST_N VDD VSS sg13g2_dfrbpq_1$", netlist)
    if not found:
        raise MeasureError("no sg13g2_dfrbpq_1 drives pd_q in the controller netlist")
    flop = f"xdut.xctl.{found[1].lower()}"
    nodes = {"net5": vdd, "net2": 0, "net1": 0, "net6": 0, "net4": vdd, "clkneg": vdd, "clkpos": 0, "db": 0}
    lines = [f".ic v({flop}.{node})={value}" for node, value in nodes.items()]
    lines += [f".ic v(xdut.xctl.pd_q)={vdd} v(xdut.pg_en)=0 v(xdut.pre)={vdd} v(xdut.ready)=0",
              f".ic v(xdut.xdw.pren)=0 v(xdut.pre_b)={vdd}"]
    return lines


def macro_deck(levels, cycles, changes, first, end_ns, supply_pd, vdd, leak=False):
    rows = stored_rows()
    vgnd = levels["v(vgnd)"]
    lines = ["blazerow wake-up from power-down"] + includes() + [f".include {ROOT / 'cells/blazerow.spice'}"]
    if supply_pd == vdd:
        lines.append("VDD supply 0 {vdd}")
    elif leak:
        lines.append(f"VDD supply 0 {supply_pd}")
    else:
        ramp = changes[1] - 2.0
        lines.append(f"VDD supply 0 PWL(0 {supply_pd} {ramp - 1.0}n {supply_pd} {ramp}n {{vdd}})")
    lines += pattern.macro_lines()
    stimulus = pattern.stimulus(cycles, end_ns, reset_ns=None, first=first, pd_changes=changes)
    if leak:
        # the clock stays low all through a leakage run
        stimulus = [line for line in stimulus if not line.startswith("VCLK ")]
        stimulus.append(f"VCLK CLK_src 0 PWL(0 0 {end_ns}n 0)")
    lines += stimulus
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            q, qb = (supply_pd, vgnd) if pattern.bit(rows[row], column) else (vgnd, supply_pd)
            lines.append(f".ic {pattern.cell_node(column, row, 'q')}={q} {pattern.cell_node(column, row, 'qb')}={qb}")
    lines.append(f".ic v(xdut.vgnd)={vgnd}")
    lines += [f".ic v(xdut.rbl{c})={levels[f'v(rbl{c})']}" for c in range(16)]
    lines += [f".ic v(xdut.ref_and{g})={levels[f'v(ref_and{g})']} v(xdut.ref_nor{g})={levels[f'v(ref_nor{g})']}"
              for g in range(4)]
    lines += [f".ic v(xdut.wbl{c})={supply_pd} v(xdut.wblb{c})={supply_pd}" for c in range(16)]
    lines += [f".ic v(xdut.foot{r})={supply_pd}" for r in range(16)]
    lines += controller_state_ic(supply_pd)
    if leak:
        # Nothing switches, but steps of 5 ns or more stop with "timestep too small" at
        # slow, -40 C while the uic start settles, so the step is held to 1 ns.
        saves = ["vdd#branch", "v(supply)", "v(xdut.vgnd)"] + storage_nodes()
        lines.append(f".tran 1n {end_ns}n 0 1n uic")
    else:
        saves = ["vdd#branch", "v(pd_req)", "v(xdut.sae)", "v(clk)", "v(ready)", "v(xdut.pg_en)", "v(xdut.vgnd)",
                 "v(xdut.pre_b)", "v(op1)", "v(op0)", "v(xdut.wwl0)"] + [f"v(xdut.rwl{r})" for r in range(16)] + \
            pattern.output_vectors() + [pattern.cell_node(c, r, "q") for r in range(16) for c in range(16)]
        lines.append(f".tran 50p {end_ns}n 0 200p uic")
    lines += [".control", "save " + " ".join(saves), "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata wake.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def storage_nodes():
    return [pattern.cell_node(c, r, node) for r in range(pattern.ROWS) for c in range(pattern.WIDTH)
            for node in ("q", "qb")]


def flipped(waves):
    """Cells whose latch at the end of the record is not clearly on the stored side.

    A cell holds between the supply and VGND, which sits a few hundred mV up in power-down,
    so the two storage nodes are compared with each other and not with ground.
    """
    swing = waves["v(supply)"][-1] - waves["v(xdut.vgnd)"][-1]
    if swing <= 0:
        raise MeasureError(f"no hold voltage across the cells at the end of {waves.path}")
    rows = stored_rows()
    count = 0
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            difference = waves[pattern.cell_node(column, row, "q")][-1] - waves[pattern.cell_node(column, row, "qb")][-1]
            if not pattern.bit(rows[row], column):
                difference = -difference
            if difference < swing / 2:
                count += 1
    return count


def window_means(time_ns, current, windows, run_name):
    """Mean supply current in each window of a hold."""
    means = []
    for start, stop in windows:
        inside = (time_ns >= start) & (time_ns <= stop)
        if inside.sum() < 5:
            raise MeasureError(f"only {inside.sum()} points between {start} and {stop} ns of the {run_name} run")
        means.append(float(current[inside].mean()))
    return means


def leakage(levels, supply_pd, vdd, folder):
    """Supply current of the macro held in power-down until every floating node has settled,
    and the bits lost by then."""
    hold = [pattern.Cycle("idle", pd_req=1)]
    run(macro_deck(levels, hold, [0.0], LEAK_END_NS, LEAK_END_NS, supply_pd, vdd, leak=True), folder, "leak")
    (folder / "wake.txt").rename(folder / "leak.txt")
    waves = read_wrdata(folder / "leak.txt", expect=["vdd#branch", "v(supply)", "v(xdut.vgnd)"] + storage_nodes())
    means = window_means(waves.time * 1e9, -waves["vdd#branch"], LEAK_WINDOWS_NS, "leakage")
    change = abs(means[1] - means[0])
    unsettled = change > LEAK_SETTLED * means[1] and change > LEAK_SETTLED_A
    if min(means) <= 0 or (unsettled and supply_pd == vdd):
        raise MeasureError(f"power-down supply current not settled: {means[0]:.4e} then {means[1]:.4e} A")
    return means[1], flipped(waves)


def first_compute(waves, edge, vdd, release):
    """Check the compute after wake-up; return the time its outputs settled, after the release."""
    time = waves.time * 1e9
    half = vdd / 2
    rows = stored_rows()
    want = pattern.expected([COMPUTE], rows)[0]
    rwl = max(crossing(time, waves[f"v(xdut.rwl{row})"], half, "rise", edge, edge + 5) for row in (COMPUTE.a, COMPUTE.b))
    strobe = crossing(time, waves["v(xdut.sae)"], half, "rise", edge, edge + 5)
    samples = [rwl + 3.0, time[-1]]
    wrong = 0
    settled = strobe
    for name in pattern.FUNCTIONS:
        for column in range(pattern.WIDTH):
            trace = waves[f"v(y_{name.lower()}{column})"]
            expected = pattern.bit(want[name], column)
            for t in samples:
                value = value_at(time, trace, t)
                if not ((value > 0.8 * vdd) if expected else (value < 0.2 * vdd)):
                    wrong += 1
            edges = [t for t in crossings(time, trace, half, "either") if edge <= t <= samples[0]]
            if edges:
                settled = max(settled, max(edges))
    if wrong:
        raise MeasureError(f"the first compute after wake-up has {wrong} wrong output samples")
    return settled - release


def lost(waves, supply):
    time = waves.time
    rows = stored_rows()
    count = 0
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            q = waves[pattern.cell_node(column, row, "q")][-1]
            stored = pattern.bit(rows[row], column)
            if not ((q > 0.8 * supply) if stored else (q < 0.2 * supply)):
                count += 1
    return count


def wake(levels, first, release_ns, supply_pd, vdd, folder, name):
    """Power-down released at release_ns, READY on the next edge, a compute on the edge after."""
    cycles = [pattern.Cycle("idle", pd_req=1), pattern.Cycle("idle"), COMPUTE]
    changes = [0.0, release_ns, first + pattern.PERIOD_NS + pattern.HOLD_NS]
    end = first + 2 * pattern.PERIOD_NS + 8.0
    run(macro_deck(levels, cycles, changes, first, end, supply_pd, vdd), folder, name)
    (folder / "wake.txt").rename(folder / f"{name}.txt")
    waves = read_wrdata(folder / f"{name}.txt", expect=["vdd#branch", "v(pd_req)"])
    time = waves.time * 1e9
    release = crossing(time, waves["v(pd_req)"], vdd / 2, "fall", 0, end)
    return first_compute(waves, first + 2 * pattern.PERIOD_NS, vdd, release), lost(waves, vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-pd", type=float, help="supply during power-down (default: the corner's)")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply_pd = arguments.supply_pd if arguments.supply_pd else vdd
    levels = settled_levels(folder, supply_pd)
    print(f"vgnd_pd_mv = {levels['v(vgnd)'] * 1e3:.1f}")

    # release just after a rising edge: the longest wake-up
    first = 15.0
    t_wake, lost_bits = wake(levels, first, first + pattern.HOLD_NS, supply_pd, vdd, folder, "wake_late")

    # every bit after the long hold
    current, lost_leak = leakage(levels, supply_pd, vdd, folder)
    lost_bits += lost_leak
    if supply_pd == vdd:
        print(f"i_leak_ua = {current * 1e6:.4f}")

        # release one setup time before a rising edge: the shortest settling
        first = 5.0
        t_early, lost_early = wake(levels, first, first + pattern.PERIOD_NS - pattern.SETUP_NS, supply_pd, vdd,
                                   folder, "wake_early")
        print(f"t_wake_early_ns = {t_early:.3f}")
        t_wake = max(t_wake, t_early)
        lost_bits += lost_early
    print(f"t_wake_ns = {t_wake:.3f}")
    print(f"lost_bits = {lost_bits}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
