# ----------------------------------------------------------------------------
# gate.py  Transmission gate: contacts and crossings of pass gates
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from huft import tech
from huft.layout.transistor import SUPPLIES, Contact

# contact heights and the crossing strap of every pass gate
N_CONTACT = tech.CHANNEL_TRACKS[0]     # 1190, near the n row
P_CONTACT = tech.CHANNEL_TRACKS[3]     # 2210, near the p row
CROSSING  = 1700


@dataclass(frozen=True)
class PassGate:
    """One column whose nfet and pfet take the two nets of a select pair."""
    x:        int
    n_index:  int                      # gate index in the n row
    p_index:  int                      # gate index in the p row
    n_select: str
    p_select: str


@dataclass(frozen=True)
class Crossing:
    """A net's n gate joined to its p gate by a poly strap across the channel."""
    net:     str
    y:       int
    n_index: int
    p_index: int


class TransmissionGate:
    """The pass gates of a stack, with their gate contacts and crossings.

    A pass gate is a column whose nfet and pfet take different nets and
    whose diffusions carry the same two nets. A column whose gates take the
    pair of such a gate, as in a clocked inverter, counts as one too. The n
    gate takes its contact near the n row and the p gate near the p row.

    Two neighbouring pass gates with swapped selects cross: the n select of
    the first runs in poly from its contact to the p gate of the second, on a
    strap at the crossing height, and the other select takes one contact on
    each of its gates.
    """

    def __init__(self, n_contact=N_CONTACT, p_contact=P_CONTACT, crossing=CROSSING):
        self.n_contact = n_contact
        self.p_contact = p_contact
        self.crossing = crossing

    def find(self, n_row, p_row):
        """Pass gates of two placed rows, left to right."""
        p_gates = {pfet.x: (index, pfet) for index, pfet in enumerate(p_row.transistors)}
        found = []
        for n_index, nfet in enumerate(n_row.transistors):
            if nfet.x not in p_gates:
                continue
            p_index, pfet = p_gates[nfet.x]
            if nfet.gate == pfet.gate or nfet.gate in SUPPLIES or pfet.gate in SUPPLIES:
                continue
            passing = {nfet.source, nfet.drain} == {pfet.source, pfet.drain}
            found.append((PassGate(nfet.x, n_index, p_index, nfet.gate, pfet.gate), passing))
        pairs = {frozenset((gate.n_select, gate.p_select)) for gate, passing in found if passing}
        return [gate for gate, passing in found
                if passing or frozenset((gate.n_select, gate.p_select)) in pairs]

    def plan(self, gates):
        """Gate contacts and crossings of the pass gates, in x order."""
        contacts, crossings = [], []
        index = 0
        while index < len(gates):
            first = gates[index]
            second = gates[index + 1] if index + 1 < len(gates) else None
            if second is not None and self.crossed(first, second):
                crossings.append(Crossing(first.n_select, self.crossing, first.n_index,
                                          second.p_index))
                contacts += [self._n(first), self._p(first), self._n(second)]
                index += 2
                continue
            contacts += [self._n(first), self._p(first)]
            index += 1
        return contacts, crossings

    @staticmethod
    def crossed(first, second):
        """Two neighbouring pass gates whose selects are swapped."""
        return (second.n_index == first.n_index + 1 and second.p_index == first.p_index + 1
                and (second.n_select, second.p_select) == (first.p_select, first.n_select))

    def _n(self, gate):
        return Contact(gate.n_select, self.n_contact, row="n", gate=gate.n_index)

    def _p(self, gate):
        return Contact(gate.p_select, self.p_contact, row="p", gate=gate.p_index)
