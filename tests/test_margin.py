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


# VDDP at SAE

from benches.compute_post import vddp_drops  # noqa: E402
import numpy as np  # noqa: E402


def test_vddp_at_sae_and_lowest():
    time = np.linspace(0.0, 30.0, 3001)
    sae = np.where(((time > 7.0) & (time < 9.0)) | ((time > 17.0) & (time < 19.0)), 1.2, 0.0)
    # VDDP dips 20 mV at the first SAE edge and 12 mV at the second, and 45 mV at 25 ns
    vddp = 1.2 - 0.020 * np.exp(-((time - 7.0) / 0.3) ** 2) - 0.012 * np.exp(-((time - 17.0) / 0.3) ** 2) \
        - 0.045 * np.exp(-((time - 25.0) / 0.3) ** 2)
    at_sae, lowest = vddp_drops(time, vddp, sae, 1.2, 5.0)
    assert at_sae == pytest.approx(20.0, abs=0.3)
    assert lowest == pytest.approx(45.0, abs=0.1)
    swapped = 1.2 - 0.012 * np.exp(-((time - 7.0) / 0.3) ** 2) - 0.020 * np.exp(-((time - 17.0) / 0.3) ** 2)
    assert vddp_drops(time, swapped, sae, 1.2, 5.0)[0] == pytest.approx(20.0, abs=0.3)


def test_vddp_without_sae_fails():
    time = np.linspace(0.0, 30.0, 301)
    with pytest.raises(MeasureError, match="SAE never rises"):
        vddp_drops(time, np.full_like(time, 1.2), np.zeros_like(time), 1.2, 5.0)
    sae = np.where(time > 7.0, 1.2, 0.0)
    with pytest.raises(MeasureError, match="SAE never rises"):
        vddp_drops(time, np.full_like(time, 1.2), sae, 1.2, 8.0)
