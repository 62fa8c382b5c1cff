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


def variant(tmp_path, old, new, name="run.log", text=DEEP):
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def both_windows(group, value):
    """The deep-sleep case with a group's two windows set to value."""
    text = DEEP
    for name in (f"i_{group}_na", f"i_{group}_early_na"):
        old = next(line for line in text.splitlines() if line.startswith(name + " ") or line.startswith(name + "="))
        text = text.replace(old, f"{name:<20}=  {value:e} from=  0 to=  0")
    return text


def test_known_run():
    currents, total = read_currents(CASES / "leakage_deep.log")
    assert currents["array"] == pytest.approx(379.989)
    assert currents["amps"] == pytest.approx(11.3)
    # the early windows are separate measures and must not be taken
    assert currents["controller"] == pytest.approx(169.1902)
    # the header's figure less the seven VDDP groups (30.3 nA)
    assert currents["header"] == pytest.approx(16.2)
    assert total == pytest.approx(0.707926)
    assert sum(currents.values()) * 1e-3 == pytest.approx(total, rel=1e-4)
    assert len(currents) == len(GROUPS) == 16


def test_bad_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="i_rows_na is nan"):
        read_currents(variant(tmp_path, "i_rows_na           =  2.200000e+00", "i_rows_na           =  nan"))
    with pytest.raises(MeasureError, match="0 lines give i_amps_na"):
        read_currents(variant(tmp_path, "i_amps_na ", "i_amp_na  "))
    with pytest.raises(MeasureError, match="add up"):
        read_currents(variant(tmp_path, "i_total_ua          =  7.07926e-01", "i_total_ua          =  1.41585e+00"))
    with pytest.raises(MeasureError, match="i_array_na is"):
        read_currents(variant(tmp_path, "i_array_na          =  3.79989", "i_array_na          =  -3.79989"))
    with pytest.raises(MeasureError, match="more than the header"):
        (tmp_path / "amps.log").write_text(both_windows("amps", 51.3))
        read_currents(tmp_path / "amps.log")
    with pytest.raises(MeasureError, match="cannot read"):
        read_currents(CASES / "no_such_run.log")


def test_unsettled_groups_fail(tmp_path):
    # a VDD group still falling, and a VDDP group still rising, both by more than 5% and 1 nA
    with pytest.raises(MeasureError, match="i_array_na is 379.989, 420.0 .*not settled"):
        read_currents(variant(tmp_path, "i_array_early_na    =  3.837889e+02", "i_array_early_na    =  4.200000e+02"))
    with pytest.raises(MeasureError, match="i_logic_na .*not settled"):
        read_currents(variant(tmp_path, "i_logic_early_na    =  9.898000e+00", "i_logic_early_na    =  7.000000e+00"))
    with pytest.raises(MeasureError, match="0 lines give i_feet_early_na"):
        read_currents(variant(tmp_path, "i_feet_early_na ", "i_foot_early_na "))
    # within 1 nA a small group counts as settled even when the change is large in part
    currents, _ = read_currents(variant(tmp_path, "i_buffers_early_na  =  9.090000e-01",
                                        "i_buffers_early_na  =  1.800000e+00"))
    assert currents["buffers"] == pytest.approx(0.9)


def test_tiny_negative_vddp_group_reads_as_zero(tmp_path):
    (tmp_path / "timing.log").write_text(both_windows("timing", -2e-3))
    currents, _ = read_currents(tmp_path / "timing.log")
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


def test_deck_places_every_instance(tmp_path):
    from scripts.leakage_deck import NETLIST, DeckError
    text = deck("deep")
    assert "XRD0 SA0 SB0 RD_EN WR_EN ISO RWL0 WWL0 FOOT0 rows feet 0 row_driver" in text
    assert "XHDR SLEEP vddp header 0 header" in text
    assert "uic" not in text

    # an instance with no group, and a VDDP port in a VDD group, must not give a deck
    netlist = NETLIST.read_text()
    stray = tmp_path / "stray.spice"
    stray.write_text(netlist.replace("XCG CLK PG_EN", "XNEW CLK PG_EN"))
    with pytest.raises(DeckError, match="XNEW"):
        deck("deep", stray)
    moved = tmp_path / "moved.spice"
    moved.write_text(netlist.replace("XLA0 A0 LAT LATB AL0 VDD VSS", "XLA0 A0 LAT LATB AL0 VDDP VSS"))
    with pytest.raises(DeckError, match="XLA0 has its VDDP port in group latches"):
        deck("deep", moved)
