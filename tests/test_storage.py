# ----------------------------------------------------------------------------
# test_storage.py  Configuration latch layout
# ----------------------------------------------------------------------------
from collections import Counter
from pathlib import Path

import pytest

from huft import tech
from huft.cells import storage
from huft.layout.gate import CROSSING, N_CONTACT, P_CONTACT, Crossing

ROOT = Path(__file__).resolve().parents[1]
KIT_SITES = 17                         # sky130_fd_sc_hd__dlrbp_1


@pytest.fixture(scope="module")
def built():
    made = {}
    real = storage.routed_cell

    def keep(*args, **options):
        result = real(*args, **options)
        made["result"] = result
        return result

    storage.routed_cell = keep
    try:
        storage.cfglat_1()
    finally:
        storage.routed_cell = real
    return made["result"]


def schematic_devices(cell):
    found = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if not line.startswith("XM"):
            continue
        fields = line.split()
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
        width = next(round(float(f[2:]) * 1000) for f in fields if f.startswith("w="))
        found.append((model, width, gate, frozenset((drain, source))))
    return Counter(found)


def test_devices_match_the_schematic(built):
    layout, _, _ = built
    drawn = Counter((t.model, t.width, t.gate, frozenset((t.source, t.drain)))
                    for t in layout.devices)
    assert drawn == schematic_devices("huft__cfglat_1")


def test_pass_gate_pair_comes_from_the_part(built):
    _, stack, _ = built
    assert stack.crossings == [Crossing("g", CROSSING, 2, 3)]
    places = {key: site.y for key, site in stack.sites.items()
              if "." in key and key.split(".")[0] in ("g", "gn")}
    assert places == {"g.n2": N_CONTACT, "gn.p2": P_CONTACT, "gn.n3": N_CONTACT}
    assert not [request for request in stack.asked if request.net in ("g", "gn")
                and request.gate in (2, 3)]


def test_series_nodes_take_no_contact(built):
    _, stack, _ = built
    assert stack.bare == {"x", "yn", "yp"}


def test_width_is_within_the_kit_latch(built):
    layout, _, _ = built
    assert layout.width == 15 * tech.SITE_WIDTH
    assert layout.width <= KIT_SITES * tech.SITE_WIDTH


def test_every_pin_is_labelled(built):
    layout, _, channel = built
    assert {text for layer, text, _, _ in layout.labels if layer == "li1.label"} == {
        "D", "GATE", "RESET_B", "Q", "Q_N"}
    assert set(channel.pins) == {"D", "GATE", "RESET_B", "Q", "Q_N"}
