"""Model bench: fit the column model at one corner, then hold it to the transistors.

Block runs of the column, the timing path and the amplifiers give the model's constants. A
transistor run of one replica group's slice (four columns with n = 0, 1, 1, 2) and the model of
the same slice in Icarus then give the two access times. With --record the model also runs every
pair of rows and every read of the whole macro over several stored patterns.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern
from benches.ngspice import includes, run
from meas.waves import MeasureError, crossing, crossings, read_wrdata, value_at

RISE_NS = 0.1
SOURCE_OHM = 500
RD_START_NS = 1.0
RD_ON_NS = 4.0
STOP_NS = 7.0
FILLER_AMPS = 32
AMP_STEPS_MV = (15.0, 40.0, 100.0)
SHIFT_MV = 1.0
STEP_MV = 1.0
SPLIT_READ_V = 0.03

# slice: rows 0 and 1 stored per column, a cell conducts when it stores 0
SLICE = ((1, 1), (0, 1), (1, 0), (0, 0))


# ngspice

def header(title):
    return [title] + includes()


def wave_lines(name, vectors, step="10p"):
    return [f".tran {step} {STOP_NS}n 0 20p uic", ".control", "save " + " ".join(vectors), "run",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]


def amplifier_ic(instance, vdd):
    """.ic lines that start an amplifier in its SAE-low state, so that its buffers cannot flip the
    outputs while a uic transient settles."""
    high = ("drain_p", "drain_n", "sae_bar", "set_bar", "reset_bar")
    low = ("latch_p", "latch_n", "set", "reset")
    return [".ic " + " ".join([f"v({instance}.{node})={vdd}" for node in high] +
                              [f"v({instance}.{node})=0" for node in low])]


def storage_node(netlist, column, row, side):
    """Storage node of a cell: flat in the extracted column, hierarchical in the schematic one."""
    flat = re.search(r"(?im)^\.subckt column\b.*?^\.ends", netlist, re.S)
    if flat and re.search(rf"(?i)\bxc{row}_{side}\b", flat[0]):
        return pattern.cell_node(column, row, side, top="")
    return f"v(xcol{column}.xc{row}.{side})"


def read_enable(vdd):
    """Read enable and precharge-off request as the controller's buffers drive them."""
    start, end = RD_START_NS, RD_START_NS + RD_ON_NS
    return [f"VRD rd_source 0 pwl(0 0 {start}n 0 {start + RISE_NS}n {vdd} {end}n {vdd} {end + RISE_NS}n 0)",
            f"RRD rd_source rd_in {SOURCE_OHM}",
            "XBRD rd_in RD_EN supply 0 buffer",
            "XBPRE rd_in PRE supply 0 buffer",
            "XDW RD_EN 0 PRE 0 DWL DWWL PRE_B WEN supply supply 0 dummy_wl"]


def sae_chain(vdd, suffix=""):
    """The SAE chain on DWL, starting with its tracking node precharged and SAE low."""
    return [f"XSAE{suffix} DWL 0 SAE{suffix} supply 0 sae_chain",
            f".ic v(xsae{suffix}.x)={vdd} v(xsae{suffix}.y)=0 v(xsae{suffix}.z)={vdd} v(sae{suffix})=0"]


def column_line(name, rbl):
    idle = " ".join(["0"] * 14)
    feet = " ".join(["supply"] * 14)
    return (f"{name} {rbl} supply supply RWL0 RWL1 {idle} WWL0 WWL1 {idle} FOOT0 FOOT1 {feet} "
            f"PRE_B supply 0 0 column")


def stored_ic(netlist, column, bits, vdd):
    """.ic lines for a column's 16 cells, bits[row] = stored value."""
    lines = []
    for row, bit in enumerate(bits):
        q, qb = (vdd, 0) if bit else (0, vdd)
        lines.append(f".ic {storage_node(netlist, column, row, 'q')}={q} {storage_node(netlist, column, row, 'qb')}={qb}")
    return lines


