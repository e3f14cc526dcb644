# ----------------------------------------------------------------------------
# clockcap.py  dff_1 CLK capacitance, bench against Liberty
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from huft.characterize import reader

CELL      = "huft__dff_1"
PIN       = "CLK"
PREFIX    = "dff_1"
BENCH     = "clk_cap"
CORNER    = "tt"
EDGES     = ("rise", "fall")
LEVELS    = ("d0", "d1")
UNITS_FF  = {"pf": 1000.0, "ff": 1.0}

# Charge over swing taken as benches/clk_cap.sp takes it, on the extracted
# cfglat_1's GATE at tt, reads 1.9891 fF rising and 1.9894 fF falling, where
# the committed tt Liberty gives 1.9907 and 1.9891 fF. 2% leaves room for the
# flop's side states and still catches a factor of 2, or a Liberty made from
# the schematic (dff_1's CLK reads 1.09 fF there).
# No tolerance can tell a swapped edge on a clock pin. Its internal nodes
# settle after each edge, so the falling edge gives back the charge that the
# rising edge took, and rise and fall differ by 0.1% or less in both files.
TOLERANCE = 0.02


class ClockCapError(ValueError):
    """Bench figures or a Liberty pin that can't be compared."""


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
def read_figures(path, bench=BENCH, corner=CORNER):
    """name: value (fF) from the line that signoff sim prints for one bench and corner."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ClockCapError(f"{path}: can't be read ({error})") from None
    head = f"{bench} {corner}:"
    found = [line[len(head):] for line in lines if line.startswith(head)]
    if len(found) != 1:
        raise ClockCapError(f"{path}: {len(found)} lines start with '{head}', not one")

    figures = {}
    for item in found[0].split(","):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)=(\S+)\s*", item)
        if not match:
            raise ClockCapError(f"{path}: '{item.strip()}' is not a figure of {bench} at {corner}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ClockCapError(f"{path}: {name} reads '{text}', not a number") from None
        if name in figures:
            raise ClockCapError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


def bench_edges(figures, prefix=PREFIX):
    """Largest rising, falling and overall figure (fF) over D, each with where it was."""
    values = {}
    for edge in EDGES:
        for level in LEVELS:
            name = f"{prefix}_{edge}_{level}"
            if name not in figures:
                raise ClockCapError(f"the bench printed no {name}")
            value = figures[name]
            if not math.isfinite(value) or value <= 0:
                raise ClockCapError(f"the bench's {name} is {value:g} fF")
            values[(edge, level)] = value

    picked = {}
    for edge in EDGES:
        level = max(LEVELS, key=lambda d: values[(edge, d)])
        picked[edge] = (values[(edge, level)], f"D = {level[1]}")
    edge = max(EDGES, key=lambda e: picked[e][0])
    picked["worst"] = (picked[edge][0], f"{edge}, {picked[edge][1]}")

    # the deck picks its own worst edge, which must be the largest of the four
    printed = figures.get(f"{prefix}_worst")
    if printed is None:
        raise ClockCapError(f"the bench printed no {prefix}_worst")
    if not math.isclose(printed, picked["worst"][0], rel_tol=1e-9):
        raise ClockCapError(f"the bench's {prefix}_worst is {printed:g} fF, but the largest "
                            f"of its four edges is {picked['worst'][0]:g} fF")
    return picked


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def liberty_capacitance(path, cell=CELL, pin=PIN):
    """capacitance, rise_capacitance and fall_capacitance of one pin, in fF."""
    try:
        library = reader.read(path)
        unit = library.get("capacitive_load_unit")
        try:
            scale, name = float(unit[0]), reader.text(unit[1]).lower()
            factor = scale * UNITS_FF[name]
        except (TypeError, ValueError, IndexError, KeyError):
            raise ClockCapError(f"{path}: capacitive_load_unit is {unit}, "
                                f"not a number of pf or ff") from None
        group = reader.one(library.get_groups("cell", cell), f"{path}: cell {cell}")
        group = reader.one(group.get_groups("pin", pin), f"{path}: {cell} pin {pin}")
    except reader.LibertyError as error:
        raise ClockCapError(str(error)) from None

    values = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key not in group:
            raise ClockCapError(f"{path}: {cell}/{pin} has no {key}")
        try:
            value = float(group[key]) * factor
        except (TypeError, ValueError):
            raise ClockCapError(f"{path}: {cell}/{pin} {key} reads "
                                f"'{group[key]}', not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ClockCapError(f"{path}: {cell}/{pin} {key} is {value:g} fF")
        values[key] = value
    return values


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(picked, liberty, cell=CELL, pin=PIN, tolerance=TOLERANCE):
    """One line for each edge, and whether every Liberty figure lies within tolerance."""
    larger = max(("rise_capacitance", "fall_capacitance"), key=lambda k: liberty[k])
    pairs = (("rise", "rise_capacitance", picked["rise"]),
             ("fall", "fall_capacitance", picked["fall"]),
             ("worst", larger, picked["worst"]),
             ("worst", "capacitance", picked["worst"]))

    lines, good = [], True
    for edge, key, (figure, where) in pairs:
        ratio = liberty[key] / figure
        inside = 1 - tolerance <= ratio <= 1 + tolerance
        good = good and inside
        lines.append(f"{cell}/{pin} {edge}: Liberty {key} {liberty[key]:.4f} fF, bench "
                     f"{figure:.4f} fF ({where}), ratio {ratio:.4f}"
                     f" {'within' if inside else 'outside'} {1 - tolerance:g} to {1 + tolerance:g}")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare dff_1's CLK capacitance from the clk_cap bench with Liberty")
    parser.add_argument("--figures", required=True,
                        help="output of signoff sim signoff/huft.toml clk_cap --corner tt")
    parser.add_argument("--lib", default="build/lib/huft__tt_025C_1v80.lib")
    args = parser.parse_args(argv)

    try:
        picked = bench_edges(read_figures(args.figures))
        liberty = liberty_capacitance(args.lib)
    except ClockCapError as error:
        print(f"clockcap: {CELL}/{PIN}: {error}", file=sys.stderr)
        return 1

    lines, good = compare(picked, liberty)
    for line in lines:
        print(f"clockcap: {line}", file=sys.stdout if good else sys.stderr)
    if not good:
        print(f"clockcap: {CELL}/{PIN} Liberty departs from the bench by more than "
              f"{TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
