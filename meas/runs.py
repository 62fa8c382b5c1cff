"""Figures that signoff sim runs printed, read back from their run folders."""

import math
import re
from pathlib import Path

from .waves import MeasureError

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z][a-z0-9]*)_temp_(?P<temp>-?\d+(?:\.\d+)?)$")
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
SUPPLY_LINE = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")


def run_folders(out, bench):
    """Folders of one bench's runs under a signoff sim --out folder, keyed by (corner, temperature)."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of the {bench} bench")
    found = {}
    for folder in sorted(base.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found[(match["corner"], float(match["temp"]))] = folder
    if not found:
        raise MeasureError(f"{base}: no folder named CORNER_temp_T")
    return found


def figures(path, names):
    """Numbers printed as 'name = value' in a log, for each of names.

    A name that is missing, is not a number, or is printed twice with different values
    is refused, because a plot must never show a stale or half-read run.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    wanted = {name.lower(): name for name in names}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match["name"].lower() not in wanted:
            continue
        name = wanted[match["name"].lower()]
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number ({match['value']!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {match['value']}")
        if name in values and values[name] != value:
            raise MeasureError(f"{path}:{number}: {name} printed twice ({values[name]} and {value})")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def supply(deck):
    """The vdd parameter of a run's deck."""
    deck = Path(deck)
    try:
        text = deck.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{deck}: cannot read ({error.strerror})") from None
    found = set(SUPPLY_LINE.findall(text))
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} different .param vdd values, expected one")
    text_value = found.pop()
    try:
        value = float(text_value)
    except ValueError:
        raise MeasureError(f"{deck}: vdd is not a number ({text_value!r})") from None
    if not 0.5 < value < 2.0:
        raise MeasureError(f"{deck}: vdd of {value} V is out of range")
    return value
