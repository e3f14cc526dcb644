# ----------------------------------------------------------------------------
# test_kept.py  Netlist instances kept in a placed block
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from huft.flow import kept

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "kept_netlist.v"
BLOCK = CASES / "kept_block.txt"


def run(capsys, netlist=NETLIST, block=BLOCK):
    status = kept.main(["--netlist", str(netlist), "--def", str(block), "--block", "probe"])
    return status, capsys.readouterr()


def edited(tmp_path, old, new):
    text = BLOCK.read_text()
    assert old in text
    path = tmp_path / "block.def"
    path.write_text(text.replace(old, new))
    return path


def test_kept_netlist_with_taps_fill_and_diodes_added_passes(capsys):
    status, out = run(capsys)
    assert status == 0
    assert out.out == ("kept probe: 3 of 3 netlist instances; added 1 huft__diode_2, "
                       "1 huft__fill_8, 1 huft__tap_1\n")


def test_removed_instance_fails(tmp_path, capsys):
    block = edited(tmp_path, "    - spare huft__decap_4 + PLACED ( 2760 0 ) N ;\n", "")
    block.write_text(block.read_text().replace("COMPONENTS 6", "COMPONENTS 5"))
    status, out = run(capsys, block=block)
    assert status == 1 and "spare (huft__decap_4) was removed" in out.err


def test_resized_instance_fails(tmp_path, capsys):
    status, out = run(capsys, block=edited(tmp_path, "second huft__inv_2", "second huft__inv_1"))
    assert status == 1 and "second became huft__inv_1, was huft__inv_2" in out.err


def test_added_buffer_fails(tmp_path, capsys):
    block = edited(tmp_path, "FILLER_0_0 huft__fill_8", "rebuffer1 huft__buf_4")
    status, out = run(capsys, block=block)
    assert status == 1 and "1 huft__buf_4 added" in out.err


def test_missing_netlist_fails(tmp_path, capsys):
    status, out = run(capsys, netlist=tmp_path / "none.v")
    assert status == 1 and "no netlist" in out.err


def test_missing_block_fails(tmp_path, capsys):
    status, out = run(capsys, block=tmp_path / "none.def")
    assert status == 1 and "no such file" in out.err


def test_instance_named_twice_in_the_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "twice.v"
    netlist.write_text(NETLIST.read_text().replace("huft__decap_4 spare", "huft__decap_4 first"))
    status, out = run(capsys, netlist=netlist)
    assert status == 1 and "instance first appears twice" in out.err
