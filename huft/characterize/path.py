# ----------------------------------------------------------------------------
# path.py  Slice select path against the Liberty tables
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huft.characterize import bench, corners, reader, runner, tables, waves

SLEW_INDEX   = 2
SLEW_NS      = bench.SLEWS_NS[SLEW_INDEX]
LOAD_INDEX   = 3
RELATIVE     = 0.05                  # as the sign-off tolerance of an arc
ABSOLUTE_NS  = 0.002
STOP_NS      = 3.0
STEP_NS      = 0.001
BUFFER, MUX, INVERTER = "huft__spbuf_2", "huft__tgmux2_1", "huft__inv_1"


class PathError(RuntimeError):
    """A path that can't be timed or that misses its tables."""


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------
@dataclass
class Table:
    slews:  np.ndarray
    loads:  np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear interpolation; a point outside the table is refused."""
        if not (self.slews[0] <= slew <= self.slews[-1] and
                self.loads[0] <= load <= self.loads[-1]):
            raise PathError(f"slew {slew:g} ns, load {load:g} pF lies outside the table")
        i = min(int(np.searchsorted(self.slews, slew, side="right")) - 1, len(self.slews) - 2)
        j = min(int(np.searchsorted(self.loads, load, side="right")) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        square = self.values[i:i + 2, j:j + 2]
        return float((1 - u) * (1 - v) * square[0, 0] + u * (1 - v) * square[1, 0] +
                     (1 - u) * v * square[0, 1] + u * v * square[1, 1])


class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.root = reader.read(self.path)
        except reader.LibertyError as error:
            raise PathError(str(error)) from None

    def _pin(self, cell, pin):
        try:
            group = reader.one(self.root.get_groups("cell", cell),
                               f"{self.path.name}: cell {cell}")
            return reader.one(group.get_groups("pin", pin), f"{self.path.name}: {cell} pin {pin}")
        except reader.LibertyError as error:
            raise PathError(str(error)) from None

    def capacitance(self, cell, pin):
        group = self._pin(cell, pin)
        if "capacitance" not in group:
            raise PathError(f"{cell}/{pin} has no capacitance")
        return float(group["capacitance"])

    def table(self, cell, pin, output, sense, kind):
        what = f"{self.path.name}: {cell}"
        try:
            timing = reader.timing_group(self._pin(cell, output), pin, output, sense, what)
            return Table(*reader.table(self.root, timing, kind, f"{what} {pin}->{output}"))
        except reader.LibertyError as error:
            raise PathError(str(error)) from None


# ----------------------------------------------------------------------------
# Static estimate
# ----------------------------------------------------------------------------
def estimate(library, rising, data):
    """Arrival of X after spbuf_2's input, by the tables, through S and through S_N."""
    edge = "rise" if rising else "fall"
    other = "fall" if rising else "rise"
    load = library.capacitance(INVERTER, "A")
    x_rises = data[1] if rising else data[0]
    x_edge = "rise" if x_rises else "fall"
    paths = []
    for pin, output, buffer_sense, buffer_edge in (("S", "X", "positive_unate", edge),
                                                   ("S_N", "X_N", "negative_unate", other)):
        select_rises = buffer_edge == "rise"
        sense = "positive_unate" if select_rises == bool(x_rises) else "negative_unate"
        pin_load = library.capacitance(MUX, pin)
        arrival = library.table(BUFFER, "A", output, buffer_sense,
                                f"cell_{buffer_edge}").at(SLEW_NS, pin_load)
        slew = library.table(BUFFER, "A", output, buffer_sense,
                             f"{buffer_edge}_transition").at(SLEW_NS, pin_load)
        delay = library.table(MUX, pin, "X", sense, f"cell_{x_edge}").at(slew, load)
        paths.append((arrival + delay, pin))
    return max(paths)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def deck(corner, netlists):
    instances = [
        ("buffer", BUFFER, {"A": "a", "X": "s", "X_N": "s_n"}),
        ("mux", MUX, {"A0": "a0", "A1": "a1", "S": "s", "S_N": "s_n", "X": "x"}),
        ("data0", INVERTER, {"A": "d0", "Y": "a0"}),
        ("data1", INVERTER, {"A": "d1", "Y": "a1"}),
        ("load", INVERTER, {"A": "x", "Y": "y"}),
        ("mux_ideal", MUX, {"A0": "b0", "A1": "b1", "S": "s_ideal", "S_N": "s_n_ideal",
                            "X": "x_ideal"}),
        ("data0_ideal", INVERTER, {"A": "d0", "Y": "b0"}),
        ("data1_ideal", INVERTER, {"A": "d1", "Y": "b1"}),
    ]
    instances = [(name, cell, bench.connect(netlists[cell], cell, nets))
                 for name, cell, nets in instances]
    vdd = corner.vdd
    ramp = SLEW_NS / bench.RAMP_SHARE
    start, end = bench.START_NS * 1e-9, (bench.START_NS + ramp) * 1e-9
    cases = []
    for rising in (True, False):
        for data in ((0, 1), (1, 0)):
            low, high = (0, vdd) if rising else (vdd, 0)
            cases.append({"rising": rising, "data": data,
                          "pwl": f"0 {low} {start:.7g} {low} {end:.7g} {high} 1 {high}",
                          "inverse": f"0 {high} {start:.7g} {high} {end:.7g} {low} 1 {low}",
                          "d0": (1 - data[0]) * vdd, "d1": (1 - data[1]) * vdd,
                          "file": f"{'rise' if rising else 'fall'}_{data[0]}{data[1]}.txt"})
    load = bench.loads_pf(1)[LOAD_INDEX]
    text = bench.TEMPLATES.get_template("path.sp.j2").render(
        corner=corner, models=bench.models_path(),
        netlists=sorted({str(n) for n in netlists.values()}), instances=instances,
        cases=cases, load=f"{load * 1e-12:.7g}", step=f"{STEP_NS * 1e-9:.7g}",
        stop=f"{STOP_NS * 1e-9:.7g}")
    return text, cases


