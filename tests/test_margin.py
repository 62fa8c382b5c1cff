import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.compute_post import margin_mv, signed_distance  # noqa: E402
from meas import MeasureError, worst  # noqa: E402

CASES = ROOT / "tests" / "cases"


def level_table():
    rows = []
    for line in (CASES / "margin_levels.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            mode, conducting, level, reference, distance = line.split()
            rows.append((mode, int(conducting), float(level), float(reference), float(distance)))
    return rows


LEVELS = level_table()


def test_table_is_read():
    assert len(LEVELS) == 10


@pytest.mark.parametrize("mode, conducting, level, reference, distance", LEVELS)
def test_distance_from_table(mode, conducting, level, reference, distance):
    assert signed_distance(level, reference, mode, conducting) * 1e3 == pytest.approx(distance, abs=1e-6)


def test_one_cell_above_and_reference_is_negative_margin():
    distance = signed_distance(0.980, 0.950, "AND", 1) * 1e3
    assert distance == pytest.approx(-30.0, abs=1e-6)
    assert margin_mv(distance) == pytest.approx(-70.0, abs=1e-6)
    below = signed_distance(0.920, 0.950, "AND", 1) * 1e3
    assert below == pytest.approx(30.0, abs=1e-6)
    assert margin_mv(below) == pytest.approx(-10.0, abs=1e-6)


def test_closest_is_the_wrong_side_level_in_either_order():
    right = signed_distance(0.920, 0.950, "AND", 1) * 1e3
    wrong = signed_distance(0.750, 0.700, "NOR", 2) * 1e3
    for distances in ({"and": right, "nor": wrong}, {"nor": wrong, "and": right}):
        assert worst(distances, largest=False) == ("nor", pytest.approx(-50.0, abs=1e-6))
    near = signed_distance(0.690, 0.700, "NOR", 1) * 1e3
    far = signed_distance(0.620, 0.700, "NOR", 2) * 1e3
    for distances in ({"near": near, "far": far}, {"far": far, "near": near}):
        assert worst(distances, largest=False) == ("near", pytest.approx(-10.0, abs=1e-6))


@pytest.mark.parametrize("mode, conducting", [("XOR", 1), ("and", 1), ("AND", 3), ("NOR", -1), ("NOR", None)])
def test_bad_mode_or_count_is_refused(mode, conducting):
    with pytest.raises(MeasureError):
        signed_distance(0.9, 0.95, mode, conducting)
