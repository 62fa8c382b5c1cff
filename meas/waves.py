"""Read ngspice wrdata files and take delays, levels and margins from them."""

import math
import os

import numpy as np

EDGES = ("rise", "fall", "either")


class MeasureError(Exception):
    pass


class Waves:
    def __init__(self, path, scale, names, columns):
        self.path = path
        self.scale = scale
        self.names = list(names)
        self.time = columns[0]
        self._columns = {scale.lower(): columns[0]}
        for name, column in zip(self.names, columns[1:]):
            self._columns[name.lower()] = column

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise MeasureError(
                f"{self.path}: no vector {name!r} (has {', '.join(self.names)})"
            ) from None

    def __len__(self):
        return len(self.time)


# Reading

def read_wrdata(path, expect=None):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(
            f"{path}: not a text file (byte {error.start} is not ASCII)"
        ) from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # wrdata ends every line with a newline, so a missing one means the
    # file was cut off while being written.
    if not text.endswith("\n"):
        raise MeasureError(
            f"{path}: last line has no newline (file cut off?)"
        )

    lines = text.split("\n")[:-1]
    header_number = next(n for n, line in enumerate(lines) if line.strip())
    header = lines[header_number].split()
    if _is_number(header[0]):
        raise MeasureError(
            f"{path}:{header_number + 1}: no header line "
            "(written without wr_vecnames?)"
        )
    for name in header:
        if _is_number(name):
            raise MeasureError(
                f"{path}:{header_number + 1}: header field {name!r} is a number"
            )
    seen = set()
    for name in header:
        if name.lower() in seen:
            raise MeasureError(
                f"{path}:{header_number + 1}: vector {name!r} appears twice "
                "(written without wr_singlescale?)"
            )
        seen.add(name.lower())

    rows = []
    for number in range(header_number + 1, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number + 1}: {len(fields)} fields, "
                f"header has {len(header)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(
                f"{path}:{number + 1}: field {bad!r} is not a number"
            ) from None
        if not all(math.isfinite(value) for value in row):
            bad = next(field for field, value in zip(fields, row)
                       if not math.isfinite(value))
            raise MeasureError(f"{path}:{number + 1}: value {bad!r} is not finite")
        rows.append((number + 1, row))

    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    data = np.array([row for _, row in rows], dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path}:{rows[first][0]}: {header[0]} does not increase "
            f"({data[first - 1, 0]:.9g} then {data[first, 0]:.9g})"
        )

    waves = Waves(path, header[0], header[1:], [data[:, k] for k in range(len(header))])

    if expect is not None:
        if isinstance(expect, str):
            expect = [expect]
        missing = [name for name in expect if name not in waves]
        if missing:
            raise MeasureError(
                f"{path}: missing {', '.join(missing)} "
                f"(has {', '.join(waves.names)})"
            )
    return waves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Argument checks

def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(
            f"time has {time.size} samples, values have {values.size}"
        )
    if time.size == 0:
        raise MeasureError("empty record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("record holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, values


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    return edge


# Crossings

def crossings(time, values, level, edge="rise"):
    """All crossings of level with the given edge, as times in order."""
    time, values = _record(time, values)
    _edge(edge)
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level!r} is not finite")
    side = np.sign(values - level)
    found = np.flatnonzero(side)
    times = []

    # Samples exactly on the level are skipped, so a touch that returns to
    # the side it came from is not a crossing.
    for before, after in zip(found[:-1], found[1:]):
        if side[before] == side[after]:
            continue
        rising = side[after] > 0
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        if after == before + 1:
            fraction = (level - values[before]) / (values[after] - values[before])
            times.append(time[before] + fraction * (time[after] - time[before]))
        else:
            times.append(time[before + 1])
    return np.array(times)


def crossing(time, values, level, edge="rise", start=None, stop=None, index=1):
    """Time of the index-th crossing of level inside [start, stop]."""
    if index < 1:
        raise MeasureError(f"crossing index must be 1 or more, not {index}")
    if start is not None and stop is not None and stop < start:
        raise MeasureError(f"window ends at {stop:.6g} before it starts at {start:.6g}")
    times = _window(crossings(time, values, level, edge), start, stop)
    if len(times) < index:
        raise MeasureError(
            f"{edge} crossing {index} of {level:.6g} not found"
            f"{_describe(start, stop)} ({len(times)} found)"
        )
    return float(times[index - 1])


def _window(times, start, stop):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def _describe(start, stop):
    if start is None and stop is None:
        return ""
    low = "start" if start is None else f"{start:.6g}"
    high = "end" if stop is None else f"{stop:.6g}"
    return f" in [{low}, {high}]"


# Levels

def value_at(time, values, t):
    """Value at time t, linearly interpolated."""
    return float(values_at(time, values, [t])[0])


def values_at(time, values, ts):
    time, values = _record(time, values)
    ts = np.atleast_1d(np.asarray(ts, dtype=float))
    outside = (ts < time[0]) | (ts > time[-1]) | ~np.isfinite(ts)
    if np.any(outside):
        bad = ts[outside][0]
        raise MeasureError(
            f"time {bad:.6g} outside the record [{time[0]:.6g}, {time[-1]:.6g}]"
        )
    return np.interp(ts, time, values)


def level_at_edge(time, values, strobe, level, edge="rise", index=1,
                  start=None, stop=None):
    """Value of one waveform when the strobe waveform crosses level."""
    moment = crossing(time, strobe, level, edge, start, stop, index)
    return value_at(time, values, moment)


# Delays and worst cases

def delay(time, trigger, target, trigger_level, target_level,
          trigger_edge, target_edge, start=None, stop=None):
    """Time from the first trigger crossing to the next target crossing."""
    try:
        begin = crossing(time, trigger, trigger_level, trigger_edge, start, stop)
    except MeasureError as error:
        raise MeasureError(f"trigger: {error}") from None

    targets = _window(crossings(time, target, target_level, target_edge), start, stop)
    later = targets[targets >= begin]
    if len(later):
        return float(later[0] - begin)
    if len(targets):
        raise MeasureError(
            f"target {target_edge} edge at {targets[-1]:.6g} comes before "
            f"the trigger {trigger_edge} edge at {begin:.6g} and none follows"
        )
    raise MeasureError(
        f"target: {target_edge} crossing of {target_level:.6g} not found"
        f"{_describe(start, stop)}"
    )


def worst(values, largest=True):
    """Key and value of the largest (or smallest) figure in a dict."""
    if not values:
        raise MeasureError("no figures to choose from")
    for key, value in values.items():
        if value is None:
            raise MeasureError(f"figure {key!r} is missing")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"figure {key!r} is not a number ({value!r})") from None
        if math.isnan(number):
            raise MeasureError(f"figure {key!r} is NaN")
    pick = max if largest else min
    key = pick(values, key=lambda name: float(values[name]))
    return key, float(values[key])
