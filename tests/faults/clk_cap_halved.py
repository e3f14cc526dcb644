# This script is a deliberate test bug: it halves the CLK capacitance of
# huft__dff_1 in every lib/huft__*.lib of the copy it runs in.
# ----------------------------------------------------------------------------
# clk_cap_halved.py  Halves dff_1's CLK capacitance in Liberty
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

CELL = "huft__dff_1"
PIN  = "CLK"
KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")


class FaultError(RuntimeError):
    """A Liberty file that holds nothing to halve."""


def depths(text):
    """Brace depth at each character, with strings and comments left out."""
    levels, depth, index = [0] * len(text), 0, 0
    while index < len(text):
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            end = len(text) if end < 0 else end + 2
        elif text[index] == '"':
            end = text.find('"', index + 1)
            end = len(text) if end < 0 else end + 1
        else:
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
            end = index + 1
        for position in range(index, end):
            levels[position] = depth
        index = end
    return levels


def group_body(text, levels, kind, name, depth, start=0, stop=None):
    """Span inside the braces of the one group kind (name) at depth, between start and stop."""
    stop = len(text) if stop is None else stop
    pattern = re.compile(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{')
    found = [m for m in pattern.finditer(text, start, stop) if levels[m.start()] == depth]
    if len(found) != 1:
        raise FaultError(f"{len(found)} {kind} groups named {name}, not one")
    open_at = found[0].end() - 1
    for index in range(open_at + 1, stop):
        if text[index] == "}" and levels[index] == depth:
            return open_at + 1, index
    raise FaultError(f"{kind} {name} is not closed")


def halve(text):
    levels = depths(text)
    # cells lie inside the library group
    cell_start, cell_end = group_body(text, levels, "cell", CELL, 1)
    pin_start, pin_end = group_body(text, levels, "pin", PIN, levels[cell_start],
                                    cell_start, cell_end)

    edits = []
    for key in KEYS:
        pattern = re.compile(rf"(?<![\w]){key}(\s*:\s*)([^;\s]+)(\s*;)")
        found = [m for m in pattern.finditer(text, pin_start, pin_end)
                 if levels[m.start()] == levels[pin_start]]
        if len(found) != 1:
            raise FaultError(f"{CELL}/{PIN} holds {len(found)} {key} attributes, not one")
        match = found[0]
        value = float(match.group(2).strip('"'))
        edits.append((match.start(2), match.end(2), f"{value / 2:.7g}"))

    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    return text


def main():
    paths = sorted(Path("lib").glob("huft__*.lib"))
    if not paths:
        print("clk_cap_halved: no lib/huft__*.lib to edit", file=sys.stderr)
        return 1

    # every file is edited before any is written, so a refusal leaves none changed
    edited = {}
    for path in paths:
        try:
            edited[path] = halve(path.read_text())
        except (FaultError, ValueError, OSError) as error:
            print(f"clk_cap_halved: {path}: {error}", file=sys.stderr)
            return 1
    for path, text in edited.items():
        path.write_text(text)
        print(f"clk_cap_halved: halved {CELL}/{PIN} capacitance in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
