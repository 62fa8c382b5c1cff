"""Stimulus and expected outputs of the macro benches."""
import sys
from dataclasses import dataclass, field

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
HOLD_NS = 0.2          # inputs keep the last cycle's value this long after CLK rises
SETUP_NS = 1.0         # and take the next cycle's value this long before CLK rises
SOURCE_OHM = 500       # host driver impedance
PIN_LOAD_F = "10f"

OPS = {"idle": 0, "read": 1, "compute": 2, "write": 3}
WIDTH = 16
ROWS = 16

# written rows; rows 15 and 10 are the complements of rows 0 and 5, so every
# address bit of A and B toggles inside the macro
ROW0 = 0b0011001100110011
ROW5 = 0b0101010101010101
WRITTEN = {0: ROW0, 15: ROW0 ^ 0xFFFF, 5: ROW5, 10: ROW5 ^ 0xFFFF}

# unwritten rows hold 0 in columns 0-7 and 1 in columns 8-15
FILL = 0xFF00


@dataclass
class Cycle:
    op: str
    a: int = 0
    b: int = 0
    d: int = 0
    pd_req: int = 0
    pd_mode: int = 0


COMPUTE_SEQUENCE = [
    Cycle("write", a=0, d=WRITTEN[0]),
    Cycle("write", a=15, d=WRITTEN[15]),
    Cycle("write", a=5, d=WRITTEN[5]),
    Cycle("write", a=10, d=WRITTEN[10]),
    Cycle("compute", a=0, b=5),
    Cycle("compute", a=0, b=10),
    Cycle("compute", a=5, b=5),
    Cycle("compute", a=15, b=5),
    Cycle("compute", a=15, b=10),
    Cycle("read", a=0, b=15),
    Cycle("read", a=15, b=0),
]


def edge_ns(index, first=FIRST_EDGE_NS):
    return first + PERIOD_NS * index


def initial_rows():
    """Stored words before the bench: written rows start inverted so every write flips every bit."""
    rows = {row: FILL for row in range(ROWS)}
    for row, word in WRITTEN.items():
        rows[row] = word ^ 0xFFFF
    return rows


def bit(word, column):
    return (word >> column) & 1


def expected(cycles, rows):
    """Walk the cycles over a copy of rows; return {cycle index: {function: word}} for reads and computes."""
    rows = dict(rows)
    result = {}
    for index, cycle in enumerate(cycles):
        if cycle.pd_req:
            continue
        if cycle.op == "write":
            rows[cycle.a] = cycle.d
        elif cycle.op == "read":
            word = rows[cycle.a]
            result[index] = {"AND": word, "NAND": word ^ 0xFFFF, "OR": word, "NOR": word ^ 0xFFFF, "XOR": 0}
        elif cycle.op == "compute":
            a, b = rows[cycle.a], rows[cycle.b]
            result[index] = {"AND": a & b, "NAND": (a & b) ^ 0xFFFF, "OR": a | b,
                             "NOR": (a | b) ^ 0xFFFF, "XOR": a ^ b}
    return result


def cases_covered(cycles, rows):
    """The (column, a, b) compute cases and (column, value) read cases that the cycles exercise."""
    rows = dict(rows)
    computes, reads = set(), set()
    for cycle in cycles:
        if cycle.pd_req:
            continue
        if cycle.op == "write":
            rows[cycle.a] = cycle.d
        elif cycle.op == "read":
            reads |= {(column, bit(rows[cycle.a], column)) for column in range(WIDTH)}
        elif cycle.op == "compute":
            computes |= {(column, bit(rows[cycle.a], column), bit(rows[cycle.b], column)) for column in range(WIDTH)}
    return computes, reads


def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def step_points(values, change_ns, end_ns, high="{vdd}"):
    """PWL points of a pin that takes values[k] from change_ns[k] on."""
    points = []
    level = lambda value: high if value else "0"
    points.append((0.0, level(values[0])))
    for value, previous, time in zip(values[1:], values, change_ns[1:]):
        if value != previous:
            points.append((time - EDGE_NS / 2, level(previous)))
            points.append((time + EDGE_NS / 2, level(value)))
    points.append((end_ns, level(values[-1])))
    return points


