# ----------------------------------------------------------------------------
# shapes.py  Cell layout held as net-named shapes until written
# ----------------------------------------------------------------------------
import datetime

import gdstk

from huft import tech


class LayoutError(ValueError):
    """A generator input or result that breaks the template or the kit's rules."""


def gap(a, b):
    """Euclidean distance between two boxes (x0, y0, x1, y1), 0 where they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


class Rect:
    __slots__ = ("layer", "x0", "y0", "x1", "y1", "net")

    def __init__(self, layer, x0, y0, x1, y1, net=None):
        if layer not in tech.LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        self.layer = layer
        self.x0, self.x1 = sorted((int(x0), int(x1)))
        self.y0, self.y1 = sorted((int(y0), int(y1)))
        self.net = net

    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def __repr__(self):
        return f"Rect({self.layer}, {self.box()}, {self.net})"


class CellLayout:
    """Shapes of one cell in nanometres, each with the net that it carries."""

    def __init__(self, name, width, height=tech.ROW_HEIGHT):
        if width <= 0 or width % tech.SITE_WIDTH:
            raise LayoutError(f"{name}: width {width} nm is not a whole number of "
                              f"{tech.SITE_WIDTH} nm sites")
        self.name = name
        self.width = width
        self.height = height
        self.rects = []
        self.labels = []
        self.devices = []
        self.regions = []

    def add(self, layer, x0, y0, x1, y1, net=None):
        for value in (x0, y0, x1, y1):
            if int(value) % tech.GRID:
                raise LayoutError(f"{self.name}: {layer} edge {value} nm is off the "
                                  f"{tech.GRID} nm grid")
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, int(x), int(y)))

    def on(self, layer, net=None):
        return [r for r in self.rects if r.layer == layer and (net is None or r.net == net)]

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def merged(self, layer, net=None):
        """Polygons of one layer after union, as gdstk polygons in um."""
        rects = self.on(layer, net)
        if not rects:
            return []
        polygons = [gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000))
                    for r in rects]
        merged = gdstk.boolean(polygons, [], "or", precision=1e-3)
        return sorted(merged, key=lambda p: tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]))

    def to_gds_cell(self):
        cell = gdstk.Cell(self.name)
        for layer in sorted({r.layer for r in self.rects}):
            number, datatype = tech.LAYERS[layer]
            for polygon in self.merged(layer):
                cell.add(gdstk.Polygon(polygon.points, layer=number, datatype=datatype))
        for layer, text, x, y in sorted(self.labels):
            number, datatype = tech.LAYERS[layer]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library("huft", unit=1e-6, precision=1e-9)
        library.add(self.to_gds_cell())
        # fixed timestamp, so that two builds write the same bytes
        library.write_gds(str(path), timestamp=datetime.datetime(1970, 1, 1))
