# ----------------------------------------------------------------------------
# test_template.py  Column placement, contact remedies and common edges
# ----------------------------------------------------------------------------
import pytest

from huft import rules, tech
from huft.cells.catalogue import CELLS
from huft.layout.gate import Crossing, TransmissionGate
from huft.layout.shapes import CellLayout, LayoutError, gap as _gap
from huft.layout.stack import Contact, Row, Stack
from huft.layout.transistor import Transistor

CHANNEL_Y = tech.CHANNEL_TRACKS[2]


def inverter_row(fingers):
    sequence = ["VGND"]
    for index in range(fingers):
        sequence += ["A", "Y" if index % 2 == 0 else "VGND"]
    return Row("huft__probe", "n", sequence, 650)


# ----------------------------------------------------------------------------
# Column placement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_columns_and_gates_of_a_shared_stack(fingers):
    row = inverter_row(fingers)
    assert row.column_positions == [260 + 420 * k for k in range(fingers + 1)]
    assert row.gate_positions == [470 + 420 * k for k in range(fingers)]


def test_diffusion_break_puts_columns_520_apart():
    row = Row("huft__probe", "n", ["VGND", "A", "Y", "|", "VGND", "B", "Z"], 650)
    assert row.column_positions == [260, 680, 1200, 1620]
    first, second = row.transistors
    assert second.diff_box[0] - first.diff_box[2] == tech.RULES["difftap.3"]


def test_first_column_just_inside_the_limit_is_an_error():
    with pytest.raises(LayoutError, match=r"huft__probe: first contact column at 255 nm"):
        Row("huft__probe", "n", ["VGND", "A", "Y"], 650, first=255)


def test_first_column_at_the_limit_is_placed():
    row = Row("huft__probe", "n", ["VGND", "A", "Y"], 650, first=260)
    assert row.transistors[0].diff_box[0] == tech.EDGE_CLEAR["diff"]


@pytest.mark.parametrize("fingers, sites", [(1, 3), (2, 3), (3, 4), (5, 6)])
def test_cell_width_rounds_up_to_sites(fingers, sites):
    n = ["VGND"] + [net for k in range(fingers) for net in ("A", "Y" if k % 2 == 0 else "VGND")]
    p = [net if net != "VGND" else "VPWR" for net in n]
    stack = Stack("huft__probe", n, p, 650, 1000)
    assert stack.width == sites * tech.SITE_WIDTH


# ----------------------------------------------------------------------------
# Gate contact remedies
# ----------------------------------------------------------------------------
def both_rows(sequence):
    return sequence, [net if net != "VGND" else "VPWR" for net in sequence]


def test_contact_between_supply_columns_stays_on_its_gate():
    stack = Stack("huft__probe", *both_rows(["VGND", "A", "VGND"]), 650, 1000,
                  contacts=[Contact("A", CHANNEL_Y)])
    assert (stack.sites["A"].remedy, stack.sites["A"].x) == ("gate-line", 470)


def test_inverter_contact_moves_to_the_supply_column():
    stack = Stack("huft__probe", *both_rows(["VGND", "A", "Y", "A", "VGND"]), 650, 1000,
                  contacts=[Contact("A", CHANNEL_Y)])
    site = stack.sites["A"]
    # the first column at 260, moved in so that npc keeps half of npc.2 to the side
    assert (site.remedy, site.x, site.strap) == ("supply-column", 320, (320, 890))
    assert stack.width == 3 * tech.SITE_WIDTH


def test_branches_jog_around_a_contact_between_them():
    sequence = ["VGND", "B", "Z", "A", "Y", "C", "VGND"]
    stack = Stack("huft__probe", *both_rows(sequence), 650, 1000,
                  contacts=[Contact("A", CHANNEL_Y)])
    assert stack.sites["A"].remedy == "jog"
    assert stack.jogs[("Z", 680)][0] == 890 - 340
    assert stack.jogs[("Y", 1100)][0] == 890 + 340
    assert stack.width == 4 * tech.SITE_WIDTH


