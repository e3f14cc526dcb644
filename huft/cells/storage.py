# ----------------------------------------------------------------------------
# storage.py  Configuration latch cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import routed_cell
from huft.layout.stack import REMEDIES, Contact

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
    """Rising-edge D flip-flop, a slave and a master latch of pass gates.

    The slave sits left of the master, mirrored, so that every pass gate
    column that takes two contacts has ckn on its nfet: both crossed pairs
    strap ckn, and ckn reaches the channel only near the n row. The master
    and the slave each take their own copy of ck from ckn (ckm and cks), so
    no clock net but ckn crosses the cell. The stack keeps every signal
    column on li1, because a met1 join there blocks the met1 trunks that
    the clock and storage nets need.
    """
    n_sequence = ["Q", "s2", "VGND", "m2", "s2", "|",
                  "cks", "ckn", "VGND", "s2", "yn2", "ckn", "m2", "cks", "s1", "m1", "VGND",
                  "D", "dn", "ckn", "m1", "ckm", "yn1", "s1", "VGND", "ckn", "ckm", "|",
                  "ckn", "CLK", "VGND"]
    p_sequence = ["Q", "s2", "VPWR", "m2", "s2", "|",
                  "cks", "ckn", "VPWR", "s2", "yp2", "cks", "m2", "ckn", "s1", "m1", "VPWR",
                  "D", "dn", "ckm", "m1", "ckn", "yp1", "s1", "VPWR", "ckn", "ckm", "|",
                  "ckn", "CLK", "VPWR"]
    n_width = [650] + [420] * 12
    p_width = [1000] + [420] * 12

    contacts = [Contact("s2", TOP, gate=0), Contact("m2", TRACK["t4"], gate=1),
                Contact("ckn", TRACK["t4"], gate=2), Contact("s2", TRACK["t2"], gate=3),
                Contact("m1", TRACK["t2"], gate=6), Contact("D", TRACK["t2"], gate=7),
                Contact("s1", TOP, gate=10), Contact("ckn", TRACK["t4"], gate=11),
                Contact("CLK", TRACK["t1"], gate=12)]
    remedies = tuple(r for r in REMEDIES if r != "met1-join")
    layout, _, _ = routed_cell(name, n_sequence, p_sequence, contacts,
                               pins=("CLK", "D", "Q"), n_width=n_width, p_width=p_width,
                               remedies=remedies)
    return layout
