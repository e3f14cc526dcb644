# ----------------------------------------------------------------------------
# taps.py  Tap distance of every diffusion in a placed block
# ----------------------------------------------------------------------------
"""Rows are flipped across their shared rails, and the nwell runs on along a
VPWR rail into the row across it. A p diffusion therefore counts the n taps of
its own row and of the row across its VPWR rail, and an n diffusion the p taps
of its own row and of the row across its VGND rail. Wells are taken as
continuous along a row, which holds once the row is filled."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

from huft import tech
from huft.rules import RuleError, _check_stream

LIMIT      = 15.0                      # um, every diffusion to a tap of its own well
TOLERANCE  = 0.1                       # nm, search precision of the farthest point
MAX_BOXES  = 200_000                   # open search boxes of one diffusion
LISTED     = 20                        # instances over the limit printed by name

LAYERS = {name: tech.LAYERS[f"{name}.drawing"] for name in ("diff", "tap", "nwell", "nsdm",
                                                             "psdm")}
MARKER = tech.LAYERS["areaid.standardc"]

# well of each shape kind, the tap kind that serves each diffusion and the
# instance orientations that each row orientation takes
WELL = {"p diffusion": "nwell", "n tap": "nwell", "n diffusion": "pwell", "p tap": "pwell"}
TAP_OF = {"p diffusion": "n tap", "n diffusion": "p tap"}
ROW_ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S")}
PLACEMENTS = ("PLACED", "FIXED", "FIRM", "COVER")

# statements and sections of a DEF that are read past
STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY", "TRACKS",
              "GCELLGRID", "COMPONENTMASKSHIFT"}
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS",
            "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS",
            "SCANCHAINS", "GROUPS"}
TOKEN = re.compile(r'"[^"]*"|[()]|[^\s()]+')


class TapError(ValueError):
    """An input that the check can't judge."""


# ----------------------------------------------------------------------------
# DEF input
# ----------------------------------------------------------------------------
@dataclass
class Row:
    name:   str
    index:  int
    x0:     float                      # nm
    y:      float
    orient: str
    width:  float
    line:   int

    @property
    def x1(self):
        return self.x0 + self.width

    def rail(self, well):
        """y of the rail that a well of this row lies against."""
        top = self.y + tech.ROW_HEIGHT
        if well == "nwell":
            return top if self.orient == "N" else self.y
        return self.y if self.orient == "N" else top


@dataclass
class Component:
    name:   str
    master: str
    x:      float                      # nm, lower left of the placed box
    y:      float
    orient: str
    line:   int


@dataclass
class Block:
    name:       str
    path:       Path
    die:        tuple
    rows:       list
    components: list


class Tokens:
    def __init__(self, path):
        self.path = path
        self.items = []
        for number, raw in enumerate(path.read_text().splitlines(), 1):
            for token in TOKEN.findall(raw):
                if token.startswith("#"):
                    break
                self.items.append((token, number))
        self.position = 0

    def more(self):
        return self.position < len(self.items)

    def line(self):
        index = min(self.position, len(self.items) - 1)
        return self.items[index][1] if self.items else 0

    def where(self, line=None):
        return f"{self.path}:{self.line() if line is None else line}"

    def next(self, what):
        if not self.more():
            raise TapError(f"{self.path}: file ends inside {what}")
        token, _ = self.items[self.position]
        self.position += 1
        return token

    def statement(self, what):
        """Tokens up to the next semicolon, and the line the statement starts on."""
        line = self.line()
        words = []
        while True:
            word = self.next(what)
            if word == ";":
                return words, line
            words.append(word)

    def peek(self):
        return self.items[self.position][0] if self.more() else None

    def skip_section(self, name):
        while True:
            if self.next(f"section {name}") == "END" and self.peek() == name:
                self.position += 1
                return


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TapError(f"{where}: {text!r} is not a number") from None


def _point(words, start, scale, where):
    if words[start:start + 1] != ["("] or words[start + 3:start + 4] != [")"]:
        raise TapError(f"{where}: expected ( x y ) at {' '.join(words[start:start + 4])!r}")
    return (_number(words[start + 1], where) * scale, _number(words[start + 2], where) * scale)