@pytest.mark.parametrize("first, jogged", [(700, True), (705, False)])
def test_jog_keeps_li1_clear_of_the_right_side(first, jogged):
    # Y is the last column; its jog lands 0.34 right of A's contact, at
    # 1670 + first - 700, and the 4-site cell keeps li1 85 nm from x = 1840
    sequence = ["VGND", "B", "Z", "A", "Y"]
    stack = Stack("huft__probe", *both_rows(sequence), 650, 1000, first=first,
                  contacts=[Contact("A", CHANNEL_Y)])
    y_column = stack.n.column(2)
    assert stack.width == 4 * tech.SITE_WIDTH
    assert (stack.sites["A"].remedy == "jog") == jogged
    assert (("Y", y_column) in stack.jogs) == jogged
    for jog_x, _, _ in stack.jogs.values():
        assert jog_x + tech.RULES["li.1"] // 2 <= stack.width - tech.EDGE_CLEAR["li1"]
    if jogged:
        assert stack.jogs[("Y", y_column)][0] + 85 == stack.width - 85


@pytest.mark.parametrize("y, jogged", [(1190, False), (1200, False), (1205, True)])
def test_jog_keeps_li3_to_its_own_strip(y, jogged):
    # a contact at y sends both 0.42 um branches aside from y - 0.42 um; the
    # strip's pad ends at 0.53 um, so y = 1.205 um is the lowest that keeps li.3
    stack = Stack("huft__probe", ["Y", "B", "Z"], ["Y", "B", "Z"], 420, 420, first=400,
                  contacts=[Contact("B", y)])
    assert (stack.sites["B"].remedy == "jog") == jogged
    for net, x in stack.jogs:
        strips = [rect for row in (stack.n, stack.p) for transistor in row.transistors
                  if x in transistor.columns for rect in transistor.strip_rects(x, net)]
        for rect in stack.branch_path(net, x).rects():
            for strip in strips:
                assert not 0 < _gap(rect, strip) < tech.RULES["li.3"], (net, rect, strip)


def test_branch_at_the_cell_side_moves_to_met1():
    sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    stack = Stack("huft__probe", *both_rows(sequence), 650, 1000,
                  contacts=[Contact("A", CHANNEL_Y), Contact("n1", tech.CHANNEL_TRACKS[1])])
    assert (stack.sites["A"].remedy, stack.met1) == ("met1-join", {"n1"})
    assert (stack.sites["n1"].remedy, stack.sites["n1"].x) == ("supply-column", 1520)
    assert stack.width == 6 * tech.SITE_WIDTH


@pytest.mark.parametrize("remedies", [("gate-line", "supply-column", "jog", "wide-pitch"),
                                      ("gate-line", "supply-column", "jog", "met1-join",
                                       "wide-pitch")])
def test_cell_without_met1_joins_widens_instead(remedies):
    sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    stack = Stack("huft__probe", *both_rows(sequence), 650, 1000, remedies=remedies,
                  contacts=[Contact("A", CHANNEL_Y), Contact("n1", tech.CHANNEL_TRACKS[1])])
    if "met1-join" in remedies:
        assert stack.met1 == {"n1"}
    else:
        assert (stack.sites["A"].remedy, stack.met1) == ("wide-pitch", set())
        assert stack.width > 6 * tech.SITE_WIDTH


@pytest.mark.parametrize("remedies, named", [(("gate-line", "jog"), "without wide-pitch"),
                                             (("gate-line", "wide-pitch", "via"), "via")])
def test_remedies_that_cannot_place_every_contact_are_an_error(remedies, named):
    with pytest.raises(LayoutError, match=rf"huft__probe: remedies {named}"):
        Stack("huft__probe", *both_rows(["VGND", "A", "VGND"]), 650, 1000, remedies=remedies)


@pytest.mark.parametrize("own, widened", [((250, 250), 0), ((340, 210), 0), ((340, 340), 1)])
def test_wide_gate_widens_its_neighbour_next(own, widened):
    # a gate at the series or a one-sided pitch widens first; one with the
    # wide pitch on both sides hands the widening to the gate whose pad it meets
    n = ["A", "S", "X", "VGND", "B"]
    p = ["A", "T", "X", "VPWR", "B"]
    stack = Stack("huft__probe", n, p, 650, 1000, wide={0: (340, 340)})
    request = Contact("S", tech.CHANNEL_TRACKS[0], row="n", gate=0)
    assert stack._next_wide(request, {0: own}) == widened
    assert stack._next_wide(request, {0: (340, 340), 1: (340, 340)}) is None