def same_latch_ic(instance, vdd):
    """Output logic's SAME flip-flop holding 0, as after a two-row compute."""
    return [f".ic v({instance}.m)=0 v({instance}.mb)={vdd} v({instance}.sl)=0 v({instance}.slb)={vdd}"]


def row_drivers():
    return ["XRD0 supply 0 RD_EN 0 0 RWL0 WWL0 FOOT0 supply supply 0 row_driver",
            "XRD1 0 supply RD_EN 0 0 RWL1 WWL1 FOOT1 supply supply 0 row_driver"]


# block runs

def column_block(folder, vdd, netlist):
    """Three columns: one and two conducting cells, and none with the 14 others leaking."""
    cases = {"one": [0, 1] + [1] * 14, "two": [0, 0] + [1] * 14, "leak": [1, 1] + [0] * 14}
    lines = header("blazerow model bench: column block") + [f"VDD supply 0 {vdd}"] + read_enable(vdd) + row_drivers()
    for index, (name, bits) in enumerate(cases.items()):
        lines.append(column_line(f"XCOL{index}", f"rbl_{name}"))
        # the two amplifiers of the column, idle
        lines.append(f"XSA{index}A rbl_{name} supply 0 oa{index} ob{index} supply 0 sense_amp")
        lines.append(f"XSA{index}N rbl_{name} supply 0 oc{index} od{index} supply 0 sense_amp")
        lines += stored_ic(netlist, index, bits, vdd)
        lines.append(f".ic v(rbl_{name})={vdd}")
    vectors = ["v(rd_in)", "v(rwl1)", "v(pre_b)", "v(rbl_one)", "v(rbl_two)", "v(rbl_leak)"]
    run("\n".join(lines + wave_lines("column", vectors)) + "\n", folder, "column")
    return read_wrdata(folder / "column.txt", expect=vectors)


def timing_block(folder, vdd):
    """Dummy wordline into four replica groups and the SAE chain with its 32 amplifiers."""
    lines = header("blazerow model bench: timing block") + [f"VDD supply 0 {vdd}"] + read_enable(vdd)
    lines += sae_chain(vdd)
    for group in range(4):
        lines.append(f"XREP{group} DWL REF_AND{group} REF_NOR{group} PRE_B supply 0 replica")
        lines.append(f".ic v(ref_and{group})={vdd} v(ref_nor{group})={vdd}")
        for column in range(4):
            # amplifiers of four columns; their line inputs sit at VDD, as an undischarged bitline
            lines.append(f"XSAA{group}_{column} supply REF_AND{group} SAE a{group}_{column} ab{group}_{column} supply 0 sense_amp")
            lines.append(f"XSAN{group}_{column} supply REF_NOR{group} SAE n{group}_{column} nb{group}_{column} supply 0 sense_amp")
    vectors = ["v(rd_in)", "v(dwl)", "v(sae)", "v(ref_and0)", "v(ref_nor0)"]
    run("\n".join(lines + wave_lines("timing", vectors)) + "\n", folder, "timing")
    return read_wrdata(folder / "timing.txt", expect=vectors)


def pwl(time_ns, values):
    """PWL source text of a waveform, one point each 20 ps."""
    grid = np.arange(0.0, STOP_NS, 0.02)
    points = np.interp(grid, time_ns, values)
    return "pwl(" + " ".join(f"{t:.2f}n {v:.5f}" for t, v in zip(grid, points)) + ")"


def before_kickback(time_ns, line, strobe):
    """A reference line that goes on at its slope before SAE, without the kickback of its amplifiers."""
    slope = (np.interp(strobe, time_ns, line) - np.interp(strobe - 0.05, time_ns, line)) / 0.05
    extended = np.interp(strobe, time_ns, line) + slope * (time_ns - strobe)
    return np.where(time_ns > strobe, np.maximum(extended, 0.0), line)


