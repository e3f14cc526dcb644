# ----------------------------------------------------------------------------
# test_transistor.py  Transistor limits and contact counts
# ----------------------------------------------------------------------------
import pytest

from huft.layout.shapes import CellLayout, LayoutError
from huft.layout.stack import Row
from huft.layout.transistor import Transistor, contact_rows, gate_contact

NETS = ("VGND", "A", "Y")


def test_nfet_below_model_minimum_names_cell_and_width():
    with pytest.raises(LayoutError, match=r"huft__probe: nfet W = 410 nm is below"):
        Transistor("huft__probe", "n", 410, 690, NETS)


def test_nfet_at_model_minimum_is_drawn():
    assert Transistor("huft__probe", "n", 420, 690, NETS).width == 420


def test_gate_length_other_than_template_names_parameter():
    with pytest.raises(LayoutError, match=r"huft__probe: gate length L = 180 nm"):
        Transistor("huft__probe", "n", 650, 690, NETS, length=180)


def test_unknown_flavour_is_an_error():
    with pytest.raises(LayoutError, match=r"huft__probe: no nfet of flavour 'lvt'"):
        Transistor("huft__probe", "n", 650, 690, NETS, flavour="lvt")


@pytest.mark.parametrize("width, count", [(420, 1), (650, 2), (1000, 3)])
def test_contact_count_follows_width(width, count):
    assert len(contact_rows(235, 235 + width)) == count


def test_break_keeps_diffusion_spacing():
    row = Row("huft__probe", "n", ["VGND", "A", "Y", "|", "VGND", "B", "Z"], 650)
    layout = CellLayout("huft__probe", 3220)
    row.draw(layout)
    first, second = row.transistors
    assert second.diff_box[0] - first.diff_box[2] >= 270


def test_wide_gate_keeps_contact_clear_of_branches():
    row = Row("huft__probe", "n", ["A0", "S", "X", "S", "A1"], 650, wide={0})
    (left, _), (middle, _), _ = row.columns
    gate = row.gates[0][0]
    # li1 pad of a contact on the gate line against the branch of a column
    assert (gate - 85) - (left + 85) >= 170
    assert middle - left == 680


def test_gate_contact_above_channel_band_is_an_error():
    layout = CellLayout("huft__probe", 1380)
    with pytest.raises(LayoutError, match=r"huft__probe: gate contact of A at y = 2550"):
        gate_contact(layout, 690, 2550, "A", "huft__probe")


def test_gate_contact_on_top_track_of_band_is_drawn():
    layout = CellLayout("huft__probe", 1380)
    gate_contact(layout, 690, 2210, "A", "huft__probe")
    assert layout.on("licon1.drawing")
