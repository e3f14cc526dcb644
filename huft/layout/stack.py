# ----------------------------------------------------------------------------
# stack.py  Gates and transistors placed side by side along a row
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from huft import tech
from huft.layout.gate import TransmissionGate
from huft.layout.shapes import LayoutError, gap as _gap
from huft.layout.transistor import (PAD_LI, PAD_NPC, PAD_POLY, SUPPLIES, Contact,
                                    Transistor, check_contact_height, gate_contact)
from huft.layout.wire import Path

BREAK = "|"
HALF_GATE = tech.GATE_LENGTH // 2
HALF_LI = tech.RULES["li.1"] // 2
JOG_CLEAR = tech.RULES["li.3"] + HALF_LI
MCON_ALONG = tech.RULES["ct.1"] // 2 + tech.RULES["m1.5"]

REMEDIES = ("gate-line", "supply-column", "jog", "met1-join", "wide-pitch")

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
    its distances from its left and right columns. Columns of the nets in
    bare take no contact, and the columns whose indexes are in trim leave
    out the cut next to the rail.
    """

    def __init__(self, cell, kind, sequence, widths, first=tech.FIRST_COLUMN, wide=(),
                 flavour=None, bare=(), trim=()):
        spacing = _spacing(cell, wide)
        self.cell = cell
        self.kind = kind
        self.columns = []
        self.gates = []
        self.bare = frozenset(bare)
        self.trim = frozenset(trim)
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
        trimmed = {self.columns[index][0] for index in self.trim}
        steps = self._steps()
        self.transistors = [
            Transistor(cell, kind, width, gx, (left, net, right), flavour=flavour, columns=columns,
                       contacts=(left not in self.bare, right not in self.bare),
                       trim=trimmed & set(columns), steps=steps.get(index))
            for index, (gx, net, width, columns, left, right) in enumerate(self.gates)]

    def shared_columns(self):
        """Gate index pairs (left, right) that share a contact column."""
        return [(index, index + 1) for index, (a, b) in enumerate(zip(self.gates, self.gates[1:]))
                if a[3][1] == b[3][0]]

    def _steps(self):
        """Diffusion steps of the wider finger at each column two widths share.

        Beyond the narrower finger's edge the wider diffusion keeps poly.4 to
        the narrower gate, so it starts 0.15 um from that gate's centre.
        """
        steps = {}
        reach = HALF_GATE + tech.RULES["poly.4"]
        for left, right in self.shared_columns():
            narrow, wide = sorted((left, right), key=lambda index: self.gates[index][2])
            width = self.gates[narrow][2]
            if width == self.gates[wide][2]:
                continue
            edge = tech.N_ROW[0] + width if self.kind == "n" else tech.P_ROW[1] - width
            side = 1 if wide > narrow else -1
            column = self.gates[left][3][1]
            steps.setdefault(wide, {})[column] = (edge, self.gates[narrow][0] + side * reach)
        return steps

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
    placed again. The contacts and crossings of pass gates come from the
    transmission-gate part, and cells ask only for those of other gates.
    """

    def __init__(self, cell, n_sequence, p_sequence, n_width, p_width, contacts=(),
                 wide=(), p_flavour="hvt", pins=(), first=tech.FIRST_COLUMN, part=None,
                 remedies=REMEDIES):
        self.cell = cell
        self.pins = frozenset(pins)
        unknown = sorted(set(remedies) - set(REMEDIES))
        if unknown or "wide-pitch" not in remedies:
            raise LayoutError(f"{cell}: remedies {', '.join(unknown) or 'without wide-pitch'} "
                              f"can't place gate contacts")
        self.remedies = frozenset(remedies)
        self.part = part or TransmissionGate()
        self.asked = list(contacts)
        spacing = _spacing(cell, wide)

        def place(trim):
            self.n = Row(cell, "n", n_sequence, n_width, first=first, wide=spacing,
                         bare=self.bare, trim=trim["n"])
            self.p = Row(cell, "p", p_sequence, p_width, first=first, wide=spacing,
                         flavour=p_flavour, bare=self.bare, trim=trim["p"])
            self.wide = frozenset(spacing)

        self.bare = frozenset()
        trim = {"n": set(), "p": set()}
        place(trim)
        self._check_spacing(spacing)
        self.bare = self._series_nodes()
        while True:
            place(trim)
            step = self._series_step() or self._width_step()
            if step is not None:
                kind, what, index, add = step
                if what == "trim":
                    trim[kind].add(index)
                else:
                    left, right = spacing.get(index, (tech.GATE_TO_COLUMN,) * 2)
                    spacing[index] = (left + add[0], right + add[1])
                continue
            self.passes = self.part.find(self.n, self.p)
            made, self.crossings = self.part.plan(self.passes)
            self.requests = made + self.asked
            keys = [request.key for request in self.requests]
            if len(set(keys)) != len(keys):
                raise LayoutError(f"{cell}: a gate contact is asked twice for one net")
            self._check_crossings()
            failed = self._plan()
            if failed is None:
                break
            gate = self._next_wide(failed, spacing)
            if gate is None:
                raise LayoutError(f"{cell}: no place in the channel for the gate contact "
                                  f"of {failed.net} at y = {failed.y} nm")
            spacing[gate] = (tech.WIDE_PITCH // 2,) * 2
        self.trim = {kind: frozenset(indexes) for kind, indexes in trim.items()}
        self._check_straps()

    @property
    def width(self):
        """Cell width: the diffusion plus half the diffusion spacing, in whole sites."""
        need = max(self.n.right_edge, self.p.right_edge) + tech.EDGE_CLEAR["diff"]
        sites = -(-need // tech.SITE_WIDTH)
        return sites * tech.SITE_WIDTH

    def _check_spacing(self, spacing):
        count = max(len(self.n.gates), len(self.p.gates))
        for index in spacing:
            if not 0 <= index < count:
                raise LayoutError(f"{self.cell}: spacing given for gate {index}, and the "
                                  f"rows hold {count} gates")

    # ------------------------------------------------------------------------
    # Series columns
    # ------------------------------------------------------------------------
    def _series_nodes(self):
        """Nets of a column between two gates of one row that nothing else uses.

        Such a node (the one between the two series nfets of a NAND) takes no
        contact, so its column has no li1.
        """
        gate_nets = {gate[1] for row in (self.n, self.p) for gate in row.gates}
        asked = {request.net for request in self.asked}
        columns = [(row, x, net) for row in (self.n, self.p) for x, net in row.columns]
        found = set()
        for row, x, net in columns:
            if (net in SUPPLIES or net in self.pins or net in gate_nets or net in asked
                    or sum(1 for _, _, other in columns if other == net) != 1):
                continue
            if sum(1 for transistor in row.transistors if x in transistor.columns) == 2:
                found.add(net)
        return frozenset(found)

    def _series_step(self):
        """The first change that two neighbouring signal columns need, or None.

        Two contacted signal columns whose li1 strips come closer than li.3
        (0.42 apart, where each pad next to the rail is 0.33 wide) are mended
        by leaving out the cut next to the rail in the column that holds more
        cuts (the right one where they hold as many), or, where each holds one
        cut, by widening the gate between them until the strips keep li.3.
        Returns (row kind, "trim", column index, None) or (row kind, "widen",
        gate index, nm to add on its left and right).
        """
        for row in (self.n, self.p):
            for index, ((left_x, left), (right_x, right)) in enumerate(
                    zip(row.columns, row.columns[1:])):
                if left == right or any(net in SUPPLIES or net in self.bare
                                        for net in (left, right)):
                    continue
                short = self._strip_shortfall(row, left_x, left, right_x, right)
                if short <= 0:
                    continue
                cuts = [1 if index + side in row.trim else
                        min(len(transistor.contact_centres(x)) for transistor in row.transistors
                            if x in transistor.columns)
                        for side, x in enumerate((left_x, right_x))]
                if max(cuts) >= 2:
                    side = 1 if cuts[1] >= cuts[0] else 0
                    return (row.kind, "trim", index + side, None)
                gate = next((number for number, gate in enumerate(row.gates)
                             if gate[3] == (left_x, right_x)), None)
                if gate is None:
                    raise LayoutError(f"{self.cell}: {row.kind} row columns of {left} and "
                                      f"{right} at {left_x} and {right_x} nm break li.3")
                half = short // 2 // tech.GRID * tech.GRID
                return (row.kind, "widen", gate, (half, short - half))
        return None

    def _width_step(self):
        """The widening that a column shared by two finger widths needs, or None.

        The wider diffusion steps back 0.15 um from the narrower gate and must
        still reach poly.7 beyond its own gate, which puts the two gates
        0.475 um apart. The wider gate moves away from the column.
        """
        need = 2 * HALF_GATE + tech.RULES["poly.4"] + tech.RULES["poly.7"]
        for row in (self.n, self.p):
            for left, right in row.shared_columns():
                if row.gates[left][2] == row.gates[right][2]:
                    continue
                short = need - (row.gates[right][0] - row.gates[left][0])
                if short > 0:
                    wide = left if row.gates[left][2] > row.gates[right][2] else right
                    return (row.kind, "widen", wide, (short, 0) if wide == right else (0, short))
        return None

    def _strip_shortfall(self, row, left_x, left, right_x, right):
        """nm that the right column must move out for its strip to keep li.3."""
        space = tech.RULES["li.3"]
        short = 0
        for a in self._column_rects(row, left_x, left):
            for b in self._column_rects(row, right_x, right):
                if _gap(a, b) >= space:
                    continue
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                need = math.ceil(math.sqrt(space * space - dy * dy))
                short = max(short, need - (b[0] - a[2]))
        return -(-short // tech.GRID) * tech.GRID

    def _column_rects(self, row, x, net):
        return [rect for transistor in row.transistors if x in transistor.columns
                for rect in transistor.strip_rects(x, net)]

    # ------------------------------------------------------------------------
    # Crossings
    # ------------------------------------------------------------------------
    def _crossing_gates(self, crossing):
        n_gate = (self.n.gates[crossing.n_index]
                  if 0 <= crossing.n_index < len(self.n.gates) else None)
        p_gate = (self.p.gates[crossing.p_index]
                  if 0 <= crossing.p_index < len(self.p.gates) else None)
        if (n_gate is None or p_gate is None or n_gate[1] != crossing.net
                or p_gate[1] != crossing.net or n_gate[0] == p_gate[0]):
            raise LayoutError(f"{self.cell}: a poly crossing of {crossing.net} needs one n gate "
                              f"and one p gate of it in different places")
        return n_gate[0], p_gate[0]

    def _check_crossings(self):
        for crossing in self.crossings:
            self._crossing_gates(crossing)
            # the strap keeps to the band of the gate contacts, clear of both rows
            low, high = tech.CONTACT_BAND
            if not low <= crossing.y <= high:
                raise LayoutError(f"{self.cell}: poly crossing of {crossing.net} at "
                                  f"y = {crossing.y} nm lies outside the channel band "
                                  f"{low} to {high} nm")

    def _crossing_strap(self, crossing):
        xs = self._crossing_gates(crossing)
        return (min(xs) - HALF_GATE, crossing.y - HALF_GATE, max(xs) + HALF_GATE,
                crossing.y + HALF_GATE)

    def _check_straps(self):
        """poly.2 from each crossing strap to the poly of other nets."""
        shapes = self._poly()
        for crossing in self.crossings:
            strap = self._crossing_strap(crossing)
            for other, rect in shapes:
                if other != crossing.net and _gap(strap, rect) < tech.RULES["poly.2"]:
                    raise LayoutError(f"{self.cell}: poly crossing of {crossing.net} at "
                                      f"y = {crossing.y} nm comes within poly.2 of {other}")

    def _next_wide(self, request, wide):
        """A gate to widen for a contact that found no place: its own gate, or
        where that is wide already, the neighbour whose pad or poly it meets."""
        full = (tech.WIDE_PITCH // 2,) * 2

        def narrow(index):
            return tuple(wide.get(index, (0, 0))) < full

        if request.gate is not None:
            if narrow(request.gate):
                return request.gate
            row = self.p if request.row == "p" else self.n
            for index in (request.gate - 1, request.gate + 1):
                if 0 <= index < len(row.gates) and narrow(index):
                    return index
            return None
        for row in (self.n, self.p):
            for index, gate in enumerate(row.gates):
                if gate[1] == request.net and narrow(index):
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
                    if x in done or net in self.bare:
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

    def jog_limit(self, kind, x):
        """Nearest height to a row at which a branch may step aside.

        The step's li1 runs beside the end of the column's strip. Where that
        end is a contact's pad wider than the branch (a one-cut column), the
        step keeps li.3 to it, so that no notch is left between the two.
        """
        row = self.n if kind == "n" else self.p
        net = dict(row.columns)[x]
        rects = self._transistor_at(row, x).strip_rects(x, net)
        if kind == "n":
            end = max(r[3] for r in rects)
            widths = [r[2] - r[0] for r in rects if r[3] == end]
        else:
            end = min(r[1] for r in rects)
            widths = [r[2] - r[0] for r in rects if r[1] == end]
        clear = tech.RULES["li.3"] if max(widths) > tech.RULES["li.1"] else 0
        return end + HALF_LI + clear if kind == "n" else end - HALF_LI - clear

    def inner_contact(self, kind, x):
        """Centre of the contact nearest the channel in a column."""
        row = self.n if kind == "n" else self.p
        centres = self._transistor_at(row, x).contact_centres(x)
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
                if net in SUPPLIES or net in self.met1 or net in self.bare:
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

    def one_row_columns(self):
        """x of the columns that carry each signal net in one row only, by row kind."""
        found = {}
        for x, nets in sorted(self._by_x("columns").items()):
            for kind, net in sorted(nets.items()):
                if net in SUPPLIES or net in self.bare:
                    continue
                other = "p" if kind == "n" else "n"
                if nets.get(other) != net:
                    found.setdefault(net, {"n": [], "p": []})[kind].append(x)
        return found

    def full_branch(self, kind, x):
        """li1 of a one-row column as far as the far channel track."""
        if kind == "n":
            return (x - HALF_LI, self.strip_end("n", x), x + HALF_LI,
                    tech.CHANNEL_TRACKS[-1] + HALF_LI)
        return (x - HALF_LI, tech.CHANNEL_TRACKS[0] - HALF_LI, x + HALF_LI,
                self.strip_end("p", x))

    def _flanking(self, net, rects):
        """One-row branches of another net that a pad lies between.

        The net's n-row branch rises to its trunk and its p-row branch falls to
        it, so where a pad lies within li.3 of a branch from each row, one of
        them passes the pad whatever the trunk's track.
        """
        found = []
        for other, columns in self.one_row_columns().items():
            if other == net or other in self.met1:
                continue
            near = {kind: [(other, self.full_branch(kind, x), x) for x in xs
                           if self._li1_conflicts(net, rects, [(other, self.full_branch(kind, x))])]
                    for kind, xs in columns.items()}
            if near["n"] and near["p"]:
                found += near["n"] + near["p"]
        return found

    def _li1(self):
        shapes = [(net, rect, None) for net, rect in self._strips()] + self._branches()
        for site in self.sites.values():
            shapes += [(site.net, rect, None) for rect in self._pad_li1(site.x, site.y, site.tie)]
        return shapes

    def _poly(self):
        shapes = []
        heights = self._contact_heights()
        crossing_at = {}
        for crossing in self.crossings:
            n_x, p_x = self._crossing_gates(crossing)
            crossing_at[("n", n_x)] = crossing_at[("p", p_x)] = crossing.y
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
                y = heights.get((transistor.kind, x))
                if y is not None and transistor.kind == "n":
                    high = max(high, y + PAD_POLY[1])
                elif y is not None:
                    low = min(low, y - PAD_POLY[1])
                crossing = crossing_at.get((transistor.kind, x))
                if crossing is not None and transistor.kind == "n":
                    high = max(high, crossing + HALF_GATE)
                elif crossing is not None:
                    low = min(low, crossing - HALF_GATE)
                shapes.append((transistor.gate, (x - HALF_GATE, low, x + HALF_GATE, high)))

        # a net's n gate and p gate joined across the channel
        for crossing in self.crossings:
            shapes.append((crossing.net, self._crossing_strap(crossing)))
        for site in self.sites.values():
            shapes += [(site.net, rect) for rect in self._pad_poly(site.x, site.y, site.strap)]
        return shapes

    def _contact_heights(self):
        """Height of the contact that each gate reaches, by (row kind, x)."""
        found = {}
        for request in self.requests:
            for kind, x in self._scope(request):
                found.setdefault((kind, x), request.y)
        return found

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

    def _scope(self, request):
        """Gates that a contact joins, as (row kind, x)."""
        net, row = request.net, request.row
        if request.gate is not None:
            line = self.p if row == "p" else self.n
            index = request.gate
            if not 0 <= index < len(line.gates) or line.gates[index][1] != net:
                raise LayoutError(f"{self.cell}: contact of {net} names {line.kind} gate "
                                  f"{index}, which is not a gate of {net}")
            x = line.gates[index][0]
            if row is not None:
                return [(row, x)]
            return [(kind, x) for kind, other in self._by_x("gates")[x].items() if other == net]
        owned = self._owned(net)
        found = []
        for x, nets in sorted(self._by_x("gates").items()):
            for kind, other in sorted(nets.items()):
                if other == net and (row is None or kind == row) and (kind, x) not in owned:
                    found.append((kind, x))
        gates = self._by_x("gates")
        if not found and any(gates[x].get(kind) == net for kind, x in owned):
            raise LayoutError(f"{self.cell}: contact of {net} asked for pass gates, which "
                              f"the transmission-gate part contacts")
        return found

    def _owned(self, net):
        """Gates of a net that pass gates or contacts on one gate already take."""
        found = {(kind, gate.x) for gate in self.passes for kind in ("n", "p")}
        for request in self.requests:
            if request.net == net and request.gate is not None:
                found |= set(self._scope(request))
        return found

    def _gates(self, request):
        return sorted({x for _, x in self._scope(request)})

    def _strap(self, request, x):
        """Poly from a contact at x across the gates that it joins."""
        gates = self._gates(request)
        low, high = min(gates + [x]), max(gates + [x])
        return (low, high) if high > low or x not in gates else ()

    def _li1_conflicts(self, net, rects, shapes):
        return [shape for shape in shapes if shape[0] != net
                and any(_gap(rect, shape[1]) < tech.RULES["li.3"] for rect in rects)]

    def _inside(self, x):
        """A contact x moved in from the cell sides far enough for its npc."""
        low = tech.EDGE_CLEAR["npc"] + PAD_NPC
        return min(max(x, low), self.width - low)

    def _fits(self, request, x, li1, tie=None):
        """li1 shapes of other nets that a pad at x comes too near, or None
        where the pad breaks a rule that no move of li1 can mend."""
        net, y = request.net, request.y
        width = self.width
        strap = self._strap(request, x)
        poly = self._pad_poly(x, y, strap)
        if (min(r[0] for r in poly) < tech.EDGE_CLEAR["poly"]
                or max(r[2] for r in poly) > width - tech.EDGE_CLEAR["poly"]):
            return None
        if x - PAD_LI[0] < tech.EDGE_CLEAR["li1"] or x + PAD_LI[0] > width - tech.EDGE_CLEAR["li1"]:
            return None
        for other, rect in self._poly():
            if other != net and any(_gap(mine, rect) < tech.RULES["poly.2"] for mine in poly):
                return None
        pad = self._pad_li1(x, y, tie)
        return self._li1_conflicts(net, pad, li1) + self._flanking(net, pad)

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
        net, y, tie = request.net, request.y, request.tie
        check_contact_height(self.cell, net, y)
        gates = self._gates(request)
        if not gates:
            raise LayoutError(f"{self.cell}: no gate of {net} for its contact")
        columns = self._by_x("columns")
        li1 = self._li1()

        def site(remedy, x):
            if remedy == "gate-line" and any(
                    index in self.wide for row in (self.n, self.p)
                    for index, gate in enumerate(row.gates) if gate[0] == x):
                remedy = "wide-pitch"
            return Site(net, remedy, x, y, tie, self._strap(request, x))

        # a gate line with clear neighbours
        lines = [] if tie else gates
        for x in lines:
            if x == self._inside(x) and self._fits(request, x, li1, tie) == []:
                return site("gate-line", x)

        # the channel x of a column whose li1 stays in its rows
        for x, nets in sorted(columns.items()):
            if any(other not in SUPPLIES and other not in self.bare for other in nets.values()):
                continue
            if tie and nets.get(tie) != net:
                continue
            if min(abs(x - gate) for gate in gates) > tech.WIDE_PITCH // 2:
                continue
            x = self._inside(x)
            if self._fits(request, x, li1, tie) == []:
                return site("supply-column", x)

        # branches jogged around the pad, then branches moved to met1
        for remedy in [r for r in ("jog", "met1-join") if r in self.remedies]:
            for x in lines:
                if x != self._inside(x):
                    continue
                conflicts = self._fits(request, x, li1, tie)
                if not conflicts or any(shape[2] is None for shape in conflicts):
                    continue
                moved = sorted({(shape[0], shape[2]) for shape in conflicts})
                if remedy == "jog" and self._try_jogs(net, x, y, moved):
                    return site("jog", x)
                if remedy == "met1-join" and self._try_met1(request, x, moved, columns):
                    return site("met1-join", x)
        return None

    def _try_jogs(self, net, x, y, moved):
        """Steps each moved branch aside around a pad; a branch already stepped
        to the same side around another pad on this gate line takes one step
        over both."""
        jogs = dict(self.jogs)
        columns = self._by_x("columns")
        for branch_net, branch_x in moved:
            if columns[branch_x].get("n") != branch_net or columns[branch_x].get("p") != branch_net:
                return False
            side = -1 if branch_x < x else 1
            jog_x = x + side * (PAD_LI[0] + JOG_CLEAR)
            low, high = y - PAD_LI[1] - JOG_CLEAR, y + PAD_LI[1] + JOG_CLEAR
            earlier = jogs.get((branch_net, branch_x))
            if earlier is not None:
                if earlier[0] != jog_x:
                    return False
                low, high = min(low, earlier[1]), max(high, earlier[2])
            jogs[(branch_net, branch_x)] = (jog_x, low, high)
        saved, self.jogs = self.jogs, jogs
        li1 = self._li1() + [(net, rect, None) for rect in self._pad_li1(x, y, None)]
        for branch_net, branch_x in moved:
            jog_x, low, high = jogs[(branch_net, branch_x)]
            if (low < self.jog_limit("n", branch_x)
                    or high > self.jog_limit("p", branch_x)
                    or jog_x - HALF_LI < tech.EDGE_CLEAR["li1"]
                    or jog_x + HALF_LI > self.width - tech.EDGE_CLEAR["li1"]):
                self.jogs = saved
                return False
            rects = self.branch_path(branch_net, branch_x).rects()
            if self._li1_conflicts(branch_net, rects, li1):
                self.jogs = saved
                return False
        return True

    def _try_met1(self, request, x, moved, columns):
        """Moves the branches of the moved nets to met1: through columns are
        joined on met1, and a net with one-row columns in both rows takes all
        of them up to its trunk on met1."""
        split = {net for net, found in self.one_row_columns().items()
                 if found["n"] and found["p"]}
        # a pin keeps its li1 in the channel, where its access points lie
        for branch_net, branch_x in moved:
            nets = columns[branch_x]
            through = nets.get("n") == branch_net and nets.get("p") == branch_net
            if not through and branch_net not in split:
                return False
            if branch_net in self.pins:
                return False
        saved = set(self.met1)
        self.met1 |= {branch_net for branch_net, _ in moved}
        if self._fits(request, x, self._li1()) == []:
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

    def met1_end(self, kind, x):
        """Height of the mcon that takes a column's contacts up to met1.

        On a 0.42 finger the inner contact lies so near the rail that the
        mcon's met1 would break m1.2 to it, so the mcon moves toward the
        channel on a li1 stub.
        """
        reach = tech.RAIL_WIDTH // 2 + tech.RULES["m1.2"] + MCON_ALONG
        if kind == "n":
            return max(self.inner_contact("n", x), reach)
        return min(self.inner_contact("p", x), tech.ROW_HEIGHT - reach)

    def met1_stub(self, layout, net, kind, x):
        """li1 from a column's inner contact to its mcon, where they differ."""
        inner, end = self.inner_contact(kind, x), self.met1_end(kind, x)
        if inner != end:
            Path("li1", [(x, inner), (x, end)], net=net, cell=self.cell).draw(layout)
        return end

    def met1_join(self, layout, net, x):
        """met1 from a column's innermost n contact to its innermost p contact."""
        bottom = self.met1_stub(layout, net, "n", x)
        top = self.met1_stub(layout, net, "p", x)
        path = Path("met1", [(x, bottom), (x, top)], net=net, cell=self.cell)
        path.via("mcon", x, bottom).via("mcon", x, top).draw(layout)
        return path
