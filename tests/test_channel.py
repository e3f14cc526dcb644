# ----------------------------------------------------------------------------
# test_channel.py  Channel router: constraints, doglegs, capacity, bad input
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from huft import tech
from huft.cells.catalogue import CELLS
from huft.cells.frame import stacked_cell
from huft.layout.channel import (JUNCTION_REACH, PAD_ACROSS, PAD_ALONG, STATIC, TRACKS,
                                 Channel, Net, Option, Part, Terminal, stack_nets)
from huft.layout.shapes import CellLayout, LayoutError
from huft.layout.stack import Contact, Stack
from huft.layout.wire import Path as Wire

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ["huft__inv_1", "huft__inv_2", "huft__buf_4", "huft__spbuf_2", "huft__tgmux2_1",
          "huft__cfglat_1", "huft__tie_1"]


def probe(n, p, contacts=(), pins=()):
    layout, stack = stacked_cell("huft__probe", n, p, contacts, pins)
    return layout, stack


# ----------------------------------------------------------------------------
# Constraint graph and doglegs
# ----------------------------------------------------------------------------
def test_crossed_columns_make_a_cycle_that_a_dogleg_breaks():
    # A enters from the n row on the left and the p row on the right, B the reverse
    layout, stack = probe(["A", "G", "B"], ["B", "G", "A"])
    channel = Channel(layout, stack, stack_nets(stack))
    assert channel.find_cycle(["A", "B"], {("A", "B"), ("B", "A")}) == ["A", "B"]
    channel.route()
    split = sorted(key for key in channel.placed if "." in key)
    assert split in (["A.left", "A.right"], ["B.left", "B.right"])
    left, right = channel.placed[split[0]], channel.placed[split[1]]
    assert left.dogleg == right.dogleg and left.track != right.track
    assert 260 < left.dogleg < 680


def test_columns_that_do_not_cross_need_no_dogleg():
    layout, stack = probe(["A", "G", "B"], ["A", "G", "B"])
    channel = Channel(layout, stack, stack_nets(stack))
    channel.route()
    assert all("." not in key for key in channel.placed)


def test_constraint_graph_orders_a_top_column_over_a_bottom_one():
    layout, stack = probe(["A", "G", "VGND"], ["B", "G", "VPWR"])
    channel = Channel(layout, stack, [Net("A", (Terminal("n", 260), Terminal("pin"))),
                                      Net("B", (Terminal("p", 260), Terminal("pin")))])
    parts = next(channel._plans())[0]
    assert channel.constraint_graph(parts) == {("B", "A")}


def test_pass_gate_contacts_order_their_nets():
    # the p contact of each pass gate stands over its n contact, so swapped
    # selects on two pass gates make a cycle that a dogleg must break
    n = ["A", "S", "X", "G", "VGND", "G", "Y", "T", "B"]
    p = ["A", "T", "X", "G", "VPWR", "G", "Y", "S", "B"]
    layout, stack = probe(n, p)
    channel = Channel(layout, stack, stack_nets(stack))
    parts = [Part(net.name, list(net.terminals)) for net in channel.nets
             if net.name in ("S", "T")]
    assert channel.constraint_graph(parts) == {("T", "S"), ("S", "T")}
    channel.route()
    assert any("." in key for key in channel.placed if key[0] in "ST")


def test_contacts_one_over_another_off_a_pass_gate_order_nothing():
    # an nfet and a pfet of other diffusion nets share a gate line, each gate
    # with its own contact
    contacts = [Contact("S", tech.CHANNEL_TRACKS[0], row="n"),
                Contact("T", tech.CHANNEL_TRACKS[3], row="p")]
    layout, stack = probe(["VGND", "S", "X"], ["VPWR", "T", "X"], contacts, pins=("S", "T"))
    assert stack.passes == []
    channel = Channel(layout, stack, stack_nets(stack, ("S", "T")))
    parts = [Part(net.name, list(net.terminals)) for net in channel.nets]
    assert channel.constraint_graph(parts) == set()


# ----------------------------------------------------------------------------
# Capacity
# ----------------------------------------------------------------------------
def crossing_stack(count):
    nets = [f"N{index}" for index in range(count)]
    n, p = [], []
    for index, net in enumerate(nets):
        n += [net, "G"]
        p += [nets[count - 1 - index], "G"]
    return probe(n[:-1], p[:-1])


