# ----------------------------------------------------------------------------
# stack.py  Gates and transistors placed side by side along a row
# ----------------------------------------------------------------------------
from huft import tech
from huft.layout.shapes import LayoutError
from huft.layout.transistor import DIFF_BEYOND_COLUMN, Transistor

BREAK = "|"
PITCH = tech.COLUMN_PITCH
WIDE_PITCH = 680                       # gate contact between two li1 branches
BREAK_PITCH = 2 * tech.COLUMN_PITCH    # keeps difftap.3 and the column grid


class Row:
    """Columns and gates of one row from a sequence [diff, gate, diff, ...].

    A BREAK between two diffusion nets starts a new diffusion. Gates listed
    in wide get the wide pitch, which leaves a contact on the gate line
    li.3 clear of the branches on both sides.
    """

    def __init__(self, cell, kind, sequence, widths, first=tech.FIRST_COLUMN, wide=(),
                 flavour=None):
        self.cell = cell
        self.kind = kind
        self.columns = []
        self.gates = []
        tokens = list(sequence)
        if not tokens or tokens[0] == BREAK or tokens[-1] == BREAK:
            raise LayoutError(f"{cell}: {kind} row sequence must start and end with "
                              f"a diffusion net")
        gate_count = sum(1 for what, _ in self._walk(tokens) if what == "gate")
        if isinstance(widths, int):
            widths = [widths] * gate_count
        if len(widths) != gate_count:
            raise LayoutError(f"{cell}: {kind} row has {gate_count} gates and "
                              f"{len(widths)} widths")

        x = first
        gate_index = 0
        for what, net in self._walk(tokens):
            if what == "diff":
                self.columns.append((x, net))
            elif what == "break":
                x += BREAK_PITCH
            else:
                pitch = WIDE_PITCH if gate_index in wide else PITCH
                left_net = self.columns[-1][1]
                self.gates.append([x + pitch // 2, net, widths[gate_index], left_net, None])
                x += pitch
                gate_index += 1
        for gate in self.gates:
            right = [n for cx, n in self.columns if cx > gate[0]]
            gate[4] = right[0]
        self.transistors = [
            Transistor(cell, kind, width, gx, (left, net, right), flavour=flavour)
            for gx, net, width, left, right in self.gates]

    def _walk(self, tokens):
        expect_diff = True
        for token in tokens:
            if token == BREAK:
                if expect_diff:
                    raise LayoutError(f"{self.cell}: break must follow a diffusion net")
                yield ("break", None)
                expect_diff = True
                continue
            if expect_diff:
                yield ("diff", token)
            else:
                yield ("gate", token)
            expect_diff = not expect_diff
        if expect_diff:
            raise LayoutError(f"{self.cell}: {self.kind} row sequence ends on a gate")

    @property
    def gate_positions(self):
        return [gate[0] for gate in self.gates]

    @property
    def column_positions(self):
        return [column[0] for column in self.columns]

    @property
    def right_edge(self):
        return self.columns[-1][0] + DIFF_BEYOND_COLUMN

    def column(self, index):
        return self.columns[index][0]

    def draw(self, layout):
        for transistor in self.transistors:
            transistor.draw(layout)
        return self


class Stack:
    """An n row and a p row placed under one another, gates joined by poly."""

    def __init__(self, cell, n_sequence, p_sequence, n_width, p_width, wide=(),
                 p_flavour="hvt"):
        self.cell = cell
        self.n = Row(cell, "n", n_sequence, n_width, wide=wide)
        self.p = Row(cell, "p", p_sequence, p_width, wide=wide, flavour=p_flavour)

    @property
    def width(self):
        """Cell width: the diffusion plus half the diffusion spacing, in whole sites."""
        need = max(self.n.right_edge, self.p.right_edge) + tech.EDGE_CLEAR["diff"]
        sites = -(-need // tech.SITE_WIDTH)
        return sites * tech.SITE_WIDTH

    def draw(self, layout, split=()):
        if layout.width < self.width:
            raise LayoutError(f"{self.cell}: stack needs {self.width} nm, cell is "
                              f"{layout.width} nm")
        self.n.draw(layout)
        self.p.draw(layout)
        half = tech.GATE_LENGTH // 2
        p_gates = {t.x: t for t in self.p.transistors}
        for n in self.n.transistors:
            p = p_gates.get(n.x)
            if p is None or p.gate != n.gate or n.x in split:
                continue
            layout.add("poly.drawing", n.x - half, n.gate_top, n.x + half, p.gate_bottom, n.gate)
        return self