def test_column_in_one_row_leaves_the_channel_above_its_track_free():
    # A0 and A1 reach from the n row to the first track only, so the contact
    # beside A0 stays on its gate at the 0.42 pitch once X moves to met1
    n = ["A0", "S", "X", "S", "A1"]
    p = ["VPWR", "S", "X", "S", "VPWR"]
    stack = Stack("huft__probe", n, p, 650, 1000, contacts=[Contact("S", CHANNEL_Y)])
    site = stack.sites["S"]
    assert (site.remedy, site.x, stack.met1) == ("met1-join", 470, {"X"})
    left, middle = stack.n.column_positions[:2]
    assert middle - left == tech.GATE_PITCH


@pytest.mark.parametrize("row, y, remedy", [("n", 1605, "wide-pitch"), ("n", 1610, "gate-line"),
                                           ("p", 2130, "gate-line"), ("p", 2135, "wide-pitch")])
def test_contact_beside_a_one_row_column_keeps_li3_to_its_end(row, y, remedy):
    # an n-row branch ends 85 nm above the first track (1275), a p-row branch
    # 85 nm below the last (2465); the pad reaches 165 nm from its centre and
    # lies 40 nm away in x, so li.3 holds at 170 nm and fails at 169.8 nm
    signal = ["A0", "S", "A1"]
    n, p = (signal, ["VPWR", "S", "VPWR"]) if row == "n" else (["VGND", "S", "VGND"], signal)
    stack = Stack("huft__probe", n, p, 650, 1000, contacts=[Contact("S", y)])
    assert stack.sites["S"].remedy == remedy


# ----------------------------------------------------------------------------
# Placement set by the cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("left, fails", [(205, True), (210, False)])
def test_gate_spacing_below_the_column_distance_is_an_error(left, fails):
    sequence = ["VGND", "A", "Y"]
    if fails:
        with pytest.raises(LayoutError, match=r"huft__probe: gate 0 lies closer than 210 nm"):
            Row("huft__probe", "n", sequence, 650, wide={0: (left, 460)})
    else:
        row = Row("huft__probe", "n", sequence, 650, wide={0: (left, 460)})
        assert row.column_positions == [260, 260 + left + 460]
        assert row.gate_positions == [260 + left]


def crossed_pair(part=None):
    n = ["A", "S", "X", "T", "B"]
    p = ["A", "T", "X", "S", "B"]
    return Stack("huft__probe", n, p, 650, 1000, part=part)


class FarPairs(TransmissionGate):
    """A part that crosses any two pass gates with swapped selects."""

    @staticmethod
    def crossed(first, second):
        return (second.n_select, second.p_select) == (first.p_select, first.n_select)


class FixedPlan(TransmissionGate):
    """A part that hands the stack one given crossing."""

    def __init__(self, crossing):
        super().__init__()
        self.given = crossing

    def plan(self, gates):
        contacts, _ = super().plan(gates)
        return contacts, [self.given]


def test_poly_crossing_joins_the_n_gate_to_the_p_gate():
    import gdstk
    stack = crossed_pair()
    shapes = [rect for net, rect in stack._poly() if net == "S"]
    polygons = [gdstk.rectangle(r[:2], r[2:]) for r in shapes]
    assert len(gdstk.boolean(polygons, [], "or")) == 1
    first, second = stack.n.gate_positions
    half = tech.GATE_LENGTH // 2
    strap = [r for r in shapes if r[1] == 1625 and r[3] == 1775]
    assert strap == [(first - half, 1625, second + half, 1775)]
    others = [rect for net, rect in stack._poly() if net == "T"]
    assert all(r[3] <= 1625 - tech.RULES["poly.2"] or r[1] >= 1775 + tech.RULES["poly.2"]
               for r in others if r[0] < second + half and r[2] > first - half)


@pytest.mark.parametrize("y", [tech.CONTACT_BAND[0] - 5, tech.CONTACT_BAND[1] + 5])
def test_poly_crossing_outside_the_band_is_an_error(y):
    with pytest.raises(LayoutError, match=rf"huft__probe: poly crossing of S at y = {y}"):
        crossed_pair(TransmissionGate(crossing=y))


