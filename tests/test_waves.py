import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import (  # noqa: E402
    MeasureError,
    crossing,
    delay,
    level_at_edge,
    read_wrdata,
    value_at,
    values_at,
    worst,
)

CASES = ROOT / "tests" / "cases"
NS = 1e-9
EXACT = 1e-15


@pytest.fixture(scope="module")
def pulse():
    return read_wrdata(CASES / "waves_pulse.txt")


# Reading

def test_names_and_lookup(pulse):
    assert pulse.names == ["v(in)", "v(out)", "v(bl)", "v(touch)"]
    assert len(pulse.time) == 21
    assert pulse.time[-1] == pytest.approx(8 * NS, abs=EXACT)
    assert np.array_equal(pulse["V(IN)"], pulse["v(in)"])
    assert pulse["v(bl)"][0] == 1.2


def test_expect_passes_when_present():
    waves = read_wrdata(CASES / "waves_pulse.txt", expect=["v(out)", "V(BL)"])
    assert "v(touch)" in waves


def test_expect_names_what_is_missing():
    with pytest.raises(MeasureError, match=r"waves_pulse\.txt.*missing v\(sense\)"):
        read_wrdata(CASES / "waves_pulse.txt", expect=["v(in)", "v(sense)"])


def test_unknown_vector_is_an_error(pulse):
    with pytest.raises(MeasureError, match=r"no vector 'v\(sense\)'"):
        pulse["v(sense)"]


def test_file_written_by_ngspice():
    waves = read_wrdata(CASES / "waves_rc.txt", expect=["v(in)", "v(out)"])

    # 1 k and 1 pF after a 1 ns ramp from 1 ns, solved by hand
    half_way = 2 + math.log((1 - math.exp(-1)) / 0.5)
    answer = half_way - 1.5
    measured = delay(waves.time, waves["v(in)"], waves["v(out)"],
                     0.5, 0.5, "rise", "rise")
    assert measured == pytest.approx(answer * NS, rel=1e-3)


BROKEN = [
    ("waves_cut.txt", r"waves_cut\.txt: last line has no newline"),
    ("waves_ragged.txt", r"waves_ragged\.txt:5: 4 fields, header has 5"),
    ("waves_garbled.txt", r"waves_garbled\.txt:4: field '8\.00000000e-1O' is not a number"),
    ("waves_no_header.txt", r"waves_no_header\.txt:1: no header line"),
    ("waves_empty.txt", r"waves_empty\.txt: empty file"),
    ("waves_header_only.txt", r"waves_header_only\.txt: header but no data rows"),
    ("waves_backwards.txt", r"waves_backwards\.txt:5: time does not increase"),
    ("waves_nan.txt", r"waves_nan\.txt:4: value 'nan' is not finite"),
    ("waves_two_scales.txt", r"waves_two_scales\.txt:1: vector 'time' appears twice"),
    ("waves_binary.txt", r"waves_binary\.txt: not a text file"),
    ("waves_absent.txt", r"waves_absent\.txt: cannot read"),
]


