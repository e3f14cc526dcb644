# ----------------------------------------------------------------------------
# verilog.py  Cell Verilog models timed from the tt Liberty
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import jinja2

from huft.build import write_atomic
from huft.cells.catalogue import CELLS
from huft.characterize import reader
from huft.characterize.logic import CellLogic, Expression, FunctionError

POINT     = (2, 2)                     # index_1 (slew) and index_2 (load), from 0
ORDINALS  = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")
ARROWS    = {("positive_unate",): "+=>", ("negative_unate",): "-=>",
             ("negative_unate", "positive_unate"): "=>"}

CONSTRAINT_POINT = (1, 1)              # related pin slew and constrained pin slew, from 0
ROLES            = {"latch": ("enable", "data_in", "clear", "preset"),
                    "flip-flop": ("clocked_on", "next_state")}
FORCED           = {"clear": {"IQ": 0, "IQ_N": 1}, "preset": {"IQ": 1, "IQ_N": 0}}
EDGES            = ("negedge", "posedge")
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


# ----------------------------------------------------------------------------
# Latch and flip-flop
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Control:
    """An input that enables, loads, clocks, clears or presets the state at its active level."""
    pin:    str
    active: int

    @property
    def asserted(self):
        return f"{self.pin} === 1'b{self.active}"

    @property
    def possible(self):
        return f"{self.pin} !== 1'b{1 - self.active}"

    @property
    def onset(self):
        return f"{EDGES[self.active]} {self.pin}"

    @property
    def release(self):
        return f"{EDGES[1 - self.active]} {self.pin}"


def storage(cell):
    """The kind of storage, its attributes and their roles, the clock's and the data's first."""
    if cell.latch:
        return "latch", cell.latch, ROLES["latch"]
    return "flip-flop", cell.flop, ROLES["flip-flop"]


def controls(cell):
    """{role: Control} from the cell's latch or flip-flop attributes."""
    noun, given, roles = storage(cell)
    found = {}
    for role, text in given:
        if role not in roles:
            raise FunctionError(f"{cell.name}: {noun} attribute {role} is not one of "
                                f"{', '.join(roles)}")
        if role in found:
            raise FunctionError(f"{cell.name}: {noun} attribute {role} is given twice")
        tree, active = Expression(text).tree, 1
        while tree[0] == "!":
            tree, active = tree[1], 1 - active
        if tree[0] != "name" or tree[1] not in cell.inputs:
            raise FunctionError(f"{cell.name}: {noun} {role} {text!r} is not an input "
                                f"or its inverse")
        found[role] = Control(tree[1], active)
    for role in roles[:2]:
        if role not in found:
            raise FunctionError(f"{cell.name}: {noun} has no {role}")
    return found


def state_function(cell, output, text):
    """The output's function and its level while the cell holds 1."""
    function = Expression(text)
    stray = sorted(set(function.names) - {"IQ", "IQ_N"})
    if stray:
        raise FunctionError(f"{cell.name}: function of {output} names {', '.join(stray)}, "
                            f"which is no stored state")
    high, low = function(FORCED["preset"]), function(FORCED["clear"])
    if high == low:
        raise FunctionError(f"{cell.name}: {output} does not follow the stored state")
    return function, high


def delay(library, pin_group, pin, output, timing_type, sense, what):
    timing = reader.typed_timing_group(pin_group, pin, timing_type, sense, f"{what} pin {output}")
    rise, fall = (table_point(library, timing, name, f"{what} {pin}->{output} {timing_type}")
                  for name in ("cell_rise", "cell_fall"))
    return f"({rise[0]!r}, {fall[0]!r});", f"slew {rise[1]!r}, load {rise[2]!r}"


def storage_paths(cell, roles, library, source):
    what = f"{source}: {cell.name}"
    cell_group = reader.one(library.get_groups("cell", cell.name), f"{source}: cell {cell.name}")
    clock_role, data_role = storage(cell)[2][:2]
    data = roles[data_role]
    by_pin = sorted(roles.items(), key=lambda item: cell.inputs.index(item[1].pin))

    found = []
    for output, text in cell.functions:
        function, high = state_function(cell, output, text)
        pin_group = reader.one(cell_group.get_groups("pin", output), f"{what} pin {output}")
        follows = high == data.active
        for role, control in by_pin:
            pin = control.pin
            if role == "next_state":
                continue
            if role == "data_in":
                timing_type = "combinational"
                sense = "positive_unate" if follows else "negative_unate"
                path = f"({pin} {'+=>' if follows else '-=>'} {output})"
            elif role == clock_role:
                timing_type = "rising_edge" if control.active else "falling_edge"
                sense = "non_unate"
                path = f"({control.onset} => ({output} {'+:' if follows else '-:'} {data.pin}))"
            else:
                forced = function(FORCED[role])
                timing_type = "preset" if forced else "clear"
                positive = forced == control.active
                sense = "positive_unate" if positive else "negative_unate"
                path = f"({pin} {'+=>' if positive else '-=>'} {output})"
            delays, point = delay(library, pin_group, pin, output, timing_type, sense, what)
            found.append({"path": path, "delays": delays, "point": point})
    return found


def constraint_point(library, timing, names, what):
    """The largest of the named tables at CONSTRAINT_POINT, with its slews."""
    found = []
    for name in names:
        indices, values = reader.constraint_table(library, timing, name, what)
        point = CONSTRAINT_POINT[:values.ndim]
        if any(at >= size for at, size in zip(point, values.shape)):
            raise reader.LibertyError(f"{what} {name}: a table of "
                                      f"{' by '.join(map(str, values.shape))} has no entry at "
                                      f"{', '.join(str(at + 1) for at in point)}")
        found.append((float(values[point]),
                      tuple(float(index[at]) for index, at in zip(indices, point))))
    return max(found, key=lambda entry: entry[0])


