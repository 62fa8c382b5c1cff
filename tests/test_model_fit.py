import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import amplifier_variants, fit_lines, model_drop  # noqa: E402
from meas import MeasureError  # noqa: E402

VDD = 1.2
TIME = np.arange(0.0, 4.0, 0.005)


def line(cells, slope, lam, lag, start=1.0, kick=0.0):
    return VDD - model_drop(TIME - start - lag, cells, slope, lam, -kick)


@pytest.mark.parametrize("cells", [1, 2])
def test_known_line_is_recovered(cells):
    wave = line(cells, 0.45, 0.3, 0.08, kick=0.012)
    end = 1.0 + 0.7
    slope, lam, lag, rms = fit_lines([(TIME, wave, 1.0, end, cells)], VDD)
    assert slope == pytest.approx(0.45, rel=0.02)
    assert lam == pytest.approx(0.3, abs=0.05)
    assert lag == pytest.approx(0.08, abs=0.005)
    assert rms < 1e-3


def test_double_slope_is_seen_as_double():
    one = fit_lines([(TIME, line(1, 0.3, 0.2, 0.05), 1.0, 1.8, 1)], VDD)[0]
    two = fit_lines([(TIME, line(1, 0.6, 0.2, 0.05), 1.0, 1.8, 1)], VDD)[0]
    assert two / one == pytest.approx(2.0, rel=0.03)


def test_fixed_lag_is_kept():
    wave = line(1, 0.45, 0.3, 0.08)
    assert fit_lines([(TIME, wave, 1.0, 1.7, 1)], VDD, on=0.1)[2] == 0.1


def test_line_outside_the_model_fails():
    # a rising line is no discharge the model can follow
    wave = np.where(TIME > 1.0, VDD + 0.2 * (TIME - 1.0), VDD)
    with pytest.raises(MeasureError):
        fit_lines([(TIME, wave, 1.0, 1.8, 1)], VDD)


def test_variants_shift_one_gate_each():
    netlist = (ROOT / "tests/cases/sense_amp_small.spice").read_text()
    devices, subcircuits = amplifier_variants(netlist + netlist.replace("XMLPP", "XMLPN").replace("sense_amp", "other"))
    assert [d["name"] for d in devices] == ["XMIP", "XMLPP"]
    assert devices[0]["w"] == pytest.approx(6e-6) and devices[0]["l"] == pytest.approx(0.2e-6)
    first, second = subcircuits
    assert "XMIP drain_p gate_shifted tail VSS" in first and "VSHIFT gate_shifted INP {-1*shift}" in first
    assert "XMLPP latch_p latch_n VDD VDD" in first
    assert "VSHIFT gate_shifted latch_n {1*shift}" in second


def test_missing_amplifier_fails():
    with pytest.raises(MeasureError):
        amplifier_variants("* no amplifier here\n")