@pytest.mark.parametrize("name, message", BROKEN, ids=[name for name, _ in BROKEN])
def test_broken_file_is_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("waves_cases", CASES / "waves_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name, text in generator.cases().items():
        assert (CASES / name).read_text() == text, name


# Crossings

def test_crossings_at_known_times(pulse):
    time = pulse.time
    assert crossing(time, pulse["v(in)"], 0.6, "rise") == pytest.approx(1.5 * NS, abs=EXACT)
    assert crossing(time, pulse["v(in)"], 0.6, "fall") == pytest.approx(5.5 * NS, abs=EXACT)
    assert crossing(time, pulse["v(in)"], 0.3, "rise") == pytest.approx(1.25 * NS, abs=EXACT)
    assert crossing(time, pulse["v(out)"], 0.6, "fall") == pytest.approx(3.0 * NS, abs=EXACT)
    assert crossing(time, pulse["v(out)"], 0.6, "rise") == pytest.approx(6.5 * NS, abs=EXACT)


def test_either_edge_counts_in_order(pulse):
    time, values = pulse.time, pulse["v(in)"]
    assert crossing(time, values, 0.6, "either", index=1) == pytest.approx(1.5 * NS, abs=EXACT)
    assert crossing(time, values, 0.6, "either", index=2) == pytest.approx(5.5 * NS, abs=EXACT)
    with pytest.raises(MeasureError, match="either crossing 3 .* not found"):
        crossing(time, values, 0.6, "either", index=3)


def test_window_limits_the_search(pulse):
    time, values = pulse.time, pulse["v(in)"]
    assert crossing(time, values, 0.6, "either", start=2 * NS) == pytest.approx(5.5 * NS, abs=EXACT)
    with pytest.raises(MeasureError, match="not found"):
        crossing(time, values, 0.6, "rise", start=2 * NS)
    with pytest.raises(MeasureError, match="not found"):
        crossing(time, values, 0.6, "fall", stop=5 * NS)


def test_touching_the_level_is_not_a_crossing(pulse):
    time, values = pulse.time, pulse["v(touch)"]
    assert crossing(time, values, 0.6, "rise") == pytest.approx(5.0 * NS, abs=EXACT)
    with pytest.raises(MeasureError, match="not found"):
        crossing(time, values, 0.6, "fall")


def test_missing_crossing_is_an_error(pulse):
    with pytest.raises(MeasureError, match="rise crossing 1 of 1.5 not found"):
        crossing(pulse.time, pulse["v(in)"], 1.5, "rise")


def test_bad_arguments_are_errors(pulse):
    with pytest.raises(MeasureError, match="edge must be"):
        crossing(pulse.time, pulse["v(in)"], 0.6, "up")
    with pytest.raises(MeasureError, match="index"):
        crossing(pulse.time, pulse["v(in)"], 0.6, "rise", index=0)
    with pytest.raises(MeasureError, match="samples"):
        crossing(pulse.time, pulse["v(in)"][:-1], 0.6)
    with pytest.raises(MeasureError, match="NaN"):
        crossing([0, 1, 2], [0, math.nan, 1], 0.5)


# Levels

def test_values_between_samples(pulse):
    time = pulse.time
    assert value_at(time, pulse["v(in)"], 1.5 * NS) == pytest.approx(0.6, abs=1e-12)
    assert value_at(time, pulse["v(bl)"], 1.0 * NS) == pytest.approx(1.05, abs=1e-12)
    levels = values_at(time, pulse["v(out)"], [2.5 * NS, 6.5 * NS])
    assert levels == pytest.approx([0.9, 0.6], abs=1e-12)


def test_value_outside_record_is_an_error(pulse):
    with pytest.raises(MeasureError, match="outside the record"):
        value_at(pulse.time, pulse["v(in)"], 9 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        values_at(pulse.time, pulse["v(in)"], [1 * NS, -1 * NS])


def test_level_at_strobe_edge(pulse):
    time = pulse.time
    rising = level_at_edge(time, pulse["v(bl)"], pulse["v(in)"], 0.6, "rise")
    falling = level_at_edge(time, pulse["v(bl)"], pulse["v(in)"], 0.6, "fall")
    assert rising == pytest.approx(0.975, abs=1e-12)
    assert falling == pytest.approx(0.375, abs=1e-12)


def test_level_without_strobe_edge_is_an_error(pulse):
    with pytest.raises(MeasureError, match="not found"):
        level_at_edge(pulse.time, pulse["v(bl)"], pulse["v(in)"], 0.6, "rise", index=2)


# Delays

def test_delay_both_directions(pulse):
    time, source, load = pulse.time, pulse["v(in)"], pulse["v(out)"]
    falling = delay(time, source, load, 0.6, 0.6, "rise", "fall")
    rising = delay(time, source, load, 0.6, 0.6, "fall", "rise")
    assert falling == pytest.approx(1.5 * NS, abs=EXACT)
    assert rising == pytest.approx(1.0 * NS, abs=EXACT)


def test_target_before_trigger_is_an_error(pulse):
    with pytest.raises(MeasureError, match="comes before the trigger"):
        delay(pulse.time, pulse["v(in)"], pulse["v(out)"], 0.6, 0.6, "fall", "fall")


def test_earlier_target_edge_is_skipped_for_a_later_one(pulse):
    measured = delay(pulse.time, pulse["v(in)"], pulse["v(out)"], 0.6, 0.6, "fall", "either")
    assert measured == pytest.approx(1.0 * NS, abs=EXACT)


def test_delay_without_trigger_or_target_is_an_error(pulse):
    with pytest.raises(MeasureError, match="trigger"):
        delay(pulse.time, pulse["v(in)"], pulse["v(out)"], 1.5, 0.6, "rise", "fall")
    with pytest.raises(MeasureError, match="target"):
        delay(pulse.time, pulse["v(in)"], pulse["v(out)"], 0.6, 1.5, "rise", "fall")
    with pytest.raises(MeasureError, match="target"):
        delay(pulse.time, pulse["v(in)"], pulse["v(out)"], 0.6, 0.6, "rise", "fall",
              stop=2.5 * NS)


# Worst cases

@pytest.mark.parametrize("figures", [
    {"row0": 2.0, "row7": 5.0, "row15": 3.0},
    {"row15": 3.0, "row7": 5.0, "row0": 2.0},
    {"row7": 5.0, "row0": 2.0, "row15": 3.0},
])
def test_worst_picks_the_extreme_in_any_order(figures):
    assert worst(figures) == ("row7", 5.0)
    assert worst(figures, largest=False) == ("row0", 2.0)


def test_worst_of_negative_margins():
    margins = {"and": -0.02, "nor": 0.031, "xor": -0.045}
    assert worst(margins, largest=False) == ("xor", -0.045)
    assert worst(dict(reversed(margins.items())), largest=False) == ("xor", -0.045)


@pytest.mark.parametrize("figures, message", [
    ({}, "no figures"),
    ({"a": 1.0, "b": None}, "'b' is missing"),
    ({"a": math.nan, "b": 1.0}, "'a' is NaN"),
    ({"a": 1.0, "b": "fast"}, "'b' is not a number"),
])
def test_worst_refuses_bad_figures(figures, message):
    with pytest.raises(MeasureError, match=message):
        worst(figures)
