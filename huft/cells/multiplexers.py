# ----------------------------------------------------------------------------
# multiplexers.py  Transmission-gate multiplexer cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import routed_cell
from huft.layout.stack import Contact

TRACK = dict(zip(("t1", "t2", "t3", "t4", "t5"), tech.CHANNEL_TRACKS))


# ----------------------------------------------------------------------------
# huft__tgmux2_1
# ----------------------------------------------------------------------------
def tgmux2_1(name="huft__tgmux2_1"):
    """Two pass gates onto xi, restored by two inverters.

    S_N drives the n gate of the A0 pass gate and the p gate of the A1 pass
    gate, so the select pair crosses. S_N crosses in poly, between its
    contact on the first gate and the second gate, and S takes one contact
    on each gate. Both gates sit on vertical tracks, where the select pins
    lie on their own gate lines.
    """
    n_sequence = ["A0", "S_N", "xi", "S", "A1", "|", "xb", "xi", "VGND", "xb", "X"]
    p_sequence = ["A0", "S", "xi", "S_N", "A1", "|", "xb", "xi", "VPWR", "xb", "X"]
    first = tech.column_x(1) - tech.WIDE_PITCH // 2
    spacing = {0: (tech.WIDE_PITCH // 2, tech.COLUMN_PITCH),
               1: (tech.COLUMN_PITCH, tech.WIDE_PITCH // 2)}
    contacts = [Contact("xi", TRACK["t4"]), Contact("xb", TRACK["t2"])]
    layout, _, _ = routed_cell(name, n_sequence, p_sequence, contacts,
                               pins=("A0", "A1", "S", "S_N", "X"), first=first,
                               wide=spacing)
    return layout
