# ----------------------------------------------------------------------------
# test_access.py  met1 access points on signal pins
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from huft.views import access

CASES = Path(__file__).parent / "cases"


def test_pin_with_one_point_fails_in_either_order():
    report, ok = access.check([CASES / "access_order.lef"])
    assert not ok
    assert "FAIL huft__probe_first_short/A: 1 access points" in report
    assert "pass huft__probe_first_short/B: 2 access points" in report
    assert "pass huft__probe_last_short/A: 2 access points" in report
    assert "FAIL huft__probe_last_short/B: 1 access points" in report


def test_met1_just_under_spacing_removes_a_point():
    report, ok = access.check([CASES / "access_met1_135.lef"])
    assert report == ["FAIL huft__probe_met1/A: 1 access points"]
    assert not ok


def test_met1_at_spacing_keeps_the_point():
    report, ok = access.check([CASES / "access_met1_140.lef"])
    assert report == ["pass huft__probe_met1/A: 2 access points"]
    assert ok


def test_met1_just_over_spacing_keeps_the_point():
    report, ok = access.check([CASES / "access_met1_145.lef"])
    assert report == ["pass huft__probe_met1/A: 2 access points"]
    assert ok


def test_garbled_rect_is_an_error():
    with pytest.raises(access.LefError, match="malformed RECT"):
        access.check([CASES / "access_garbled.lef"])


def test_missing_file_fails(tmp_path, capsys):
    assert access.main([str(tmp_path / "huft__none.lef")]) == 1
    assert "huft__none.lef" in capsys.readouterr().err
