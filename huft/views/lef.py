# ----------------------------------------------------------------------------
# lef.py  Cell LEF abstracts written from the GDS shapes
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import gdstk
import jinja2

from huft import tech
from huft.build import write_atomic
from huft.cells.catalogue import BY_NAME, CELLS

LEF_LAYER = {"li1": "li1", "met1": "met1", "nwell": "nwell", "pwell": "pwell"}
OBS_LAYERS = ("li1", "met1")
POWER = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
TEMPLATE = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
).get_template("cell.lef.j2")


class ViewError(ValueError):
    """A layout that can't be abstracted."""


def _number(layer):
    return tech.LAYERS[layer]


def _polygons(cell, layer):
    number, datatype = _number(layer)
    return [p for p in cell.polygons if p.layer == number and p.datatype == datatype]


def to_nm(points):
    return [(int(round(x * 1000)), int(round(y * 1000))) for x, y in points]


def rectangles(points, name=""):
    """Splits a Manhattan polygon (nm) into rectangles, merged into tall slabs."""
    edges = list(zip(points, points[1:] + points[:1]))
    for (x0, y0), (x1, y1) in edges:
        if x0 != x1 and y0 != y1:
            raise ViewError(f"{name}: polygon edge ({x0}, {y0}) to ({x1}, {y1}) is not "
                            f"Manhattan")
    verticals = [(x0, min(y0, y1), max(y0, y1)) for (x0, y0), (x1, y1) in edges if x0 == x1]
    ys = sorted({y for _, y in points})
    open_rects = {}
    done = []
    for low, high in zip(ys, ys[1:]):
        xs = sorted(x for x, a, b in verticals if a <= low and high <= b)
        intervals = set(zip(xs[0::2], xs[1::2]))
        for interval in list(open_rects):
            if interval not in intervals:
                start = open_rects.pop(interval)
                done.append((interval[0], start, interval[1], low))
        for interval in intervals:
            open_rects.setdefault(interval, low)
    for interval, start in open_rects.items():
        done.append((interval[0], start, interval[1], ys[-1]))
    return sorted(done, key=lambda r: (r[1], r[0], r[3], r[2]))


def _um(value):
    return f"{value / 1000:.3f}"


# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------
def abstract(entry, gds_path, pin_path):
    library = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in library.cells}
    if entry.name not in cells:
        raise ViewError(f"{entry.name}: {gds_path} holds no cell of that name")
    cell = cells[entry.name]
    boundary = _polygons(cell, "areaid.standardc")
    if len(boundary) != 1:
        raise ViewError(f"{entry.name}: expected one areaid.standardc shape, found "
                        f"{len(boundary)}")
    (x0, y0), (x1, y1) = (to_nm([p])[0] for p in boundary[0].bounding_box())
    if (x0, y0) != (0, 0) or y1 != tech.ROW_HEIGHT or x1 % tech.SITE_WIDTH:
        raise ViewError(f"{entry.name}: boundary ({x0}, {y0}, {x1}, {y1}) is not a whole "
                        f"number of {tech.SITE} sites")
    pin_data = json.loads(Path(pin_path).read_text())

    # pins from the labels
    label_layers = {_number(label): base for base, (_, label) in tech.PIN_LAYERS.items()}
    pins = {}
    for label in cell.labels:
        base = label_layers.get((label.layer, label.texttype))
        if base is None:
            continue
        pin_layer = tech.PIN_LAYERS[base][0]
        hits = [p for p in _polygons(cell, pin_layer) if p.contain(label.origin)]
        if not hits:
            raise ViewError(f"{entry.name}: label {label.text} lies on no {pin_layer} shape")
        pins.setdefault(label.text, []).extend((base, p) for p in hits)
    if set(pins) != set(entry.ports):
        raise ViewError(f"{entry.name}: layout pins {sorted(pins)} differ from the "
                        f"catalogue's {sorted(entry.ports)}")

    # obstructions: drawn metal that no pin covers
    obstructions = {}
    for base in OBS_LAYERS:
        drawn = _polygons(cell, f"{base}.drawing")
        covered = [p for shapes in pins.values() for b, p in shapes if b == base]
        rest = gdstk.boolean(drawn, covered, "not", precision=1e-3) if covered else drawn
        rects = [r for polygon in rest for r in rectangles(to_nm(polygon.points), entry.name)]
        if rects:
            obstructions[base] = sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))

    return {"width": x1, "pins": pins, "obs": obstructions, "antenna": pin_data["pins"]}


def lef_text(entry, view):
    def rect_text(rect):
        return " ".join(_um(v) for v in rect)

    def order(rects):
        return sorted(set(rects), key=lambda r: (r[1], r[0], r[3], r[2]))

    pins = []
    for port in entry.ports:
        antenna = view["antenna"].get(port, {})
        if port in entry.inputs:
            direction, use = "INPUT", "SIGNAL"
        elif port in entry.outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            direction, use = "INOUT", POWER[port]
        by_layer = {}
        for base, polygon in view["pins"][port]:
            by_layer.setdefault(base, []).extend(rectangles(to_nm(polygon.points), entry.name))
        pins.append({
            "name": port,
            "direction": direction,
            "use": use,
            "gate_area": f"{antenna['gate_area']:.4f}" if antenna.get("gate_area") else None,
            "diff_area": f"{antenna['diff_area']:.4f}" if antenna.get("diff_area") else None,
            "layers": [(LEF_LAYER[base], [rect_text(r) for r in order(by_layer[base])])
                       for base in sorted(by_layer)],
        })
    obs = [(LEF_LAYER[base], [rect_text(r) for r in view["obs"][base]])
           for base in OBS_LAYERS if base in view["obs"]]
    return TEMPLATE.render(name=entry.name, lef_class=entry.lef_class, width=_um(view["width"]),
                           height=_um(tech.ROW_HEIGHT), site=tech.SITE, pins=pins,
                           obs=obs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write HUFT cell LEF from GDS")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or [c.name for c in CELLS]:
        entry = BY_NAME.get(name)
        if entry is None:
            print(f"lef: unknown cell {name}", file=sys.stderr)
            return 1
        gds_path = Path(args.gds) / f"{name}.gds"
        pin_path = Path(args.gds) / f"{name}.json"
        for path in (gds_path, pin_path):
            if not path.is_file():
                print(f"lef: {name}: missing {path}", file=sys.stderr)
                return 1
        try:
            text = lef_text(entry, abstract(entry, gds_path, pin_path))
        except (ViewError, OSError, ValueError, KeyError) as error:
            print(f"lef: {name}: {error}", file=sys.stderr)
            return 1
        write_atomic(out / f"{name}.lef", lambda path: path.write_text(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