def test_channel_one_track_over_capacity_names_cell_and_density():
    layout, stack = crossing_stack(len(TRACKS) + 1)
    channel = Channel(layout, stack, stack_nets(stack))
    with pytest.raises(LayoutError, match=r"huft__probe: channel density 6 at x = \d+ nm "
                                          r"is over the 5 tracks"):
        channel.route()


def test_channel_at_capacity_passes_the_density_check():
    layout, stack = crossing_stack(len(TRACKS))
    channel = Channel(layout, stack, stack_nets(stack))
    assert channel.density()[0] == len(TRACKS)
    # five nets that all cross each other find no route, but not for density
    with pytest.raises(LayoutError) as error:
        channel.route()
    assert "density" not in str(error.value)


# ----------------------------------------------------------------------------
# Junctions on neighbouring tracks (second review, R2)
# ----------------------------------------------------------------------------
def junction_option(net, x, number):
    """A junction record with no metal, so that only the junction rule can block it."""
    return Option([], [(x, number)], [], [])


@pytest.fixture
def empty_channel():
    layout, stack = probe(["VGND", "A", "VGND", "A", "VGND"],
                          ["VPWR", "A", "VPWR", "A", "VPWR"])
    channel = Channel(layout, stack, [])
    channel.shapes = {"li1": [], "met1": [], "mcon": []}
    channel.junctions, channel.access, channel.reserved = [], [], []
    return channel


@pytest.mark.parametrize("dx, dj, blocked", [
    (0, 1, True),                       # one column, neighbouring tracks
    (0, 2, False),                      # a track between them
    (JUNCTION_REACH - 5, 1, True),      # just inside the reach
    (JUNCTION_REACH, 1, False),         # at the reach
])
def test_junction_blocks_neighbouring_tracks_of_its_column(empty_channel, dx, dj, blocked):
    channel = empty_channel
    channel._push("A", junction_option("A", 690, 5), 0)
    found = channel._blockers("B", junction_option("B", 690 + dx, 5 + dj))
    assert bool(found) is blocked
    if blocked:
        assert 0 in found


def test_junction_blocks_a_neighbouring_access_point(empty_channel):
    channel = empty_channel
    channel._push("A", Option([], [], [], [(690, 5)]), 0)
    assert channel._blockers("B", junction_option("B", 690, 6)) == {0}


def test_access_point_beside_a_junction_is_refused(empty_channel):
    channel = empty_channel
    channel._push("A", junction_option("A", 690, 5), 0)
    assert channel._blockers("B", Option([], [], [], [(690, 6)])) == {0}
    assert channel._blockers("B", Option([], [], [], [(690, 7)])) == set()


def test_met1_beside_a_reserved_pad_is_refused(empty_channel):
    channel = empty_channel
    channel.shapes["met1"] = [("A", (600, 1500, 740, 2000), STATIC)]
    y = tech.track_y(5)
    near = (690 - PAD_ALONG, y - PAD_ACROSS, 690 + PAD_ALONG, y + PAD_ACROSS)
    assert channel._blockers("B", Option([], [], [near], [(690, 5)])) == {STATIC}
    far = tuple(v + 600 if index % 2 == 0 else v for index, v in enumerate(near))
    assert channel._blockers("B", Option([], [], [far], [(1290, 5)])) == set()


def test_gap_along_x_to_own_metal_is_filled(empty_channel):
    channel = empty_channel
    channel.shapes["li1"] = [("A", (385, 1705, 555, 2035), STATIC)]
    run = Wire("li1", [(690, 1530), (690, 1870)], net="A")
    option = Option([run], [], [], [])
    assert channel._blockers("A", option) == set()
    assert option.fills == [("li1", (555, 1705, 605, 1955))]


@pytest.mark.parametrize("bottom, refused", [(1955 - 165, True), (1955 - 170, False)])
def test_gap_facing_over_less_than_the_width_is_refused(empty_channel, bottom, refused):
    # the run's li1 ends at 1955, so the two face each other over 165 or 170
    channel = empty_channel
    channel.shapes["li1"] = [("A", (385, bottom, 555, 2200), STATIC)]
    run = Wire("li1", [(690, 1530), (690, 1870)], net="A")
    option = Option([run], [], [], [])
    assert channel._blockers("A", option) == ({STATIC} if refused else set())
    if not refused:
        assert option.fills == [("li1", (555, bottom, 605, 1955))]


def test_gap_corner_to_corner_to_own_metal_is_refused(empty_channel):
    channel = empty_channel
    channel.shapes["li1"] = [("A", (385, 2000, 555, 2200), STATIC)]
    run = Wire("li1", [(690, 1530), (690, 1870)], net="A")
    assert channel._blockers("A", Option([run], [], [], [])) == {STATIC}


