# ----------------------------------------------------------------------------
# kept.py  Netlist instances kept in a placed block
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from huft.cells.catalogue import CELLS
from huft.flow.taps import TapError, read_def

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(")
# the flow adds taps, fill and antenna diodes by master
ADDED = {cell.name: cell.lef_class for cell in CELLS
         if cell.lef_class in ("CORE WELLTAP", "CORE SPACER", "CORE ANTENNACELL")}

# Buffers from clock_tree_synthesis and hold repair are known by their names,
# since huft__buf_4 is a netlist cell as well. A buffer under any other name
# fails.
BUFFER   = "huft__buf_4"
BUFFERS  = (("clock-tree", re.compile(r"^clkbuf_\w+$")),
            ("hold",       re.compile(r"^hold\d+$")))


class KeptError(ValueError):
    """A netlist or block that can't be compared."""


def read_netlist(path):
    """Instance name to master of a structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise KeptError(f"{path}: no netlist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = INSTANCE.match(line)
        if not match or match.group(1) == "module":
            continue
        master, name = match.groups()
        if name in found:
            raise KeptError(f"{path}:{number}: instance {name} appears twice")
        found[name] = master
    if not found:
        raise KeptError(f"{path}: no instance found")
    return found


def buffer_kind(name):
    return next((kind for kind, pattern in BUFFERS if pattern.match(name)), None)


def compare(netlist, placed):
    """Faults against the netlist, the added masters and the added buffers by kind."""
    faults = []
    for name, master in sorted(netlist.items()):
        if name not in placed:
            faults.append(f"{name} ({master}) was removed")
        elif placed[name] != master:
            faults.append(f"{name} became {placed[name]}, was {master}")

    added, buffers = Counter(), Counter({kind: 0 for kind, _ in BUFFERS})
    for name, master in sorted(placed.items()):
        if name in netlist:
            continue
        kind = buffer_kind(name)
        if kind and master == BUFFER:
            buffers[kind] += 1
            continue
        if kind:
            faults.append(f"{name} is named as a {kind} buffer but is a {master}")
        added[master] += 1
    for master, count in sorted(added.items()):
        if master not in ADDED:
            faults.append(f"{count} {master} added")
    return faults, added, buffers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a placed block with its netlist")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--block", required=True)
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist)
        placed = {c.name: c.master for c in read_def(args.def_path).components}
    except (KeptError, TapError, OSError) as error:
        print(f"kept {args.block}: {error}", file=sys.stderr)
        return 1
    faults, added, buffers = compare(netlist, placed)
    kept = sum(placed.get(name) == master for name, master in netlist.items())
    extra = ", ".join(f"{count} {master}" for master, count in sorted(added.items()))
    inserted = " and ".join(f"{count} {kind}" for kind, count in buffers.items())
    print(f"kept {args.block}: {kept} of {len(netlist)} netlist instances; added "
          f"{extra or 'nothing'}; {inserted} buffers ({BUFFER})")
    for fault in faults:
        print(f"kept {args.block}: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
