# ----------------------------------------------------------------------------
# verilog.py  Cell Verilog models timed from the tt Liberty
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import jinja2
from liberty.parser import LibertyParserError, parse_liberty

from huft.build import write_atomic
from huft.cells.catalogue import CELLS
from huft.characterize.logic import CellLogic, FunctionError

POINT     = (2, 2)                     # index_1 (slew) and index_2 (load), from 0
ORDINALS  = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")
TIME_UNIT = "1ns"
ARROWS    = {("positive_unate",): "+=>", ("negative_unate",): "-=>",
             ("negative_unate", "positive_unate"): "=>"}
TEMPLATE = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
).get_template("cell.v.j2")


class VerilogError(ValueError):
    """A Liberty that can't time a cell."""


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def _text(value):
    return str(getattr(value, "value", value))


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise VerilogError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise VerilogError(f"{path}: not text ({error.reason})") from error
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        where = f" at line {line + 1}" if line is not None else ""
        raise VerilogError(f"{path}: can't be read{where}: {getattr(error, 'e', error)!r}") \
            from error
    if library.group_name != "library":
        raise VerilogError(f"{path}: holds a {library.group_name} group, not a library")
    unit = _text(library.get("time_unit", ""))
    if unit != TIME_UNIT:
        raise VerilogError(f"{path}: time_unit is {unit or 'missing'}, the models need "
                           f"{TIME_UNIT}")
    return library


def _one(groups, what):
    if not groups:
        raise VerilogError(f"{what} is missing")
    if len(groups) > 1:
        raise VerilogError(f"{what} appears {len(groups)} times")
    return groups[0]


def _array(group, key, what):
    try:
        return group.get_array(key)
    except (ValueError, TypeError, AttributeError, AssertionError) as error:
        raise VerilogError(f"{what}: {key} can't be read ({error})") from error


def table_point(library, timing, name, what):
    """A table's value and its slew and load at POINT."""
    what = f"{what} {name}"
    table = _one(timing.get_groups(name), what)
    indices = []
    for key in ("index_1", "index_2"):
        source = table
        if key not in table and table.args:
            source = _one(library.get_groups("lu_table_template", _text(table.args[0])),
                          f"{what} template {_text(table.args[0])}")
        if key not in source:
            raise VerilogError(f"{what} has no {key}")
        indices.append(_array(source, key, what).ravel())
    values = _array(table, "values", what)
    shape = (len(indices[0]), len(indices[1]))
    if values.shape != shape:
        raise VerilogError(f"{what}: values are {values.shape[0]} by "
                           f"{values.shape[-1]}, the indices {shape[0]} by {shape[1]}")
    row, column = POINT
    if row >= shape[0] or column >= shape[1]:
        raise VerilogError(f"{what}: {shape[0]} by {shape[1]} table has no entry at "
                           f"{row + 1}, {column + 1}")
    return float(values[row, column]), float(indices[0][row]), float(indices[1][column])


def timing_group(pin_group, arc, what):
    found = [t for t in pin_group.get_groups("timing")
             if arc.pin in _text(t.get("related_pin", "")).split()
             and _text(t.get("timing_sense", "")) == arc.sense]
    return _one(found, f"{what} {arc.sense} timing from {arc.pin} to {arc.output}")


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
    cell_group = _one(library.get_groups("cell", cell.name), f"{source}: cell {cell.name}")
    senses = {}
    for arc in logic.arcs():
        senses.setdefault((arc.pin, arc.output), []).append(arc)

    found = []
    for (pin, output), arcs in senses.items():
        what = f"{source}: {cell.name}"
        pin_group = _one(cell_group.get_groups("pin", output), f"{what} pin {output}")
        delays = {"cell_rise": [], "cell_fall": []}
        for arc in arcs:
            timing = timing_group(pin_group, arc, what)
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
        library = read_liberty(args.lib)
        for cell in CELLS:
            texts[cell.name] = cell_text(cell, library, args.lib)
    except (VerilogError, FunctionError) as error:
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
