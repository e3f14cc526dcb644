# ----------------------------------------------------------------------------
# transistor.py  One MOSFET finger in the n or p row
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from huft import tech
from huft.layout.shapes import LayoutError
from huft.layout.wire import Path

RAIL_NET = {"n": "VGND", "p": "VPWR"}
SUPPLIES = ("VGND", "VPWR")

# gate contact pads, half sizes across and along the gate line
PAD_LI = (tech.HALF_LICON, tech.HALF_LICON + tech.RULES["li.5"])
PAD_POLY = (tech.HALF_LICON + tech.RULES["licon.8"], tech.HALF_LICON + tech.RULES["licon.8a"])
PAD_NPC = tech.HALF_LICON + tech.RULES["licon.15"]


@dataclass(frozen=True)
class Contact:
    """A gate contact asked for a net.

    tie names the row (n or p) whose diffusion in the contact's column the
    pad joins on li1, as a decap's gate joins the opposite rail. row limits
    the contact to the net's gates in that row, so that a net whose n and p
    gates lie apart can take one contact on each. gate limits it to one gate,
    by its index in the row (the n row unless row is p).
    """
    net: str
    y: int
    tie: str = None
    row: str = None
    gate: int = None

    @property
    def key(self):
        key = self.net if self.row is None else f"{self.net}.{self.row}"
        return key if self.gate is None else f"{key}{self.gate}"


def contact_rows(bottom, top):
    """Centres of the licon cuts that fit in a diffusion column from bottom to top."""
    size = tech.RULES["licon.1"]
    pitch = size + tech.RULES["licon.2"]
    room = top - bottom - 2 * tech.RULES["licon.5c"]
    count = (room - size) // pitch + 1
    if count < 1:
        return []
    span = (count - 1) * pitch
    first = tech.snap((bottom + top - span) / 2)
    return [first + pitch * k for k in range(count)]