def _read_row(words, line, index, scale, tokens):
    where = tokens.where(line)
    if len(words) < 6:
        raise TapError(f"{where}: malformed ROW")
    name, site = words[1], words[2]
    x0, y = _number(words[3], where) * scale, _number(words[4], where) * scale
    orient = words[5]
    if site != tech.SITE:
        raise TapError(f"{where}: row {name} is on site {site}, not {tech.SITE}")
    if orient not in ROW_ORIENTS:
        raise TapError(f"{where}: row {name} has orientation {orient}, only N and FS are read")

    columns, step = 1, tech.SITE_WIDTH
    rest = words[6:]
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            raise TapError(f"{where}: malformed DO in row {name}")
        columns, rows = int(_number(rest[1], where)), int(_number(rest[3], where))
        if rows != 1:
            raise TapError(f"{where}: row {name} is {rows} rows tall, only single rows are read")
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            if len(rest) < 3:
                raise TapError(f"{where}: malformed STEP in row {name}")
            step = _number(rest[1], where) * scale
            rest = rest[3:]
    if rest and rest[0] != "+":
        raise TapError(f"{where}: unexpected {rest[0]!r} in row {name}")
    if columns < 1:
        raise TapError(f"{where}: row {name} holds no site")
    width = (columns - 1) * step + tech.SITE_WIDTH
    return Row(name, index, x0, y, orient, width, line)


def _read_component(words, line, scale, tokens):
    where = tokens.where(line)
    if len(words) < 3 or words[0] != "-":
        raise TapError(f"{where}: malformed component {' '.join(words)!r}")
    name, master = words[1], words[2]
    placed = None
    options = words[3:]
    index = 0
    while index < len(options):
        if options[index] != "+" or index + 1 >= len(options):
            raise TapError(f"{where}: malformed options of component {name}")
        key = options[index + 1]
        index += 2
        if key in PLACEMENTS:
            x, y = _point(options, index, scale, where)
            if index + 4 >= len(options):
                raise TapError(f"{where}: component {name} has no orientation")
            placed = (x, y, options[index + 4])
            index += 5
        elif key == "UNPLACED":
            raise TapError(f"{where}: component {name} is not placed")
        elif key in ("SOURCE", "WEIGHT", "EEQMASTER", "REGION"):
            index += 1
        elif key in ("HALO", "ROUTEHALO", "PROPERTY", "MASKSHIFT"):
            while index < len(options) and options[index] != "+":
                index += 1
        else:
            raise TapError(f"{where}: unknown option {key!r} of component {name}")
    if placed is None:
        raise TapError(f"{where}: component {name} has no placement")
    x, y, orient = placed
    if orient not in ("N", "FS", "FN", "S"):
        raise TapError(f"{where}: component {name} has orientation {orient}, only N, FS, FN "
                       f"and S are read")
    return Component(name, master, x, y, orient, line)


def _read_components(tokens, count_words, line, scale):
    if len(count_words) != 1:
        raise TapError(f"{tokens.where(line)}: malformed COMPONENTS count")
    count = int(_number(count_words[0], tokens.where(line)))
    components = []
    while True:
        if tokens.peek() == "END":
            end = tokens.line()
            tokens.next("COMPONENTS")
            if tokens.next("COMPONENTS") != "COMPONENTS":
                raise TapError(f"{tokens.where(end)}: malformed END COMPONENTS")
            break
        words, start = tokens.statement("section COMPONENTS")
        components.append(_read_component(words, start, scale, tokens))
    if len(components) != count:
        raise TapError(f"{tokens.where(line)}: COMPONENTS gives {count}, the section holds "
                       f"{len(components)}")
    return components


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such file")
    tokens = Tokens(path)
    name, scale, die, rows, components = path.stem, None, None, [], None

    while tokens.more():
        line = tokens.line()
        word = tokens.next("the design")
        if word == "END":
            if tokens.next("END DESIGN") != "DESIGN":
                raise TapError(f"{tokens.where(line)}: END of an unknown section")
            break
        if word in SECTIONS:
            tokens.skip_section(word)
            continue
        if word == "BEGINEXT":
            while tokens.next("BEGINEXT") != "ENDEXT":
                pass
            continue
        words, _ = tokens.statement(word)
        where = tokens.where(line)
        if word == "UNITS":
            if len(words) != 3 or words[:2] != ["DISTANCE", "MICRONS"]:
                raise TapError(f"{where}: malformed UNITS")
            scale = 1000 / _number(words[2], where)
        elif word in ("DIEAREA", "ROW", "COMPONENTS") and scale is None:
            raise TapError(f"{where}: {word} before UNITS DISTANCE MICRONS")
        elif word == "DIEAREA":
            corners = [_point(words, index, scale, where) for index in range(0, len(words), 4)]
            if len(corners) < 2:
                raise TapError(f"{where}: malformed DIEAREA")
            xs, ys = [x for x, _ in corners], [y for _, y in corners]
            die = (min(xs), min(ys), max(xs), max(ys))
        elif word == "ROW":
            rows.append(_read_row([word] + words, line, len(rows), scale, tokens))
        elif word == "COMPONENTS":
            components = _read_components(tokens, words, line, scale)
        elif word == "DESIGN":
            if len(words) != 1:
                raise TapError(f"{where}: malformed DESIGN")
            name = words[0]
        elif word not in STATEMENTS:
            raise TapError(f"{where}: unknown statement {word!r}")

    for missing, found in (("UNITS DISTANCE MICRONS", scale), ("DIEAREA", die),
                           ("ROW", rows), ("COMPONENTS", components)):
        if not found:
            raise TapError(f"{path}: no {missing}")
    for row in rows:
        if (row.x0 < die[0] or row.x1 > die[2] or row.y < die[1]
                or row.y + tech.ROW_HEIGHT > die[3]):
            raise TapError(f"{path}:{row.line}: row {row.name} lies outside DIEAREA")
    return Block(name, path, die, rows, components)


