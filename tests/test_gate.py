# ----------------------------------------------------------------------------
# test_gate.py  Transmission-gate part: pass gates, contacts, crossings
# ----------------------------------------------------------------------------
import pytest

from huft import tech
from huft.cells import multiplexers
from huft.layout import gate
from huft.layout.gate import Crossing, TransmissionGate
from huft.layout.shapes import LayoutError
from huft.layout.stack import Contact, Stack

TRACKS = tech.CHANNEL_TRACKS


def stack(n, p, **options):
    return Stack("huft__probe", n, p, 650, 1000, **options)


def places(built):
    return {key: (site.x, site.y) for key, site in built.sites.items()}


# ----------------------------------------------------------------------------
# Stated values
# ----------------------------------------------------------------------------
def test_part_states_its_heights_on_the_channel_tracks():
    assert (gate.N_CONTACT, gate.P_CONTACT, gate.CROSSING) == (TRACKS[0], TRACKS[3], 1700)
    low, high = tech.CONTACT_BAND
    assert low <= gate.N_CONTACT < gate.CROSSING < gate.P_CONTACT <= high


# ----------------------------------------------------------------------------
# Which columns are pass gates
# ----------------------------------------------------------------------------
def test_transmission_gate_and_its_clocked_inverter_column_are_pass_gates():
    built = stack(["D", "g", "m", "gn", "y", "s", "VGND"],
                  ["D", "gn", "m", "g", "z", "s", "VPWR"])
    found = [(g.n_index, g.n_select, g.p_select) for g in built.passes]
    assert found == [(0, "g", "gn"), (1, "gn", "g")]


def test_column_of_two_gate_nets_without_a_select_pair_is_not_a_pass_gate():
    # the tie cell: an nfet gated by HI and a pfet gated by LO, apart diffusions
    built = stack(["VGND", "HI", "LO"], ["VPWR", "LO", "HI"],
                  contacts=[Contact("HI", TRACKS[1]), Contact("LO", tech.CONTACT_BAND[1])])
    assert built.passes == [] and built.crossings == []


def test_column_of_supply_gates_is_not_a_pass_gate():
    built = stack(["VGND", "VPWR", "VGND"], ["VPWR", "VGND", "VPWR"])
    assert built.passes == []


# ----------------------------------------------------------------------------
# Contacts and crossings
# ----------------------------------------------------------------------------
def test_lone_pass_gates_take_one_contact_near_each_row():
    n = ["A0", "S0", "xi", "S1", "A1"]
    p = ["A0", "S0_N", "xi", "S1_N", "A1"]
    built = stack(n, p, wide=(0, 1))
    assert built.crossings == []
    assert places(built) == {"S0.n0": (600, 1190), "S0_N.p0": (600, 2210),
                             "S1.n1": (1280, 1190), "S1_N.p1": (1280, 2210)}


@pytest.mark.parametrize("n, p, net, other", [
    (["D", "g", "m", "gn", "y", "s", "VGND"], ["D", "gn", "m", "g", "z", "s", "VPWR"], "g", "gn"),
    (["y", "gn", "m", "g", "D"], ["z", "g", "m", "gn", "D"], "gn", "g"),
])
def test_first_n_select_of_a_swapped_pair_crosses(n, p, net, other):
    # the transmission gate first and the clocked inverter's column second, and
    # the reverse: the n select of whichever comes first runs on the strap
    built = stack(n, p, wide=(0, 1))
    assert built.crossings == [Crossing(net, gate.CROSSING, 0, 1)]
    assert {key: site.y for key, site in built.sites.items()} == {
        f"{net}.n0": gate.N_CONTACT, f"{other}.p0": gate.P_CONTACT,
        f"{other}.n1": gate.N_CONTACT}


def test_swapped_pass_gates_apart_do_not_cross():
    n = ["A", "S", "X", "G", "Y", "T", "B"]
    p = ["A", "T", "X", "G", "Y", "S", "B"]
    built = stack(n, p, wide=(0, 2), contacts=[Contact("G", TRACKS[2])])
    assert built.crossings == []
    assert sorted(built.sites) == ["G", "S.n0", "S.p2", "T.n2", "T.p0"]


def test_tgmux2_1_asks_the_part_for_its_selects(monkeypatch):
    made = {}
    real = multiplexers.routed_cell

    def keep(*args, **options):
        result = real(*args, **options)
        made["stack"] = result[1]
        return result

    monkeypatch.setattr(multiplexers, "routed_cell", keep)
    layout = multiplexers.tgmux2_1()
    built = made["stack"]
    assert {request.net for request in built.asked} == {"xi", "xb"}
    assert built.crossings == [Crossing("S_N", 1700, 0, 1)]
    assert {key: site.y for key, site in built.sites.items() if key[0] == "S"} == {
        "S_N.n0": 1190, "S.p0": 2210, "S.n1": 1190}
    assert layout.width == 8 * tech.SITE_WIDTH


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_contact_asked_on_a_pass_gate_is_an_error():
    n = ["A", "S", "X", "T", "B"]
    p = ["A", "T", "X", "S", "B"]
    with pytest.raises(LayoutError, match=r"huft__probe: contact of S asked for pass gates"):
        stack(n, p, wide=(0, 1), contacts=[Contact("S", TRACKS[0], row="n")])


@pytest.mark.parametrize("index", [1, 3, -1])
def test_contact_on_a_gate_of_another_net_is_an_error(index):
    n = p = ["VGND", "A", "Y", "B", "VGND"]
    with pytest.raises(LayoutError, match=rf"huft__probe: contact of A names n gate {index}, "
                                          r"which is not a gate of A"):
        stack(n, p, contacts=[Contact("A", TRACKS[2], gate=index)])


def test_contact_on_one_gate_leaves_the_others_to_a_second_contact():
    n = p_base = ["VGND", "A", "Y", "B", "Z", "A", "VGND"]
    p = [net if net != "VGND" else "VPWR" for net in p_base]
    built = stack(n, p, contacts=[Contact("A", TRACKS[2], gate=0),
                                  Contact("A", TRACKS[2], gate=2)])
    assert sorted(built.sites) == ["A0", "A2"]
    assert all(site.strap == () or site.strap[1] - site.strap[0] <= tech.WIDE_PITCH // 2
               for site in built.sites.values())
