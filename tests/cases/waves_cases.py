#!/usr/bin/env python3
"""Writes the waves_*.txt inputs of tests/test_waves.py beside this file.

The files are committed as generated here. waves_rc.txt is the exception,
it comes from ngspice running waves_rc.cir.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
SAMPLES = 21

# Corners of the piecewise-linear test waveforms, (ns, V)
SHAPES = {
    "v(in)": [(0, 0), (1, 0), (2, 1.2), (5, 1.2), (6, 0), (8, 0)],
    "v(out)": [(0, 1.2), (2, 1.2), (4, 0), (6, 0), (7, 1.2), (8, 1.2)],
    "v(bl)": [(0, 1.2), (8, 0)],
    "v(touch)": [(0, 0), (2, 0.6), (4, 0), (6, 1.2), (8, 1.2)],
}


def shape(corners, nanoseconds):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= nanoseconds <= t1:
            return v0 + (v1 - v0) * (nanoseconds - t0) / (t1 - t0)
    raise ValueError(nanoseconds)


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def pulse_text():
    lines = [header(["time", *SHAPES])]
    for number in range(SAMPLES):
        nanoseconds = number * 4 / 10
        lines.append(row([nanoseconds * 1e-9] + [shape(corners, nanoseconds)
                                                 for corners in SHAPES.values()]))
    return lines


def cases():
    good = pulse_text()
    return {
        "waves_pulse.txt": "".join(good),
        "waves_cut.txt": "".join(good[:6])[:-30],
        "waves_ragged.txt": "".join(good[:4]) + good[4].rsplit("  ", 1)[0] + "\n",
        "waves_garbled.txt": "".join(good[:3]) + good[3].replace("e-10", "e-1O", 1)
        + "".join(good[4:6]),
        "waves_no_header.txt": "".join(good[1:6]),
        "waves_empty.txt": "",
        "waves_header_only.txt": good[0],
        "waves_backwards.txt": "".join(good[:3]) + good[4] + good[3] + good[5],
        "waves_nan.txt": "".join(good[:3]) + good[3].replace(" 0.00000000e+00", " nan", 1)
        + good[4],
        "waves_two_scales.txt": header(["time", "v(in)", "time", "v(out)"])
        + "".join(row([k * 0.4e-9, 0.0, k * 0.4e-9, 1.2]) for k in range(4)),
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
    (HERE / "waves_binary.txt").write_bytes(bytes(range(200, 256)) * 4)


if __name__ == "__main__":
    main()
