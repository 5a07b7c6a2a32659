# ------------------------------------------------------------------
# test_compare.py -- figure comparison between two bench runs
# ------------------------------------------------------------------

import pytest

from rouse_afe.compare import figure, main, relative_change

LINE = "ac tt: prf_dc_fa=0.00054, gain_db=39.996, fhp_hz=0.32591, flp_hz=15956\n"


def test_figure_is_read_by_its_whole_name():
    assert figure(LINE, "fhp_hz") == pytest.approx(0.32591)
    assert figure(LINE, "flp_hz") == pytest.approx(15956)


def test_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        figure(LINE, "pm_deg")
    with pytest.raises(ValueError):
        figure(LINE + LINE, "fhp_hz")


@pytest.mark.parametrize("first, second", [(0.300, 0.309), (0.309, 0.300)])
def test_change_is_symmetric_in_size(first, second):
    assert relative_change(first, second) == pytest.approx(abs(second - first) / first)


@pytest.mark.parametrize("other, status", [("0.3290", 0), ("0.3400", 1)])
def test_verdict(tmp_path, other, status):
    (tmp_path / "a.txt").write_text(LINE)
    (tmp_path / "b.txt").write_text(LINE.replace("0.32591", other))
    assert main(["fhp_hz", "2", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == status


def test_unreadable_run_fails(tmp_path):
    (tmp_path / "a.txt").write_text(LINE)
    (tmp_path / "b.txt").write_text("ac tt: ngspice: Error: no such vector\n")
    assert main(["fhp_hz", "2", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 1
