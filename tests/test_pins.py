# ----------------------------------------------------------------------------
# test_pins.py  Pin access figures of a detailed-route log
# ----------------------------------------------------------------------------
from pathlib import Path

from huft.flow import pins

LOG = Path(__file__).parent / "cases" / "pins_route.txt"


def run(tmp_path, capsys, old=None, new=None, count=1):
    path = LOG
    if old is not None:
        text = LOG.read_text()
        assert old in text
        path = tmp_path / "route.log"
        path.write_text(text.replace(old, new, count))
    status = pins.main([str(path), "--block", "probe"])
    return status, capsys.readouterr()


def test_every_pin_with_an_access_point_passes(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert out.out == "pins probe: 0 of 72 cell pins without an access point, in 2 pin access runs\n"


def test_one_pin_without_access_in_the_first_run_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, "PinNoAp        = 0", "PinNoAp        = 1")
    assert status == 1 and "1 of 72" in out.out


def test_one_pin_without_access_in_the_last_run_fails(tmp_path, capsys):
    text = LOG.read_text()
    last = text.rindex("PinNoAp        = 0")
    path = tmp_path / "route.log"
    path.write_text(text[:last] + "PinNoAp        = 1" + text[last + 18:])
    status = pins.main([str(path), "--block", "probe"])
    assert status == 1 and "1 of 72" in capsys.readouterr().out


def test_run_with_no_pins_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, "PinCnt         = 72", "PinCnt         = 0", 2)
    assert status == 1


def test_missing_log_fails(tmp_path, capsys):
    status = pins.main([str(tmp_path / "none.log"), "--block", "probe"])
    assert status == 1 and "no route log" in capsys.readouterr().err


def test_log_without_figures_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, "#stdCellPin", "#stdCellPins", 4)
    assert status == 1 and "no pin access figures" in out.err


def test_garbled_figure_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, "PinCnt         = 72", "PinCnt         = many")
    assert status == 1 and "can't read" in out.err


def test_run_cut_short_fails(tmp_path, capsys):
    text = LOG.read_text()
    path = tmp_path / "route.log"
    path.write_text(text[:text.rindex("#stdCellPinCnt")])
    status = pins.main([str(path), "--block", "probe"])
    assert status == 1 and "ends before both figures" in capsys.readouterr().err
