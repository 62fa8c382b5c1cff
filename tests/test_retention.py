import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402
from benches.retention import flipped, stored_rows  # noqa: E402
from meas import MeasureError, Waves  # noqa: E402

SUPPLY = 1.32
VGND = 0.3


def hold_record(changes=(), drop=None, supply=SUPPLY, vgnd=VGND):
    """Two samples of every storage node in a clean hold, with changes {(row, column): (q, qb)} at the end."""
    rows = stored_rows()
    names, columns = ["v(supply)", "v(xdut.vgnd)"], [np.array([supply, supply]), np.array([vgnd, vgnd])]
    changes = dict(changes)
    for row in range(pattern.ROWS):
        for column in range(pattern.WIDTH):
            high, low = (supply, vgnd) if pattern.bit(rows[row], column) else (vgnd, supply)
            q, qb = changes.get((row, column), (high, low))
            for node, end in (("q", q), ("qb", qb)):
                name = pattern.cell_node(column, row, node)
                if name != drop:
                    names.append(name)
                    columns.append(np.array([high if node == "q" else low, end]))
    return Waves("hold.txt", "time", names, [np.array([0.0, 3e-6])] + columns)


def test_clean_hold_loses_nothing():
    assert flipped(hold_record()) == 0


def test_each_flip_counts_once_on_either_value():
    rows = stored_rows()
    one = next(column for column in range(pattern.WIDTH) if pattern.bit(rows[0], column))
    zero = next(column for column in range(pattern.WIDTH) if not pattern.bit(rows[0], column))
    record = hold_record({(0, one): (VGND, SUPPLY), (0, zero): (SUPPLY, VGND)})
    assert flipped(record) == 2


def test_a_cell_half_way_is_lost():
    rows = stored_rows()
    column = next(column for column in range(pattern.WIDTH) if pattern.bit(rows[5], column))
    middle = (SUPPLY + VGND) / 2
    assert flipped(hold_record({(5, column): (middle + 0.2, middle - 0.2)})) == 1
    assert flipped(hold_record({(5, column): (middle + 0.3, middle - 0.3)})) == 0


def test_missing_node_or_no_hold_voltage_fails():
    with pytest.raises(MeasureError, match="no vector"):
        flipped(hold_record(drop=pattern.cell_node(3, 7, "qb")))
    with pytest.raises(MeasureError, match="no hold voltage"):
        flipped(hold_record(vgnd=SUPPLY))
