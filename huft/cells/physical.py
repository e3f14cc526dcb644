# ----------------------------------------------------------------------------
# physical.py  Tap, fill, decap, tie and antenna diode cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import RAIL_Y, frame, rails, routed_cell, signal_pin, stacked_cell, wells
from huft.layout.shapes import CellLayout, LayoutError
from huft.layout.stack import Contact
from huft.layout.transistor import contact_rows
from huft.layout.wire import Path

DIODE_WIDTH = 650                      # the widest that keeps difftap.3 to a neighbour
DIODE_HEIGHT = 690                     # from the n row's bottom into the channel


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


# ----------------------------------------------------------------------------
# huft__diode_N
# ----------------------------------------------------------------------------
def diode(sites, width=DIODE_WIDTH, height=DIODE_HEIGHT):
    """n+ diffusion in the p-well under areaid.diode, tied to DIODE on li1."""

    def build(name=f"huft__diode_{sites}"):
        layout = CellLayout(name, sites * tech.SITE_WIDTH)
        frame(layout)

        # diffusion and marker
        clear = tech.EDGE_CLEAR["diff"]
        x0 = clear
        x1 = x0 + width
        y0 = tech.N_ROW[0]
        y1 = y0 + height
        if layout.width - x1 < clear:
            raise LayoutError(f"{name}: diode diffusion {width} nm wide ends "
                              f"{layout.width - x1} nm from the right side, under the "
                              f"{clear} nm that keeps difftap.3 to a neighbour")
        if width * height < tech.KIT_DIODE_AREA:
            raise LayoutError(f"{name}: diode area {width * height / 1e6:g} um2 is under "
                              f"the kit's {tech.KIT_DIODE_AREA / 1e6:g} um2")
        layout.add("diff.drawing", x0, y0, x1, y1, "DIODE")
        layout.add("areaid.diode", x0, y0, x1, y1)
        layout.regions.append(("sd", "DIODE", (x0, y0, x1, y1)))

        # contacts and pin
        columns = contact_rows(x0, x1)
        rows = contact_rows(y0, y1)
        if not columns or not rows:
            raise LayoutError(f"{name}: no licon fits the {width} x {height} nm diode")
        half = tech.HALF_LICON
        for x in columns:
            for y in rows:
                layout.add("licon1.drawing", x - half, y - half, x + half, y + half)
        # li1 reaches the mcon of the crossings on the second and third tracks
        top = max(rows[-1] + half, tech.track_y(2) + tech.RULES["ct.1"] // 2)
        layout.add("li1.drawing", columns[0] - half - tech.RULES["li.5"], rows[0] - half,
                   columns[-1] + half + tech.RULES["li.5"], top, "DIODE")
        signal_pin(layout, "DIODE", tech.column_x(0), tech.track_y(1))
        return layout

    return build