def clock_points(cycles, end_ns, first=FIRST_EDGE_NS):
    points = [(0.0, "0")]
    for index in range(cycles):
        rise = edge_ns(index, first)
        fall = rise + PERIOD_NS / 2
        points += [(rise - EDGE_NS / 2, "0"), (rise + EDGE_NS / 2, "{vdd}"),
                   (fall - EDGE_NS / 2, "{vdd}"), (fall + EDGE_NS / 2, "0")]
    points.append((end_ns, "0"))
    return points


def pin(name, points):
    return [f"V{name} {name}_src 0 PWL({pwl(points)})",
            f"R{name} {name}_src {name} {SOURCE_OHM}",
            f"C{name} {name} 0 {PIN_LOAD_F}"]


def synchronous_points(values, edges, end_ns, high="{vdd}", steady=False):
    """PWL points of a pin sampled at each rising edge in edges.

    The pin keeps value k-1 until HOLD_NS after edge k-1, then holds the complement of
    value k and takes value k only SETUP_NS before edge k, so both datasheet limits are run.
    With steady, the pin takes value k at HOLD_NS after edge k-1 and keeps it, as a host
    register would.
    """
    level = lambda value: high if value else "0"
    points = [(0.0, level(values[0]))]
    current = values[0]
    for value, previous_edge, edge in zip(values[1:], edges, edges[1:]):
        changes = ((previous_edge + HOLD_NS, value),) if steady else \
            ((previous_edge + HOLD_NS, 1 - value), (edge - SETUP_NS, value))
        for time, target in changes:
            if target != current:
                points.append((time - EDGE_NS / 2, level(current)))
                points.append((time + EDGE_NS / 2, level(target)))
                current = target
    points.append((end_ns, level(current)))
    return points


def requested_modes(cycles):
    """PD_MODE of each cycle: the mode of the last power-down request, held through its release.

    A mode pin that moved together with a falling PD_REQ would race the release, so it
    changes only where a new request asks for another mode.
    """
    requests = [cycle.pd_mode for cycle in cycles if cycle.pd_req]
    mode = requests[0] if requests else 0
    modes = []
    for cycle in cycles:
        if cycle.pd_req:
            mode = cycle.pd_mode
        modes.append(mode)
    return modes


def stimulus(cycles, end_ns, reset_ns=2.0, first=FIRST_EDGE_NS, pd_changes=None, steady=False):
    """SPICE lines driving every input pin for the given cycles.

    OP, A, B and D follow synchronous_points. PD_REQ and PD_MODE of cycle k change HOLD_NS
    after edge k-1 unless pd_changes gives the times. Without reset_ns, RST_N is high from the start.
    """
    edges = [edge_ns(index, first) for index in range(len(cycles))]
    if pd_changes is None:
        pd_changes = [0.0] + [edge + HOLD_NS for edge in edges[:-1]]
    lines = []
    lines += pin("CLK", clock_points(len(cycles), end_ns, first))

    # RST_N and PD_REQ act without the clock (RST_N clears the controller, a falling
    # PD_REQ turns the power gate on through gates), so neither is ever driven to a wrong value.
    if reset_ns is None:
        lines += pin("RST_N", [(0.0, "{vdd}"), (end_ns, "{vdd}")])
    else:
        lines += pin("RST_N", [(0.0, "0"), (reset_ns, "0"), (reset_ns + EDGE_NS, "{vdd}"), (end_ns, "{vdd}")])
    lines += pin("PD_REQ", step_points([cycle.pd_req for cycle in cycles], pd_changes, end_ns))
    modes = requested_modes(cycles)
    lines += pin("PD_MODE1", step_points([mode >> 1 & 1 for mode in modes], pd_changes, end_ns))
    lines += pin("PD_MODE0", step_points([mode & 1 for mode in modes], pd_changes, end_ns))

    op = [OPS[cycle.op] for cycle in cycles]
    lines += pin("OP1", synchronous_points([value >> 1 & 1 for value in op], edges, end_ns, steady=steady))
    lines += pin("OP0", synchronous_points([value & 1 for value in op], edges, end_ns, steady=steady))
    for i in range(4):
        lines += pin(f"A{i}", synchronous_points([cycle.a >> i & 1 for cycle in cycles], edges, end_ns, steady=steady))
        lines += pin(f"B{i}", synchronous_points([cycle.b >> i & 1 for cycle in cycles], edges, end_ns, steady=steady))
    for i in range(WIDTH):
        lines += pin(f"D{i}", synchronous_points([cycle.d >> i & 1 for cycle in cycles], edges, end_ns, steady=steady))
    return lines


