# ----------------------------------------------------------------------------
# test_lef.py  LEF abstracts from the generated GDS
# ----------------------------------------------------------------------------
import dataclasses

import gdstk
import pytest

from huft import build
from huft.cells.catalogue import BY_NAME
from huft.views import access, lef


def test_l_shape_splits_into_two_rectangles():
    points = [(0, 0), (400, 0), (400, 170), (170, 170), (170, 600), (0, 600)]
    rects = lef.rectangles(points)
    assert rects == [(0, 0, 400, 170), (0, 170, 170, 600)]


def test_ring_with_hole_splits_into_four_rectangles():
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (1, 1)),
                         gdstk.rectangle((0.3, 0.3), (0.7, 0.7)), "not", precision=1e-3)
    rects = [r for polygon in ring for r in lef.rectangles(lef.to_nm(polygon.points))]
    assert len(rects) == 4
    assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) == 1000 * 1000 - 400 * 400


def test_non_manhattan_polygon_is_an_error():
    with pytest.raises(lef.ViewError, match="huft__probe"):
        lef.rectangles([(0, 0), (400, 0), (200, 300)], "huft__probe")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(folder), "huft__inv_2", "huft__tap_1"]) == 0
    return folder


def test_inverter_abstract_has_kit_port_order_and_antenna(built, tmp_path):
    assert lef.main(["--gds", str(built), "--out", str(tmp_path), "huft__inv_2"]) == 0
    text = (tmp_path / "huft__inv_2.lef").read_text()
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "ANTENNAGATEAREA 0.4950 ;" in text
    assert "ANTENNADIFFAREA 0.4455 ;" in text
    macro = access.read_lef(tmp_path / "huft__inv_2.lef")["huft__inv_2"]
    assert macro["size"] == (1380, 4080)


def test_pins_differing_from_catalogue_are_an_error(built):
    # the tap's layout has no signal pin, so the inverter's entry must not fit it
    entry = dataclasses.replace(BY_NAME["huft__inv_2"], name="huft__tap_1")
    with pytest.raises(lef.ViewError, match="differ from the catalogue"):
        lef.abstract(entry, built / "huft__tap_1.gds", built / "huft__tap_1.json")


def test_missing_gds_fails(tmp_path, capsys):
    assert lef.main(["--gds", str(tmp_path), "--out", str(tmp_path), "huft__inv_2"]) == 1
    assert "missing" in capsys.readouterr().err
