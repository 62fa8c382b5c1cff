import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.standby import check_state, settled_current  # noqa: E402
from meas import MeasureError, Waves  # noqa: E402

TIME_NS = np.arange(0.0, 1201.0, 1.0)


def test_flat_current_is_its_level():
    current = np.full_like(TIME_NS, 2.5e-6)
    assert settled_current(TIME_NS, current) == pytest.approx(2.5e-6, rel=1e-9)


def test_last_window_is_taken():
    # a spike in the early window and a small step between the windows; the figure is the later level
    current = np.where(TIME_NS < 1050.0, 1.00e-6, 1.015e-6)
    current[910] = 1.2e-6
    assert settled_current(TIME_NS, current) == pytest.approx(1.015e-6, rel=1e-6)


def test_drift_fails_in_either_direction():
    rising = 1e-6 + 0.2e-9 * TIME_NS
    with pytest.raises(MeasureError, match="not settled"):
        settled_current(TIME_NS, rising)
    with pytest.raises(MeasureError, match="not settled"):
        settled_current(TIME_NS, rising[::-1].copy())


def test_small_absolute_change_is_settled():
    current = np.where(TIME_NS < 1050.0, 50e-9, 51.5e-9)
    assert settled_current(TIME_NS, current) == pytest.approx(51.5e-9, rel=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_current(TIME_NS, np.where(TIME_NS < 1050.0, 50e-9, 53e-9))


def test_negative_or_short_record_fails():
    with pytest.raises(MeasureError, match="not positive"):
        settled_current(TIME_NS, np.full_like(TIME_NS, -1e-6))
    with pytest.raises(MeasureError, match="not positive"):
        settled_current(TIME_NS, np.full_like(TIME_NS, np.nan))
    with pytest.raises(MeasureError, match="outside"):
        settled_current(TIME_NS[:1000], np.full(1000, 1e-6))


def state_record(clk=0.0, pg_en=1.2, pre_b=0.0):
    names = ["v(clk)", "v(xdut.pg_en)", "v(xdut.pre_b)"]
    columns = [np.array([0.0, 1.2e-6])] + [np.array([value, value]) for value in (clk, pg_en, pre_b)]
    return Waves("standby.txt", "time", names, columns)


def test_state_must_be_standby():
    check_state(state_record(), 1.2)
    with pytest.raises(MeasureError, match="clk"):
        check_state(state_record(clk=1.2), 1.2)
    with pytest.raises(MeasureError, match="pg_en"):
        check_state(state_record(pg_en=0.0), 1.2)
    with pytest.raises(MeasureError, match="pre_b"):
        check_state(state_record(pre_b=1.2), 1.2)
