import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError  # noqa: E402
from scripts.leakage_deck import GROUPS, MODES, deck  # noqa: E402
from scripts.plot_leakage import main, read_currents  # noqa: E402

CASES = ROOT / "tests" / "cases"
DEEP = (CASES / "leakage_deep.log").read_text()


def variant(tmp_path, old, new, name="run.log"):
    assert old in DEEP
    path = tmp_path / name
    path.write_text(DEEP.replace(old, new))
    return path


def test_known_run():
    currents, total = read_currents(CASES / "leakage_deep.log")
    assert currents["array"] == pytest.approx(379.989)
    assert currents["amps"] == pytest.approx(11.3)
    # the early windows are separate measures and must not be taken
    assert currents["controller"] == pytest.approx(169.1902)
    # the header's figure less the six VDDP groups (29.8 nA)
    assert currents["header"] == pytest.approx(16.2)
    assert total == pytest.approx(0.707426)
    assert sum(currents.values()) * 1e-3 == pytest.approx(total, rel=1e-4)
    assert len(currents) == len(GROUPS) == 15


def test_bad_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="i_rows_na is nan"):
        read_currents(variant(tmp_path, "i_rows_na           =  2.200000e+00", "i_rows_na           =  nan"))
    with pytest.raises(MeasureError, match="0 lines give i_amps_na"):
        read_currents(variant(tmp_path, "i_amps_na ", "i_amp_na  "))
    with pytest.raises(MeasureError, match="add up"):
        read_currents(variant(tmp_path, "i_total_ua          =  7.07426e-01", "i_total_ua          =  1.41485e+00"))
    with pytest.raises(MeasureError, match="i_array_na is"):
        read_currents(variant(tmp_path, "i_array_na          =  3.79989", "i_array_na          =  -3.79989"))
    with pytest.raises(MeasureError, match="more than the header"):
        read_currents(variant(tmp_path, "i_amps_na           =  1.130000e+01", "i_amps_na           =  5.130000e+01"))
    with pytest.raises(MeasureError, match="cannot read"):
        read_currents(CASES / "no_such_run.log")


def test_tiny_negative_vddp_group_reads_as_zero(tmp_path):
    currents, _ = read_currents(variant(tmp_path, "i_timing_na         =  1.500000e+00",
                                        "i_timing_na         =  -2.000000e-03"))
    assert currents["timing"] == 0.0
    assert currents["header"] == pytest.approx(17.7)


def test_no_figure_without_a_run(tmp_path, monkeypatch, capsys):
    out = tmp_path / "modes.png"
    missing = variant(tmp_path, "i_amps_na ", "i_amp_na  ", "missing.log")
    good = str(CASES / "leakage_deep.log")
    monkeypatch.setattr(sys, "argv", ["plot_leakage.py", "--deep", good, "--light", good, "--shut", str(missing),
                                      str(out)])
    assert main() == 1
    assert not out.exists()
    assert "total" not in capsys.readouterr().out


def test_figure_from_three_runs(tmp_path, monkeypatch):
    out = tmp_path / "modes.png"
    good = str(CASES / "leakage_deep.log")
    monkeypatch.setattr(sys, "argv", ["plot_leakage.py", "--deep", good, "--light", good, "--shut", good, str(out)])
    assert main() == 0
    assert out.stat().st_size > 1000


def test_decks_set_each_mode():
    for mode, code in MODES.items():
        text = deck(mode)
        assert f"VPDM1 PD_MODE1 0 {'{vdd}' if code >> 1 else 0}" in text
        assert f"VPDM0 PD_MODE0 0 {'{vdd}' if code & 1 else 0}" in text
        for group in GROUPS:
            assert f"i_{group}_na " in text
