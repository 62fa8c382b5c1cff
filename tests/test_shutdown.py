import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import pattern  # noqa: E402
from benches.shutdown import ROWS_PER_RUN, first_row, row_cycles, row_words  # noqa: E402
from meas import MeasureError  # noqa: E402

BLOCKS = [0, 4, 8, 12]


# blocks of rows

def test_blocks_cover_every_row_once():
    rows = [row for first in BLOCKS for row in row_words(first)]
    assert sorted(rows) == list(range(pattern.ROWS))


def test_known_words_of_the_first_block():
    assert row_words(0) == {0: 0x0000, 1: 0xFFFF, 2: 0x2222, 3: 0xDDDD}


@pytest.mark.parametrize("first", BLOCKS)
def test_every_column_stores_both_values_in_a_block(first):
    words = row_words(first).values()
    for column in range(pattern.WIDTH):
        assert {pattern.bit(word, column) for word in words} == {0, 1}


def test_every_word_differs():
    words = [word for first in BLOCKS for word in row_words(first).values()]
    assert len(set(words)) == len(words)


@pytest.mark.parametrize("first", [1, -2, 14, 16])
def test_block_off_the_array_or_odd_fails(first):
    with pytest.raises(MeasureError):
        row_words(first)


def test_cycles_write_then_read_in_order():
    cycles = row_cycles(row_words(8))
    assert cycles[0].pd_req == 1 and cycles[1].op == "idle"
    assert [(cycle.op, cycle.a) for cycle in cycles[2:]] == \
        [("write", row) for row in range(8, 12)] + [("read", row) for row in range(8, 12)]
    assert [cycle.d for cycle in cycles[2:2 + ROWS_PER_RUN]] == [0x8888, 0x7777, 0xAAAA, 0x5555]


# the run's block from the spec row

@pytest.mark.parametrize("value, first", [("4", 4), ("12.0", 12)])
def test_first_row_from_the_environment(monkeypatch, value, first):
    monkeypatch.setenv("SIGNOFF_ROWS", value)
    assert first_row() == first


@pytest.mark.parametrize("value", [None, "", "four", "4.5"])
def test_missing_or_garbled_rows_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_ROWS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ROWS", value)
    with pytest.raises(MeasureError):
        first_row()

