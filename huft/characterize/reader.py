# ----------------------------------------------------------------------------
# reader.py  Liberty groups and tables read with liberty-parser
# ----------------------------------------------------------------------------
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

TIME_UNIT = "1ns"


class LibertyError(ValueError):
    """A Liberty file, group or table that can't be used."""


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def read(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text ({error.reason})") from error
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        where = f" at line {line + 1}" if line is not None else ""
        raise LibertyError(f"{path}: can't be read{where}: {getattr(error, 'e', error)!r}") \
            from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: holds a {library.group_name} group, not a library")
    unit = text(library.get("time_unit", ""))
    if unit != TIME_UNIT:
        raise LibertyError(f"{path}: time_unit is {unit or 'missing'}, not {TIME_UNIT}")
    return library


def one(groups, what):
    if not groups:
        raise LibertyError(f"{what} is missing")
    if len(groups) > 1:
        raise LibertyError(f"{what} appears {len(groups)} times")
    return groups[0]


def _array(group, key, what):
    try:
        return group.get_array(key)
    except (ValueError, TypeError, AttributeError, AssertionError) as error:
        raise LibertyError(f"{what}: {key} can't be read ({error})") from error


def timing_group(pin_group, pin, output, sense, what):
    found = [t for t in pin_group.get_groups("timing")
             if pin in text(t.get("related_pin", "")).split()
             and text(t.get("timing_sense", "")) == sense]
    return one(found, f"{what} {sense} timing from {pin} to {output}")


def table(library, timing, name, what):
    """Slew index, load index and values of one table; indices may come from its template."""
    what = f"{what} {name}"
    group = one(timing.get_groups(name), what)
    indices = []
    for key in ("index_1", "index_2"):
        source = group
        if key not in group and group.args:
            source = one(library.get_groups("lu_table_template", text(group.args[0])),
                         f"{what} template {text(group.args[0])}")
        if key not in source:
            raise LibertyError(f"{what} has no {key}")
        indices.append(_array(source, key, what).ravel())
    values = _array(group, "values", what)
    shape = (len(indices[0]), len(indices[1]))
    if values.shape != shape:
        raise LibertyError(f"{what}: values are {values.shape[0]} by {values.shape[-1]}, "
                           f"the indices {shape[0]} by {shape[1]}")
    return indices[0], indices[1], values


# ----------------------------------------------------------------------------
# Sequential groups
# ----------------------------------------------------------------------------
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


def typed_timing_group(pin_group, pin, timing_type, sense, what):
    """The timing group from pin of one timing_type, and of one sense unless sense is None."""
    found = [t for t in pin_group.get_groups("timing")
             if pin in text(t.get("related_pin", "")).split()
             and text(t.get("timing_type", "combinational")) == timing_type
             and (sense is None or text(t.get("timing_sense", "")) == sense)]
    kind = f"{timing_type} {sense}" if sense else timing_type
    return one(found, f"{what} {kind} timing from {pin}")


def constraint_table(library, timing, name, what):
    """Indices and values of a constraint or pulse table, the related pin's slew first."""
    what = f"{what} {name}"
    group = one(timing.get_groups(name), what)
    if not group.args:
        raise LibertyError(f"{what} names no template")
    template_name = text(group.args[0])
    template = one(library.get_groups("lu_table_template", template_name),
                   f"{what} template {template_name}")
    # A template with its variables the other way round would give the wrong entry.
    variables = [text(template.get(key)) for key in ("variable_1", "variable_2")
                 if key in template]
    if not variables or variables != list(CONSTRAINT_AXES[:len(variables)]):
        raise LibertyError(f"{what}: template {template_name} takes "
                           f"{', '.join(variables) or 'no variable'}, not "
                           f"{CONSTRAINT_AXES[0]} then {CONSTRAINT_AXES[1]}")

    indices = []
    for key in ("index_1", "index_2")[:len(variables)]:
        source = group if key in group else template
        if key not in source:
            raise LibertyError(f"{what} has no {key}")
        indices.append(_array(source, key, what).ravel())
    values = _array(group, "values", what)
    sizes = [len(index) for index in indices]
    if values.shape != tuple([1] * (2 - len(sizes)) + sizes):
        raise LibertyError(f"{what}: values are {values.shape[0]} by {values.shape[-1]}, "
                           f"the indices give {' by '.join(map(str, sizes))}")
    return indices, values.reshape(sizes)
