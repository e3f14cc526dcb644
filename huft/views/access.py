# ----------------------------------------------------------------------------
# access.py  Counts met1 access points on each signal pin of a LEF
# ----------------------------------------------------------------------------
"""An access point is a track crossing (x = 230 + 460 i, y = 170 + 340 j) where an
mcon fits inside the pin's li1, and the met1 pad over that mcon keeps m1.2
spacing from all met1 of the cell."""

import argparse
import sys
from pathlib import Path

from huft import tech

MIN_POINTS = 2
MCON_HALF = tech.RULES["ct.1"] // 2
PAD_HALF_ACROSS = MCON_HALF + tech.RULES["m1.4"]
PAD_HALF_ALONG = MCON_HALF + tech.RULES["m1.5"]


class LefError(ValueError):
    """A LEF line that the reader does not understand."""


def _nm(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LefError(f"{where}: {text!r} is not a number") from None
    return int(round(value * 1000))


def read_lef(path):
    """Macros of a LEF file: size, pins with their li1 and met1 rects, obstructions."""
    macros = {}
    macro = pin = layer = None
    section = None
    lines = Path(path).read_text().splitlines()
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        key = words[0]
        if key == "MACRO":
            macro = {"name": words[1], "size": None, "pins": {}, "directions": {}, "obs": {}}
            macros[words[1]] = macro
        elif macro is None:
            continue
        elif key == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{where}: malformed SIZE")
            macro["size"] = (_nm(words[1], where), _nm(words[3], where))
        elif key == "PIN":
            pin = words[1]
            macro["pins"][pin] = {}
            section = "pin"
        elif key == "DIRECTION" and section == "pin":
            macro["directions"][pin] = words[1]
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            if len(words) != 5 or layer is None:
                raise LefError(f"{where}: malformed RECT")
            rect = tuple(_nm(w, where) for w in words[1:])
            target = macro["pins"][pin] if section == "pin" else macro["obs"]
            target.setdefault(layer, []).append(rect)
        elif key == "POLYGON":
            raise LefError(f"{where}: POLYGON is not read, write rectangles")
        elif key == "END" and len(words) == 2 and section == "pin" and words[1] == pin:
            section = None
        elif key == "END" and len(words) == 1 and section == "obs":
            section = None
    for name, found in macros.items():
        if found["size"] is None:
            raise LefError(f"{path}: macro {name} has no SIZE")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def _inside(box, rects):
    """True where box lies within the union of rects, tested on the rects' own grid."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1} | {v for r in rects for v in (r[0], r[2]) if x0 < v < x1})
    ys = sorted({y0, y1} | {v for r in rects for v in (r[1], r[3]) if y0 < v < y1})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            mx, my = (a + b) / 2, (c + d) / 2
            if not any(r[0] <= mx <= r[2] and r[1] <= my <= r[3] for r in rects):
                return False
    return True


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def access_points(macro, pin):
    width, height = macro["size"]
    li = macro["pins"][pin].get("li1", [])
    other_metal = list(macro["obs"].get("met1", []))
    for name, layers in macro["pins"].items():
        if name != pin:
            other_metal += layers.get("met1", [])
    points = []
    for i in range(width // tech.COLUMN_PITCH + 1):
        x = tech.column_x(i)
        if x >= width:
            continue
        for j in range(height // tech.TRACK_PITCH + 1):
            y = tech.track_y(j)
            if y >= height:
                continue
            cut = (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
            if not _inside(cut, li):
                continue
            pad = (x - PAD_HALF_ALONG, y - PAD_HALF_ACROSS, x + PAD_HALF_ALONG,
                   y + PAD_HALF_ACROSS)
            if all(_gap(pad, metal) >= tech.RULES["m1.2"] for metal in other_metal):
                points.append((x, y))
    return points


def check(paths):
    """Lines of a report, and whether every signal pin has enough points."""
    report = []
    ok = True
    for path in paths:
        for name, macro in sorted(read_lef(path).items()):
            for pin, direction in sorted(macro["directions"].items()):
                if direction not in ("INPUT", "OUTPUT"):
                    continue
                points = access_points(macro, pin)
                verdict = "pass" if len(points) >= MIN_POINTS else "FAIL"
                ok &= verdict == "pass"
                report.append(f"{verdict} {name}/{pin}: {len(points)} access points")
    return report, ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count met1 access points of signal pins")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    try:
        report, ok = check(args.lef)
    except (LefError, OSError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
