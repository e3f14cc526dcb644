# ----------------------------------------------------------------------------
# physical.py  Tap, fill and decap cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import HALF_GATE, RAIL_Y, frame, poly_strap, rails, stacked_cell, wells
from huft.layout.shapes import CellLayout
from huft.layout.transistor import gate_contact
from huft.layout.wire import Path


# ----------------------------------------------------------------------------
# huft__tap_1
# ----------------------------------------------------------------------------
def tap_1(name="huft__tap_1"):
    layout = CellLayout(name, tech.SITE_WIDTH)
    rails(layout)
    wells(layout, implants=False)
    width = layout.width
    x = tech.column_x(0)
    half = tech.TAP_DIFF_WIDTH // 2

    # implants: the p tap sits in psdm above an nsdm band across the ground
    # rail, which keeps the flipped row's nsdm from overlapping it
    over = tech.WELL_OVERHANG
    layout.add("nsdm.drawing", 0, tech.TAP_NSDM_RAIL[0], width, tech.TAP_NSDM_RAIL[1])
    layout.add("psdm.drawing", 0, tech.TAP_PSDM[0], width, tech.TAP_PSDM[1])
    layout.add("nsdm.drawing", 0, tech.TAP_NSDM[0], width, tech.TAP_NSDM[1])
    layout.add("psdm.drawing", 0, tech.TAP_NSDM[1], width, tech.ROW_HEIGHT + over)

    for net, (bottom, top) in (("VGND", tech.P_TAP), ("VPWR", tech.N_TAP)):
        layout.add("tap.drawing", x - half, bottom, x + half, top, net)
        centre = (bottom + top) // 2
        Path("li1", [(x, RAIL_Y[net]), (x, centre)], net=net, cell=name).via(
            "licon", x, centre).draw(layout)
    return layout


# ----------------------------------------------------------------------------
# huft__fill_N
# ----------------------------------------------------------------------------
def fill(sites):
    def build(name=f"huft__fill_{sites}"):
        layout = CellLayout(name, sites * tech.SITE_WIDTH)
        frame(layout)
        return layout
    return build


# ----------------------------------------------------------------------------
# huft__decap_N
# ----------------------------------------------------------------------------
def decap(sites):
    """nfets gated by VPWR and pfets gated by VGND, one finger a track."""

    def build(name=f"huft__decap_{sites}"):
        fingers = sites - 2
        n_sequence = ["VGND"] + ["VPWR", "VGND"] * fingers
        p_sequence = ["VPWR"] + ["VGND", "VPWR"] * fingers
        layout, stack = stacked_cell(name, n_sequence, p_sequence)
        gates = stack.n.gate_positions
        columns = stack.n.column_positions
        n_y, p_y = tech.GATE_CONTACT_Y[1], tech.GATE_CONTACT_Y[3]

        # n gates up to a strap tied to a VPWR branch from the p row
        for transistor in stack.n.transistors:
            layout.add("poly.drawing", transistor.x - HALF_GATE, transistor.gate_top,
                       transistor.x + HALF_GATE, n_y, "VPWR")
        poly_strap(layout, gates[0], gates[-1], n_y, "VPWR")
        tie_x = columns[1]
        p_contacts = stack.p.transistors[0].contact_centres()
        gate_contact(layout, tie_x, n_y, "VPWR", name,
                     li_points=[(tie_x, n_y), (tie_x, p_contacts[0])])

        # p gates down to a strap tied to a VGND branch from the n row
        for transistor in stack.p.transistors:
            layout.add("poly.drawing", transistor.x - HALF_GATE, p_y,
                       transistor.x + HALF_GATE, transistor.gate_bottom, "VGND")
        poly_strap(layout, columns[0], gates[-1], p_y, "VGND")
        tie_x = columns[0]
        n_contacts = stack.n.transistors[0].contact_centres()
        gate_contact(layout, tie_x, p_y, "VGND", name,
                     li_points=[(tie_x, p_y), (tie_x, n_contacts[-1])])
        return layout

    return build