class Transistor:
    """A MOSFET finger centred on gate x, in the n or p row of the template.

    columns gives the x of the source and drain contact columns; by default
    they sit at the shared-column distance on either side of the gate. trim
    lists columns that leave out the cut next to the rail. steps maps a
    column that a narrower finger shares to that finger's far edge and the
    x where this finger's diffusion steps back beyond it; such a column
    takes only the cuts that fit the narrower finger.
    """

    def __init__(self, cell, kind, width, x, nets, length=tech.GATE_LENGTH, flavour=None,
                 contacts=(True, True), columns=None, trim=(), steps=None):
        if flavour is None:
            flavour = "hvt" if kind == "p" else ""
        if kind not in ("n", "p"):
            raise LayoutError(f"{cell}: transistor kind {kind!r} is neither n nor p")
        if (kind, flavour) not in tech.DEVICES:
            raise LayoutError(f"{cell}: no {kind}fet of flavour {flavour!r} in the kit")
        if length != tech.GATE_LENGTH:
            raise LayoutError(f"{cell}: gate length L = {length} nm, the template draws "
                              f"{tech.GATE_LENGTH} nm only")
        if width < tech.MIN_WIDTH[kind]:
            raise LayoutError(f"{cell}: {kind}fet W = {width} nm is below the kit's model "
                              f"minimum of {tech.MIN_WIDTH[kind]} nm")
        row = tech.N_ROW if kind == "n" else tech.P_ROW
        if width > row[1] - row[0]:
            raise LayoutError(f"{cell}: {kind}fet W = {width} nm does not fit the "
                              f"{row[1] - row[0]} nm row")
        if width % (2 * tech.GRID):
            raise LayoutError(f"{cell}: {kind}fet W = {width} nm is off the grid")
        self.cell = cell
        self.kind = kind
        self.flavour = flavour
        self.model = tech.DEVICES[(kind, flavour)]
        self.width = width
        self.length = length
        self.x = int(x)
        if columns is None:
            columns = (self.x - tech.GATE_TO_COLUMN, self.x + tech.GATE_TO_COLUMN)
        self.columns = tuple(int(c) for c in columns)
        if not (self.x - self.columns[0] >= tech.GATE_TO_COLUMN
                and self.columns[1] - self.x >= tech.GATE_TO_COLUMN):
            raise LayoutError(f"{cell}: contact columns {self.columns} lie closer than "
                              f"{tech.GATE_TO_COLUMN} nm to the gate at {self.x}")
        self.source, self.gate, self.drain = nets
        self.contacts = contacts
        self.trim = frozenset(int(c) for c in trim)
        self.steps = dict(steps or {})

        # n fingers sit on the bottom of their row, p fingers on the top
        if kind == "n":
            self.bottom, self.top = row[0], row[0] + width
        else:
            self.bottom, self.top = row[1] - width, row[1]
        if (self.trim | set(self.steps)) - set(self.columns):
            raise LayoutError(f"{cell}: trimmed or stepped column "
                              f"{sorted(self.trim | set(self.steps))} is not a column of the "
                              f"gate at {self.x}")
        if any(len(self.contact_centres(column)) < 2 for column in self.trim):
            raise LayoutError(f"{cell}: {kind}fet W = {width} nm holds one licon a column, "
                              f"which can't be left out")

    # ------------------------------------------------------------------------
    # Anchors
    # ------------------------------------------------------------------------
    @property
    def left_column(self):
        return self.columns[0]

    @property
    def right_column(self):
        return self.columns[1]

    @property
    def gate_bottom(self):
        return self.bottom - tech.RULES["poly.8"]

    @property
    def gate_top(self):
        return self.top + tech.RULES["poly.8"]

    @property
    def diff_box(self):
        return (self.columns[0] - tech.DIFF_BEYOND_COLUMN, self.bottom,
                self.columns[1] + tech.DIFF_BEYOND_COLUMN, self.top)

    @property
    def keepout(self):
        """Box that neighbours of other diffusion nets must keep clear of."""
        x0, y0, x1, y1 = self.diff_box
        space = tech.RULES["difftap.3"]
        return (x0 - space, y0, x1 + space, y1)

    def contact_centres(self, column=None):
        """Cut centres of a column; a stepped column keeps to the narrower finger."""
        if column in self.steps:
            edge = self.steps[column][0]
            return contact_rows(*sorted((edge, self.bottom if self.kind == "n" else self.top)))
        return contact_rows(self.bottom, self.top)

    def diff_rects(self):
        """Diffusion, stepped back beyond the edge of a narrower neighbour."""
        x0, y0, x1, y1 = self.diff_box
        low, high, rects = x0, x1, []
        for column, (edge, step_x) in sorted(self.steps.items()):
            left = column == self.columns[0]
            near = (x0, step_x) if left else (step_x, x1)
            span = (y0, edge) if self.kind == "n" else (edge, y1)
            rects.append((near[0], span[0], near[1], span[1]))
            if left:
                low = step_x
            else:
                high = step_x
        return [(low, y0, high, y1)] + rects

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------
    def draw(self, layout):
        x0, y0, x1, y1 = self.diff_box
        half_gate = self.length // 2
        for rect in self.diff_rects():
            layout.add("diff.drawing", *rect)
        layout.add("poly.drawing", self.x - half_gate, self.gate_bottom,
                   self.x + half_gate, self.gate_top, self.gate)

        implant = "nsdm.drawing" if self.kind == "n" else "psdm.drawing"
        grow = tech.RULES["nsd.5a"]
        layout.add(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        if self.flavour == "hvt":
            # Clipped at the cell sides, where the frame's hvtp carries on. An
            # overhang meets the flipped row's at a row end, 0.11 um apart (hvtp.2).
            grow = tech.RULES["hvtp.4"]
            layout.add("hvtp.drawing", max(x0 - grow, 0), y0 - grow,
                       min(x1 + grow, layout.width), y1 + grow)

        for side, (wanted, net, column) in enumerate(
                ((self.contacts[0], self.source, self.left_column),
                 (self.contacts[1], self.drain, self.right_column))):
            region = (x0, self.x - half_gate) if side == 0 else (self.x + half_gate, x1)
            layout.regions.append(("sd", net, (region[0], y0, region[1], y1)))
            if not wanted:
                continue
            self._contact_strip(layout, column, net)

        layout.regions.append(("gate", self.gate,
                               (self.x - half_gate, y0, self.x + half_gate, y1)))
        layout.devices.append(self)
        return self


    def _contact_strip(self, layout, column, net):
        for path in self.strip_paths(column, net):
            path.draw(layout)

    def strip_paths(self, column, net):
        """li1 over a column of contacts, as wire paths.

        Where the column is not the rail's own net, the contact next to the
        rail takes its li1 enclosure across the column (li.5), so that the
        strip stays li.3 clear of the li1 rail. A trimmed column has no cut
        there, and its strip keeps the enclosure along the column.
        """
        rows = self.contact_centres(column)
        if self.kind == "p":
            rows = rows[::-1]
        if column in self.trim:
            rows = rows[1:]
        outer, inner = rows[0], rows[-1]
        if net == RAIL_NET[self.kind] or column in self.trim:
            strip = Path("li1", [(column, outer), (column, inner)], net=net, cell=self.cell)
            for y in rows:
                strip.via("licon", column, y)
            return [strip]
        paths = [Path("li1", [(column, outer)], net=net, cell=self.cell, axis="h").via(
            "licon", column, outer)]
        if len(rows) > 1:
            strip = Path("li1", [(column, outer), (column, inner)], net=net, cell=self.cell)
            for y in rows[1:]:
                strip.via("licon", column, y)
            paths.append(strip)
        return paths

    def strip_rects(self, column, net):
        return [rect for path in self.strip_paths(column, net) for rect in path.rects()]


def check_contact_height(cell, net, y):
    low, high = tech.CONTACT_BAND
    if not low <= y <= high:
        raise LayoutError(f"{cell}: gate contact of {net} at y = {y} nm lies outside the "
                          f"channel band {low} to {high} nm")


def gate_contact(layout, x, y, net, cell="", poly_axis="v", li_points=None, vias=()):
    """A poly contact in the channel: licon, poly pad, npc and its li1 pad.

    The poly pad takes the one-axis enclosure along poly_axis. li_points, if
    given, is the li1 centre line that the contact lies on, and vias lists
    more cuts (kind, x, y) on that line.
    """
    check_contact_height(cell, net, y)
    across, along = PAD_POLY if poly_axis == "v" else PAD_POLY[::-1]
    layout.add("poly.drawing", x - across, y - along, x + across, y + along, net)
    layout.add("npc.drawing", x - PAD_NPC, y - PAD_NPC, x + PAD_NPC, y + PAD_NPC)
    pad = Path("li1", li_points or [(x, y)], net=net, cell=cell)
    pad.via("licon", x, y)
    for kind, via_x, via_y in vias:
        pad.via(kind, via_x, via_y)
    pad.draw(layout)
    return pad
