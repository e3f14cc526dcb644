# ----------------------------------------------------------------------------
# storage.py  Configuration latch cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import routed_cell
from huft.layout.shapes import LayoutError
from huft.layout.stack import Contact

TRACK = dict(zip(("t1", "t2", "t3", "t4", "t5"), tech.CHANNEL_TRACKS))
TOP = tech.CONTACT_BAND[1]             # highest gate contact, 2.47 um


# ----------------------------------------------------------------------------
# huft__cfglat_1
# ----------------------------------------------------------------------------
def cfglat_1(name="huft__cfglat_1"):
    """D latch, transparent while GATE = 1, cleared by RESET_B = 0.

    The stack holds four diffusions: the GATE inverters, then the input pass
    gate and the clocked inverter sharing m, with the reset NAND on their
    supply column, then the t and Q inverters, then the Q_N inverter. The
    pass gate and the clocked inverter's gate column are a crossed select
    pair, so g runs on a poly strap to the clocked inverter and gn takes a
    contact on each of the two gates.
    """
    n_sequence = ["gn", "GATE", "VGND", "gn", "g", "|",
                  "D", "g", "m", "gn", "yn", "s", "VGND", "RESET_B", "x", "m", "s", "|",
                  "Q", "s", "VGND", "s", "t", "|",
                  "VGND", "t", "Q_N"]
    p_sequence = ["gn", "GATE", "VPWR", "gn", "g", "|",
                  "D", "gn", "m", "g", "yp", "s", "VPWR", "RESET_B", "s", "m", "VPWR", "|",
                  "Q", "s", "VPWR", "s", "t", "|",
                  "VPWR", "t", "Q_N"]
    n_width = [420, 420, 420, 420, 420, 650, 650, 650, 420, 650]
    p_width = [420, 420, 420, 420, 420, 650, 650, 1000, 420, 1000]

    # gn crosses m on met1 between its two pass-gate contacts, so m keeps its
    # li1 branch 0.34 um clear of the pads on both sides, and D, a pin, keeps
    # its branch 0.34 um clear of the pass gate's pads
    spacing = {2: (tech.WIDE_PITCH // 2, tech.WIDE_PITCH // 2),
               3: (tech.WIDE_PITCH // 2, tech.GATE_TO_COLUMN)}

    # pads on gates 0.42 um apart keep poly.2 only 0.48 um or more apart in height
    contacts = [Contact("GATE", TRACK["t2"]), Contact("gn", TOP), Contact("s", TOP, gate=4),
                Contact("RESET_B", TRACK["t1"]), Contact("m", TRACK["t3"]),
                Contact("s", TRACK["t3"]), Contact("t", TRACK["t3"])]
    layout, _, _ = routed_cell(name, n_sequence, p_sequence, contacts,
                               pins=("D", "GATE", "RESET_B", "Q", "Q_N"),
                               n_width=n_width, p_width=p_width, wide=spacing)
    return layout


# ----------------------------------------------------------------------------
# huft__dff_1
# ----------------------------------------------------------------------------
def dff_1(name="huft__dff_1"):
    raise LayoutError(f"{name}: the layout is not drawn on this branch")
