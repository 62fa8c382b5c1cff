import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError  # noqa: E402
from scripts.plot_leakage import main, read_currents  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_run():
    currents, total = read_currents(CASES / "leakage_fast.log")
    assert currents["amps"] == pytest.approx(424.8002)
    assert currents["array"] == pytest.approx(379.989)
    assert currents["buffers"] == pytest.approx(28.19037)
    # the early windows are separate measures and must not be taken
    assert currents["controller"] == pytest.approx(169.1902)
    assert total == pytest.approx(1.83944)
    assert len(currents) == 10


def test_bad_runs_fail():
    with pytest.raises(MeasureError, match="i_timing_na is nan"):
        read_currents(CASES / "leakage_garbled.log")
    with pytest.raises(MeasureError, match="0 lines give i_amps_na"):
        read_currents(CASES / "leakage_missing.log")
    with pytest.raises(MeasureError, match="add up"):
        read_currents(CASES / "leakage_total_wrong.log")
    with pytest.raises(MeasureError, match="cannot read"):
        read_currents(CASES / "no_such_run.log")


def test_no_figure_without_a_run(tmp_path, monkeypatch, capsys):
    out = tmp_path / "share.png"
    monkeypatch.setattr(sys, "argv", ["plot_leakage.py", str(CASES / "leakage_missing.log"), str(out)])
    assert main() == 1
    assert not out.exists()
    assert "total" not in capsys.readouterr().out