def amplifier_block(folder, vdd, lines_at, references, strobe):
    """Amplifier pairs with their output logic, inputs either side of each reference.

    Each input follows the line it stands for, as the column and timing blocks simulated it
    (time in ns, level), shifted so that at SAE it sits a set step above or below the reference.
    The lines therefore keep falling while the amplifiers decide, as they do in the macro.
    """
    lines = header("blazerow model bench: amplifier block") + [f"VDD supply 0 {vdd}"] + read_enable(vdd)
    lines += sae_chain(vdd)
    cases = []
    amps = 0
    for step in AMP_STEPS_MV:
        for conducting in (0, 1, 2):
            index = len(cases)
            above_and = conducting == 0
            above_nor = conducting <= 1
            time, line = lines_at[conducting]
            inputs = {}
            for mode, above in (("a", above_and), ("n", above_nor)):
                ref_time, reference = references[mode]
                at_strobe = np.interp(strobe, ref_time, reference) + (step if above else -step) * 1e-3
                inputs[f"l{mode}"] = (time, line - np.interp(strobe, time, line) + at_strobe)
                inputs[f"r{mode}"] = (ref_time, reference)
            # every input has its own source, so kickback is alike on both sides
            for node, (wave_time, wave) in inputs.items():
                lines.append(f"V{node}{index} {node}{index}_src 0 {pwl(wave_time, wave)}")
                lines.append(f"R{node}{index} {node}{index}_src {node}{index} {SOURCE_OHM}")
            lines.append(f"XSAA{index} la{index} ra{index} SAE and{index} nand{index} supply 0 sense_amp")
            lines.append(f"XSAN{index} ln{index} rn{index} SAE or{index} nor{index} supply 0 sense_amp")
            lines += amplifier_ic(f"xsaa{index}", vdd) + amplifier_ic(f"xsan{index}", vdd)
            lines.append(f"XLOG{index} and{index} nand{index} or{index} nor{index} 0 SAE 0 "
                         f"y_and{index} y_nand{index} y_or{index} y_nor{index} y_xor{index} supply 0 col_logic")
            lines += same_latch_ic(f"xlog{index}", vdd)
            for pin in ("and", "nand", "or", "nor", "xor"):
                lines.append(f"CY{pin}{index} y_{pin}{index} 0 10f")
            # latches start on the wrong side, so every output moves
            y_and, y_or = int(above_and), int(above_nor)
            y_xor = int(y_or and not y_and)
            start = {"and": 1 - y_and, "nand": y_and, "or": 1 - y_or, "nor": y_or, "xor": 1 - y_xor}
            for pin, value in start.items():
                lines.append(f".ic v({pin}{index})={value * vdd} v(y_{pin}{index})={value * vdd}")
            cases.append({"index": index, "step": step, "conducting": conducting,
                          "y": {"and": y_and, "nand": 1 - y_and, "or": y_or, "nor": 1 - y_or, "xor": y_xor}})
            amps += 2
    for filler in range(FILLER_AMPS - amps):
        lines.append(f"XSAF{filler} supply supply SAE f{filler} fb{filler} supply 0 sense_amp")
    vectors = ["v(sae)"]
    for case in cases:
        i = case["index"]
        vectors += [f"v(and{i})", f"v(nand{i})", f"v(or{i})", f"v(nor{i})"] + \
                   [f"v(y_{pin}{i})" for pin in ("and", "nand", "or", "nor", "xor")]
    run("\n".join(lines + wave_lines("amplifier", vectors)) + "\n", folder, "amplifier")
    return read_wrdata(folder / "amplifier.txt", expect=vectors), cases


