# ----------------------------------------------------------------------------
# build.py  Writes the GDS and pin data of every catalogue cell
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import gdstk

from huft.cells.catalogue import BY_NAME, CELLS
from huft.layout.shapes import LayoutError


def region_area(layout, kind, net):
    boxes = [box for what, name, box in layout.regions if what == kind and name == net]
    if not boxes:
        return 0.0
    polygons = [gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000))
                for b in boxes]
    return round(sum(p.area() for p in gdstk.boolean(polygons, [], "or", precision=1e-3)), 6)


def pin_data(cell, layout):
    """Gate and diffusion area on each signal pin, in um2, for the LEF antenna data."""
    pins = {}
    for pin in cell.inputs + cell.outputs:
        pins[pin] = {"gate_area": region_area(layout, "gate", pin),
                     "diff_area": region_area(layout, "sd", pin)}
    return {"cell": cell.name, "width": layout.width, "pins": pins}


def write_atomic(path, write):
    """Writes through a temporary file, so a failed run leaves the old file."""
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    write(temporary)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate HUFT cell layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or [cell.name for cell in CELLS]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in BY_NAME:
            print(f"build: unknown cell {name}", file=sys.stderr)
            return 1
        cell = BY_NAME[name]
        try:
            layout = cell.build()
        except LayoutError as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        write_atomic(out / f"{name}.gds", layout.write_gds)
        data = json.dumps(pin_data(cell, layout), indent=2, sort_keys=True) + "\n"
        write_atomic(out / f"{name}.json", lambda path: path.write_text(data))
    return 0


if __name__ == "__main__":
    sys.exit(main())