# ----------------------------------------------------------------------------
# Cell shapes from GDS
# ----------------------------------------------------------------------------
@dataclass
class Master:
    name:   str
    width:  float                      # nm
    height: float
    shapes: list = field(default_factory=list)     # (kind, (x0, y0, x1, y1)) in nm


def _to_nm(polygon, scale):
    return [(round(x * scale, 3), round(y * scale, 3)) for x, y in polygon.points]


def rectangles(points, where):
    """A Manhattan polygon cut into rectangles along its vertex x."""
    edges = list(zip(points, points[1:] + points[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise TapError(f"{where}: polygon is not Manhattan")
    horizontal = [(min(a[0], b[0]), max(a[0], b[0]), a[1]) for a, b in edges
                  if a[1] == b[1] and a[0] != b[0]]
    xs = sorted({x for x, _ in points})
    boxes = []
    for left, right in zip(xs, xs[1:]):
        middle = (left + right) / 2
        ys = sorted(y for start, end, y in horizontal if start < middle < end)
        for low, high in zip(ys[0::2], ys[1::2]):
            boxes.append((left, low, right, high))
    return boxes


def _covered(box, cover):
    """Fraction of a box that a list of polygons covers."""
    if not cover:
        return 0.0
    x0, y0, x1, y1 = box
    piece = gdstk.rectangle((x0, y0), (x1, y1))
    area = sum(p.area() for p in gdstk.boolean(piece, cover, "and", precision=1e-3))
    return area / piece.area()


def _kind(layer, box, layers, where):
    inside = {}
    for name in ("nwell", "nsdm", "psdm"):
        fraction = _covered(box, layers[name])
        if 1e-9 < fraction < 1 - 1e-9:
            raise TapError(f"{where}: {layer} at {_um_box(box)} um lies partly in {name}")
        inside[name] = fraction > 0.5
    well, nsdm, psdm = inside["nwell"], inside["nsdm"], inside["psdm"]
    if layer == "diff" and well and psdm and not nsdm:
        return "p diffusion"
    if layer == "diff" and not well and nsdm and not psdm:
        return "n diffusion"
    if layer == "tap" and well and nsdm and not psdm:
        return "n tap"
    if layer == "tap" and not well and psdm and not nsdm:
        return "p tap"
    found = ", ".join(name for name in ("nwell", "nsdm", "psdm") if inside[name])
    found = found or "no well or implant"
    what = "diffusion" if layer == "diff" else "tap"
    raise TapError(f"{where}: {layer} at {_um_box(box)} um lies in {found}, which makes it "
                   f"neither an n nor a p {what}")


def _um_box(box):
    return "({:.3f}, {:.3f}, {:.3f}, {:.3f})".format(*(value / 1000 for value in box))


def load_master(gds_dir, name):
    path = Path(gds_dir) / f"{name}.gds"
    if not path.is_file():
        raise TapError(f"{name}: no GDS at {path}")
    try:
        _check_stream(path, path.read_bytes())
        library = gdstk.read_gds(str(path))
    except RuleError as error:
        raise TapError(str(error)) from None
    except Exception as error:
        raise TapError(f"{path}: gdstk can't read it ({error})") from None
    tops = library.top_level()
    if [cell.name for cell in tops] != [name]:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise TapError(f"{path}: needs one top cell {name}, found {found}")
    cell = tops[0]
    scale = library.unit / 1e-9
    where = f"{path}: {name}"

    markers = cell.get_polygons(layer=MARKER[0], datatype=MARKER[1])
    if len(markers) != 1:
        raise TapError(f"{where}: needs one areaid.standardc boundary, found {len(markers)}")
    boxes = rectangles(_to_nm(markers[0], scale), where)
    if len(boxes) != 1 or boxes[0][:2] != (0, 0):
        raise TapError(f"{where}: boundary is not a rectangle from the origin")
    width, height = boxes[0][2:]
    if height != tech.ROW_HEIGHT or width % tech.SITE_WIDTH or width <= 0:
        raise TapError(f"{where}: boundary {width / 1000:.3f} x {height / 1000:.3f} um is not "
                       f"whole sites of {tech.SITE}")

    layers = {name: [] for name in LAYERS}
    for layer, (number, datatype) in LAYERS.items():
        for polygon in cell.get_polygons(layer=number, datatype=datatype):
            layers[layer].append(gdstk.Polygon(_to_nm(polygon, scale)))

    # Every nwell must join the one along the VPWR rail, because only that
    # well is tied by the taps that the rows share.
    for polygon in layers["nwell"]:
        if polygon.bounding_box()[1][1] < height:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            raise TapError(f"{where}: nwell at {_um_box((x0, y0, x1, y1))} um does not reach "
                           f"the VPWR side")

    master = Master(name, width, height)
    for layer in ("diff", "tap"):
        for polygon in layers[layer]:
            for box in rectangles([tuple(p) for p in polygon.points.tolist()], where):
                master.shapes.append((_kind(layer, box, layers, where), box))
    return master


def place(box, master, component):
    x0, y0, x1, y1 = box
    x, y, width, height = component.x, component.y, master.width, master.height
    if component.orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if component.orient in ("FS", "S"):
        y0, y1 = height - y1, height - y0
    return (x + x0, y + y0, x + x1, y + y1)


# ----------------------------------------------------------------------------
# Farthest point from the nearest tap
# ----------------------------------------------------------------------------
def _distances(points, taps):
    """Distance from each point (m, 2) to each tap box (k, 4), shape (m, k)."""
    px, py = points[:, 0, None], points[:, 1, None]
    dx = np.maximum(np.maximum(taps[None, :, 0] - px, px - taps[None, :, 2]), 0)
    dy = np.maximum(np.maximum(taps[None, :, 1] - py, py - taps[None, :, 3]), 0)
    return np.hypot(dx, dy)


def _upper(boxes, taps):
    # Distance to a box is convex, so over a search box it peaks at a corner.
    corners = np.stack([boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [0, 3]],
                        boxes[:, [2, 3]]], axis=1).reshape(-1, 2)
    far = _distances(corners, taps).reshape(len(boxes), 4, len(taps)).max(axis=1)
    return far.min(axis=1)


def farthest(box, taps, tolerance=TOLERANCE):
    """Greatest distance from a point of box to its nearest tap, found by branch
    and bound. Returns (upper bound, point), the bound never under the true
    figure and at most tolerance over it."""
    x0, y0, x1, y1 = box
    if len(taps) == 0:
        return math.inf, (x0, y0)
    taps = np.asarray(taps, dtype=float).reshape(-1, 4)

    # corners and centre first
    points = np.array([(x0, y0), (x1, y0), (x0, y1), (x1, y1), ((x0 + x1) / 2, (y0 + y1) / 2)])
    nearest = _distances(points, taps).min(axis=1)
    best = float(nearest.max())
    point = tuple(points[int(nearest.argmax())])

    boxes = np.array([box], dtype=float)
    closed = -math.inf
    while len(boxes):
        upper = _upper(boxes, taps)
        undecided = upper > best + tolerance
        if not undecided.all():
            closed = max(closed, float(upper[~undecided].max()))
        boxes = boxes[undecided]
        if len(boxes) > MAX_BOXES:
            raise TapError(f"search around {_um_box(box)} um holds {len(boxes)} boxes")
        if not len(boxes):
            break

        # halve each box across its longer side
        wide = (boxes[:, 2] - boxes[:, 0]) >= (boxes[:, 3] - boxes[:, 1])
        middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
        middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
        first, second = boxes.copy(), boxes.copy()
        first[wide, 2] = second[wide, 0] = middle_x[wide]
        first[~wide, 3] = second[~wide, 1] = middle_y[~wide]
        boxes = np.concatenate([first, second])

        centres = np.column_stack([(boxes[:, 0] + boxes[:, 2]) / 2,
                                   (boxes[:, 1] + boxes[:, 3]) / 2])
        nearest = _distances(centres, taps).min(axis=1)
        if nearest.max() > best:
            best = float(nearest.max())
            point = tuple(centres[int(nearest.argmax())])
    return max(best, closed), point


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------
@dataclass
class Finding:
    distance: float                    # nm, upper bound
    instance: str
    master:   str
    kind:     str
    row:      Row
    point:    tuple


@dataclass
class Result:
    block:     str
    limit:     float                   # um
    findings:  list                    # one for each diffusion, in DEF order
    taps:      int                     # instances with a tap

    @property
    def worst(self):
        worst = self.findings[0]
        for finding in self.findings[1:]:
            if finding.distance > worst.distance:
                worst = finding
        return worst

    @property
    def by_instance(self):
        """Worst finding of each instance."""
        held = {}
        for finding in self.findings:
            if (finding.instance not in held
                    or finding.distance > held[finding.instance].distance):
                held[finding.instance] = finding
        return held

    @property
    def over(self):
        over = [f for f in self.by_instance.values() if f.distance > self.limit * 1000]
        return sorted(over, key=lambda finding: -finding.distance)

    @property
    def passed(self):
        return self.worst.distance <= self.limit * 1000


def _row_of(block, component, master):
    for row in block.rows:
        if (row.y == component.y and row.x0 <= component.x
                and component.x + master.width <= row.x1):
            if component.orient not in ROW_ORIENTS[row.orient]:
                raise TapError(f"{block.path}:{component.line}: {component.name} is placed "
                               f"{component.orient} on row {row.name}, which is "
                               f"{row.orient}")
            return row
    raise TapError(f"{block.path}:{component.line}: {component.name} lies on no row")


def _partners(rows, row, well):
    """Rows that share a well with row, row itself included."""
    rail = row.rail(well)
    return [other for other in rows
            if other.rail(well) == rail and other.x0 < row.x1 and row.x0 < other.x1]


def check(def_path, gds_dir, limit=LIMIT):
    block = read_def(def_path)
    masters = {}
    for component in block.components:
        if component.master not in masters:
            masters[component.master] = load_master(gds_dir, component.master)

    # placed shapes by row
    taps = {(row.index, kind): [] for row in block.rows for kind in ("n tap", "p tap")}
    diffusions, tapped = [], set()
    for component in block.components:
        master = masters[component.master]
        if not master.shapes:
            continue
        row = _row_of(block, component, master)
        for kind, box in master.shapes:
            placed = place(box, master, component)
            if kind in TAP_OF.values():
                taps[row.index, kind].append(placed)
                tapped.add(component.name)
            else:
                diffusions.append((component, kind, row, placed))
    if not diffusions:
        raise TapError(f"{block.path}: no diffusion to judge")

    reach = {}
    for row in block.rows:
        for kind, tap in TAP_OF.items():
            boxes = [box for other in _partners(block.rows, row, WELL[kind])
                     for box in taps[other.index, tap]]
            reach[row.index, kind] = np.array(boxes, dtype=float).reshape(-1, 4)

    findings = []
    for component, kind, row, box in diffusions:
        distance, point = farthest(box, reach[row.index, kind])
        findings.append(Finding(distance, component.name, component.master, kind, row, point))
    return Result(block.name, limit, findings, len(tapped))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _figure(distance):
    # Round up to the nanometre, so that a distance over the limit never
    # prints as the limit itself.
    if math.isinf(distance):
        return "no tap"
    return f"{math.ceil(distance - 1e-6) / 1000:.3f} um"


def _where(finding, limit):
    row, x = finding.row, finding.point[0]
    if x - row.x0 <= 2 * limit * 1000:
        return f"{row.name} start"
    if row.x1 - x <= 2 * limit * 1000:
        return f"{row.name} end"
    return f"{row.name} at {(x - row.x0) / 1000:.3f} um"


def _describe(finding, limit):
    return (f"{finding.instance}, {finding.master}, {finding.kind}, "
            f"{_where(finding, limit)}")


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def report(result):
    lines = [f"over {_figure(f.distance)} ({_describe(f, result.limit)})"
             for f in result.over[:LISTED]]
    if len(result.over) > LISTED:
        lines.append(f"over the limit: {_count(len(result.over) - LISTED, 'more instance')}")
    lines.append(f"taps {result.block}: worst {_figure(result.worst.distance)} "
                 f"({_describe(result.worst, result.limit)}), limit {result.limit:g} um, "
                 f"{_count(len(result.by_instance), 'instance')}, {_count(result.taps, 'tap')}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m huft.flow.taps",
        description="Distance from every diffusion of a placed block to a tap of its well")
    parser.add_argument("--def", dest="def_path", required=True, metavar="BLOCK.def")
    parser.add_argument("--gds", required=True, metavar="DIR")
    parser.add_argument("--limit", type=float, default=LIMIT, metavar="UM")
    args = parser.parse_args(argv)
    try:
        result = check(args.def_path, args.gds, args.limit)
    except (TapError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(result)))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
