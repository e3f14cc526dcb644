# ----------------------------------------------------------------------------
# gate.py  Transmission gate: an nfet and a pfet in one column
# ----------------------------------------------------------------------------
from huft import tech
from huft.layout.transistor import Transistor, gate_contact

N_CONTACT_Y = tech.GATE_CONTACT_Y[0]
P_CONTACT_Y = tech.GATE_CONTACT_Y[-1]


class TransmissionGate:
    """Pass gate between nets a and b, nfet gate on n_select, pfet gate on p_select.

    Each gate has its own poly, which runs into the channel to a contact near
    its row, so the two selects can be a complementary pair.
    """

    def __init__(self, cell, x, a, b, n_select, p_select, n_width=650, p_width=1000):
        self.cell = cell
        self.x = int(x)
        self.nfet = Transistor(cell, "n", n_width, x, (a, n_select, b))
        self.pfet = Transistor(cell, "p", p_width, x, (a, p_select, b))

    def draw(self, layout):
        self.nfet.draw(layout)
        self.pfet.draw(layout)
        half = tech.GATE_LENGTH // 2
        layout.add("poly.drawing", self.x - half, self.nfet.gate_top, self.x + half,
                   N_CONTACT_Y, self.nfet.gate)
        layout.add("poly.drawing", self.x - half, P_CONTACT_Y, self.x + half,
                   self.pfet.gate_bottom, self.pfet.gate)
        gate_contact(layout, self.x, N_CONTACT_Y, self.nfet.gate, self.cell)
        gate_contact(layout, self.x, P_CONTACT_Y, self.pfet.gate, self.cell)
        return self

    @property
    def anchors(self):
        return {
            "n_contact": (self.x, N_CONTACT_Y),
            "p_contact": (self.x, P_CONTACT_Y),
            "left": self.nfet.left_column,
            "right": self.nfet.right_column,
        }
