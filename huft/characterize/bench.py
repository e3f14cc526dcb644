# ----------------------------------------------------------------------------
# bench.py  ngspice runs of one cell at one corner
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from huft.characterize.logic import CellLogic

SLEWS_NS      = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
SMALLEST_PF   = 0.0005
LARGEST_PF    = 0.18                  # per unit of drive, as the kit's inv_1
START_NS      = 0.02
RAMP_SHARE    = 0.6                   # 20% to 80% of a straight ramp
SETTLE_NS     = 0.6
SETTLE_NS_PF  = 60.0                  # per pF and unit of drive
STEPS         = 200                   # least time steps in an input ramp or a settling time
RELTOL        = 1e-4
DRIVER        = "huft__inv_1"         # drives the data pins while a select is timed
CAPACITANCE_SLEW = 2                  # 53 ps, at the least load

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True)


def models_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def loads_pf(drive):
    largest = LARGEST_PF * drive
    ratio = (largest / SMALLEST_PF) ** (1 / 6)
    return tuple(float(f"{SMALLEST_PF * ratio ** k:.7g}") for k in range(7))


def read_ports(netlist, cell):
    """Port order from the .subckt line, joined over continuation lines."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return tuple(ports)
    raise FileNotFoundError(f"{netlist} holds no .subckt {cell}")


def connect(netlist, cell, nets):
    """Nets of an instance in the netlist's port order; unnamed ports keep their name."""
    return tuple(nets.get(port, port.lower()) for port in read_ports(netlist, cell))


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Transition:
    """Inputs that move together from one legal state."""
    moved:  tuple           # pins, the timed one first
    before: tuple           # ((pin, level), ...)

    def after(self):
        return tuple((p, 1 - v if p in self.moved else v) for p, v in self.before)


@dataclass
class Point:
    transition: Transition
    loaded:     str          # the output whose load is swept; the others take the least
    slew:       int
    load:       int
    file:       str
    stop:       float


@dataclass
class Run:
    cell:     str
    corner:   object
    group:    str
    moved:    tuple
    logic:    CellLogic
    drive:    int
    ports:    tuple
    netlists: tuple
    drivers:  dict = field(default_factory=dict)
    points:   list = field(default_factory=list)

    @property
    def loads(self):
        return loads_pf(self.drive)

    def folder(self, root):
        return Path(root) / self.corner.name / self.cell / self.group


def stop_ns(slew_ns, load_pf, drive):
    return START_NS + slew_ns / RAMP_SHARE + SETTLE_NS + SETTLE_NS_PF * load_pf / drive


def plan(cell, corner, netlist, driver_netlist=None):
    """Runs for one cell at one corner, one for each group of pins that move together."""
    logic = CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    ports = read_ports(netlist, cell.name)
    selects = logic.selects()
    runs = []
    done = set()
    for pin in logic.inputs:
        partner = logic.partner(pin)
        moved = (pin, partner) if partner else (pin,)
        if frozenset(moved) in done:
            continue
        done.add(frozenset(moved))
        if not logic.functions:
            runs.append(charge_run(cell, corner, logic, ports, netlist, pin))
            continue
        cases = [c for p in moved for c in logic.cases(p)]
        if not cases:
            continue
        transitions = []
        for case in logic.cases(pin):
            transition = Transition(moved, case.before)
            if transition not in transitions:
                transitions.append(transition)
        drivers = {}
        netlists = (str(netlist),)
        if pin in selects:
            if driver_netlist is None:
                raise FileNotFoundError(f"{cell.name}: select arcs need the {DRIVER} netlist")
            for data in logic.inputs:
                if data in selects:
                    continue
                nets = {"A": f"drive_{data}", "Y": data, "VPWR": "dvdd", "VPB": "dvdd",
                        "VGND": "0", "VNB": "0"}
                drivers[data] = connect(driver_netlist, DRIVER, nets)
            if str(driver_netlist) != str(netlist):
                netlists += (str(driver_netlist),)
        outputs = list(dict.fromkeys(c.output for c in cases))
        run = Run(cell.name, corner, "_".join(moved), moved, logic, cell.drive, ports,
                  netlists, drivers)
        loads = run.loads
        for output in outputs:
            suffix = f"_{output}" if len(outputs) > 1 else ""
            for t, transition in enumerate(transitions):
                for i, slew in enumerate(SLEWS_NS):
                    for j, load in enumerate(loads):
                        run.points.append(Point(transition, output, i, j,
                                                f"t{t}{suffix}_s{i}_l{j}.txt",
                                                stop_ns(slew, load, cell.drive)))
        runs.append(run)
    return runs


