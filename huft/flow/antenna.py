# ----------------------------------------------------------------------------
# antenna.py  Judges the antenna report of a routed block
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from huft.flow.kept import KeptError, read_netlist

LINES = {
    "violations": re.compile(r"^violations (\d+)$"),
    "nets":       re.compile(r"^nets (\d+)$"),
    "diode":      re.compile(r"^diode (\S+) (\S+) ?(\S*)$"),
    "length":     re.compile(r"^length (\S+) (\d+(?:\.\d+)?)$"),
}


class AntennaError(ValueError):
    """A report or netlist that can't be judged."""


@dataclass
class Report:
    violations: int
    nets:       int
    lengths:    dict
    diodes:     list = field(default_factory=list)   # (instance, master, nets)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no antenna report")
    found = {"violations": [], "nets": [], "length": [], "diode": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for kind, pattern in LINES.items():
            match = pattern.match(line)
            if match:
                found[kind].append(match.groups())
                break
        else:
            raise AntennaError(f"{path}:{number}: can't read {line!r}")
    for kind in ("violations", "nets"):
        if len(found[kind]) != 1:
            raise AntennaError(f"{path}: {len(found[kind])} '{kind}' lines, one expected")
    lengths = {net: float(value) for net, value in found["length"]}
    if len(lengths) != len(found["length"]):
        raise AntennaError(f"{path}: a net's length is given twice")
    diodes = [(name, master, [n for n in nets.split(",") if n])
              for name, master, nets in found["diode"]]
    return Report(int(found["violations"][0][0]), int(found["nets"][0][0]), lengths, diodes)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def judge(report, netlist, long_net, min_length):
    """Reasons the block fails, and the diodes that repair inserted."""
    inserted = [d for d in report.diodes if d[0] not in netlist]
    faults = []
    if report.violations:
        faults.append(f"{report.violations} nets break the antenna rules")
    if report.nets == 0:
        faults.append("no routed net was judged")
    if not inserted:
        faults.append("no net was repaired, so the repair itself is untested")
    elif not any(long_net in nets for _, _, nets in inserted):
        faults.append(f"no diode was inserted on {long_net}")
    if long_net not in report.lengths:
        faults.append(f"the report gives no length for {long_net}")
    elif report.lengths[long_net] < min_length:
        faults.append(f"{long_net} is {report.lengths[long_net]:.2f} um, under "
                      f"{min_length:g} um")
    return faults, inserted


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a routed block's antenna report")
    parser.add_argument("--report", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--block", required=True)
    parser.add_argument("--long-net", required=True)
    parser.add_argument("--min-length", type=float, default=300.0)
    args = parser.parse_args(argv)
    try:
        report = read_report(args.report)
        netlist = set(read_netlist(args.netlist))
    except (AntennaError, KeptError, OSError) as error:
        print(f"antenna {args.block}: {error}", file=sys.stderr)
        return 1
    faults, inserted = judge(report, netlist, args.long_net, args.min_length)
    print(f"antenna {args.block}: {report.violations} violations, {len(inserted)} diodes "
          f"inserted, {report.nets} nets checked")
    for fault in faults:
        print(f"antenna {args.block}: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
