# ----------------------------------------------------------------------------
# physical.py  Tap, fill and decap cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import RAIL_Y, frame, rails, routed_cell, stacked_cell, wells
from huft.layout.shapes import CellLayout
from huft.layout.stack import Contact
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
    """nfets gated by VPWR and pfets gated by VGND, as many fingers as fit."""

    def build(name=f"huft__decap_{sites}"):
        room = sites * tech.SITE_WIDTH - 2 * tech.FIRST_COLUMN
        fingers = room // tech.GATE_PITCH
        n_sequence = ["VGND"] + ["VPWR", "VGND"] * fingers
        p_sequence = ["VPWR"] + ["VGND", "VPWR"] * fingers
        contacts = [Contact("VPWR", tech.CHANNEL_TRACKS[1], tie="p"),
                    Contact("VGND", tech.CHANNEL_TRACKS[3], tie="n")]
        layout, _ = stacked_cell(name, n_sequence, p_sequence, contacts=contacts)
        return layout

    return build


# ----------------------------------------------------------------------------
# huft__tie_1
# ----------------------------------------------------------------------------
def tie_1(name="huft__tie_1"):
    """HI from a pfet gated by LO, LO from an nfet gated by HI.

    The pair holds its only stable state, HI = 1 and LO = 0, from power-up:
    with both nodes undriven each transistor's leakage pulls its own output
    toward the state, which then turns both transistors fully on.
    """
    contacts = [Contact("HI", tech.CHANNEL_TRACKS[1]), Contact("LO", tech.CONTACT_BAND[1])]
    layout, _, _ = routed_cell(name, ["VGND", "HI", "LO"], ["VPWR", "LO", "HI"], contacts,
                               pins=("HI", "LO"))
    return layout
