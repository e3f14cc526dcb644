# ----------------------------------------------------------------------------
# rules.py  Own measurement of licon.9 on built cells
# ----------------------------------------------------------------------------
"""Neither DRC deck run by sign-off judges licon.9, so it is measured here."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import gdstk

from huft import tech

RULE       = "licon.9"
LIMIT      = tech.RULES[RULE]              # nm
LAYERS     = {name: tech.LAYERS[f"{name}.drawing"]
              for name in ("licon1", "poly", "diff", "tap", "psdm")}

GDS_HEADER = b"\x00\x06\x00\x02"          # HEADER record, the first of every stream
GDS_ENDLIB = 0x04                          # record type that closes the library


class RuleError(ValueError):
    """A file that can't be measured."""


@dataclass(frozen=True)
class Spacing:
    centre: tuple          # licon centre (nm)
    squared: Fraction      # least squared distance to psdm (nm2)

    @property
    def distance(self):
        return math.sqrt(self.squared)


@dataclass
class CellResult:
    path:       Path
    cell:       str
    licons:     int = 0                    # poly licons measured
    nearest:    Spacing | None = None
    violations: list = field(default_factory=list)

    @property
    def least(self):
        return None if self.nearest is None else self.nearest.distance

    @property
    def passed(self):
        return not self.violations


# ----------------------------------------------------------------------------
# Polygon geometry, integer nm
# ----------------------------------------------------------------------------
def _edges(polygon):
    return list(zip(polygon, polygon[1:] + polygon[:1]))


def _box(polygon):
    xs = [x for x, _ in polygon]
    ys = [y for _, y in polygon]
    return min(xs), min(ys), max(xs), max(ys)


