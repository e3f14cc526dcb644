# ----------------------------------------------------------------------------
# test_cells.py  Catalogue cells, site grid and repeatable builds
# ----------------------------------------------------------------------------
import json
import struct

import pytest

from huft import build, tech
from huft.cells.catalogue import CELLS
from huft.layout.shapes import CellLayout, LayoutError


def test_width_off_site_grid_names_cell():
    with pytest.raises(LayoutError, match=r"huft__probe: width 500 nm"):
        CellLayout("huft__probe", 500)


def test_width_on_site_grid_is_accepted():
    assert CellLayout("huft__probe", 2 * tech.SITE_WIDTH).width == 920


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_every_cell_builds_on_the_site_grid(cell):
    layout = cell.build()
    assert layout.width % tech.SITE_WIDTH == 0
    assert layout.name == cell.name


def test_two_builds_write_identical_gds(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    assert build.main(["--out", str(first)]) == 0
    assert build.main(["--out", str(second)]) == 0
    for cell in CELLS:
        name = f"{cell.name}.gds"
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_gds_carries_a_fixed_timestamp(tmp_path):
    # BGNLIB follows the 6-byte HEADER record; its first field is the year since 1900
    assert build.main(["--out", str(tmp_path), "huft__fill_1"]) == 0
    data = (tmp_path / "huft__fill_1.gds").read_bytes()
    _, record = struct.unpack(">HH", data[6:10])
    assert record == 0x0102
    modified = struct.unpack(">6h", data[10:22])
    assert modified == (70, 1, 1, 0, 0, 0)


def test_unknown_cell_fails(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "huft__nocell_1"]) == 1
    assert "huft__nocell_1" in capsys.readouterr().err


def test_antenna_areas_match_hand_calculation(tmp_path):
    # gate: W x L over the fingers; drain: 0.27 um between two gates, times W
    assert build.main(["--out", str(tmp_path), "huft__inv_2", "huft__buf_4"]) == 0
    inv = json.loads((tmp_path / "huft__inv_2.json").read_text())["pins"]
    buf = json.loads((tmp_path / "huft__buf_4.json").read_text())["pins"]
    assert inv["A"]["gate_area"] == pytest.approx(2 * (0.65 + 1.00) * 0.15)
    assert inv["Y"]["diff_area"] == pytest.approx(0.27 * (0.65 + 1.00))
    assert buf["A"]["gate_area"] == pytest.approx((0.65 + 1.00) * 0.15)
    assert buf["X"]["diff_area"] == pytest.approx(2 * 0.27 * (0.65 + 1.00))