def amplifier_variants(netlist):
    """The amplifier's devices, and one copy of its subcircuit per device with that device's gate shifted."""
    found = re.search(r"(?ims)^\.subckt sense_amp (.*?)$(.*?)^\.ends", netlist)
    if not found:
        raise MeasureError("the netlist has no sense_amp subcircuit")
    ports, body = found[1].split(), found[2]
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            size = dict(re.findall(r"(\w+)=([^\s]+)", line))
            devices.append({"name": fields[0], "gate": fields[2], "type": fields[5],
                            "w": spice_number(size["w"]), "l": spice_number(size["l"])})
    if not devices:
        raise MeasureError("the sense_amp subcircuit has no kit device")

    subcircuits = []
    for index, device in enumerate(devices):
        text = []
        for line in body.splitlines():
            fields = line.split()
            if fields and fields[0] == device["name"]:
                # a higher threshold: the NMOS gate sees less, the PMOS gate more
                fields[2] = "gate_shifted"
                line = " ".join(fields)
                sign = -1 if device["type"].endswith("nmos") else 1
                text.append(f"VSHIFT gate_shifted {device['gate']} {{{sign}*shift}}")
            text.append(line)
        subcircuits.append(f".subckt sense_amp_shift{index} {' '.join(ports)} shift=0\n" + "\n".join(text) + "\n.ends")
    return devices, subcircuits


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip("'\"").lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def kit_mismatch():
    """Threshold mismatch coefficients of sg13_lv devices from the kit, in V m."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        found = re.search(rf"(?m)^\.param sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text)
        if not found:
            raise MeasureError(f"{path} has no sg13g2_lv_{kind}_delvto_mm")
        # the kit divides by sqrt(w l 1e12), so its figure is volts times micrometres
        values[kind] = float(found[1]) * 1e-6
    return values


def offset_block(folder, vdd, netlist, levels):
    """Threshold sensitivities of every amplifier device, at the AND and NOR input levels.

    Each device's threshold is moved up and down by SHIFT_MV in its own copy of the amplifier, and
    the split of the latch nodes is compared with that of a +-STEP_MV input, early enough that it
    is still linear. Central differences cancel the amplifier's own small imbalance.
    """
    devices, subcircuits = amplifier_variants(netlist)
    lines = header("blazerow model bench: amplifier offset sensitivities") + [f"VDD supply 0 {vdd}"]
    lines += subcircuits + read_enable(vdd)
    probes = {}
    for mode, level in levels.items():
        # each mode has its own SAE chain per polarity, so SAE is about as fast as in the macro
        for sign in (1, -1):
            chain = f"{mode}{'up' if sign > 0 else 'down'}"
            lines += sae_chain(vdd, chain)
            instances = [("step", "sense_amp", sign * STEP_MV * 1e-3, 0.0)]
            instances += [(index, f"sense_amp_shift{index}", 0.0, sign) for index in range(len(devices))]
            for key, subcircuit, step, shift in instances:
                name = f"x{chain}{key}"
                # every input has its own source, so kickback is alike on both sides
                for side, value in (("p", level + step), ("n", level)):
                    lines.append(f"V{side}{name} {side}{name}_src 0 {value:.6f}")
                    lines.append(f"R{side}{name} {side}{name}_src {side}{name} {SOURCE_OHM}")
                polarity = f" params: shift={shift * SHIFT_MV * 1e-3}" if shift else ""
                lines.append(f"{name} p{name} n{name} SAE{chain} o{name} ob{name} supply 0 {subcircuit}{polarity}")
                probes[(mode, sign, key)] = name
    vectors = [f"v(sae{mode}up)" for mode in levels] + [f"v({name}.latch_p)" for name in probes.values()] + \
              [f"v({name}.latch_n)" for name in probes.values()]
    run("\n".join(lines + wave_lines("offset", vectors, step="5p")) + "\n", folder, "offset")
    waves = read_wrdata(folder / "offset.txt", expect=vectors)

    mismatch = kit_mismatch()
    time = waves.time * 1e9
    sigma = {}
    for mode in levels:
        def split(key):
            up, down = probes[(mode, 1, key)], probes[(mode, -1, key)]
            return (waves[f"v({up}.latch_p)"] - waves[f"v({up}.latch_n)"]) - \
                   (waves[f"v({down}.latch_p)"] - waves[f"v({down}.latch_n)"])
        step = split("step")
        start = crossing(time, waves[f"v(sae{mode}up)"], vdd / 2, "rise")
        later = np.nonzero((time > start) & (np.abs(step) > SPLIT_READ_V))[0]
        if len(later) == 0:
            raise MeasureError(f"the input step in {mode} mode never split the latch by {SPLIT_READ_V * 1e3:.0f} mV")
        at = later[0]
        total = 0.0
        for index, device in enumerate(devices):
            sensitivity = split(index)[at] / step[at] * STEP_MV / SHIFT_MV
            kind = "nmos" if device["type"].endswith("nmos") else "pmos"
            sigma_vth = mismatch[kind] / math.sqrt(device["w"] * device["l"])
            total += (sensitivity * sigma_vth * 1e3) ** 2
        sigma[mode] = math.sqrt(total)
    return sigma


# fits

def model_drop(t, cells, slope, lam, start_drop):
    """Drop below VDD after t ns of dv/dt = -cells * slope * (1 + lambda (v - vdd)), from start_drop."""
    t = np.maximum(t, 0.0)
    if abs(lam) < 1e-6:
        return start_drop + cells * slope * t
    final = 1.0 / lam
    return final + (start_drop - final) * np.exp(-cells * slope * lam * t)


def fit_lines(curves, vdd, on=None):
    """Slope, lambda and turn-on lag that put the model on every curve (time, line, start, end, cells).

    A small Nelder-Mead search on the squared level error, with lambda and the lag kept at or above
    zero. Each line starts from its own level at start, which precharge-off and wordline coupling
    lift a little above VDD. With on given, only slope and lambda are searched.
    """
    def cost(p):
        slope, lam, lag = (p[0], p[1], p[2] if on is None else on)
        if slope <= 0 or lam < 0 or lag < 0:
            return 1e9
        total = 0.0
        for time, line, start, end, cells in curves:
            window = (time >= start) & (time <= end)
            kick = value_at(time, line, start) - vdd
            error = (vdd - line[window]) - model_drop(time[window] - start - lag, cells, slope, lam, -kick)
            total += float(np.mean(error ** 2))
        return total

    time, line, start, end, cells = curves[0]
    guess = (vdd - value_at(time, line, end)) / (end - start) / cells
    points = [(guess, 0.3, 0.05), (guess * 1.3, 0.3, 0.05), (guess, 0.8, 0.05), (guess, 0.3, 0.15)]
    size = 3 if on is None else 2
    simplex = [np.array(p[:size]) for p in points[:size + 1]]
    for _ in range(400):
        simplex.sort(key=cost)
        best, worst_point = simplex[0], simplex[-1]
        centre = sum(simplex[:-1]) / size
        reflected = centre + (centre - worst_point)
        if cost(reflected) < cost(best):
            expanded = centre + 2 * (centre - worst_point)
            simplex[-1] = expanded if cost(expanded) < cost(reflected) else reflected
        elif cost(reflected) < cost(simplex[-2]):
            simplex[-1] = reflected
        else:
            contracted = centre + 0.5 * (worst_point - centre)
            if cost(contracted) < cost(worst_point):
                simplex[-1] = contracted
            else:
                simplex = [best + 0.5 * (p - best) for p in simplex]
    simplex.sort(key=cost)
    found = simplex[0]
    rms = math.sqrt(cost(found) / len(curves))
    if rms > 0.01:
        raise MeasureError(f"the line model misses the simulated lines by {rms * 1e3:.1f} mV rms")
    return float(found[0]), float(found[1]), float(found[2] if on is None else on), rms


def falling_end(time, line, start, stop_drop, vdd):
    """Time at which a line has dropped by stop_drop after start."""
    return crossing(time, line, vdd - stop_drop, "fall", start)


def fit(folder, vdd, netlist):
    column = column_block(folder, vdd, netlist)
    timing = timing_block(folder, vdd)
    half = vdd / 2
    t = column.time * 1e9
    rd = crossing(t, column["v(rd_in)"], half, "rise")
    rwl = crossing(t, column["v(rwl1)"], half, "rise")
    pre_b = crossing(t, column["v(pre_b)"], half, "rise")
    rwl_fall = crossing(t, column["v(rwl1)"], half, "fall", rwl)
    rd_fall = crossing(t, column["v(rd_in)"], half, "fall", rd)

    pre_b_fall = crossing(t, column["v(pre_b)"], half, "fall", pre_b)
    params = {"vdd": vdd, "t_rwl_ns": rwl - rd, "t_rwl_fall_ns": rwl_fall - rd_fall,
              "t_pre_ns": pre_b - rd, "t_pre_fall_ns": pre_b_fall - rd_fall}
    # one lag for both counts, then slope and lambda for each count
    curves = {cells: (t, column[f"v(rbl_{name})"], rwl,
                      falling_end(t, column[f"v(rbl_{name})"], rwl, 0.35 * cells, vdd), cells)
              for cells, name in ((1, "one"), (2, "two"))}
    on = float(np.mean([fit_lines([curve], vdd)[2] for curve in curves.values()]))
    for cells, curve in curves.items():
        slope, lam, _, rms = fit_lines([curve], vdd, on)
        params.update({f"rbl{cells}_slope_v_per_ns": slope, f"rbl{cells}_lambda_per_v": lam,
                       f"rbl{cells}_fit_rms_mv": rms * 1e3})
    kick = np.mean([value_at(t, curve[1], rwl) - vdd for curve in curves.values()])
    # leakage of 14 cells storing 0 over 2 ns
    leak = (value_at(t, column["v(rbl_leak)"], rwl) - value_at(t, column["v(rbl_leak)"], rwl + 2.0)) / 2.0 / 14
    params.update({"rbl_on_ns": on, "rbl_kick_v": kick, "rbl_leak_v_per_ns": max(leak, 0.0)})

    t = timing.time * 1e9
    rd2 = crossing(t, timing["v(rd_in)"], half, "rise")
    dwl = crossing(t, timing["v(dwl)"], half, "rise")
    sae = crossing(t, timing["v(sae)"], half, "rise", dwl)
    dwl_fall = crossing(t, timing["v(dwl)"], half, "fall", dwl)
    sae_fall = crossing(t, timing["v(sae)"], half, "fall", sae)
    rd2_fall = crossing(t, timing["v(rd_in)"], half, "fall", rd2)
    params.update({"t_dwl_ns": dwl - rd2, "t_dwl_fall_ns": dwl_fall - rd2_fall,
                   "sae_ns": sae - dwl, "sae_fall_ns": sae_fall - dwl_fall})
    for name in ("and", "nor"):
        line = timing[f"v(ref_{name}0)"]
        s, l, on, rms = fit_lines([(t, line, dwl, sae, 1)], vdd)
        params.update({f"{name}_slope_v_per_ns": s, f"{name}_lambda_per_v": l, f"{name}_on_ns": on,
                       f"{name}_kick_v": value_at(t, line, dwl) - vdd, f"{name}_fit_rms_mv": rms * 1e3})
    and_level = value_at(t, timing["v(ref_and0)"], sae)
    nor_level = value_at(t, timing["v(ref_nor0)"], sae)

    lines_at = {cells: (column.time * 1e9, column[f"v(rbl_{name})"])
                for cells, name in ((0, "leak"), (1, "one"), (2, "two"))}
    references = {"a": (t, before_kickback(t, timing["v(ref_and0)"], sae)),
                  "n": (t, before_kickback(t, timing["v(ref_nor0)"], sae))}
    amplifier, cases = amplifier_block(folder, vdd, lines_at, references, sae)
    t = amplifier.time * 1e9
    sae = crossing(t, amplifier["v(sae)"], half, "rise")
    points = {"and": [], "nor": []}
    logic = {"and": [], "nor": []}
    xor = []
    unmoved = 0
    for case in cases:
        i = case["index"]
        decided = {}
        for mode, pins in (("and", ("and", "nand")), ("nor", ("or", "nor"))):
            edges = [crossings(t, amplifier[f"v({pin}{i})"], half, "either") for pin in pins]
            edges = [times[times >= sae] for times in edges]
            if any(not len(times) for times in edges):
                # The amplifier kept the wrong side it started on, so the lines crossed after
                # SAE. Such a case is left out of the fit and counted in amplifier_unmoved.
                unmoved += 1
                continue
            decided[mode] = max(float(times[0]) for times in edges)
            points[mode].append((case["step"], decided[mode] - sae))
            # the slower pin of each pair, so that the model gives the last output
            logic[mode].append(max(crossing(t, amplifier[f"v(y_{pin}{i})"], half, "either", sae)
                                   for pin in pins) - decided[mode])
        # XOR moves only with one conducting cell, because both amplifiers start on the wrong side
        if case["conducting"] == 1 and len(decided) == 2:
            xor.append(crossing(t, amplifier[f"v(y_xor{i})"], half, "either", sae) - max(decided.values()))
    for mode, values in points.items():
        if len(values) < 2:
            raise MeasureError(f"only {len(values)} {mode}-mode cases of the amplifier block moved their outputs")
        steps = np.array([s for s, _ in values]) * 1e-3
        delays = np.array([d for _, d in values])
        tau, t0 = np.polyfit(np.log(1.0 / steps), delays, 1)
        params.update({f"{mode}_t0_ns": t0, f"{mode}_tau_ns": tau, f"{mode}_logic_ns": float(np.mean(logic[mode]))})
    if not xor:
        raise MeasureError("no XOR output of the amplifier block moved")
    params["xor_ns"] = float(np.mean(xor))
    params["amplifier_unmoved"] = unmoved

    sigma = offset_block(folder, vdd, netlist, {"and": and_level, "nor": nor_level})
    params.update({"and_sigma_mv": sigma["and"], "nor_sigma_mv": sigma["nor"]})
    params.update({"and_level_v": and_level, "nor_level_v": nor_level})
    return params


def write_params(params, path):
    lines = [f"{name} {value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# transistor slice and its model

def slice_run(folder, vdd, netlist):
    """One replica group, its four columns with n = 0, 1, 1, 2, and every amplifier on SAE."""
    lines = header("blazerow model bench: transistor slice") + [f"VDD supply 0 {vdd}"] + read_enable(vdd)
    lines += row_drivers()
    lines += sae_chain(vdd)
    lines.append("XREP DWL REF_AND REF_NOR PRE_B supply 0 replica")
    lines.append(f".ic v(ref_and)={vdd} v(ref_nor)={vdd}")
    outputs = []
    for column, (first, second) in enumerate(SLICE):
        lines.append(column_line(f"XCOL{column}", f"RBL{column}"))
        lines += stored_ic(netlist, column, [first, second] + [0] * 14, vdd)
        lines.append(f".ic v(rbl{column})={vdd}")
        lines.append(f"XSAA{column} RBL{column} REF_AND SAE AND{column} NAND{column} supply 0 sense_amp")
        lines.append(f"XSAN{column} RBL{column} REF_NOR SAE OR{column} NOR{column} supply 0 sense_amp")
        lines += amplifier_ic(f"xsaa{column}", vdd) + amplifier_ic(f"xsan{column}", vdd)
        lines.append(f"XLOG{column} AND{column} NAND{column} OR{column} NOR{column} 0 SAE 0 Y_AND{column} "
                     f"Y_NAND{column} Y_OR{column} Y_NOR{column} Y_XOR{column} supply 0 col_logic")
        lines += same_latch_ic(f"xlog{column}", vdd)
        y_and = first & second
        y_or = first | second
        final = {"and": y_and, "nand": 1 - y_and, "or": y_or, "nor": 1 - y_or, "xor": first ^ second}
        for pin, value in final.items():
            lines.append(f"CY{pin}{column} Y_{pin.upper()}{column} 0 10f")
            # the latches start on the wrong side, so every output moves
            start = (1 - value) * vdd
            lines.append(f".ic v(y_{pin}{column})={start}")
            # XOR keeps its value when both amplifiers start on the wrong side, unless one cell conducts
            outputs.append((f"v(y_{pin}{column})", value, pin != "xor" or first != second))
        for pin, value in (("and", y_and), ("nand", 1 - y_and), ("or", y_or), ("nor", 1 - y_or)):
            lines.append(f".ic v({pin}{column})={(1 - value) * vdd}")
    for filler in range(FILLER_AMPS - 8):
        lines.append(f"XSAL{filler} supply supply SAE LOUT{filler} LOUTB{filler} supply 0 sense_amp")
    vectors = ["v(rwl0)", "v(rwl1)", "v(sae)"] + [name for name, _, _ in outputs]
    run("\n".join(lines + wave_lines("slice", vectors)) + "\n", folder, "slice")
    waves = read_wrdata(folder / "slice.txt", expect=vectors)
    t = waves.time * 1e9
    half = vdd / 2
    rwl = max(crossing(t, waves[f"v(rwl{row})"], half, "rise") for row in (0, 1))
    last = rwl
    wrong = 0
    for name, value, moves in outputs:
        edges = [x for x in crossings(t, waves[name], half, "either") if x > rwl]
        final = value_at(t, waves[name], STOP_NS - 0.5)
        if (final > half) != bool(value) or (moves and not edges):
            wrong += 1
        if edges:
            last = max(last, edges[-1])
    return last - rwl, wrong


def icarus(folder, bench, params_path, plusargs=()):
    build = folder / f"{bench}.vvp"
    sources = [str(ROOT / "model/column_params.sv"), str(ROOT / "model/column.sv"), str(ROOT / f"benches/{bench}.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{bench} did not compile:\n{done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(build), f"+column_params={params_path}"] + list(plusargs),
                          capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise MeasureError(f"{bench} failed in vvp; see {folder / (bench + '.log')}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", metavar="FILE", help="write the fitted parameters to FILE and stop")
    parser.add_argument("--record", action="store_true", help="also run the model over every pair and read")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    params = fit(folder, vdd, netlist)
    params_path = Path(args.fit_only) if args.fit_only else folder / "column_params.txt"
    write_params(params, params_path)
    if args.fit_only:
        return

    model = icarus(folder, "model_tb", params_path)
    if "t_access_ns" not in model or "errors" not in model:
        raise MeasureError("the model bench printed no t_access_ns or errors")
    t_model = float(model["t_access_ns"])
    t_slice, wrong = slice_run(folder, vdd, netlist)
    print(f"t_access_model_ns = {t_model:.4f}")
    print(f"t_access_slice_ns = {t_slice:.4f}")
    print(f"access_error_pct = {abs(t_model - t_slice) / t_slice * 100:.2f}")
    print(f"slice_errors = {wrong + int(model['errors'])}")
    for name in ("and_sigma_mv", "nor_sigma_mv", "sae_ns"):
        print(f"{name} = {params[name]:.4f}")
    print(f"amplifier_unmoved = {params['amplifier_unmoved']}")

    if args.record:
        record = icarus(folder, "model_record_tb", params_path)
        for name in ("record_errors", "record_closest_mv", "record_cycles"):
            if name not in record:
                raise MeasureError(f"the record bench printed no {name}")
            print(f"{name} = {record[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
