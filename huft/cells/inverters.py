# ----------------------------------------------------------------------------
# inverters.py  Inverter and buffer cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import routed_cell
from huft.layout.stack import Contact

TRACK = dict(zip(("t1", "t2", "t3", "t4", "t5"), tech.CHANNEL_TRACKS))


# ----------------------------------------------------------------------------
# huft__inv_1, huft__inv_2
# ----------------------------------------------------------------------------
def inverter(fingers):
    def build(name=f"huft__inv_{fingers}"):
        n_sequence, p_sequence = ["VGND"], ["VPWR"]
        for index in range(fingers):
            n_sequence += ["A", "Y" if index % 2 == 0 else "VGND"]
            p_sequence += ["A", "Y" if index % 2 == 0 else "VPWR"]
        layout, _, _ = routed_cell(name, n_sequence, p_sequence,
                                   contacts=[Contact("A", TRACK["t3"])], pins=("A", "Y"))
        return layout
    return build


# ----------------------------------------------------------------------------
# huft__buf_4
# ----------------------------------------------------------------------------
def buf_4(name="huft__buf_4"):
    n_sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    p_sequence = [net if net != "VGND" else "VPWR" for net in n_sequence]
    layout, _, _ = routed_cell(name, n_sequence, p_sequence,
                               contacts=[Contact("A", TRACK["t3"]), Contact("n1", TRACK["t2"])],
                               pins=("A", "X"))
    return layout


# ----------------------------------------------------------------------------
# huft__spbuf_2
# ----------------------------------------------------------------------------
def spbuf_2(name="huft__spbuf_2"):
    """X_N from one inverting stage of A, X from two; neither output drives the other.

    The stages share their supply columns: the n1 finger, the two X_N
    fingers and the two X fingers sit in one diffusion with no break.
    """
    n_sequence = ["n1", "A", "VGND", "A", "X_N", "A", "VGND", "n1", "X", "n1", "VGND"]
    p_sequence = [net if net != "VGND" else "VPWR" for net in n_sequence]
    layout, _, _ = routed_cell(name, n_sequence, p_sequence,
                               contacts=[Contact("A", TRACK["t3"]), Contact("n1", TRACK["t2"])],
                               pins=("A", "X", "X_N"))
    return layout