@pytest.mark.parametrize("y, blocked", [(1635, 1190), (1640, None), (1760, None),
                                        (1765, 2210)])
def test_poly_crossing_keeps_poly2_to_the_contact_pads(y, blocked):
    # T's pads reach up to 1355 on its n gate (contact at 1190) and down to
    # 2045 on its p gate (contact at 2210); the strap is 150 tall, so T's
    # contact finds no place once the strap comes within poly.2 of its pad
    if blocked:
        with pytest.raises(LayoutError, match=rf"huft__probe: no place .* contact of T at "
                                              rf"y = {blocked} nm"):
            crossed_pair(TransmissionGate(crossing=y))
    else:
        assert crossed_pair(TransmissionGate(crossing=y)).crossings[0].y == y


def test_poly_crossing_over_another_gate_is_an_error():
    n = ["A", "S", "X", "G", "Y", "T", "B"]
    p = ["A", "T", "X", "G", "Y", "S", "B"]
    with pytest.raises(LayoutError, match=r"huft__probe: poly crossing of S at y = 1700 nm "
                                          r"comes within poly.2 of G"):
        Stack("huft__probe", n, p, 650, 1000, part=FarPairs())


@pytest.mark.parametrize("net", ["A", "Q"])
def test_poly_crossing_of_a_net_without_two_gates_is_an_error(net):
    with pytest.raises(LayoutError, match=rf"huft__probe: a poly crossing of {net} needs"):
        crossed_pair(FixedPlan(Crossing(net, 1700, 0, 1)))


def test_swapped_pass_gates_cross_once_and_the_other_select_takes_two_contacts():
    n = ["A", "S", "X", "T", "B"]
    p = ["A", "T", "X", "S", "B"]
    stack = Stack("huft__probe", n, p, 650, 1000, wide=(0, 1))
    assert stack.crossings == [Crossing("S", 1700, 0, 1)]
    places = {key: (site.x, site.y) for key, site in stack.sites.items()}
    assert places == {"S.n0": (600, 1190), "T.p0": (600, 2210), "T.n1": (1280, 1190)}
    with pytest.raises(LayoutError, match=r"asked twice for one net"):
        Stack("huft__probe", ["A", "S", "X", "S", "B"], ["A", "S", "X", "S", "B"], 650, 1000,
              contacts=[Contact("S", 1530, row="n"), Contact("S", 1870, row="n")])


@pytest.mark.parametrize("rise, boxes", [(635, 1), (640, 2)])
def test_close_contacts_share_one_npc_box(rise, boxes):
    # contacts 0.42 apart: their npc boxes are 0.05 apart in x, so npc.2
    # holds once they are 0.64 apart in y (0.2746) and not at 0.635 (0.2653)
    n = ["VGND", "A", "VGND", "B", "VGND"]
    p = ["VPWR", "A", "VPWR", "B", "VPWR"]
    low = tech.CHANNEL_TRACKS[1]
    stack = Stack("huft__probe", n, p, 650, 1000,
                  contacts=[Contact("A", low), Contact("B", low + rise)])
    assert (stack.sites["A"].x, stack.sites["B"].x) == (470, 890)
    assert len(stack.npc_boxes()) == boxes
    layout = CellLayout("huft__probe", stack.width)
    stack.draw(layout)
    assert len(layout.on("npc.drawing")) == 2 + (boxes == 1)


def test_merged_npc_box_keeps_npc2_to_a_third_box():
    # q and h merge first; their box then lies 0.18 from m's, so all three merge
    from huft.layout.stack import Site
    stack = Stack("huft__probe", *both_rows(["VGND", "A", "VGND"]), 650, 1000)
    stack.sites = {net: Site(net, "gate-line", x, y, None, ())
                   for net, x, y in (("m", 470, 1870), ("q", 1020, 1190), ("h", 1570, 1530))}
    boxes = stack.npc_boxes()
    assert boxes == [(285, 1005, 1755, 2055)]
    for index, a in enumerate(boxes):
        for b in boxes[index + 1:]:
            gap = max(a[0] - b[2], b[0] - a[2], 0) ** 2 + max(a[1] - b[3], b[1] - a[3], 0) ** 2
            assert gap == 0 or gap >= tech.RULES["npc.2"] ** 2