def storage_checks(cell, roles, library, source):
    what = f"{source}: {cell.name}"
    cell_group = reader.one(library.get_groups("cell", cell.name), f"{source}: cell {cell.name}")
    noun, _, names = storage(cell)
    clock, data = roles[names[0]], roles[names[1]]
    # a latch is checked as it closes, a flip-flop as it stores
    level = clock.active if noun == "flip-flop" else 1 - clock.active
    checked = f"{EDGES[level]} {clock.pin}"
    suffix = ("falling", "rising")[level]
    edge_table = ("fall_constraint", "rise_constraint")

    def limit(pin, related, timing_type, tables):
        pin_group = reader.one(cell_group.get_groups("pin", pin), f"{what} pin {pin}")
        timing = reader.typed_timing_group(pin_group, related, timing_type, None,
                                           f"{what} pin {pin}")
        value, slews = constraint_point(library, timing, tables,
                                        f"{what} {related}->{pin} {timing_type}")
        pins = (related, pin)[:len(slews)]
        return value, ", ".join(f"{name} slew {slew!r}" for name, slew in zip(pins, slews))

    found = []
    both = ("rise_constraint", "fall_constraint")
    setup, setup_point = limit(data.pin, clock.pin, f"setup_{suffix}", both)
    hold, hold_point = limit(data.pin, clock.pin, f"hold_{suffix}", both)
    found.append((f"$setuphold({checked}, {data.pin}, {setup!r}, {hold!r}, notifier);",
                  " and ".join(dict.fromkeys((setup_point, hold_point)))))

    for role in ("clear", "preset"):
        if role in roles:
            control = roles[role]
            tables = (edge_table[1 - control.active],)
            recovery, recovery_point = limit(control.pin, clock.pin, f"recovery_{suffix}", tables)
            removal, removal_point = limit(control.pin, clock.pin, f"removal_{suffix}", tables)
            found.append((f"$recrem({control.release}, {checked}, {recovery!r}, "
                          f"{removal!r}, notifier);",
                          " and ".join(dict.fromkeys((recovery_point, removal_point)))))

    # a latch's enable is held to its open pulse, a flip-flop's clock to both
    pulses = [(clock.pin, clock.active)]
    if noun == "flip-flop":
        pulses.append((clock.pin, 1 - clock.active))
    pulses += [(roles[role].pin, roles[role].active) for role in ("clear", "preset")
               if role in roles]
    for pin, active in pulses:
        width, point = limit(pin, pin, "min_pulse_width", (edge_table[active],))
        found.append((f"$width({EDGES[active]} {pin}, {width!r}, 0, notifier);", point))
    return [{"check": check, "point": point} for check, point in found]


def storage_model(cell, roles):
    noun, _, names = storage(cell)
    data = roles[names[1]]
    stored = data.pin if data.active else f"~{data.pin}"
    if noun == "flip-flop":
        clock = roles["clocked_on"]
        return SimpleNamespace(
            latch=None, flop=SimpleNamespace(
                clock=clock.pin, data=stored,
                edge=f"last_clock === 1'b{1 - clock.active} && {clock.asserted}",
                possible=f"last_clock !== 1'b{clock.active} && {clock.possible}"))
    pins = [pin for pin in cell.inputs if pin in {control.pin for control in roles.values()}]
    return SimpleNamespace(
        flop=None, latch=SimpleNamespace(pins=pins, enable=roles["enable"], data=stored,
                                         clear=roles.get("clear"), preset=roles.get("preset")))


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def point_text():
    row, column = POINT
    return f"the {ORDINALS[row]} slew and {ORDINALS[column]} load"


def constraint_text(roles):
    related, constrained = CONSTRAINT_POINT
    checks = "Setup, hold, recovery and removal" if {"clear", "preset"} & set(roles) \
        else "Setup and hold"
    return (f"{checks} are at the {ORDINALS[related]} slew of the "
            f"related pin and the {ORDINALS[constrained]} of the constrained pin, pulse widths "
            f"at the {ORDINALS[related]} slew (ns). Setup and hold take the larger of "
            f"rise_constraint and fall_constraint, the other checks the table of the edge "
            f"that they check.")


def cell_text(cell, library, source):
    directions = (["input"] * len(cell.inputs + cell.supplies)
                  + ["output"] * len(cell.outputs))
    common = {"name": cell.name, "source": Path(source).name, "point": point_text(),
              "ports": cell.ports, "directions": list(zip(directions, cell.ports))}

    if cell.latch and cell.flop:
        raise FunctionError(f"{cell.name}: the catalogue gives both a latch and a flip-flop")
    if cell.latch or cell.flop:
        roles = controls(cell)
        return TEMPLATE.render(
            **common, legal="", storage=storage_model(cell, roles),
            constraint=constraint_text(roles),
            assigns=[(output, expression(state_function(cell, output, text)[0].tree))
                     for output, text in cell.functions],
            paths=storage_paths(cell, roles, library, source),
            checks=storage_checks(cell, roles, library, source))
    if cell.kind == "sequential":
        raise FunctionError(f"{cell.name}: sequential cell with no latch or flip-flop "
                            f"attributes, and only those have a model")

    logic = CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    return TEMPLATE.render(
        **common, storage=None, constraint="", checks=[],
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
