# ----------------------------------------------------------------------------
# stack.py  Gates and transistors placed side by side along a row
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from huft import tech
from huft.layout.shapes import LayoutError, gap as _gap
from huft.layout.transistor import (PAD_LI, PAD_NPC, PAD_POLY, Transistor,
                                    check_contact_height, gate_contact)
from huft.layout.wire import Path

BREAK = "|"
SUPPLIES = ("VGND", "VPWR")
HALF_GATE = tech.GATE_LENGTH // 2
HALF_LI = tech.RULES["li.1"] // 2
JOG_CLEAR = tech.RULES["li.3"] + HALF_LI

REMEDIES = ("gate-line", "supply-column", "jog", "met1-join", "wide-pitch")


@dataclass(frozen=True)
class Contact:
    """A gate contact asked for by a cell.

    tie names the row (n or p) whose diffusion in the contact's column the
    pad joins on li1, as a decap's gate joins the opposite rail. row limits
    the contact to the net's gates in that row, so that a net whose n and p
    gates lie apart can take one contact on each.
    """
    net: str
    y: int
    tie: str = None
    row: str = None

    @property
    def key(self):
        return self.net if self.row is None else f"{self.net}.{self.row}"


@dataclass(frozen=True)
class Site:
    net: str
    remedy: str
    x: int
    y: int
    tie: str
    strap: tuple


