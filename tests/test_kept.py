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
                       "1 huft__fill_8, 1 huft__tap_1; 0 clock-tree and 0 hold buffers "
                       "(huft__buf_4)\n")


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


# ----------------------------------------------------------------------------
# Clock-tree and hold buffers
# ----------------------------------------------------------------------------
def test_clock_tree_and_hold_buffers_pass(tmp_path, capsys):
    block = edited(tmp_path, "FILLER_0_0 huft__fill_8 +",
                   "clkbuf_1_0__f_clk huft__buf_4 + SOURCE TIMING +")
    block.write_text(block.read_text().replace("ANTENNA_1 huft__diode_2 +",
                                               "hold1 huft__buf_4 + SOURCE TIMING +"))
    status, out = run(capsys, block=block)
    assert status == 0
    assert out.out == ("kept probe: 3 of 3 netlist instances; added 1 huft__tap_1; "
                       "1 clock-tree and 1 hold buffers (huft__buf_4)\n")


@pytest.mark.parametrize("name", ["clkbuf", "clkbuf_", "xclkbuf_0_clk", "clkload0", "hold",
                                  "hold1a", "wire1"])
def test_buffer_not_named_by_clock_tree_synthesis_or_hold_repair_fails(tmp_path, capsys,
                                                                       name):
    block = edited(tmp_path, "FILLER_0_0 huft__fill_8 +", f"{name} huft__buf_4 + SOURCE TIMING +")
    status, out = run(capsys, block=block)
    assert status == 1 and "1 huft__buf_4 added" in out.err
    assert "0 clock-tree and 0 hold buffers" in out.out


@pytest.mark.parametrize("name, master, kind", [
    ("clkbuf_0_clk", "huft__inv_1", "clock-tree"),
    ("clkbuf_0_clk", "huft__fill_8", "clock-tree"),
    ("hold1", "huft__diode_2", "hold"),
])
def test_buffer_name_on_another_master_fails(tmp_path, capsys, name, master, kind):
    block = edited(tmp_path, "FILLER_0_0 huft__fill_8 +", f"{name} {master} + SOURCE TIMING +")
    status, out = run(capsys, block=block)
    assert status == 1
    assert f"{name} is named as a {kind} buffer but is a {master}" in out.err


def test_garbled_clock_tree_buffer_fails(tmp_path, capsys):
    block = edited(tmp_path, "FILLER_0_0 huft__fill_8 +", "clkbuf_0_clk + SOURCE TIMING +")
    status, out = run(capsys, block=block)
    assert status == 1 and "malformed options of component clkbuf_0_clk" in out.err
    assert out.out == ""


def test_block_without_components_fails(tmp_path, capsys):
    text = BLOCK.read_text()
    block = tmp_path / "block.def"
    block.write_text(text[:text.index("COMPONENTS 6")] + "END DESIGN\n")
    status, out = run(capsys, block=block)
    assert status == 1 and "no COMPONENTS" in out.err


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
