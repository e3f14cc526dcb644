# ----------------------------------------------------------------------------
# test_antenna.py  Antenna report of a routed block
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from huft.flow import antenna

CASES = Path(__file__).parent / "cases"
CLEAN = CASES / "antenna_clean.rpt"
NETLIST = CASES / "antenna_netlist.v"


def edited(tmp_path, old, new):
    text = CLEAN.read_text()
    assert old in text
    path = tmp_path / "antenna.rpt"
    path.write_text(text.replace(old, new))
    return path


def run(report, capsys, min_length=300):
    status = antenna.main(["--report", str(report), "--netlist", str(NETLIST),
                           "--block", "probe", "--long-net", "far_in",
                           "--min-length", str(min_length)])
    return status, capsys.readouterr()


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def test_clean_block_passes_and_prints_one_line(capsys):
    status, out = run(CLEAN, capsys)
    assert status == 0
    assert out.out == "antenna probe: 0 violations, 1 diodes inserted, 40 nets checked\n"


def test_one_violation_fails(tmp_path, capsys):
    status, out = run(edited(tmp_path, "violations 0", "violations 1"), capsys)
    assert status == 1
    assert "1 violations" in out.out and "break the antenna rules" in out.err


def test_block_with_no_inserted_diode_fails(tmp_path, capsys):
    report = edited(tmp_path, "diode ANTENNA_far_in_1 huft__diode_2 far_in\n", "")
    status, out = run(report, capsys)
    assert status == 1
    assert "0 diodes inserted" in out.out and "no net was repaired" in out.err


def test_diode_of_the_netlist_is_not_counted_as_inserted(tmp_path, capsys):
    report = edited(tmp_path, "ANTENNA_far_in_1", "mix0_diode_2")
    status, out = run(report, capsys)
    assert status == 1 and "0 diodes inserted" in out.out


def test_diode_inserted_on_another_net_only_fails(tmp_path, capsys):
    report = edited(tmp_path, "huft__diode_2 far_in", "huft__diode_2 far_y")
    status, out = run(report, capsys)
    assert status == 1 and "no diode was inserted on far_in" in out.err


def test_long_net_just_under_its_length_fails(tmp_path, capsys):
    status, out = run(edited(tmp_path, "325.93", "299.99"), capsys)
    assert status == 1 and "under 300 um" in out.err


def test_long_net_at_its_length_passes(tmp_path, capsys):
    status, _ = run(edited(tmp_path, "325.93", "300.00"), capsys)
    assert status == 0


def test_no_net_judged_fails(tmp_path, capsys):
    status, out = run(edited(tmp_path, "nets 40", "nets 0"), capsys)
    assert status == 1 and "no routed net was judged" in out.err


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_report_fails(tmp_path, capsys):
    status, out = run(tmp_path / "none.rpt", capsys)
    assert status == 1 and "no antenna report" in out.err


def test_garbled_line_fails_with_its_number(tmp_path, capsys):
    status, out = run(edited(tmp_path, "nets 40", "nets forty"), capsys)
    assert status == 1 and "antenna.rpt:3: can't read 'nets forty'" in out.err


def test_missing_violations_line_fails(tmp_path, capsys):
    status, out = run(edited(tmp_path, "violations 0\n", ""), capsys)
    assert status == 1 and "0 'violations' lines" in out.err


def test_missing_length_fails(tmp_path, capsys):
    status, out = run(edited(tmp_path, "length far_in 325.93\n", ""), capsys)
    assert status == 1 and "no length for far_in" in out.err


def test_missing_netlist_fails(tmp_path, capsys):
    status = antenna.main(["--report", str(CLEAN), "--netlist", str(tmp_path / "none.v"),
                           "--block", "probe", "--long-net", "far_in"])
    assert status == 1 and "no netlist" in capsys.readouterr().err