def charge_run(cell, corner, logic, ports, netlist, pin):
    """Rising and falling edges on a pin of a cell with no output, for its capacitance."""
    run = Run(cell.name, corner, pin, (pin,), logic, cell.drive, ports, (str(netlist),))
    slew = SLEWS_NS[CAPACITANCE_SLEW]
    for t, state in enumerate(logic.states()):
        transition = Transition((pin,), tuple(state.items()))
        run.points.append(Point(transition, None, CAPACITANCE_SLEW, 0,
                                f"t{t}_s{CAPACITANCE_SLEW}.txt", stop_ns(slew, 0, cell.drive)))
    return run


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _number(value):
    return f"{value:.7g}"


def _pwl(start, end, ramp_ns, vdd):
    low, high = start * vdd, end * vdd
    if start == end:
        return f"0 {_number(low)} 1 {_number(low)}"
    t0, t1 = START_NS * 1e-9, (START_NS + ramp_ns) * 1e-9
    return (f"0 {_number(low)} {_number(t0)} {_number(low)} {_number(t1)} {_number(high)} "
            f"1 {_number(high)}")


def transient_deck(run):
    vdd = run.corner.vdd
    outputs = list(run.logic.functions)
    points = []
    for point in run.points:
        ramp = SLEWS_NS[point.slew] / RAMP_SHARE
        before = dict(point.transition.before)
        after = dict(point.transition.after())
        sources = []
        for pin in run.logic.inputs:
            source = f"vdrive_{pin}" if pin in run.drivers else f"v{pin}"
            start, end = before[pin], after[pin]
            if pin in run.drivers:
                start, end = 1 - start, 1 - end
            sources.append((source.lower(), _pwl(start, end, ramp, vdd)))
        smallest = run.loads[0]
        loads = [(o, _number((run.loads[point.load] if o == point.loaded else smallest) * 1e-12))
                 for o in outputs]
        step = max(ramp, point.stop - ramp) / STEPS
        points.append({"sources": sources, "loads": loads, "file": point.file,
                       "stop": _number(point.stop * 1e-9), "step": _number(step * 1e-9),
                       "max_step": _number(step * 1e-9)})
    saves = ["v(" + n + ")" for n in run.logic.inputs + tuple(outputs)]
    saves += [f"i(v{p})" for p in run.logic.inputs if p not in run.drivers]
    saves += ["i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)"]
    return TEMPLATES.get_template("transient.sp.j2").render(
        title=f"{run.cell} {run.group} at {run.corner.name}", models=models_path(),
        process=run.corner.process, temp=run.corner.temp, vdd=vdd, reltol=RELTOL,
        netlists=run.netlists, cell=run.cell, ports=run.ports, outputs=outputs,
        inputs=run.logic.inputs, drivers=run.drivers, driver=DRIVER, points=points,
        saves=saves)


def leakage_entries(cells, netlists):
    """One operating point for each legal input state of each cell."""
    entries = []
    for cell in cells:
        logic = CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
        ports = read_ports(netlists[cell.name], cell.name)
        for state in logic.states():
            entries.append({"cell": cell.name, "ports": ports, "state": state})
    return entries


def leakage_deck(entries, corner, netlists):
    vdd = corner.vdd
    for entry in entries:
        entry["levels"] = [(p, _number(v * vdd)) for p, v in entry["state"].items()]
        entry["sources"] = [("vvpwr", _number(vdd)), ("vvpb", _number(vdd))] + [
            (f"v{p}".lower(), level) for p, level in entry["levels"]]
    return TEMPLATES.get_template("leakage.sp.j2").render(
        title=f"leakage at {corner.name}", models=models_path(), process=corner.process,
        temp=corner.temp, vdd=vdd, netlists=sorted(set(str(n) for n in netlists.values())),
        entries=entries)
