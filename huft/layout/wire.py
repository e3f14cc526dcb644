# ----------------------------------------------------------------------------
# wire.py  Centre-line wire paths for cell layout
# ----------------------------------------------------------------------------
from huft import tech
from huft.layout.shapes import LayoutError


class Via:
    __slots__ = ("kind", "x", "y")

    def __init__(self, kind, x, y):
        if kind not in tech.CUTS:
            raise LayoutError(f"unknown cut {kind}")
        self.kind, self.x, self.y = kind, int(x), int(y)


class Path:
    """A Manhattan wire on one layer through points, with a width per segment.

    Vias on the path widen it to their enclosure, short notches between wider
    parts are filled, and the result is a list of rectangles.
    """

    def __init__(self, layer, points, widths=None, net=None, cell="", axis="v"):
        if layer not in tech.WIDTH:
            raise LayoutError(f"{cell}: no wire rules for layer {layer}")
        self.layer = layer
        self.net = net
        self.cell = cell
        self.axis = axis
        self.vias = []
        points = [(int(x), int(y)) for x, y in points]
        if not points:
            raise LayoutError(f"{cell}: wire on {layer} has no points")
        count = max(len(points) - 1, 1)
        if widths is None:
            widths = tech.WIDTH[layer]
        if isinstance(widths, int):
            widths = [widths] * count
        widths = [int(w) for w in widths]
        if len(widths) != count:
            raise LayoutError(f"{cell}: wire on {layer} has {len(points) - 1} segments "
                              f"and {len(widths)} widths")
        for width in widths:
            if width < tech.WIDTH[layer]:
                raise LayoutError(f"{cell}: {layer} wire width {width} nm is under the "
                                  f"minimum {tech.WIDTH[layer]} nm")
            if width % (2 * tech.GRID):
                raise LayoutError(f"{cell}: {layer} wire width {width} nm has no centre "
                                  f"line on the {tech.GRID} nm grid")
        self.points, self.widths = self._normalise(points, widths)

    # ------------------------------------------------------------------------
    # Point list clean-up
    # ------------------------------------------------------------------------
    def _normalise(self, points, widths):
        if len(points) == 1:
            return points, widths
        kept_points = [points[0]]
        kept_widths = []
        for (x0, y0), (x1, y1), width in zip(points, points[1:], widths):
            if (x0, y0) == (x1, y1):
                continue
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.cell}: {self.layer} segment ({x0}, {y0}) to "
                                  f"({x1}, {y1}) is not horizontal or vertical")
            kept_points.append((x1, y1))
            kept_widths.append(width)
        if len(kept_points) == 1:
            return kept_points, [widths[0]]

        # merge collinear runs of one width, refuse reversals
        merged_points = [kept_points[0], kept_points[1]]
        merged_widths = [kept_widths[0]]
        for point, width in zip(kept_points[2:], kept_widths[1:]):
            a, b = merged_points[-2], merged_points[-1]
            before = _direction(a, b)
            after = _direction(b, point)
            if before[0] == -after[0] and before[1] == -after[1]:
                raise LayoutError(f"{self.cell}: {self.layer} wire reverses on itself "
                                  f"at ({b[0]}, {b[1]})")
            if before == after and width == merged_widths[-1]:
                merged_points[-1] = point
            else:
                merged_points.append(point)
                merged_widths.append(width)
        return merged_points, merged_widths

    # ------------------------------------------------------------------------
    # Vias
    # ------------------------------------------------------------------------
    def via(self, kind, x, y):
        enclose = tech.CUTS.get(kind, {}).get("enclose", {})
        if self.layer not in enclose:
            raise LayoutError(f"{self.cell}: a {kind} cut does not land on {self.layer}")
        if self._locate(int(x), int(y)) is None:
            raise LayoutError(f"{self.cell}: {kind} at ({x}, {y}) is not on the "
                              f"{self.layer} wire")
        self.vias.append(Via(kind, x, y))
        return self

    def _locate(self, x, y):
        """Segment index and along-coordinate of a point on the path, or None."""
        if len(self.points) == 1:
            return (0, None) if (x, y) == self.points[0] else None
        for index, (a, b) in enumerate(zip(self.points, self.points[1:])):
            if a[0] == b[0] == x and min(a[1], b[1]) <= y <= max(a[1], b[1]):
                return index, y
            if a[1] == b[1] == y and min(a[0], b[0]) <= x <= max(a[0], b[0]):
                return index, x
        return None

    def _pad(self, via, axis):
        """Half sizes of a via's pad across and along an axis."""
        cut = tech.CUTS[via.kind]
        around, along = cut["enclose"][self.layer]
        size = cut["size"]
        if axis is None:
            return size // 2 + along, size // 2 + along
        return size // 2 + around, size // 2 + along

    # ------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------
    def rects(self):
        if len(self.points) == 1:
            return self._point_rects()
        rects = []
        last = len(self.points) - 2
        for index, (a, b) in enumerate(zip(self.points, self.points[1:])):
            horizontal = a[1] == b[1]
            along0, along1 = (a[0], b[0]) if horizontal else (a[1], b[1])
            step = 1 if along1 > along0 else -1
            width = self.widths[index]
            centre = a[1] if horizontal else a[0]

            # ends reach over the joint to the far edge of the neighbour
            start_ext = width // 2 if index == 0 else self.widths[index - 1] // 2
            end_ext = width // 2 if index == last else self.widths[index + 1] // 2
            if index > 0 and _direction(self.points[index - 1], a) == _direction(a, b):
                start_ext = 0
            if index < last and _direction(b, self.points[index + 2]) == _direction(a, b):
                end_ext = 0
            low, high = sorted((along0 - step * start_ext, along1 + step * end_ext))
            pieces = [(low, high, width // 2)]

            for via in self.vias:
                where = self._locate(via.x, via.y)
                if where is None or where[0] != index:
                    continue
                at_vertex = (via.x, via.y) in (a, b) and (
                    ((via.x, via.y) == a and index > 0) or ((via.x, via.y) == b and index < last))
                across, along = self._pad(via, None if at_vertex else "h" if horizontal else "v")
                pieces.append((where[1] - along, where[1] + along, max(across, width // 2)))

            for lo, hi, half in _clear_notches(_profile(pieces), tech.SPACE[self.layer]):
                if horizontal:
                    rects.append((lo, centre - half, hi, centre + half))
                else:
                    rects.append((centre - half, lo, centre + half, hi))
        return rects

    def _point_rects(self):
        x, y = self.points[0]
        half = self.widths[0] // 2
        rects = [(x - half, y - half, x + half, y + half)]
        for via in self.vias:
            across, along = self._pad(via, self.axis)
            if self.axis == "h":
                rects.append((x - along, y - across, x + along, y + across))
            else:
                rects.append((x - across, y - along, x + across, y + along))
        return rects

    def draw(self, layout):
        for x0, y0, x1, y1 in self.rects():
            layout.add(f"{self.layer}.drawing", x0, y0, x1, y1, self.net)
        for via in self.vias:
            cut = tech.CUTS[via.kind]
            half = cut["size"] // 2
            layout.add(cut["layer"], via.x - half, via.y - half, via.x + half, via.y + half,
                       self.net)
        return self


def _direction(a, b):
    return ((b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1]))


def _profile(pieces):
    """Half-width along a segment as runs (low, high, half), widest piece winning."""
    edges = sorted({p[0] for p in pieces} | {p[1] for p in pieces})
    runs = []
    for lo, hi in zip(edges, edges[1:]):
        halves = [half for a, b, half in pieces if a <= lo and hi <= b]
        if not halves:
            continue
        half = max(halves)
        if runs and runs[-1][2] == half and runs[-1][1] == lo:
            runs[-1] = (runs[-1][0], hi, half)
        else:
            runs.append((lo, hi, half))
    return runs


def _clear_notches(runs, space):
    """Widen a run that sits between two wider runs and is shorter than the spacing."""
    runs = list(runs)
    changed = True
    while changed:
        changed = False
        for index in range(1, len(runs) - 1):
            lo, hi, half = runs[index]
            left, right = runs[index - 1][2], runs[index + 1][2]
            if left > half and right > half and hi - lo < space:
                runs[index] = (lo, hi, min(left, right))
                changed = True
        merged = []
        for run in runs:
            if merged and merged[-1][2] == run[2] and merged[-1][1] == run[0]:
                merged[-1] = (merged[-1][0], run[1], run[2])
            else:
                merged.append(run)
        runs = merged
    return runs
