# ----------------------------------------------------------------------------
# pins.py  Pin access figures of a detailed-route log
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\S+)\s*$")


class PinAccessError(ValueError):
    """A log that holds no readable pin access figures."""


def read_log(path):
    """(pins without an access point, pins) of every pin access run in the log."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no route log")
    runs, current = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not value.isdigit():
            raise PinAccessError(f"{path}:{number}: can't read {line.strip()!r}")
        if name in current:
            raise PinAccessError(f"{path}:{number}: {name} again before the run ended")
        current[name] = int(value)
        if len(current) == 2:
            runs.append((current["stdCellPinNoAp"], current["stdCellPinCnt"]))
            current = {}
    if current:
        raise PinAccessError(f"{path}: a pin access run ends before both figures")
    if not runs:
        raise PinAccessError(f"{path}: no pin access figures")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge pin access in a route log")
    parser.add_argument("log")
    parser.add_argument("--block", required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_log(args.log)
    except (PinAccessError, OSError) as error:
        print(f"pins {args.block}: {error}", file=sys.stderr)
        return 1
    missing = max(no_access for no_access, _ in runs)
    print(f"pins {args.block}: {missing} of {runs[-1][1]} cell pins without an access "
          f"point, in {len(runs)} pin access runs")
    if missing or any(count == 0 for _, count in runs):
        print(f"pins {args.block}: every cell pin must have an access point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