def cell_node(column, row, side, top="xdut."):
    """Storage node (side q or qb) of a cell; extraction leaves the column's nets flat."""
    return f"v({top}xcol{column}.xc{row}_{side})"


def storage_ic(rows):
    """.ic lines setting every cell's latch, with the macro awake (VDDP up)."""
    lines = [".ic v(xdut.vddp)={vdd}"]
    for row in range(ROWS):
        for column in range(WIDTH):
            value = bit(rows[row], column)
            q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
            lines.append(f".ic {cell_node(column, row, 'q')}={q} {cell_node(column, row, 'qb')}={qb}")
    return lines


def compute_include():
    end_ns = edge_ns(len(COMPUTE_SEQUENCE)) + 1.0
    lines = ["* generated by benches/pattern.py, do not edit", f".param tstop={end_ns}n"]
    lines += stimulus(COMPUTE_SEQUENCE, end_ns)
    lines += storage_ic(initial_rows())
    return lines


POWER_SEQUENCE = [Cycle("compute", a=a, b=b) for a, b in ((0, 5), (15, 10), (0, 10), (15, 5), (0, 5), (15, 10))]

# rows 0 and 15 are complements, so every output toggles each cycle
POWER_READ_SEQUENCE = [Cycle("read", a=a) for a in (0, 15, 0, 15, 0, 15)]

# from initial_rows every write flips every bit of its row
POWER_WRITE_SEQUENCE = [Cycle("write", a=0, d=ROW0), Cycle("write", a=15, d=ROW0 ^ 0xFFFF),
                        Cycle("write", a=5, d=ROW5), Cycle("write", a=10, d=ROW5 ^ 0xFFFF),
                        Cycle("write", a=0, d=ROW0 ^ 0xFFFF), Cycle("write", a=15, d=ROW0)]

POWER_IDLE_SEQUENCE = [Cycle("idle")] * 6


def power_include(sequence=POWER_SEQUENCE, written=True, steady=False):
    end_ns = edge_ns(len(sequence))
    rows = initial_rows()
    if written:
        rows.update(WRITTEN)
    lines = ["* generated by benches/pattern.py, do not edit", f".param tstop={end_ns}n"]
    lines += stimulus(sequence, end_ns, steady=steady)
    lines += storage_ic(rows)
    return lines


FUNCTIONS = ("AND", "NAND", "OR", "NOR", "XOR")


def macro_lines(supply="supply"):
    """The macro instance and its output pin loads."""
    a = " ".join(f"A{i}" for i in range(3, -1, -1))
    b = " ".join(f"B{i}" for i in range(3, -1, -1))
    d = " ".join(f"D{i}" for i in range(WIDTH - 1, -1, -1))
    lines = [f"XDUT CLK RST_N OP1 OP0 {a} {b}", f"+ {d}", "+ PD_REQ PD_MODE1 PD_MODE0 READY"]
    for name in FUNCTIONS:
        lines.append("+ " + " ".join(f"Y_{name}{i}" for i in range(WIDTH - 1, -1, -1)))
    lines.append(f"+ {supply} 0 blazerow")
    lines.append("CREADY READY 0 10f")
    lines += [f"CY_{name}{i} Y_{name}{i} 0 10f" for name in FUNCTIONS for i in range(WIDTH)]
    return lines


def output_vectors():
    return [f"v(y_{name}{column})" for name in FUNCTIONS for column in range(WIDTH)]


def macro_include():
    return ["* generated by benches/pattern.py, do not edit"] + macro_lines()


if __name__ == "__main__":
    target = {"compute": compute_include, "power": power_include, "macro": macro_include,
              "power_read": lambda: power_include(POWER_READ_SEQUENCE, steady=True),
              "power_compute": lambda: power_include(POWER_SEQUENCE, steady=True),
              "power_write": lambda: power_include(POWER_WRITE_SEQUENCE, written=False, steady=True),
              "power_idle": lambda: power_include(POWER_IDLE_SEQUENCE, steady=True)}[sys.argv[1]]
    with open(sys.argv[2], "w") as stream:
        stream.write("\n".join(target()) + "\n")