def test_contact_with_no_place_names_cell_and_net():
    # the strap from either A gate would cross the B gate
    sequence = ["VGND", "A", "Y", "B", "Z", "A", "VGND"]
    with pytest.raises(LayoutError, match=r"huft__probe: no place .* contact of A"):
        Stack("huft__probe", *both_rows(sequence), 650, 1000,
              contacts=[Contact("A", CHANNEL_Y)])


@pytest.mark.parametrize("y", [tech.CONTACT_BAND[0] - 5, tech.CONTACT_BAND[1] + 5])
def test_contact_just_outside_the_band_is_an_error(y):
    with pytest.raises(LayoutError, match=rf"huft__probe: gate contact of A at y = {y} nm"):
        Stack("huft__probe", *both_rows(["VGND", "A", "VGND"]), 650, 1000,
              contacts=[Contact("A", y)])


# ----------------------------------------------------------------------------
# Series columns (router review, V1)
# ----------------------------------------------------------------------------
SERIES_N = ["VGND", "A", "Y", "B", "Z"]
MIXED_PITCH = tech.GATE_LENGTH + tech.RULES["poly.4"] + tech.RULES["poly.7"]
SERIES_P = ["VPWR", "A", "Y", "B", "Z"]


def strip_gap(stack, kind, left, right):
    row = stack.n if kind == "n" else stack.p
    return min(gap(a, b) for a in stack._column_rects(row, row.column(left), row.columns[left][1])
               for b in stack._column_rects(row, row.column(right), row.columns[right][1]))


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


@pytest.mark.parametrize("sides, pitch", [((245, 250), 500), ((250, 250), 500),
                                          ((210, 210), 500), ((255, 250), 505)])
def test_one_cut_signal_columns_keep_the_series_pitch(sides, pitch):
    # one licon a column at W = 0.42, each pad 0.33 wide across the column:
    # 0.495 apart is widened, 0.50 is kept
    stack = Stack("huft__probe", SERIES_N, SERIES_P, 420, 420, wide={1: sides})
    for row in (stack.n, stack.p):
        assert row.column(2) - row.column(1) == pitch
    assert stack.trim == {"n": frozenset(), "p": frozenset()}
    assert strip_gap(stack, "n", 1, 2) >= tech.RULES["li.3"]


def test_two_cut_signal_columns_leave_out_the_cut_by_the_rail():
    stack = Stack("huft__probe", SERIES_N, SERIES_P, 650, 1000)
    assert stack.n.column(2) - stack.n.column(1) == tech.GATE_PITCH
    assert stack.trim == {"n": frozenset({2}), "p": frozenset({2})}
    for kind in ("n", "p"):
        assert strip_gap(stack, kind, 1, 2) >= tech.RULES["li.3"]
    layout = CellLayout("huft__probe", stack.width)
    stack.draw(layout)
    z = stack.n.column(2)
    cuts = [r for r in layout.on("licon1.drawing") if r.x0 < z < r.x1]
    assert len(cuts) == 1 + 2                  # one n cut left, two of the three p cuts


def test_review_case_trims_the_n_row_and_leaves_one_net_alone():
    # the router review's case: c and b differ in the n row, b and b are one net
    stack = Stack("huft__probe", ["c", "g", "b", "g", "VGND"], ["b", "g", "b", "g", "VPWR"],
                  650, 1000, pins=("c", "b", "g"))
    assert stack.trim == {"n": frozenset({1}), "p": frozenset()}
    assert stack.n.column(1) - stack.n.column(0) == tech.GATE_PITCH
    assert strip_gap(stack, "n", 0, 1) >= tech.RULES["li.3"]


@pytest.mark.parametrize("widths, trimmed", [([420, 650, 650], 2), ([650, 650, 420], 1)])
def test_column_with_more_cuts_leaves_out_its_cut(widths, trimmed):
    # Y sits between gates A and B, Z between B and C; a column keeps all its
    # cuts where any finger beside it holds one cut only, and the wider gate
    # beside a column of two widths stands off to 0.475 from the narrower one
    n = ["VGND", "A", "Y", "B", "Z", "C", "VGND"]
    p = ["VPWR", "A", "Y", "B", "Z", "C", "VPWR"]
    stack = Stack("huft__probe", n, p, widths, 1000)
    assert stack.trim["n"] == frozenset({trimmed})
    assert stack.n.column(2) - stack.n.column(1) == MIXED_PITCH
    assert strip_gap(stack, "n", 1, 2) >= tech.RULES["li.3"]