def _spacing(cell, wide):
    """Distances from each listed gate to its left and right columns."""
    if isinstance(wide, dict):
        spacing = {index: tuple(sides) for index, sides in wide.items()}
    else:
        spacing = {index: (tech.WIDE_PITCH // 2,) * 2 for index in wide}
    for index, sides in spacing.items():
        if min(sides) < tech.GATE_TO_COLUMN:
            raise LayoutError(f"{cell}: gate {index} lies closer than {tech.GATE_TO_COLUMN} nm "
                              f"to a contact column")
    return spacing


# ----------------------------------------------------------------------------
# One row
# ----------------------------------------------------------------------------
class Row:
    """Columns and gates of one row from a sequence [diff, gate, diff, ...].

    Gates sharing a column sit one gate pitch apart, a BREAK between two
    diffusion nets puts their columns one break pitch apart, and gates
    listed in wide get the wide pitch. wide may also map a gate's index to
    its distances from its left and right columns.
    """

    def __init__(self, cell, kind, sequence, widths, first=tech.FIRST_COLUMN, wide=(),
                 flavour=None):
        spacing = _spacing(cell, wide)
        self.cell = cell
        self.kind = kind
        self.columns = []
        self.gates = []
        if first < tech.FIRST_COLUMN:
            raise LayoutError(f"{cell}: first contact column at {first} nm lies closer than "
                              f"{tech.FIRST_COLUMN} nm to the cell side")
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
        pending = None
        for what, net in self._walk(tokens):
            if what == "diff":
                self.columns.append((x, net))
                if pending is not None:
                    pending.append(net)
                    self.gates.append(pending)
                    pending = None
            elif what == "break":
                x += tech.BREAK_PITCH
            else:
                left, right = spacing.get(gate_index, (tech.GATE_TO_COLUMN,) * 2)
                left_x, left_net = self.columns[-1]
                pending = [x + left, net, widths[gate_index], (left_x, x + left + right),
                           left_net]
                x += left + right
                gate_index += 1
        self.transistors = [
            Transistor(cell, kind, width, gx, (left, net, right), flavour=flavour, columns=columns)
            for gx, net, width, columns, left, right in self.gates]

    def _walk(self, tokens):
        expect_diff = True
        for token in tokens:
            if token == BREAK:
                if expect_diff:
                    raise LayoutError(f"{self.cell}: break must follow a diffusion net")
                yield ("break", None)
                expect_diff = True
                continue
            yield ("diff" if expect_diff else "gate", token)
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
        return self.columns[-1][0] + tech.DIFF_BEYOND_COLUMN

    def column(self, index):
        return self.columns[index][0]

    def draw(self, layout):
        for transistor in self.transistors:
            transistor.draw(layout)
        return self


# ----------------------------------------------------------------------------
# n and p rows with their gate contacts
# ----------------------------------------------------------------------------
class Stack:
    """An n row over a p row, gates of one net joined by poly.

    Each Contact asked for is placed by the narrowest remedy that keeps li.3
    to the neighbouring li1 and poly.2 to the neighbouring gates. Remedies
    that cost no width are tried first, in the order of REMEDIES. Where none
    fits, a gate of the net takes the wide pitch and the whole stack is
    placed again.
    """

    def __init__(self, cell, n_sequence, p_sequence, n_width, p_width, contacts=(),
                 wide=(), p_flavour="hvt", pins=(), first=tech.FIRST_COLUMN, crossings=()):
        self.cell = cell
        self.pins = frozenset(pins)
        self.requests = list(contacts)
        self.crossings = dict(crossings)
        keys = [request.key for request in self.requests]
        if len(set(keys)) != len(keys):
            raise LayoutError(f"{cell}: a gate contact is asked twice for one net")
        spacing = _spacing(cell, wide)
        while True:
            self.n = Row(cell, "n", n_sequence, n_width, first=first, wide=spacing)
            self.p = Row(cell, "p", p_sequence, p_width, first=first, wide=spacing,
                         flavour=p_flavour)
            self.wide = frozenset(spacing)
            self._check_crossings()
            failed = self._plan()
            if failed is None:
                break
            gate = self._next_wide(failed.net, spacing)
            if gate is None:
                raise LayoutError(f"{cell}: no place in the channel for the gate contact "
                                  f"of {failed.net} at y = {failed.y} nm")
            spacing[gate] = (tech.WIDE_PITCH // 2,) * 2
        self._check_straps()

    @property
    def width(self):
        """Cell width: the diffusion plus half the diffusion spacing, in whole sites."""
        need = max(self.n.right_edge, self.p.right_edge) + tech.EDGE_CLEAR["diff"]
        sites = -(-need // tech.SITE_WIDTH)
        return sites * tech.SITE_WIDTH

    def _check_crossings(self):
        for net, y in self.crossings.items():
            n_gates = [t for t in self.n.transistors if t.gate == net]
            p_gates = [t for t in self.p.transistors if t.gate == net]
            if len(n_gates) != 1 or len(p_gates) != 1 or n_gates[0].x == p_gates[0].x:
                raise LayoutError(f"{self.cell}: a poly crossing of {net} needs one n gate "
                                  f"and one p gate of it in different places")
            # the strap keeps to the band of the gate contacts, clear of both rows
            low, high = tech.CONTACT_BAND
            if not low <= y <= high:
                raise LayoutError(f"{self.cell}: poly crossing of {net} at y = {y} nm lies "
                                  f"outside the channel band {low} to {high} nm")

    def _check_straps(self):
        """poly.2 from each crossing strap to the poly of other nets."""
        shapes = self._poly()
        for net, y in self.crossings.items():
            strap = next(rect for other, rect in shapes
                         if other == net and rect[1] == y - HALF_GATE and rect[3] == y + HALF_GATE)
            for other, rect in shapes:
                if other != net and _gap(strap, rect) < tech.RULES["poly.2"]:
                    raise LayoutError(f"{self.cell}: poly crossing of {net} at y = {y} nm comes "
                                      f"within poly.2 of {other}")

    def _next_wide(self, net, wide):
        for row in (self.n, self.p):
            for index, gate in enumerate(row.gates):
                if gate[1] == net and index not in wide:
                    return index
        return None

    # ------------------------------------------------------------------------
    # Occupancy
    # ------------------------------------------------------------------------
    def _by_x(self, what):
        found = {}
        for row in (self.n, self.p):
            items = row.columns if what == "columns" else [(g[0], g[1]) for g in row.gates]
            for x, net in items:
                found.setdefault(x, {})[row.kind] = net
        return found

    def _transistor_at(self, row, x):
        for transistor in row.transistors:
            if x in transistor.columns:
                return transistor
        return None

    def _strips(self):
        """li1 over every contact column, as (net, rect)."""
        found = []
        for row in (self.n, self.p):
            done = set()
            for transistor in row.transistors:
                for x, net in zip(transistor.columns, (transistor.source, transistor.drain)):
                    if x in done:
                        continue
                    done.add(x)
                    found += [(net, rect) for rect in transistor.strip_rects(x, net)]
        return found

    def strip_end(self, kind, x):
        """Channel-side end of the li1 over a column, in row kind."""
        row = self.n if kind == "n" else self.p
        transistor = self._transistor_at(row, x)
        net = dict(row.columns)[x]
        rects = transistor.strip_rects(x, net)
        return max(r[3] for r in rects) if kind == "n" else min(r[1] for r in rects)

    def inner_contact(self, kind, x):
        """Centre of the contact nearest the channel in a column."""
        row = self.n if kind == "n" else self.p
        centres = self._transistor_at(row, x).contact_centres()
        return centres[-1] if kind == "n" else centres[0]

    def branch_path(self, net, x):
        """li1 across the channel from a column's n contacts to its p contacts."""
        bottom, top = self.inner_contact("n", x), self.inner_contact("p", x)
        jog = self.jogs.get((net, x))
        if jog is None:
            points = [(x, bottom), (x, top)]
        else:
            jog_x, low, high = jog
            points = [(x, bottom), (x, low), (jog_x, low), (jog_x, high), (x, high), (x, top)]
        return Path("li1", points, net=net, cell=self.cell)

    def _branches(self):
        """li1 that each signal column runs into the channel, at the least."""
        found = []
        for x, nets in sorted(self._by_x("columns").items()):
            for net in sorted(set(nets.values())):
                if net in SUPPLIES or net in self.met1:
                    continue
                if nets.get("n") == net and nets.get("p") == net:
                    rects = self.branch_path(net, x).rects()
                else:
                    rects = [self.least_branch("n" if nets.get("n") == net else "p", x)]
                found += [(net, rect, x) for rect in rects]
        return found

    def least_branch(self, kind, x):
        """li1 of a column in one row, from its strip to the nearest channel track.

        The branch reaches at least that far whatever its trunk's track; the
        router keeps the rest of it clear of the contacts.
        """
        if kind == "n":
            top = tech.CHANNEL_TRACKS[0] + HALF_LI
            return (x - HALF_LI, self.strip_end("n", x), x + HALF_LI, top)
        bottom = tech.CHANNEL_TRACKS[-1] - HALF_LI
        return (x - HALF_LI, bottom, x + HALF_LI, self.strip_end("p", x))

    def _li1(self):
        shapes = [(net, rect, None) for net, rect in self._strips()] + self._branches()
        for site in self.sites.values():
            shapes += [(site.net, rect, None) for rect in self._pad_li1(site.x, site.y, site.tie)]
        return shapes

    def _poly(self):
        shapes = []
        heights = {(request.net, request.row): request.y for request in self.requests}
        for x, nets in sorted(self._by_x("gates").items()):
            n_gate = self._gate_transistor(self.n, x)
            p_gate = self._gate_transistor(self.p, x)
            if n_gate and p_gate and n_gate.gate == p_gate.gate:
                shapes.append((n_gate.gate, (x - HALF_GATE, n_gate.gate_bottom,
                                             x + HALF_GATE, p_gate.gate_top)))
                continue
            for transistor in (n_gate, p_gate):
                if transistor is None:
                    continue
                low, high = transistor.gate_bottom, transistor.gate_top
                y = heights.get((transistor.gate, transistor.kind),
                                heights.get((transistor.gate, None)))
                if y is not None and transistor.kind == "n":
                    high = max(high, y + PAD_POLY[1])
                elif y is not None:
                    low = min(low, y - PAD_POLY[1])
                crossing = self.crossings.get(transistor.gate)
                if crossing is not None and transistor.kind == "n":
                    high = max(high, crossing + HALF_GATE)
                elif crossing is not None:
                    low = min(low, crossing - HALF_GATE)
                shapes.append((transistor.gate, (x - HALF_GATE, low, x + HALF_GATE, high)))

        # a net's n gate and p gate joined across the channel
        for net, y in self.crossings.items():
            xs = [t.x for row in (self.n, self.p) for t in row.transistors if t.gate == net]
            shapes.append((net, (min(xs) - HALF_GATE, y - HALF_GATE, max(xs) + HALF_GATE,
                                 y + HALF_GATE)))
        for site in self.sites.values():
            shapes += [(site.net, rect) for rect in self._pad_poly(site.x, site.y, site.strap)]
        return shapes

    def _gate_transistor(self, row, x):
        for transistor in row.transistors:
            if transistor.x == x:
                return transistor
        return None

    # ------------------------------------------------------------------------
    # Candidate pads
    # ------------------------------------------------------------------------
    def _pad_li1(self, x, y, tie):
        rects = [(x - PAD_LI[0], y - PAD_LI[1], x + PAD_LI[0], y + PAD_LI[1])]
        if tie == "n":
            rects.append((x - HALF_LI, tech.N_ROW[1], x + HALF_LI, y))
        elif tie == "p":
            rects.append((x - HALF_LI, y, x + HALF_LI, tech.P_ROW[0]))
        return rects

    def _pad_poly(self, x, y, strap):
        rects = [(x - PAD_POLY[0], y - PAD_POLY[1], x + PAD_POLY[0], y + PAD_POLY[1])]
        if strap:
            rects.append((strap[0] - HALF_GATE, y - PAD_POLY[1], strap[1] + HALF_GATE,
                          y + PAD_POLY[1]))
        return rects

    def _gates(self, net, row=None):
        return sorted(x for x, nets in self._by_x("gates").items()
                      if (nets.get(row) == net if row else net in nets.values()))

    def _strap(self, net, x, row=None):
        """Poly from a contact at x across the gates that it joins."""
        gates = self._gates(net, row)
        if net in self.crossings and x in gates:
            return ()
        low, high = min(gates + [x]), max(gates + [x])
        return (low, high) if high > low or x not in gates else ()

    def _li1_conflicts(self, net, rects, shapes):
        return [shape for shape in shapes if shape[0] != net
                and any(_gap(rect, shape[1]) < tech.RULES["li.3"] for rect in rects)]

    def _inside(self, x):
        """A contact x moved in from the cell sides far enough for its npc."""
        low = tech.EDGE_CLEAR["npc"] + PAD_NPC
        return min(max(x, low), self.width - low)

    def _fits(self, net, x, y, tie, li1, row=None):
        """li1 shapes of other nets that a pad at (x, y) comes too near, or None
        where the pad breaks a rule that no move of li1 can mend."""
        width = self.width
        strap = self._strap(net, x, row)
        poly = self._pad_poly(x, y, strap)
        if (min(r[0] for r in poly) < tech.EDGE_CLEAR["poly"]
                or max(r[2] for r in poly) > width - tech.EDGE_CLEAR["poly"]):
            return None
        if x - PAD_LI[0] < tech.EDGE_CLEAR["li1"] or x + PAD_LI[0] > width - tech.EDGE_CLEAR["li1"]:
            return None
        for other, rect in self._poly():
            if other != net and any(_gap(mine, rect) < tech.RULES["poly.2"] for mine in poly):
                return None
        return self._li1_conflicts(net, self._pad_li1(x, y, tie), li1)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------
    def _plan(self):
        self.sites = {}
        self.jogs = {}
        self.met1 = set()
        for request in self.requests:
            site = self._place(request)
            if site is None:
                return request
            self.sites[request.key] = site
        return None

    def _place(self, request):
        net, y, tie, row = request.net, request.y, request.tie, request.row
        check_contact_height(self.cell, net, y)
        gates = self._gates(net, row)
        if not gates:
            raise LayoutError(f"{self.cell}: no gate of {net} for its contact")
        columns = self._by_x("columns")
        li1 = self._li1()

        def site(remedy, x):
            if remedy == "gate-line" and any(
                    index in self.wide for row in (self.n, self.p)
                    for index, gate in enumerate(row.gates) if gate[0] == x):
                remedy = "wide-pitch"
            return Site(net, remedy, x, y, tie, self._strap(net, x, row))

        # a gate line with clear neighbours
        lines = [] if tie else gates
        for x in lines:
            if x == self._inside(x) and self._fits(net, x, y, tie, li1, row) == []:
                return site("gate-line", x)

        # the channel x of a column whose li1 stays in its rows
        for x, nets in sorted(columns.items()):
            if any(other not in SUPPLIES for other in nets.values()):
                continue
            if tie and nets.get(tie) != net:
                continue
            if min(abs(x - gate) for gate in gates) > tech.WIDE_PITCH // 2:
                continue
            x = self._inside(x)
            if self._fits(net, x, y, tie, li1, row) == []:
                return site("supply-column", x)

        # branches jogged around the pad, then branches moved to met1
        for remedy in ("jog", "met1-join"):
            for x in lines:
                if x != self._inside(x):
                    continue
                conflicts = self._fits(net, x, y, tie, li1, row)
                if not conflicts or any(shape[2] is None for shape in conflicts):
                    continue
                moved = sorted({(shape[0], shape[2]) for shape in conflicts})
                if remedy == "jog" and self._try_jogs(net, x, y, moved):
                    return site("jog", x)
                if remedy == "met1-join" and self._try_met1(net, x, y, moved, columns, row):
                    return site("met1-join", x)
        return None

    def _try_jogs(self, net, x, y, moved):
        jogs = dict(self.jogs)
        for branch_net, branch_x in moved:
            side = -1 if branch_x < x else 1
            jog_x = x + side * (PAD_LI[0] + JOG_CLEAR)
            jogs[(branch_net, branch_x)] = (jog_x, y - PAD_LI[1] - JOG_CLEAR,
                                            y + PAD_LI[1] + JOG_CLEAR)
        saved, self.jogs = self.jogs, jogs
        li1 = self._li1() + [(net, rect, None) for rect in self._pad_li1(x, y, None)]
        for branch_net, branch_x in moved:
            jog_x, low, high = jogs[(branch_net, branch_x)]
            if (low < self.strip_end("n", branch_x) + HALF_LI
                    or high > self.strip_end("p", branch_x) - HALF_LI
                    or jog_x - HALF_LI < tech.EDGE_CLEAR["li1"]
                    or jog_x + HALF_LI > self.width - tech.EDGE_CLEAR["li1"]):
                self.jogs = saved
                return False
            rects = self.branch_path(branch_net, branch_x).rects()
            if self._li1_conflicts(branch_net, rects, li1):
                self.jogs = saved
                return False
        return True

    def _try_met1(self, net, x, y, moved, columns, row=None):
        # a pin keeps its li1 in the channel, where its access points lie
        for branch_net, branch_x in moved:
            nets = columns[branch_x]
            if nets.get("n") != branch_net or nets.get("p") != branch_net:
                return False
            if branch_net in self.pins:
                return False
        saved = set(self.met1)
        self.met1 |= {branch_net for branch_net, _ in moved}
        if self._fits(net, x, y, None, self._li1(), row) == []:
            return True
        self.met1 = saved
        return False

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------
    def draw(self, layout):
        if layout.width < self.width:
            raise LayoutError(f"{self.cell}: stack needs {self.width} nm, cell is "
                              f"{layout.width} nm")
        self.n.draw(layout)
        self.p.draw(layout)
        for net, rect in self._poly():
            layout.add("poly.drawing", *rect, net)
        for site in self.sites.values():
            gate_contact(layout, site.x, site.y, site.net, self.cell)
            if site.tie:
                row = self.n if site.tie == "n" else self.p
                column = min(row.column_positions, key=lambda x: abs(x - site.x))
                end = self.inner_contact(site.tie, column)
                Path("li1", [(site.x, site.y), (site.x, end)], net=site.net,
                     cell=self.cell).draw(layout)
        self._bridge_npc(layout)
        return self

    def npc_boxes(self):
        """npc of the gate contacts, boxes closer than npc.2 merged into one.

        Merging repeats until no two boxes, merged ones included, lie closer
        than npc.2. A merged box stays in the contact band, so it keeps npc.4
        to the gates and licon.13 to the diffusion contacts.
        """
        boxes = sorted((site.x - PAD_NPC, site.y - PAD_NPC, site.x + PAD_NPC, site.y + PAD_NPC)
                       for site in self.sites.values())
        merged = True
        while merged:
            merged = False
            for index, a in enumerate(boxes):
                near = [b for b in boxes[index + 1:] if 0 < _gap(a, b) < tech.RULES["npc.2"]]
                if near:
                    b = near[0]
                    boxes.remove(a)
                    boxes.remove(b)
                    boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]),
                                  max(a[3], b[3])))
                    boxes.sort()
                    merged = True
                    break
        return boxes

    def _bridge_npc(self, layout):
        """npc over merged contacts; each contact draws its own box."""
        own = {(site.x - PAD_NPC, site.y - PAD_NPC, site.x + PAD_NPC, site.y + PAD_NPC)
               for site in self.sites.values()}
        for box in self.npc_boxes():
            if box not in own:
                layout.add("npc.drawing", *box)

    def met1_join(self, layout, net, x):
        """met1 from a column's innermost n contact to its innermost p contact."""
        bottom, top = self.inner_contact("n", x), self.inner_contact("p", x)
        path = Path("met1", [(x, bottom), (x, top)], net=net, cell=self.cell)
        path.via("mcon", x, bottom).via("mcon", x, top).draw(layout)
        return path
