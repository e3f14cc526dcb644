# ----------------------------------------------------------------------------
# channel.py  Channel router for the wiring between the n and p rows
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from huft import tech
from huft.layout.shapes import LayoutError, gap as _gap
from huft.layout.stack import SUPPLIES
from huft.layout.wire import Path

TRACKS = tech.CHANNEL_TRACKS
LAYERS = ("li1", "met1")
HALF = {"li1": tech.RULES["li.1"] // 2, "met1": tech.RULES["m1.1"] // 2}
CLEAR = {"li1": tech.RULES["li.3"], "met1": tech.RULES["m1.2"], "mcon": tech.RULES["ct.2"]}
EDGE = {"li1": tech.EDGE_CLEAR["li1"], "met1": tech.EDGE_CLEAR["met1"]}

# met1 pad of an mcon on a horizontal wire, half sizes across and along
PAD_ACROSS = tech.RULES["ct.1"] // 2 + tech.RULES["m1.4"]
PAD_ALONG = tech.RULES["ct.1"] // 2 + tech.RULES["m1.5"]

# Two junctions on neighbouring tracks closer than this in x break m1.2
# between their pads (and ct.2 between their cuts, which is shorter).
_PAD_GAP = tech.TRACK_PITCH - 2 * PAD_ACROSS
JUNCTION_REACH = 2 * PAD_ALONG + tech.GRID * math.ceil(
    math.sqrt(max(tech.RULES["m1.2"] ** 2 - _PAD_GAP ** 2, 0)) / tech.GRID)

# pins may also take the tracks over the rows, where a column's strip lies; the
# first and last keep their access pads m1.2 clear of the rails
PIN_TRACKS = tuple(tech.track_y(j) for j in range(1, 11))
PIN_PLACES = 3                         # nearest track x tried for a pin
JOINED_CUTS = tech.RULES["ct.1"] + tech.RULES["ct.2"]
SEARCH_LIMIT = 200_000                 # placements tried for one set of doglegs
STATIC = -1                            # owner of shapes that no search step placed


@dataclass(frozen=True, order=True)
class Terminal:
    """A place a net must reach: a column's inner contact in the n or p row,
    a gate contact in the channel, or the net's pin."""
    kind: str
    x: int = 0
    y: int = 0

    def __str__(self):
        if self.kind == "pin":
            return "pin"
        if self.kind == "gate":
            return f"gate contact at ({self.x}, {self.y})"
        return f"{self.kind} column at {self.x}"


@dataclass(frozen=True)
class Net:
    name: str
    terminals: tuple


def stack_nets(stack, pins=()):
    """The signal nets of a placed stack with all their terminals."""
    found = {}
    for row in (stack.n, stack.p):
        for x, net in row.columns:
            if net not in SUPPLIES and net not in stack.bare:
                found.setdefault(net, []).append(Terminal(row.kind, x))
    for site in stack.sites.values():
        if site.tie is None:
            found.setdefault(site.net, []).append(Terminal("gate", site.x, site.y))
    for pin in pins:
        found.setdefault(pin, []).append(Terminal("pin"))
    return [Net(name, tuple(terminals)) for name, terminals in sorted(found.items())]


def _number(y):
    """Row track number of a height on a track, else None."""
    number, rest = divmod(y - tech.TRACK_OFFSET, tech.TRACK_PITCH)
    return None if rest else number


def _mcon_cuts(path):
    half = tech.RULES["ct.1"] // 2
    return [(via.x - half, via.y - half, via.x + half, via.y + half)
            for via in path.vias if via.kind == "mcon"]


def _pad(x, y, net, cell):
    """met1 with an mcon at one point, to join a met1 wire to li1 there."""
    return Path("met1", [(x, y)], net=net, cell=cell, axis="h").via("mcon", x, y)


# ----------------------------------------------------------------------------
# Parts of the search
# ----------------------------------------------------------------------------
@dataclass
class Part:
    """A net, or one side of a net split by a dogleg, routed on one trunk."""
    net: str
    terminals: list
    dogleg: int = None                 # x of the dogleg that joins the two sides
    partner: "Part" = None
    track: int = None                  # index into TRACKS once placed

    @property
    def key(self):
        side = "" if self.partner is None else (".left" if self.dogleg > self.left else ".right")
        return self.net + side

    @property
    def xs(self):
        found = [t.x for t in self.terminals if t.kind != "pin"]
        if self.dogleg is not None:
            found.append(self.dogleg)
        return found

    @property
    def left(self):
        return min(t.x for t in self.terminals if t.kind != "pin")


@dataclass
class Option:
    paths: list
    junctions: list                    # (x, track number j) of each mcon
    reserved: list                     # met1 pads of the pin's access points
    access: list                       # (x, track number j) of the access points
    pin: tuple = None                  # label place of a pin
    fills: list = field(default_factory=list)    # (layer, rect) closing same-net notches
    layer: str = None
    track: int = None

    def rects(self):
        for path in self.paths:
            for rect in path.rects():
                yield path.layer, rect
        yield from self.fills


class Channel:
    """Routes the signal nets of a placed stack on li1 and met1 in the channel.

    Columns with one net in both rows get their branch first (li1, or met1
    where the stack joined them). Pins are placed and their access points
    reserved next. Trunks then take tracks in left-edge order under the
    vertical constraint graph, each on li1 where it keeps li.3 and on met1
    otherwise, with a search that goes back where a later net finds no place.
    """

    def __init__(self, layout, stack, nets):
        self.layout = layout
        self.stack = stack
        self.cell = layout.name
        self.width = layout.width
        self.nets = self._validate(nets)
        self.pins = {}
        self.steps = 0
        self.deepest = None
        self.deepest_index = -1

    # ------------------------------------------------------------------------
    # Input
    # ------------------------------------------------------------------------
    def _validate(self, nets):
        columns = {kind: dict(row.columns) for kind, row in (("n", self.stack.n),
                                                               ("p", self.stack.p))}
        sites = {(site.x, site.y): site.net for site in self.stack.sites.values()}
        names = set()
        for net in nets:
            if net.name in names:
                raise LayoutError(f"{self.cell}: net {net.name} is listed twice")
            names.add(net.name)
            if net.name in SUPPLIES:
                raise LayoutError(f"{self.cell}: net {net.name} is a supply, which the "
                                  f"channel does not route")
            seen = set()
            for terminal in net.terminals:
                if terminal in seen:
                    raise LayoutError(f"{self.cell}: net {net.name} names its {terminal} "
                                      f"twice")
                seen.add(terminal)
                if terminal.kind in ("n", "p"):
                    if columns[terminal.kind].get(terminal.x) != net.name:
                        raise LayoutError(f"{self.cell}: net {net.name} has no {terminal}")
                elif terminal.kind == "gate":
                    if sites.get((terminal.x, terminal.y)) != net.name:
                        raise LayoutError(f"{self.cell}: net {net.name} has no {terminal}")
                elif terminal.kind != "pin":
                    raise LayoutError(f"{self.cell}: net {net.name} has a terminal of "
                                      f"unknown kind {terminal.kind!r}")
            if len(net.terminals) < 2:
                raise LayoutError(f"{self.cell}: net {net.name} has one terminal, so there "
                                  f"is nothing to route")
            if sum(1 for t in net.terminals if t.kind == "pin") > 1:
                raise LayoutError(f"{self.cell}: net {net.name} names more than one pin")
        return sorted(nets, key=lambda net: net.name)

    # ------------------------------------------------------------------------
    # Constraint graph
    # ------------------------------------------------------------------------
    def _sides(self, part):
        """Terminals of a part that reach the channel from one row only."""
        through = self._through(part.net)
        return [t for t in part.terminals if t.kind in ("n", "p") and t.x not in through]

    def _through(self, net):
        found = [t for candidate in self.nets if candidate.name == net
                 for t in candidate.terminals]
        n = {t.x for t in found if t.kind == "n"}
        p = {t.x for t in found if t.kind == "p"}
        return n & p

    def constraint_graph(self, parts):
        """Edges (upper, lower) between parts whose one-row branches meet in a
        column, or whose gate contacts stand one over the other."""
        reach = 2 * HALF["li1"] + CLEAR["li1"]
        edges = set()
        sides = {part.key: self._sides(part) for part in parts}
        pads = {part.key: [t for t in part.terminals if t.kind == "gate"] for part in parts}
        passes = {gate.x for gate in self.stack.passes}
        for upper in parts:
            for lower in parts:
                if upper.net == lower.net:
                    continue
                for top in sides[upper.key]:
                    if top.kind != "p":
                        continue
                    for bottom in sides[lower.key]:
                        if bottom.kind == "n" and abs(top.x - bottom.x) < reach:
                            edges.add((upper.key, lower.key))
                # a pass gate's p contact stands over its n contact
                for top in pads[upper.key]:
                    for bottom in pads[lower.key]:
                        if top.x == bottom.x in passes and top.y > bottom.y:
                            edges.add((upper.key, lower.key))
        return edges

    @staticmethod
    def find_cycle(keys, edges):
        """Sorted keys of the first cycle found by depth-first search, or None."""
        below = {key: sorted(b for a, b in edges if a == key) for key in keys}
        state = {}

        # keys still open are exactly those on the current trail
        def visit(key, trail):
            state[key] = "open"
            for nxt in below[key]:
                if state.get(nxt) == "open":
                    return trail[trail.index(nxt):]
                if nxt not in state:
                    found = visit(nxt, trail + [nxt])
                    if found:
                        return found
            state[key] = "done"
            return None

        for key in sorted(keys):
            if key not in state:
                found = visit(key, [key])
                if found:
                    return sorted(set(found))
        return None

    def density(self):
        """Most nets whose terminal spans cover one x, and that x."""
        spans = []
        for net in self.nets:
            xs = [t.x for t in net.terminals if t.kind != "pin"]
            spans.append((min(xs), max(xs)))
        best = (0, 0)
        for x in sorted({x for span in spans for x in span}):
            count = sum(1 for low, high in spans if low <= x <= high)
            best = max(best, (count, -x))
        return best[0], -best[1]

    # ------------------------------------------------------------------------
    # Doglegs
    # ------------------------------------------------------------------------
    def _dogleg_places(self, low, high):
        """x where a dogleg between two terminals may run, nearest the middle first."""
        stack = self.stack
        columns = {x for row in (stack.n, stack.p) for x in row.column_positions}
        marks = sorted(columns | {x for row in (stack.n, stack.p) for x in row.gate_positions})
        # a column of supplies holds li1 only in its rows
        signal = {x for row in (stack.n, stack.p) for x, net in row.columns
                  if net not in SUPPLIES}
        places = set(marks) - signal
        for a, b in zip(marks, marks[1:]):
            places.add(tech.snap((a + b) / 2))
        index = 0
        while tech.column_x(index) < self.width:
            places.add(tech.column_x(index))
            index += 1
        middle = (low + high) / 2
        return sorted((x for x in places if low < x < high),
                      key=lambda x: (abs(x - middle), x))

    def _split(self, net):
        """Ways to split a net in a cycle into a left and a right part."""
        terminals = sorted(net.terminals)
        placed = sorted({t.x for t in terminals if t.kind != "pin"})
        for low, high in zip(placed, placed[1:]):
            for x in self._dogleg_places(low, high):
                left = [t for t in terminals if t.kind != "pin" and t.x < x]
                right = [t for t in terminals if t.kind != "pin" and t.x > x]
                pins = [t for t in terminals if t.kind == "pin"]
                a = Part(net.name, left + pins, dogleg=x)
                b = Part(net.name, right, dogleg=x)
                a.partner, b.partner = b, a
                yield a, b

    def _plans(self):
        """Sets of parts to route: whole nets, then nets split at doglegs."""
        parts = [Part(net.name, list(net.terminals)) for net in self.nets]
        keys = [part.key for part in parts]
        edges = self.constraint_graph(parts)
        cycle = self.find_cycle(keys, edges)
        if cycle is None:
            yield parts, edges
            return
        for name in cycle:
            net = next(n for n in self.nets if n.name == name)
            rest = [part for part in parts if part.net != name]
            for left, right in self._split(net):
                trial = rest + [left, right]
                edges = self.constraint_graph(trial)
                if self.find_cycle([p.key for p in trial], edges) is None:
                    yield trial, edges

    # ------------------------------------------------------------------------
    # Occupancy
    # ------------------------------------------------------------------------
    # Every shape, reserved pad and junction carries the index of the search
    # step that placed it (STATIC for the stack and the through branches), so
    # that a refused option names the steps that blocked it.

    def _occupancy(self):
        shapes = {"li1": [], "met1": [], "mcon": []}
        for rect in self.layout.rects:
            layer = rect.layer.split(".")[0]
            if rect.layer.endswith(".drawing") and layer in shapes:
                shapes[layer].append((rect.net, rect.box(), STATIC))
        return shapes

    def _least_branches(self):
        """Metal that each one-row column holds whatever its trunk's track."""
        found = {"li1": [], "met1": [], "mcon": []}
        for net in self.nets:
            for terminal in self._sides(Part(net.name, net.terminals)):
                if net.name not in self.stack.met1:
                    found["li1"].append((net.name, self.stack.least_branch(terminal.kind,
                                                                           terminal.x), STATIC))
                    continue
                y = TRACKS[0] if terminal.kind == "n" else TRACKS[-1]
                branch, _ = self._one_row(net.name, terminal, y)
                found["met1"] += [(net.name, rect, STATIC) for rect in branch.rects()]
                found["mcon"] += [(net.name, cut, STATIC) for cut in _mcon_cuts(branch)]
        return found

    def _one_row(self, net, terminal, y):
        """Branch from a one-row column's contacts to height y, and its layer.

        A net that the stack moved to met1 leaves the column at an mcon.
        """
        if net in self.stack.met1:
            start = self.stack.met1_end(terminal.kind, terminal.x)
            branch = Path("met1", [(terminal.x, start), (terminal.x, y)], net=net, cell=self.cell)
            return branch.via("mcon", terminal.x, start), "met1"
        start = self.stack.inner_contact(terminal.kind, terminal.x)
        return Path("li1", [(terminal.x, start), (terminal.x, y)], net=net, cell=self.cell), "li1"

    def _blockers(self, net, option):
        """Owners of what keeps an option out; empty where it fits."""
        found = set()
        notch = self._close_notches(net, option)
        if notch is not None:
            return notch
        for layer, rect in option.rects():
            if rect[0] < EDGE[layer] or rect[2] > self.width - EDGE[layer]:
                return {STATIC}
            found |= {owner for other, box, owner in self.shapes[layer]
                      if other != net and _gap(rect, box) < CLEAR[layer]}
            # the LEF takes a net's met1 as an obstruction, so no met1 may
            # come near an access pad, not even the pin's own
            if layer == "met1":
                found |= {owner for other, pad, owner in self.reserved
                          if _gap(rect, pad) < CLEAR["met1"]}
        # ct.2 holds between any two cuts, of one net or two
        cuts = sorted({cut for path in option.paths for cut in _mcon_cuts(path)})
        for index, cut in enumerate(cuts):
            if any(0 <= _gap(cut, other) < CLEAR["mcon"] for other in cuts[index + 1:]):
                return {STATIC}
            found |= {owner for other, box, owner in self.shapes["mcon"]
                      if box != cut and _gap(cut, box) < CLEAR["mcon"]}
        for pad in option.reserved:
            found |= {owner for other, box, owner in self.shapes["met1"]
                      if _gap(pad, box) < CLEAR["met1"]}

        # a junction blocks the neighbouring tracks of its column
        def clash(points, others):
            return {owner for x, track in points for other, other_x, other_track, owner in others
                    if other != net and abs(other_track - track) == 1
                    and abs(other_x - x) < JUNCTION_REACH}

        found |= clash(option.junctions, self.junctions + self.access)
        found |= clash(option.access, self.junctions)
        return found

    def _close_notches(self, net, option):
        """Fills a gap under the spacing between new metal and metal of its own net.

        A gap whose sides face each other along at least the layer's width is
        filled, which the joined shapes would otherwise leave as a notch. Any
        other gap can't be filled by a rectangle, so the option is refused,
        and the owners of the metal it meets are returned.
        """
        option.fills = []
        new = list(option.rects())
        for layer, rect in new:
            own = [(box, owner) for other, box, owner in self.shapes[layer] if other == net]
            own += [(r, None) for l, r in new if l == layer and r != rect]
            for box, owner in own:
                gap = _gap(rect, box)
                if not 0 < gap < CLEAR[layer]:
                    continue
                x0, x1 = max(rect[0], box[0]), min(rect[2], box[2])
                y0, y1 = max(rect[1], box[1]), min(rect[3], box[3])
                # a bridge narrower than the layer's width would leave a neck
                width = tech.WIDTH[layer]
                if x1 - x0 >= width:
                    fill = (x0, min(rect[3], box[3]), x1, max(rect[1], box[1]))
                elif y1 - y0 >= width:
                    fill = (min(rect[2], box[2]), y0, max(rect[0], box[0]), y1)
                else:
                    return {STATIC if owner is None else owner}
                if (layer, fill) not in option.fills:
                    option.fills.append((layer, fill))
        return None

    def _push(self, net, option, owner):
        mark = ({layer: len(items) for layer, items in self.shapes.items()},
                len(self.junctions), len(self.access), len(self.reserved))
        for layer, rect in option.rects():
            self.shapes[layer].append((net, rect, owner))
        for path in option.paths:
            for cut in _mcon_cuts(path):
                self.shapes["mcon"].append((net, cut, owner))
        self.reserved += [(net, pad, owner) for pad in option.reserved]
        self.junctions += [(net, x, track, owner) for x, track in option.junctions]
        self.access += [(net, x, track, owner) for x, track in option.access]
        return mark

    def _pop(self, mark):
        lengths, junctions, access, reserved = mark
        for layer, length in lengths.items():
            del self.shapes[layer][length:]
        del self.junctions[junctions:]
        del self.access[access:]
        del self.reserved[reserved:]

    # ------------------------------------------------------------------------
    # Options
    # ------------------------------------------------------------------------
    def _reach(self, part, x):
        """Heights that a part's metal holds at its terminal nearest x."""
        nearest = min((t for t in part.terminals if t.kind != "pin"),
                      key=lambda t: (abs(t.x - x), t))
        if nearest.kind == "gate":
            return nearest.y, nearest.y
        if nearest.x in self._through(part.net):
            return tech.N_ROW[0], tech.P_ROW[1]
        if nearest.kind == "n":
            return tech.N_ROW[0], self.stack.inner_contact("n", nearest.x)
        return self.stack.inner_contact("p", nearest.x), tech.P_ROW[1]

    def _pin_options(self, part):
        """Pin runs at the track x nearest the part, each over two or three tracks.

        Runs that meet the metal the part holds at that x come first, then
        runs clear of the heights of other nets' gate contacts beside that x,
        then two-track runs before three-track runs.
        """
        places = []
        index = 0
        while tech.column_x(index) < self.width:
            x = tech.column_x(index)
            if EDGE["li1"] <= x - HALF["li1"] and x + HALF["li1"] <= self.width - EDGE["li1"]:
                places.append(x)
            index += 1
        places.sort(key=lambda x: (min(abs(x - other) for other in part.xs), x))
        spans = [(low, low + step * tech.TRACK_PITCH) for step in (1, 2)
                 for low in PIN_TRACKS if low + step * tech.TRACK_PITCH <= PIN_TRACKS[-1]]
        reach = 2 * HALF["li1"] + CLEAR["li1"]
        for x in places[:PIN_PLACES]:
            bottom, top = self._reach(part, x)
            taken = {t.y for net in self.nets if net.name != part.net for t in net.terminals
                     if t.kind == "gate" and abs(t.x - x) < reach}

            def cost(span):
                away = max(bottom - span[1], span[0] - top, 0)
                return (away, len(set(span) & taken), span[1] - span[0], span)

            for low, high in sorted(spans, key=cost):
                run = Path("li1", [(x, low), (x, high)], net=part.net, cell=self.cell)
                pads = [(x - PAD_ALONG, y - PAD_ACROSS, x + PAD_ALONG, y + PAD_ACROSS)
                        for y in (low, high)]
                yield Option([run], [], pads, [(x, _number(low)), (x, _number(high))],
                             pin=(x, low, high))

    def _branch_x(self, net, x, y):
        jog = self.stack.jogs.get((net, x))
        if jog is not None and jog[1] < y < jog[2]:
            return jog[0]
        return x

    def _trunk_options(self, part):
        through = self._through(part.net)
        pin = self.pins.get(part.net) if any(t.kind == "pin" for t in part.terminals) else None
        partner = part.partner.track if part.partner is not None else None
        legs = LAYERS if partner is not None else ("li1",)
        for track in self._track_order(part):
            y = TRACKS[track]
            for layer in LAYERS:
                for gate_layer in (("li1",) if layer == "li1" else ("met1", "li1")):
                    for leg in legs:
                        option = self._realise(part, track, y, layer, gate_layer, through, pin,
                                               partner, leg)
                        if option is not None:
                            yield option

    def _track_order(self, part):
        """Tracks from the least vertical wire to the most, ties from the top."""
        def wire(track):
            y = TRACKS[track]
            length = 0
            for terminal in part.terminals:
                if terminal.kind == "gate":
                    length += abs(terminal.y - y)
                elif terminal.kind == "pin" and part.net in self.pins:
                    _, low, high = self.pins[part.net]
                    length += max(low - y, y - high, 0)
                elif terminal.kind in ("n", "p") and terminal.x not in self._through(part.net):
                    length += abs(self.stack.inner_contact(terminal.kind, terminal.x) - y)
            return length

        above = [self.placed[a].track for a, b in self.edges if b == part.key and a in self.placed]
        below = [self.placed[b].track for a, b in self.edges if a == part.key and b in self.placed]
        order = sorted(range(len(TRACKS)), key=lambda track: (wire(track), -track))
        return [t for t in order if all(t < other for other in above)
                and all(t > other for other in below)]

    def _realise(self, part, track, y, layer, gate_layer, through, pin, partner,
                 dogleg_layer="li1"):
        net = part.net
        paths = []
        junctions = []          # (x, layer of the metal met there)
        done_through = set()
        for terminal in part.terminals:
            if terminal.kind in ("n", "p") and terminal.x in through:
                if terminal.x in done_through:
                    continue
                done_through.add(terminal.x)
                joined = net in self.stack.met1
                junctions.append((self._branch_x(net, terminal.x, y),
                                  "met1" if joined else "li1"))
            elif terminal.kind in ("n", "p"):
                start = self.stack.inner_contact(terminal.kind, terminal.x)
                if net in self.stack.met1:
                    start = self.stack.met1_end(terminal.kind, terminal.x)
                if (terminal.kind == "n" and y <= start) or (terminal.kind == "p" and y >= start):
                    return None
                branch, met = self._one_row(net, terminal, y)
                paths.append(branch)
                junctions.append((terminal.x, met))
            elif terminal.kind == "gate":
                if terminal.y == y:
                    junctions.append((terminal.x, "li1"))
                    continue
                branch = Path(gate_layer, [(terminal.x, terminal.y), (terminal.x, y)], net=net,
                              cell=self.cell)
                if gate_layer == "met1":
                    branch.via("mcon", terminal.x, terminal.y)
                paths.append(branch)
                junctions.append((terminal.x, gate_layer))
            elif terminal.kind == "pin":
                if pin is None:
                    return None
                x, low, high = pin
                low, high = min(low, y), max(high, y)
                paths.append(Path("li1", [(x, low), (x, high)], net=net, cell=self.cell))
                junctions.append((x, "li1"))

        if part.dogleg is not None:
            other = None if partner is None else TRACKS[partner]
            if other is None or other == y:
                junctions.append((part.dogleg, layer))
            else:
                leg = Path(dogleg_layer, [(part.dogleg, other), (part.dogleg, y)], net=net,
                           cell=self.cell)
                if dogleg_layer != self.placed_layer[part.partner.key]:
                    leg.via("mcon", part.dogleg, other)
                    if dogleg_layer == "li1":
                        paths.append(_pad(part.dogleg, other, net, self.cell))
                paths.append(leg)
                junctions.append((part.dogleg, dogleg_layer))

        # trunk, with an mcon wherever it meets metal of the other layer; li1
        # junctions nearer than two cuts share one, with li1 between them
        junctions = sorted(set(junctions))
        if layer == "met1":
            kept = []
            for x, met in junctions:
                near = [k for k in kept if k[1] == "li1" and met == "li1"
                        and x - k[0] < JOINED_CUTS]
                if near:
                    paths.append(Path("li1", [(near[-1][0], y), (x, y)], net=net,
                                      cell=self.cell, axis="h"))
                    continue
                kept.append((x, met))
            junctions = kept
        xs = sorted({x for x, _ in junctions})
        if len(xs) > 1:
            trunk = Path(layer, [(xs[0], y), (xs[-1], y)], net=net, cell=self.cell, axis="h")
            for x, met in junctions:
                if met != layer:
                    trunk.via("mcon", x, y)
                    if met == "met1":
                        paths.append(_pad(x, y, net, self.cell))
            paths.append(trunk)
        elif len({met for _, met in junctions}) > 1:
            paths.append(_pad(xs[0], y, net, self.cell))

        found = set()
        for path in paths:
            for via in path.vias:
                if via.kind == "mcon" and _number(via.y) is not None:
                    found.add((via.x, _number(via.y)))
        return Option(paths, sorted(found), [], [], layer=layer, track=track)

    # ------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------
    def route(self):
        count, x = self.density()
        if count > len(TRACKS):
            raise LayoutError(f"{self.cell}: channel density {count} at x = {x} nm is over "
                              f"the {len(TRACKS)} tracks of the row")
        self._draw_through()
        base = self._occupancy()
        for layer, shapes in self._least_branches().items():
            base[layer] += shapes
        for parts, edges in self._plans():
            self.shapes = {layer: list(items) for layer, items in base.items()}
            self.junctions, self.access, self.reserved = [], [], []
            self.edges = edges
            self.placed, self.placed_layer, self.chosen, self.pins = {}, {}, {}, {}
            order = self._order(parts, edges)
            steps = [("pin", part) for part in order
                     if any(t.kind == "pin" for t in part.terminals)]
            steps += [("trunk", part) for part in order]
            self.index = {}
            for number, (what, part) in enumerate(steps):
                self.index[(what, part.key)] = number
            self.steps = 0
            if self._place(steps, 0) is None:
                self._draw()
                return self
        if self.deepest is not None:
            what, part = self.deepest
            if what == "pin":
                raise LayoutError(f"{self.cell}: no track reaches a pin for net {part.net}")
            raise LayoutError(f"{self.cell}: no track or layer routes net {part.net}")
        raise LayoutError(f"{self.cell}: no dogleg breaks the constraint cycle")

    def _order(self, parts, edges):
        """Left-edge order, each part after every part that must lie above it."""
        remaining = sorted(parts, key=lambda part: (part.left, part.key))
        order = []
        while remaining:
            done = {p.key for p in order}
            for part in remaining:
                if all(a in done for a, b in edges if b == part.key):
                    order.append(part)
                    remaining.remove(part)
                    break
            else:
                raise LayoutError(f"{self.cell}: constraint cycle left after doglegs")
        return order

    def _depends(self, what, part):
        """Earlier steps that decide which options a step has."""
        found = set()
        if what == "trunk":
            pin = self.index.get(("pin", part.key))
            if pin is not None:
                found.add(pin)
            if part.partner is not None and part.partner.key in self.placed:
                found.add(self.index[("trunk", part.partner.key)])
            for a, b in self.edges:
                other = a if b == part.key else b if a == part.key else None
                if other is not None and other in self.placed:
                    found.add(self.index[("trunk", other)])
        return found

    def _place(self, steps, number):
        """Places steps from number on; None when all fit, else the steps to revisit.

        A step that runs out of options hands back the earlier steps that
        blocked them, and the search jumps straight back to the latest of
        those (conflict-directed backjumping).
        """
        if number == len(steps):
            return None
        what, part = steps[number]
        conflict = self._depends(what, part)
        options = self._pin_options(part) if what == "pin" else self._trunk_options(part)
        for option in options:
            self.steps += 1
            if self.steps > SEARCH_LIMIT:
                raise LayoutError(f"{self.cell}: channel search stopped after {SEARCH_LIMIT} "
                                  f"placements at net {part.net}")
            blockers = self._blockers(part.net, option)
            if blockers:
                conflict |= blockers - {STATIC}
                continue
            mark = self._push(part.net, option, number)
            key = ("pin:" if what == "pin" else "") + part.key
            self.chosen[key] = option
            if what == "pin":
                self.pins[part.net] = option.pin
            else:
                part.track = option.track
                self.placed[part.key] = part
                self.placed_layer[part.key] = option.layer
            result = self._place(steps, number + 1)
            if result is None:
                return None
            self._pop(mark)
            del self.chosen[key]
            if what == "pin":
                del self.pins[part.net]
            else:
                part.track = None
                del self.placed[part.key]
                del self.placed_layer[part.key]
            if number not in result:
                return result
            conflict |= result - {number}
        if number >= self.deepest_index:
            self.deepest, self.deepest_index = (what, part), number
        return conflict

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------
    def _draw_through(self):
        for net in self.nets:
            for x in sorted(self._through(net.name)):
                if net.name in self.stack.met1:
                    self.stack.met1_join(self.layout, net.name, x)
                else:
                    self.stack.branch_path(net.name, x).draw(self.layout)
            if net.name in self.stack.met1:
                for terminal in self._sides(Part(net.name, net.terminals)):
                    self.stack.met1_stub(self.layout, net.name, terminal.kind, terminal.x)

    def _draw(self):
        for key in sorted(self.chosen):
            if key.startswith("pin:"):
                continue
            option = self.chosen[key]
            for path in option.paths:
                path.draw(self.layout)
            for layer, rect in option.fills:
                self.layout.add(f"{layer}.drawing", *rect, key.split(".")[0])