# ----------------------------------------------------------------------------
# Columns of two finger widths
# ----------------------------------------------------------------------------
def end_cap_to_diff(narrow, wide):
    """Distance from the narrower gate's end cap to the wider diffusion above it."""
    half = tech.GATE_LENGTH // 2
    cap = (narrow.x - half, narrow.top, narrow.x + half, narrow.gate_top)
    found = []
    for rect in wide.diff_rects():
        if rect[3] <= narrow.top:
            continue
        box = (rect[0], max(rect[1], narrow.top), rect[2], rect[3])
        dx = max(box[0] - cap[2], cap[0] - box[2], 0)
        dy = max(box[1] - cap[3], cap[1] - box[3], 0)
        found.append((dx * dx + dy * dy) ** 0.5)
    return min(found)


@pytest.mark.parametrize("widths, sides, pitch", [
    ([420, 650], {1: (260, 210)}, MIXED_PITCH),      # 0.47 widened
    ([420, 650], {1: (265, 210)}, MIXED_PITCH),      # 0.475 kept
    ([650, 420], {0: (210, 260)}, MIXED_PITCH),      # the wider finger first
    ([420, 420], {}, tech.GATE_PITCH),               # one width: no step
])
def test_column_of_two_widths_steps_the_wider_diffusion(widths, sides, pitch):
    stack = Stack("huft__probe", ["VGND", "A", "Y", "B", "VGND"],
                  ["VPWR", "A", "Y", "B", "VPWR"], widths, 420, wide=sides)
    first, second = stack.n.gate_positions
    assert second - first == pitch
    layout = CellLayout("huft__probe", stack.width)
    stack.n.draw(layout)
    narrow, wide = sorted(stack.n.transistors, key=lambda t: t.width)
    if widths[0] == widths[1]:
        assert len(layout.on("diff.drawing")) == 2
        return
    # poly.4 from the narrower gate's end cap, poly.7 beyond the wider gate
    assert end_cap_to_diff(narrow, wide) >= tech.RULES["poly.4"]
    step = [r for r in wide.diff_rects() if r[3] == wide.top][0]
    reach = step[0] if wide.x > narrow.x else step[2]
    assert abs(wide.x - reach) - tech.GATE_LENGTH // 2 >= tech.RULES["poly.7"]
    # the shared column keeps the narrower finger's one cut
    y_column = stack.n.column(1)
    cuts = [r for r in layout.on("licon1.drawing") if r.x0 < y_column < r.x1]
    assert {(r.y0 + r.y1) // 2 for r in cuts} == set(narrow.contact_centres())


def test_series_node_of_a_nand_takes_no_contact():
    from huft.cells.frame import routed_cell
    n = ["Y", "A", "x", "B", "VGND"]
    p = ["VPWR", "A", "Y", "B", "VPWR"]
    layout, stack, _ = routed_cell("huft__probe", n, p, [Contact("A", tech.CHANNEL_TRACKS[1]),
                                                         Contact("B", tech.CHANNEL_TRACKS[3])],
                                   pins=("A", "B", "Y"))
    assert stack.bare == {"x"}
    x = stack.n.column(1)
    assert not [r for r in layout.on("licon1.drawing") if r.x0 < x < r.x1 and r.y1 < 1000]
    assert not [r for r in layout.on("li1.drawing") if r.x0 < x < r.x1 and 0 < r.y0 < 1000]


@pytest.mark.parametrize("n, p, pins", [
    (["Y", "A", "x", "B", "VGND"], ["VPWR", "A", "Y", "B", "VPWR"], ("x",)),
    (["Y", "A", "x", "B", "VGND"], ["VPWR", "A", "x", "B", "VPWR"], ()),
    (["Y", "A", "x", "x", "VGND"], ["VPWR", "A", "Y", "x", "VPWR"], ()),
])
def test_series_node_that_another_terminal_uses_keeps_its_contact(n, p, pins):
    stack = Stack("huft__probe", n, p, 650, 1000, pins=pins)
    assert stack.bare == frozenset()


def test_spacing_for_a_gate_the_rows_lack_is_an_error():
    with pytest.raises(LayoutError, match=r"huft__probe: spacing given for gate 2, and the "
                                          r"rows hold 2 gates"):
        Stack("huft__probe", SERIES_N, SERIES_P, 650, 1000, wide={2: (250, 250)})


def test_trimming_a_one_cut_column_is_an_error():
    with pytest.raises(LayoutError, match=r"huft__probe: nfet W = 420 nm holds one licon"):
        Transistor("huft__probe", "n", 420, 470, ("Y", "A", "Z"), trim=(260,))
    with pytest.raises(LayoutError, match=r"huft__probe: trimmed or stepped column \[300\]"):
        Transistor("huft__probe", "n", 650, 470, ("Y", "A", "Z"), trim=(300,))


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------
def edges(layout, layer):
    rects = layout.on(layer)
    return min(r.y0 for r in rects), max(r.y1 for r in rects)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_nwell_and_implants_meet_at_one_height(cell):
    layout = cell.build()
    assert edges(layout, "nwell.drawing")[0] == tech.EDGE
    assert edges(layout, "hvtp.drawing")[0] == tech.EDGE
    if cell.name == "huft__tap_1":
        return
    assert edges(layout, "psdm.drawing")[0] == tech.EDGE
    assert edges(layout, "nsdm.drawing")[1] == tech.EDGE


def test_tap_implants_keep_clear_of_the_edge():
    layout = next(cell for cell in CELLS if cell.name == "huft__tap_1").build()
    clear = tech.TAP_IMPLANT_CLEAR
    for rect in layout.on("psdm.drawing") + layout.on("nsdm.drawing"):
        assert rect.y1 <= tech.EDGE - clear or rect.y0 >= tech.EDGE + clear, rect


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_poly_licon_keeps_licon9_in_every_cell(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.build().write_gds(path)
    result = rules.measure(path)
    assert result.passed, rules.report(result)


@pytest.mark.parametrize("cell, sites", [("huft__inv_1", 3), ("huft__inv_2", 3),
                                         ("huft__buf_4", 6), ("huft__decap_4", 4),
                                         ("huft__decap_8", 8), ("huft__tap_1", 1)])
def test_cell_is_no_wider_than_the_kit_cell(cell, sites):
    layout = next(c for c in CELLS if c.name == cell).build()
    assert layout.width == sites * tech.SITE_WIDTH


# ----------------------------------------------------------------------------
# Cell sides
# ----------------------------------------------------------------------------
# nwell alone reaches past the sides, so that neighbours' wells merge
PAST_SIDES = ("nwell.drawing", "nwell.pin")


def past_the_sides(layout):
    return [r for r in layout.rects
            if r.layer not in PAST_SIDES and (r.x0 < 0 or r.x1 > layout.width)]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_only_nwell_reaches_past_the_cell_sides(cell):
    layout = cell.build()
    assert past_the_sides(layout) == []


def test_shape_5nm_past_the_side_is_found():
    layout = CellLayout("huft__probe", 3 * tech.SITE_WIDTH)
    layout.add("hvtp.drawing", -5, tech.EDGE, 400, tech.ROW_HEIGHT)
    layout.add("hvtp.drawing", 900, tech.EDGE, layout.width + 5, tech.ROW_HEIGHT)
    layout.add("hvtp.drawing", 0, tech.EDGE, layout.width, tech.ROW_HEIGHT)
    assert [(r.x0, r.x1) for r in past_the_sides(layout)] == [(-5, 400), (900, 1385)]


def test_hvtp_of_a_pfet_at_the_first_column_stops_at_the_side():
    layout = CellLayout("huft__probe", 3 * tech.SITE_WIDTH)
    gate = tech.FIRST_COLUMN + tech.GATE_TO_COLUMN
    Transistor("huft__probe", "p", 1000, gate, ("VPWR", "A", "Y")).draw(layout)
    (hvtp,) = layout.on("hvtp.drawing")
    diff = layout.on("diff.drawing")[0]
    # the side, not the 0.18 um enclosure (0.045 um past it) or the diffusion
    assert (hvtp.x0, diff.x0) == (0, tech.EDGE_CLEAR["diff"])
    assert hvtp.y1 == tech.P_ROW[1] + tech.RULES["hvtp.4"]