@pytest.mark.parametrize("cell", ROUTED)
def test_routed_cells_keep_junctions_of_two_nets_off_neighbouring_tracks(cell):
    layout = next(c for c in CELLS if c.name == cell).build()
    cuts = [(r.net, (r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2) for r in layout.on("mcon.drawing")
            if TRACKS[0] <= (r.y0 + r.y1) // 2 <= TRACKS[-1]]
    for net, x, y in cuts:
        for other, other_x, other_y in cuts:
            if other != net and abs(other_y - y) == tech.TRACK_PITCH:
                assert abs(other_x - x) >= JUNCTION_REACH, (net, x, y, other, other_x)


# ----------------------------------------------------------------------------
# Pin placement on a wide multiplexer
# ----------------------------------------------------------------------------
def pass_gate_groups(groups):
    """Pass-gate pairs as in huft__tgmux2_1, each select with its own pins.

    The transmission-gate part contacts the selects on their own gates.
    """
    n, p, contacts, pins, spacing = [], [], [], [], {}
    for group in range(groups):
        low, high = f"A{2 * group}", f"A{2 * group + 1}"
        if group:
            n.append("|")
            p.append("|")
        n += [low, f"S{2 * group}", "xi", f"S{2 * group + 1}", high]
        p += [low, f"S{2 * group}_N", "xi", f"S{2 * group + 1}_N", high]
        spacing[2 * group] = (340 if group == 0 else 520, 460)
        spacing[2 * group + 1] = (460, 340)
        for select in (2 * group, 2 * group + 1):
            pins += [f"S{select}", f"S{select}_N"]
        pins += [low, high]
    n += ["|", "xb", "xi", "VGND", "xb", "X"]
    p += ["|", "xb", "xi", "VPWR", "xb", "X"]
    contacts += [Contact("xi", TRACKS[3]), Contact("xb", TRACKS[1])]
    return n, p, contacts, tuple(pins + ["X"]), spacing


def test_thirteen_pins_route_within_two_thousand_placements(monkeypatch):
    # a pin placed far from its own net's metal once cost the whole search
    from huft.cells.frame import routed_cell
    from huft.layout import channel
    monkeypatch.setattr(channel, "SEARCH_LIMIT", 2000)
    n, p, contacts, pins, spacing = pass_gate_groups(2)
    layout, _, routed = routed_cell("huft__probe", n, p, contacts, pins,
                                    first=tech.column_x(1) - 340, wide=spacing)
    assert set(routed.pins) == set(pins)


# ----------------------------------------------------------------------------
# Gate contacts between branches (second review, R1)
# ----------------------------------------------------------------------------
def test_contact_between_two_pin_branches_gets_the_wide_pitch():
    # A0 and A1 are pins at the cell sides: neither jogs nor moves to met1
    n = p = ["A0", "S", "Xi", "T", "A1"]
    _, stack = probe(n, p, [Contact("S", TRACKS[2]), Contact("T", TRACKS[2])],
                     pins=("A0", "A1", "S", "T"))
    for net in ("S", "T"):
        assert stack.sites[net].remedy == "wide-pitch"
    assert "A0" not in stack.met1 and "A1" not in stack.met1


def li1_gap_to_other_nets(layout, box, net):
    gaps = []
    for rect in layout.on("li1.drawing"):
        if rect.net == net or rect.net is None:
            continue
        dx = max(box[0] - rect.x1, rect.x0 - box[2], 0)
        dy = max(box[1] - rect.y1, rect.y0 - box[3], 0)
        gaps.append((dx * dx + dy * dy) ** 0.5)
    return min(gaps)


@pytest.mark.parametrize("cell", ROUTED)
def test_every_gate_contact_keeps_li3_to_the_routed_li1(cell):
    layout = next(c for c in CELLS if c.name == cell).build()
    for cut in layout.on("licon1.drawing"):
        if not tech.N_ROW[1] < cut.y0 < tech.P_ROW[0]:
            continue
        pads = [r for r in layout.on("li1.drawing") if r.net == cut.net
                and r.x0 <= cut.x0 and cut.x1 <= r.x1 and r.y0 <= cut.y0 and cut.y1 <= r.y1]
        assert pads
        assert li1_gap_to_other_nets(layout, pads[0].box(), cut.net) >= tech.RULES["li.3"]


@pytest.mark.parametrize("cell", ROUTED)
def test_routed_li1_of_each_net_has_no_notch_under_li3(cell):
    # closing each net's li1 by half of li.3 must add nothing
    import gdstk
    layout = next(c for c in CELLS if c.name == cell).build()
    half = tech.RULES["li.3"] / 2000
    for net in sorted({r.net for r in layout.on("li1.drawing") if r.net}):
        shapes = layout.merged("li1.drawing", net)
        grown = gdstk.offset(shapes, half, join="miter", precision=1e-4)
        closed = gdstk.offset(grown, -half, join="miter", precision=1e-4)
        before = sum(p.area() for p in shapes)
        after = sum(p.area() for p in closed)
        assert after - before < 1e-6, (net, after - before)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def inverter_probe():
    return probe(["VGND", "A", "Y"], ["VPWR", "A", "Y"], [Contact("A", TRACKS[2])],
                 pins=("A", "Y"))


def test_terminal_named_twice_names_cell_and_net():
    layout, stack = inverter_probe()
    nets = [Net("Y", (Terminal("n", 680), Terminal("p", 680), Terminal("n", 680)))]
    with pytest.raises(LayoutError, match=r"huft__probe: net Y names its n column at 680 twice"):
        Channel(layout, stack, nets)


def test_net_with_one_terminal_names_cell_and_net():
    layout, stack = inverter_probe()
    with pytest.raises(LayoutError, match=r"huft__probe: net Y has one terminal"):
        Channel(layout, stack, [Net("Y", (Terminal("n", 680),))])


def test_terminal_that_the_stack_lacks_names_cell_and_net():
    layout, stack = inverter_probe()
    with pytest.raises(LayoutError, match=r"huft__probe: net Y has no p column at 260"):
        Channel(layout, stack, [Net("Y", (Terminal("n", 680), Terminal("p", 260)))])


def test_net_listed_twice_names_cell_and_net():
    layout, stack = inverter_probe()
    net = Net("Y", (Terminal("n", 680), Terminal("p", 680)))
    with pytest.raises(LayoutError, match=r"huft__probe: net Y is listed twice"):
        Channel(layout, stack, [net, net])


def test_net_with_two_pins_names_cell_and_net():
    layout, stack = inverter_probe()
    nets = [Net("Y", (Terminal("n", 680), Terminal("pin"), Terminal("pin", 690)))]
    with pytest.raises(LayoutError, match=r"huft__probe: net Y names more than one pin"):
        Channel(layout, stack, nets)


def test_gate_terminal_with_no_contact_there_names_cell_and_net():
    layout, stack = inverter_probe()
    nets = [Net("A", (Terminal("gate", 470, TRACKS[2]), Terminal("pin")))]
    with pytest.raises(LayoutError, match=r"huft__probe: net A has no gate contact at "
                                          r"\(470, 1870\)"):
        Channel(layout, stack, nets)


def test_supply_net_names_cell_and_net():
    layout, stack = inverter_probe()
    nets = [Net("VGND", (Terminal("n", 260), Terminal("pin")))]
    with pytest.raises(LayoutError, match=r"huft__probe: net VGND is a supply"):
        Channel(layout, stack, nets)


def test_terminal_of_unknown_kind_names_cell_and_net():
    layout, stack = inverter_probe()
    nets = [Net("Y", (Terminal("n", 680), Terminal("via", 680)))]
    with pytest.raises(LayoutError, match=r"huft__probe: net Y has a terminal of unknown "
                                          r"kind 'via'"):
        Channel(layout, stack, nets)


def test_pin_that_no_track_reaches_names_cell_and_net():
    layout, stack = inverter_probe()
    # li1 of another net over every track that a pin may take
    layout.add("li1.drawing", 0, tech.track_y(1) - 200, layout.width, tech.track_y(10) + 200,
               "Z")
    channel = Channel(layout, stack, stack_nets(stack, ("A", "Y")))
    with pytest.raises(LayoutError, match=r"huft__probe: no track reaches a pin for net A"):
        channel.route()


def test_search_past_its_count_stops_with_cell_and_net(monkeypatch):
    from huft.layout import channel
    monkeypatch.setattr(channel, "SEARCH_LIMIT", 3)
    with pytest.raises(LayoutError, match=r"huft__tgmux2_1: channel search stopped after 3 "
                                          r"placements at net \w+"):
        next(c for c in CELLS if c.name == "huft__tgmux2_1").build()


def test_failed_cell_leaves_nothing_in_the_build(tmp_path, monkeypatch):
    from huft import build
    from huft.cells import catalogue

    def broken(name="huft__inv_1"):
        layout, stack = inverter_probe()
        Channel(layout, stack, [Net("Y", (Terminal("n", 680),))])

    entry = catalogue.BY_NAME["huft__inv_1"]
    monkeypatch.setitem(catalogue.BY_NAME, "huft__inv_1",
                        type(entry)(**{**entry.__dict__, "build": broken}))
    monkeypatch.setattr(build, "BY_NAME", catalogue.BY_NAME)
    assert build.main(["--out", str(tmp_path), "huft__inv_1"]) == 1
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Determinism
# ----------------------------------------------------------------------------
def test_two_builds_write_the_same_bytes(tmp_path):
    outputs = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        env = {**os.environ, "PYTHONHASHSEED": seed}
        subprocess.run([sys.executable, "-m", "huft.build", "--out", str(out)] + ROUTED,
                       cwd=ROOT, env=env, check=True)
        outputs.append({path.name: path.read_bytes() for path in sorted(out.iterdir())})
    assert outputs[0].keys() == outputs[1].keys() and len(outputs[0]) == 2 * len(ROUTED)
    assert outputs[0] == outputs[1]


# ----------------------------------------------------------------------------
# One-row branches and joins on met1
# ----------------------------------------------------------------------------
NAND_LEFT = (["Y", "A", "x", "B", "VGND", "Y", "Z"], ["VPWR", "A", "Y", "B", "VPWR", "Y", "Z"])
NAND_RIGHT = (["Z", "Y", "VGND", "B", "x", "A", "Y"], ["Z", "Y", "VPWR", "B", "Y", "A", "VPWR"])


@pytest.mark.parametrize("rows", [NAND_LEFT, NAND_RIGHT], ids=["n-left", "n-right"])
def test_contact_between_one_row_branches_moves_their_net_to_met1(rows):
    # A lies between Y's n-row column and its p-row column, in either order,
    # so whatever Y's track one of its li1 branches would pass A's pad
    from huft.cells.frame import routed_cell
    contacts = [Contact("A", TRACKS[2]), Contact("B", TRACKS[0]), Contact("Y", TRACKS[2])]
    layout, stack, _ = routed_cell("huft__probe", *rows, contacts, pins=("A", "B", "Z"))
    assert stack.met1 == {"Y"} and stack.sites["A"].remedy == "met1-join"
    one_row = [x for x, nets in stack._by_x("columns").items()
               if "Y" in nets.values() and set(nets.values()) != {"Y"}]
    assert len(one_row) == 2
    for x in one_row:
        in_channel = [r for r in layout.on("li1.drawing", "Y")
                      if r.x0 < x < r.x1 and r.y1 > TRACKS[0] - 85 and r.y0 < TRACKS[-1] + 85]
        assert in_channel == []
        assert [r for r in layout.on("met1.drawing", "Y") if r.x0 < x < r.x1]
        assert [r for r in layout.on("mcon.drawing", "Y") if r.x0 < x < r.x1]


def test_pin_between_its_own_one_row_branches_keeps_li1():
    stack = Stack("huft__probe", *NAND_LEFT, 650, 1000, pins=("A", "B", "Z", "Y"),
                  contacts=[Contact("A", TRACKS[2]), Contact("B", TRACKS[0]),
                            Contact("Y", TRACKS[2])])
    assert stack.met1 == set()
    assert stack.sites["A"].remedy == "wide-pitch"


@pytest.mark.parametrize("width, bottom", [(420, 525), (650, 730)])
def test_met1_join_keeps_m1_2_to_the_rails(width, bottom):
    # the mcon on a 0.42 finger's contact (0.445) moves up a li1 stub until its
    # met1 pad clears the rail by m1.2: 0.24 + 0.14 + 0.145 = 0.525
    sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    stack = Stack("huft__probe", sequence, [net if net != "VGND" else "VPWR" for net in sequence],
                  width, width, contacts=[Contact("A", TRACKS[2]), Contact("n1", TRACKS[1])])
    assert stack.met1 == {"n1"}
    layout = CellLayout("huft__probe", stack.width)
    path = stack.met1_join(layout, "n1", stack.n.column(0))
    assert path.points[0][1] == bottom
    rail = tech.RAIL_WIDTH // 2
    for rect in layout.on("met1.drawing", "n1"):
        assert rect.y0 >= rail + tech.RULES["m1.2"]
        assert rect.y1 <= tech.ROW_HEIGHT - rail - tech.RULES["m1.2"]
    stubs = layout.on("li1.drawing", "n1")
    assert len(stubs) == (2 if width == 420 else 0)