def _boxes_meet(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def _manhattan(polygon):
    return all(a[0] == b[0] or a[1] == b[1] for a, b in _edges(polygon))


def _turn(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def _on_segment(point, a, b):
    return (_turn(a, b, point) == 0
            and min(a[0], b[0]) <= point[0] <= max(a[0], b[0])
            and min(a[1], b[1]) <= point[1] <= max(a[1], b[1]))


def _segments_meet(a, b, c, d):
    first, second = _turn(c, d, a), _turn(c, d, b)
    third, fourth = _turn(a, b, c), _turn(a, b, d)
    if first * second < 0 and third * fourth < 0:
        return True
    return (_on_segment(a, c, d) or _on_segment(b, c, d)
            or _on_segment(c, a, b) or _on_segment(d, a, b))


def _contains(polygon, point):
    """True for a point inside the polygon or on its boundary."""
    x, y = point
    inside = False
    for a, b in _edges(polygon):
        if _on_segment(point, a, b):
            return True
        if (a[1] > y) != (b[1] > y):
            crossing = a[0] + Fraction((y - a[1]) * (b[0] - a[0]), b[1] - a[1])
            if x < crossing:
                inside = not inside
    return inside


def _point_to_segment(point, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    px, py = point[0] - a[0], point[1] - a[1]
    length = dx * dx + dy * dy
    dot = px * dx + py * dy
    if length == 0 or dot <= 0:
        return Fraction(px * px + py * py)
    if dot >= length:
        qx, qy = point[0] - b[0], point[1] - b[1]
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def squared_distance(first, second):
    """Exact squared Euclidean distance between two polygons, 0 where they meet."""
    for a, b in _edges(first):
        for c, d in _edges(second):
            if _segments_meet(a, b, c, d):
                return Fraction(0)
    if _contains(second, first[0]) or _contains(first, second[0]):
        return Fraction(0)
    return min(_point_to_segment(point, a, b)
               for one, other in ((first, second), (second, first))
               for point in one for a, b in _edges(other))


def _poly_cover(licon, polys):
    """Whether poly covers some of the licon, and whether it leaves some bare."""
    x0, y0, x1, y1 = _box(licon)
    shapes = [licon, *polys]
    xs = sorted({x for polygon in shapes for x, _ in polygon if x0 <= x <= x1})
    ys = sorted({y for polygon in shapes for _, y in polygon if y0 <= y <= y1})
    covered = bare = False

    # Every edge is Manhattan and lies on one of these grid lines, so the
    # centre of a grid box is never on an edge and decides the whole box.
    for left, right in zip(xs, xs[1:]):
        for low, high in zip(ys, ys[1:]):
            centre = (Fraction(left + right, 2), Fraction(low + high, 2))
            if not _contains(licon, centre):
                continue
            if any(_contains(poly, centre) for poly in polys):
                covered = True
            else:
                bare = True
    return covered, bare


def _centre(polygon):
    x0, y0, x1, y1 = _box(polygon)
    return (x0 + x1) / 2, (y0 + y1) / 2


# ----------------------------------------------------------------------------
# GDS input
# ----------------------------------------------------------------------------
def _check_stream(path, data):
    # Walk the records before gdstk reads the file, because gdstk skips a
    # record type it does not know with only a warning on stderr.
    if data[:4] != GDS_HEADER:
        raise RuleError(f"{path}: not a GDSII stream (no HEADER record)")
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4 or length % 2 or offset + length > len(data):
            raise RuleError(f"{path}: broken GDSII record at byte {offset}")
        if data[offset + 2] == GDS_ENDLIB:
            if any(data[offset + length:]):
                raise RuleError(f"{path}: data after ENDLIB at byte {offset + length}")
            return
        offset += length
    raise RuleError(f"{path}: GDSII stream ends without ENDLIB")


def _to_nm(points, scale, where):
    polygon = []
    for x, y in points:
        point = []
        for value in (x * scale, y * scale):
            whole = round(value)
            if abs(value - whole) > 1e-3 or whole % tech.GRID:
                raise RuleError(f"{where} point ({x * scale:.3f}, {y * scale:.3f}) nm is "
                                f"off the {tech.GRID} nm grid")
            point.append(int(whole))
        polygon.append(tuple(point))
    return polygon


def load(path):
    """Top cell name and its flattened shapes on the licon.9 layers, in nm."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RuleError(f"{path}: can't be read ({error.strerror})") from error
    _check_stream(path, data)
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError(f"{path}: gdstk can't read it ({error})") from error

    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")
    top = tops[0]

    # flattened shapes by layer
    scale = library.unit / 1e-9
    by_number = {number: name for name, number in LAYERS.items()}
    shapes = {name: [] for name in LAYERS}
    for polygon in top.get_polygons():
        name = by_number.get((polygon.layer, polygon.datatype))
        if name is not None:
            where = f"{path}: {top.name}: {name}.drawing"
            shapes[name].append(_to_nm(polygon.points, scale, where))
    return top.name, shapes


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def _um(value):
    return f"{value / 1000:.3f}" if value == int(value) else f"{value / 1000:.4f}"


def _is_poly_licon(licon, shapes, where):
    box = _box(licon)
    polys = [poly for poly in shapes["poly"] if _boxes_meet(box, _box(poly))]
    centre = "({}, {}) um".format(*(_um(value) for value in _centre(licon)))
    for polygon in (licon, *polys):
        if not _manhattan(polygon):
            raise RuleError(f"{where}: licon at {centre} meets a polygon that is not Manhattan")

    covered, bare = _poly_cover(licon, polys)
    if covered and bare:
        raise RuleError(f"{where}: licon at {centre} lies partly on poly, so it is "
                        f"neither a poly licon nor off poly")
    if not covered:
        return False

    return not any(squared_distance(licon, other) == 0
                   for name in ("diff", "tap") for other in shapes[name]
                   if _boxes_meet(box, _box(other)))


def measure(path):
    """The least poly licon to psdm distance of the file's top cell, and every
    poly licon closer than the limit."""
    path = Path(path)
    cell, shapes = load(path)
    result = CellResult(path, cell)
    for licon in shapes["licon1"]:
        if not _is_poly_licon(licon, shapes, f"{path}: {cell}"):
            continue
        result.licons += 1
        if not shapes["psdm"]:
            continue
        spacing = Spacing(_centre(licon),
                          min(squared_distance(licon, psdm) for psdm in shapes["psdm"]))
        if result.nearest is None or spacing.squared < result.nearest.squared:
            result.nearest = spacing
        if spacing.squared < LIMIT * LIMIT:
            result.violations.append(spacing)
    result.violations.sort(key=lambda spacing: (spacing.squared, spacing.centre))
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def _shown(spacing):
    # Round distances down to the nanometre, so that a failing one never
    # prints as the limit itself.
    squared = spacing.squared
    return f"{math.isqrt(squared.numerator // squared.denominator) / 1000:.3f}"


def _count(licons):
    return f"{licons} poly licon" + ("" if licons == 1 else "s")


def report(result):
    cell = result.cell
    if not result.licons:
        return [f"pass {cell}: no poly licon"]
    if result.nearest is None:
        return [f"pass {cell}: {_count(result.licons)}, no psdm"]
    least = f"least poly licon to psdm {_shown(result.nearest)} um"
    if result.passed:
        return [f"pass {cell}: {least}"]
    lines = [f"FAIL {cell}: {least}, {len(result.violations)} of {_count(result.licons)} "
             f"under {_um(LIMIT)} um"]
    for spacing in result.violations:
        x, y = (_um(value) for value in spacing.centre)
        lines.append(f"    licon at ({x}, {y}) um: {_shown(spacing)} um from psdm")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m huft.rules",
        description=f"Measures {RULE} (poly licon spacing to psdm) on cell GDS files.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    args = parser.parse_args(argv)

    status = 0
    for path in args.files:
        try:
            result = measure(path)
        except RuleError as error:
            print(f"{RULE}: {error}", file=sys.stderr)
            status = 1
            continue
        for line in report(result):
            print(line)
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
