# ----------------------------------------------------------------------------
# test_wire.py  Wire path widening, notch clearing and bad paths
# ----------------------------------------------------------------------------
import pytest

from huft import tech
from huft.layout.shapes import LayoutError
from huft.layout.wire import Path

MCON_PAD_ACROSS = tech.RULES["ct.1"] + 2 * tech.RULES["m1.4"]   # 230
MCON_PAD_ALONG = tech.RULES["ct.1"] + 2 * tech.RULES["m1.5"]    # 290


def heights(rects):
    return sorted({y1 - y0 for x0, y0, x1, y1 in rects})


def test_via_widens_minimum_met1_to_mcon_enclosure():
    wire = Path("met1", [(0, 0), (2000, 0)], tech.RULES["m1.1"])
    wire.via("mcon", 1000, 0)
    rects = wire.rects()
    pad = [r for r in rects if r[3] - r[1] == MCON_PAD_ACROSS]
    assert len(pad) == 1
    x0, y0, x1, y1 = pad[0]
    assert (x1 - x0, y0, y1) == (MCON_PAD_ALONG, -115, 115)
    assert x0 <= 1000 - 85 - tech.RULES["m1.5"] and x1 >= 1000 + 85 + tech.RULES["m1.5"]


def test_path_without_via_keeps_its_width():
    wire = Path("met1", [(0, 0), (2000, 0)], tech.RULES["m1.1"])
    assert heights(wire.rects()) == [tech.RULES["m1.1"]]


def notched(gap):
    wire = Path("met1", [(0, 0), (3000, 0)], tech.RULES["m1.1"])
    wire.via("mcon", 1000, 0).via("mcon", 1000 + MCON_PAD_ALONG + gap, 0)
    return wire.rects()


def test_notch_just_under_spacing_is_filled():
    gap = tech.RULES["m1.2"] - 5
    rects = notched(gap)
    wide = [r for r in rects if r[3] - r[1] == MCON_PAD_ACROSS]
    assert len(wide) == 1
    assert wide[0][2] - wide[0][0] == 2 * MCON_PAD_ALONG + gap


def test_notch_just_over_spacing_is_kept():
    gap = tech.RULES["m1.2"] + 5
    rects = notched(gap)
    wide = [r for r in rects if r[3] - r[1] == MCON_PAD_ACROSS]
    assert len(wide) == 2
    narrow = [r for r in rects if r[3] - r[1] == tech.RULES["m1.1"]]
    assert any(r[2] - r[0] == gap for r in narrow)


def test_path_that_reverses_is_an_error():
    with pytest.raises(LayoutError, match=r"huft__probe: li1 wire reverses"):
        Path("li1", [(0, 0), (0, 600), (0, 200)], cell="huft__probe")


def test_diagonal_segment_is_an_error():
    with pytest.raises(LayoutError, match="huft__probe"):
        Path("li1", [(0, 0), (300, 300)], cell="huft__probe")


def test_width_under_minimum_is_an_error():
    with pytest.raises(LayoutError, match="huft__probe: met1 wire width 130"):
        Path("met1", [(0, 0), (500, 0)], 130, cell="huft__probe")


def test_zero_length_and_collinear_segments_merge():
    wire = Path("li1", [(0, 0), (0, 0), (0, 300), (0, 700)])
    assert wire.points == [(0, 0), (0, 700)]
    assert wire.rects() == [(-85, -85, 85, 785)]


def test_via_off_the_path_is_an_error():
    wire = Path("li1", [(0, 0), (0, 700)], cell="huft__probe")
    with pytest.raises(LayoutError, match="not on the li1 wire"):
        wire.via("mcon", 100, 300)


def test_corner_of_unequal_widths_has_flush_outer_edges():
    wire = Path("li1", [(0, 0), (1000, 0), (1000, 1000)], [400, 170])
    xs = [x for r in wire.rects() for x in (r[0], r[2])]
    ys = [y for r in wire.rects() for y in (r[1], r[3])]
    assert max(xs) == 1000 + 85 and min(ys) == -200
