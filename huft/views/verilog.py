# ----------------------------------------------------------------------------
# verilog.py  Cell Verilog models timed from the tt Liberty
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import jinja2

from huft.build import write_atomic
from huft.cells.catalogue import CELLS
from huft.characterize import reader
from huft.characterize.logic import CellLogic, FunctionError

POINT     = (2, 2)                     # index_1 (slew) and index_2 (load), from 0
ORDINALS  = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")
ARROWS    = {("positive_unate",): "+=>", ("negative_unate",): "-=>",
             ("negative_unate", "positive_unate"): "=>"}
TEMPLATE = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
).get_template("cell.v.j2")


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def table_point(library, timing, name, what):
    """A table's value and its slew and load at POINT."""
    slews, loads, values = reader.table(library, timing, name, what)
    row, column = POINT
    if row >= values.shape[0] or column >= values.shape[1]:
        raise reader.LibertyError(f"{what} {name}: {values.shape[0]} by {values.shape[1]} "
                                  f"table has no entry at {row + 1}, {column + 1}")
    return float(values[row, column]), float(slews[row]), float(loads[column])


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def expression(tree, top=True):
    """Liberty expression tree as Verilog, bracketed because ^ and & bind the other way."""
    kind = tree[0]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "name":
        return tree[1]
    if kind == "!":
        return "~" + expression(tree[1], top=False)
    text = f"{expression(tree[1], top=False)} {kind} {expression(tree[2], top=False)}"
    return text if top else f"({text})"


def paths(cell, logic, library, source):
    cell_group = reader.one(library.get_groups("cell", cell.name),
                            f"{source}: cell {cell.name}")
    senses = {}
    for arc in logic.arcs():
        senses.setdefault((arc.pin, arc.output), []).append(arc)

    found = []
    for (pin, output), arcs in senses.items():
        what = f"{source}: {cell.name}"
        pin_group = reader.one(cell_group.get_groups("pin", output), f"{what} pin {output}")
        delays = {"cell_rise": [], "cell_fall": []}
        for arc in arcs:
            timing = reader.timing_group(pin_group, arc.pin, output, arc.sense, what)
            for name, points in delays.items():
                points.append(table_point(library, timing, name,
                                          f"{what} {pin}->{output} {arc.sense}"))
        arrow = ARROWS[tuple(sorted(arc.sense for arc in arcs))]
        rise = max(delays["cell_rise"])
        fall = max(delays["cell_fall"])
        found.append({"path": f"({pin} {arrow} {output})",
                      "delays": f"({rise[0]!r}, {fall[0]!r});",
                      "point": f"slew {rise[1]!r}, load {rise[2]!r}"})
    return found


def point_text():
    row, column = POINT
    return f"the {ORDINALS[row]} slew and {ORDINALS[column]} load"


def cell_text(cell, library, source):
    logic = CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    directions = (["input"] * len(cell.inputs + cell.supplies)
                  + ["output"] * len(cell.outputs))
    return TEMPLATE.render(
        name=cell.name, source=Path(source).name, point=point_text(),
        ports=cell.ports, directions=list(zip(directions, cell.ports)),
        legal=expression(logic.legal.tree) if logic.legal else "",
        assigns=[(output, expression(function.tree))
                 for output, function in logic.functions.items()],
        paths=paths(cell, logic, library, source))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write HUFT cell Verilog from the tt Liberty")
    parser.add_argument("--lib", default="build/lib/huft__tt_025C_1v80.lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    texts = {}
    try:
        library = reader.read(args.lib)
        for cell in CELLS:
            texts[cell.name] = cell_text(cell, library, args.lib)
    except (reader.LibertyError, FunctionError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        print("verilog: no model was written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        write_atomic(out / f"{name}.v", lambda path, text=text: path.write_text(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
