# ----------------------------------------------------------------------------
# liberty.py  Liberty text from the measured figures
# ----------------------------------------------------------------------------
from huft.characterize import bench, sequential, tables
from huft.characterize.logic import CellLogic
from huft.views import access

MAX_SLEW_NS = 1.5
SUPPLIES = {
    "VGND": ("primary_ground", "VNB"),
    "VNB":  ("pwell", None),
    "VPB":  ("nwell", None),
    "VPWR": ("primary_power", "VPB"),
}
TEMPLATES = bench.TEMPLATES


def _number(value):
    return f"{value:.7g}"


def _conditions(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    temp = int(round(corner.temp))
    return f"{corner.process}_{'n' if temp < 0 else ''}{abs(temp):03d}C_{volts}"


def area_um2(lef, cell):
    macro = access.read_lef(lef).get(cell)
    if macro is None or macro["size"] is None:
        raise tables.CharacterizeError(f"{lef} gives no SIZE of {cell}")
    width, height = macro["size"]
    return width * height / 1e6


def table(values, loads):
    """index_1 (slew), index_2 (load) and values, indented for a timing group."""
    return indexed(values, bench.SLEWS_NS, loads)


def indexed(values, first, second=None):
    """A table with its own indices; one index gives a single row of values."""
    pad = " " * 20
    lines = [f'{pad}index_1 ("{", ".join(_number(s) for s in first)}");']
    if second is None:
        row = ", ".join(_number(v) for v in values)
        return "\n".join(lines + [f'{pad}values ("{row}");'])
    rows = [", ".join(_number(v) for v in row) for row in values]
    lines.append(f'{pad}index_2 ("{", ".join(_number(c) for c in second)}");')
    if len(rows) == 1:
        return "\n".join(lines + [f'{pad}values ("{rows[0]}");'])
    lines.append(f'{pad}values ("{rows[0]}", \\')
    lines += [f'{pad}        "{row}", \\' for row in rows[1:-1]]
    lines.append(f'{pad}        "{rows[-1]}");')
    return "\n".join(lines)


def max_capacitance(transitions, loads, limit=MAX_SLEW_NS):
    """Largest load at which no transition table passes the limit, by linear interpolation."""
    largest = loads[-1]
    for rows in transitions:
        for row in rows:
            if row[0] > limit:
                raise tables.CharacterizeError(f"the transition at the least load, {row[0]:g} ns, "
                                               f"passes {limit:g} ns")
            for j in range(1, len(loads)):
                if row[j] > limit:
                    share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                    largest = min(largest, loads[j - 1] + share * (loads[j] - loads[j - 1]))
                    break
    return largest


def cell_view(cell, figures, area):
    if sequential.stores(cell):
        return sequential_view(cell, figures, area)
    logic = CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    loads = bench.loads_pf(cell.drive)
    leakage = [(logic.when(dict(state)), _number(value))
               for state, value in figures.leakage.items() if state]
    if not figures.leakage:
        raise tables.CharacterizeError(f"{cell.name}: no leakage was measured")
    mean = sum(figures.leakage.values()) / len(figures.leakage)

    inputs = []
    for pin in cell.inputs:
        rise, fall = tables.pin_capacitance(figures, pin)
        inputs.append({"name": pin, "rise": _number(rise), "fall": _number(fall),
                       "capacitance": _number(max(rise, fall)), "clock": False,
                       "checks": [], "energy": None})

    arcs = logic.arcs()
    outputs = []
    for output, text in cell.functions:
        timing, power = [], []
        for arc in (a for a in arcs if a.output == output):
            entry = {"pin": arc.pin, "sense": arc.sense, "kind": "combinational"}
            for edge, rising in (("rise", True), ("fall", False)):
                cases = [c for c in arc.cases if c.output_rising == rising]
                if not cases:
                    raise tables.CharacterizeError(f"{cell.name}: {arc.pin}->{output} "
                                                   f"({arc.sense}) has no {edge} case")
                entry[f"cell_{edge}"] = tables.worst_table(figures, cases, 0, loads)
                entry[f"{edge}_transition"] = tables.worst_table(figures, cases, 1, loads)
            timing.append(entry)
        for pin in dict.fromkeys(a.pin for a in arcs if a.output == output):
            cases = [c for a in arcs if a.output == output and a.pin == pin for c in a.cases]
            power.append({"pin": pin,
                          "rise": tables.worst_table(
                              figures, [c for c in cases if c.output_rising], 2, loads),
                          "fall": tables.worst_table(
                              figures, [c for c in cases if not c.output_rising], 2, loads)})
        transitions = [entry[f"{edge}_transition"] for entry in timing
                       for edge in ("rise", "fall")]
        try:
            largest = max_capacitance(transitions, loads)
        except tables.CharacterizeError as error:
            raise tables.CharacterizeError(f"{cell.name} {output}: {error}") from None
        outputs.append({"name": output, "function": text, "timing": timing, "power": power,
                        "loads": loads, "max_capacitance": _number(largest)})

    supplies = [{"name": s, "type": SUPPLIES[s][0], "bias": SUPPLIES[s][1]
                 if SUPPLIES[s][1] in cell.supplies else None} for s in cell.supplies]
    return {"name": cell.name, "area": _number(area), "leakage": leakage,
            "cell_leakage": _number(mean), "supplies": supplies, "inputs": inputs,
            "outputs": outputs, "antenna": "ANTENNACELL" in cell.lef_class.split(),
            "storage": None}


# ----------------------------------------------------------------------------
# Latches and flip-flops
# ----------------------------------------------------------------------------
def _output_view(cell, output, text, arcs, figures, loads):
    timing, power = [], []
    for arc in (a for a in arcs if a.output == output):
        entry = {"pin": arc.pin, "sense": arc.sense, "kind": arc.kind}
        for edge, rising in (("rise", True), ("fall", False)):
            cases = [c for c in arc.cases if c.output_rising == rising]
            if cases:
                entry[f"cell_{edge}"] = tables.worst_table(figures, cases, 0, loads)
                entry[f"{edge}_transition"] = tables.worst_table(figures, cases, 1, loads)
        timing.append(entry)
    for pin in dict.fromkeys(a.pin for a in arcs if a.output == output):
        cases = [c for a in arcs if a.output == output and a.pin == pin for c in a.cases]
        entry = {"pin": pin}
        for edge, rising in (("rise", True), ("fall", False)):
            chosen = [c for c in cases if c.output_rising == rising]
            if chosen:
                entry[edge] = tables.worst_table(figures, chosen, 2, loads)
        power.append(entry)
    transitions = [entry[f"{edge}_transition"] for entry in timing
                   for edge in ("rise", "fall") if f"{edge}_transition" in entry]
    try:
        largest = max_capacitance(transitions, loads)
    except tables.CharacterizeError as error:
        raise tables.CharacterizeError(f"{cell.name} {output}: {error}") from None
    return {"name": output, "function": text, "timing": timing, "power": power,
            "loads": loads, "max_capacitance": _number(largest)}


def quiet_energy(figures, pin, cell, asynchronous=()):
    """{levels: {rise, fall}}, energy over the slews for each level of the clear and
    preset pins, the greatest over the states that move no output."""
    found = {}
    keys = sorted({tuple((a, dict(before)[a]) for a in asynchronous)
                   for (p, _, before, _), _ in figures.energy.items() if p == pin})
    if not keys:
        raise tables.CharacterizeError(f"{cell}: no energy of {pin} was measured")
    for key in keys:
        found[key] = {}
        for rising, edge in ((True, "rise"), (False, "fall")):
            row = []
            for i in range(len(bench.SLEWS_NS)):
                values = [v for (p, r, before, s), v in figures.energy.items()
                          if p == pin and r == rising and s == i
                          and all(dict(before)[a] == level for a, level in key)]
                if not values:
                    raise tables.CharacterizeError(
                        f"{cell}: no {edge} energy of {pin} was measured at slew "
                        f"{bench.SLEWS_NS[i]:g} ns" + "".join(f" with {a}={level}"
                                                              for a, level in key))
                row.append(max(values))
            found[key][edge] = row
    return found


def sequential_view(cell, figures, area):
    logic = sequential.logic_of(cell)
    loads = bench.loads_pf(cell.drive)
    if not figures.leakage:
        raise tables.CharacterizeError(f"{cell.name}: no leakage was measured")
    leakage = [(logic.when(state), _number(value)) for state, value in figures.leakage.items()]
    mean = sum(figures.leakage.values()) / len(figures.leakage)
    checked = "rising" if logic.check_rise else "falling"
    slews = sequential.CONSTRAINT_SLEWS_NS

    checks = {}
    for kind, pin, rising in logic.constraints():
        values = figures.constraint.get((kind, pin, rising))
        if values is None:
            raise tables.CharacterizeError(f"{cell.name}: no {kind} of {pin} "
                                           f"{'rise' if rising else 'fall'} was measured")
        if kind == "pulse":
            key, template, text = (pin, "min_pulse_width"), "pulse_3", indexed(values, slews)
        else:
            key, template = (logic.clock, f"{kind}_{checked}"), "constraint_3x3"
            text = indexed(values, slews, slews)
        group = checks.setdefault(pin, {}).setdefault(
            key, {"pin": key[0], "kind": key[1], "template": template})
        group["rise" if rising else "fall"] = text

    arcs = logic.arcs()
    inputs = []
    for pin in cell.inputs:
        rise, fall = tables.pin_capacitance(figures, pin)
        entry = {"name": pin, "rise": _number(rise), "fall": _number(fall),
                 "capacitance": _number(max(rise, fall)), "clock": pin == logic.clock,
                 "checks": list(checks.get(pin, {}).values()), "energy": None}
        # the clock, and a pin that moves no output, carry the energy of their
        # quiet edges; a clear or preset held active changes what the clock
        # drives, so each of their levels takes its own group
        if pin == logic.clock or not any(arc.pin == pin for arc in arcs):
            held = logic.asynchronous if pin == logic.clock else ()
            energy = quiet_energy(figures, pin, cell.name, held)
            entry["energy"] = [
                {"when": "&".join(a if level else f"!{a}" for a, level in key),
                 **{edge: indexed(row, bench.SLEWS_NS) for edge, row in rows.items()}}
                for key, rows in energy.items()]
        inputs.append(entry)

    outputs = [_output_view(cell, output, text, arcs, figures, loads)
               for output, text in cell.functions]
    supplies = [{"name": s, "type": SUPPLIES[s][0], "bias": SUPPLIES[s][1]
                 if SUPPLIES[s][1] in cell.supplies else None} for s in cell.supplies]
    storage = {"group": "latch" if cell.latch else "ff",
               "attributes": [(key, logic.texts[key]) for key in sorted(logic.texts)]}
    return {"name": cell.name, "area": _number(area), "leakage": leakage,
            "cell_leakage": _number(mean), "supplies": supplies, "inputs": inputs,
            "outputs": outputs, "antenna": False, "storage": storage}


def render(corner, views):
    return TEMPLATES.get_template("library.lib.j2").render(
        library=corner.library, conditions=_conditions(corner), vdd=_number(corner.vdd),
        temp=_number(corner.temp), max_slew=_number(MAX_SLEW_NS), cells=views, table=table,
        sequential=any(view.get("storage") for view in views))