def simulate(corner, netlists, folder):
    """Delays (ns) from A to X through the slice, and from S and S_N to the ideal X."""
    text, cases = deck(corner, netlists)
    runner.ngspice(text, folder, f"select path at {corner.name}")
    vdd = corner.vdd
    for case in cases:
        what = (f"select path at {corner.name}, A {'rise' if case['rising'] else 'fall'} "
                f"with A0={case['data'][0]} A1={case['data'][1]}")
        x_rises = bool(case["data"][1] if case["rising"] else case["data"][0])
        try:
            wave = waves.read(Path(folder) / case["file"])
            time = wave["time"]
            start = waves.crossing(time, wave["v(a)"], vdd / 2, case["rising"])
            end = waves.crossing(time, wave["v(x)"], vdd / 2, x_rises)
            ideal_end = waves.crossing(time, wave["v(x_ideal)"], vdd / 2, x_rises)
            ideal_slew = waves.slew(time, wave["v(x_ideal)"], vdd, x_rises)
            ideal = {}
            for pin, node, pin_rises in (("S", "v(s_ideal)", case["rising"]),
                                         ("S_N", "v(s_n_ideal)", not case["rising"])):
                ideal[pin] = ideal_end - waves.crossing(time, wave[node], vdd / 2, pin_rises)
        except (KeyError, waves.MeasureError) as error:
            raise PathError(f"{what}: {error}") from None
        case.update(what=what, x_rises=x_rises, simulated=(end - start) * 1e9,
                    ideal={pin: value * 1e9 for pin, value in ideal.items()},
                    ideal_slew=ideal_slew * 1e9)
    return cases


def table_point(library, pin, pin_rises, x_rises, kind="cell"):
    """The tgmux2_1 table entry (cell or transition) that the ideal ramps should meet."""
    sense = "positive_unate" if pin_rises == x_rises else "negative_unate"
    edge = "rise" if x_rises else "fall"
    name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
    table = library.table(MUX, pin, "X", sense, name)
    return float(table.values[SLEW_INDEX, LOAD_INDEX]), sense


def judge(simulated, figure, optimistic_only=False):
    """Error of a table figure and whether it lies within the arc tolerance."""
    allowed = max(RELATIVE * abs(simulated), ABSOLUTE_NS)
    error = figure - simulated
    return error, (error >= -allowed) if optimistic_only else abs(error) <= allowed


def check_corner(corner, netlists, lib, work):
    """Report lines and the number of cases outside the tolerance."""
    library = Library(Path(lib) / Path(corner.lib).name)
    lines, misses = [], 0
    for case in simulate(corner, netlists, Path(work) / corner.name / "select_path"):
        for pin, pin_rises in (("S", case["rising"]), ("S_N", not case["rising"])):
            for kind, simulated in (("cell", case["ideal"][pin]), ("transition",
                                                                    case["ideal_slew"])):
                figure, sense = table_point(library, pin, pin_rises, case["x_rises"], kind)
                error, good = judge(simulated, figure)
                misses += not good
                what = "delay" if kind == "cell" else "slew"
                lines.append(f"{case['what']}, {pin}->X {what} ({sense}) on ideal ramps: "
                             f"ngspice {simulated * 1e3:.1f} ps, table {figure * 1e3:.1f} ps "
                             f"({error / simulated * 100:+.1f}%) {'ok' if good else 'MISS'}")
        estimated, pin = estimate(library, case["rising"], case["data"])
        error, good = judge(case["simulated"], estimated, optimistic_only=True)
        misses += not good
        lines.append(f"{case['what']}, spbuf_2 A->X of the slice: ngspice "
                     f"{case['simulated'] * 1e3:.1f} ps, tables {estimated * 1e3:.1f} ps "
                     f"through {pin} ({error / case['simulated'] * 100:+.1f}%) "
                     f"{'ok' if good else 'MISS'}")
    return corner.name, lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a slice select path both ways")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--limits", default=str(corners.LIMITS))
    args = parser.parse_args(argv)

    try:
        netlists = {}
        for cell in (BUFFER, MUX, INVERTER):
            netlist = Path(args.extracted) / f"{cell}.spice"
            if not netlist.exists():
                raise PathError(f"{netlist} does not exist")
            netlists[cell] = netlist.resolve()
        corner_list = corners.read(args.limits)
        work = Path(args.work).resolve()
        outcomes = runner.run_all([(check_corner, (corner, netlists, args.lib, work))
                                   for corner in corner_list], len(corner_list))
    except (PathError, tables.CharacterizeError, corners.CornerError) as error:
        print(f"path: {error}", file=sys.stderr)
        return 1

    order = [corner.name for corner in corner_list]
    misses = 0
    for name, lines, missed in sorted(outcomes, key=lambda o: order.index(o[0])):
        misses += missed
        for line in lines:
            print(f"path: {line}")
    if misses:
        print(f"path: {misses} cases lie outside {RELATIVE:.0%} or "
              f"{ABSOLUTE_NS * 1e3:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
