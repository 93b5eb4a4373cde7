# ==============================================================================
# test_worst.py  Known-answer tests of the worst-reading pick
# ==============================================================================

import pytest

from riesine_tools import worst


def test_magnitude_keeps_sign_in_both_orders():
    assert worst.worst_magnitude([-0.08, 0.05]) == -0.08
    assert worst.worst_magnitude([0.05, -0.08]) == -0.08
    assert worst.worst_magnitude([0.08, -0.05]) == 0.08
    assert worst.worst_magnitude([-0.05, 0.08]) == 0.08


def test_largest_in_both_orders():
    assert worst.worst_largest([0.2, 0.9]) == 0.9
    assert worst.worst_largest([0.9, 0.2]) == 0.9
    assert worst.worst_largest([-3.0, -1.0]) == -1.0


def test_main_prints_each_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "offset_mv.txt").write_text("1.5 -4.25 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert worst.main(["worst", "--magnitude", "offset_mv"]) == 0
    assert capsys.readouterr().out == "offset_mv = -4.25\n"


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert worst.main(["worst", "--largest", "peaking_db"]) == 1


@pytest.mark.parametrize("text", ["", "0.1 abc\n", "0.2 nan\n"])
def test_main_fails_on_garbled_readings(tmp_path, monkeypatch, text):
    (tmp_path / "peaking_db.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert worst.main(["worst", "--largest", "peaking_db"]) == 1


def test_main_needs_a_mode():
    assert worst.main(["worst", "peaking_db"]) == 2
