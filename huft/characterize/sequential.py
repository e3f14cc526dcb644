# ----------------------------------------------------------------------------
# sequential.py  ngspice runs of a latch or flip-flop at one corner
# ----------------------------------------------------------------------------
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from huft.characterize import bench, search, tables, waves
from huft.characterize.bench import (CAPACITANCE_SLEW, RAMP_SHARE, RELTOL, SETTLE_NS,
                                     SETTLE_NS_PF, SLEWS_NS, START_NS, STEPS, TEMPLATES)
from huft.characterize.flop import FlopLogic
from huft.characterize.latch import LatchLogic, SequentialLogic
from huft.characterize.logic import FunctionError
from huft.characterize.runner import RESIDUE_NW, Outcome
from huft.characterize.session import Session

PRE_NS               = 1.0                 # each step of the way into a stored state
SETTLE_SEQUENTIAL_NS = 1.2                 # after a timed edge, at the least load
PRE_SLEW_NS          = SLEWS_NS[2]
CONSTRAINT_SLEWS_NS  = (0.01, 0.5, 1.5)    # the kit's constraint index
CONSTRAINT_STEP_NS   = 0.005
FAR_NS               = 1.0                 # after the later ramp, at the far gap and the end
LEAKAGE_NS           = 1e6                 # 1 ms at rest before the leakage is read
LEAKAGE_GMIN         = 1e-15
FINAL_SHARE          = 0.1                 # of vdd, for an output at the end of a leakage run
LAST_NS              = 1e10                # the last point of every input source


# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Trial:
    """A transient from the operating point of start, recorded from begin."""
    start:  tuple           # ((pin, level), ...)
    edges:  tuple           # ((pin, ns at its 50% point, slew in ns), ...)
    loads:  tuple           # ((output, pF), ...)
    begin:  float
    stop:   float
    step:   float


def _edge(rising):
    return "rise" if rising else "fall"


def way_edges(way, loading=0, settle=0.0, rest=0.0):
    """Edges that walk an input sequence, PRE_NS apart, and the time after the last.

    The first loading steps set the stored level and may move an output, so
    each leaves at least settle before the next edge or the record. The
    record starts from rest, so the last step leaves at least rest.
    """
    edges, end = [], 0.0
    for m in range(1, len(way)):
        at = end + PRE_NS / 2
        for (pin, old), (_, new) in zip(way[m - 1], way[m]):
            if old != new:
                edges.append((pin, at, PRE_SLEW_NS))
        wait = PRE_NS / 2
        if m <= loading:
            wait = max(wait, settle)
        if m == len(way) - 1:
            wait = max(wait, rest)
        end = at + wait
    return tuple(edges), end


def settle_ns(run, load):
    """Time for the outputs to settle after an edge, with load on the slowest."""
    return SETTLE_SEQUENTIAL_NS + SETTLE_NS_PF * load / run.drive


def walk(run, way, load):
    """Only a loading step moves an output, so the others settle at the least load."""
    return way_edges(way, run.logic.LOADING, settle_ns(run, load), settle_ns(run, run.loads[0]))


def _ramp(x, start, end):
    return float(np.clip((x - start) / (end - start), 0.0, 1.0))


def sources(trial, inputs, vdd):
    """A pwl for each input: edges turn the pin over, overlapping ramps add and clip."""
    start = dict(trial.start)
    found = []
    for pin in inputs:
        level = start[pin]
        shapes = []
        points = {0.0, LAST_NS}
        for k, (at, slew) in enumerate(sorted((t, s) for p, t, s in trial.edges if p == pin)):
            ramp = slew / RAMP_SHARE
            first, last = round(at - ramp / 2, 6), round(at + ramp / 2, 6)
            if first < 0:
                raise ValueError(f"an edge of {pin} starts before the transient")
            shapes.append((first, last, 1 if (level + k) % 2 == 0 else -1))
            points |= {first, last}
        pairs = []
        for x in sorted(points):
            share = level + sum(sign * _ramp(x, first, last) for first, last, sign in shapes)
            pairs.append(f"{x * 1e-9:.12g} {min(max(share, 0.0), 1.0) * vdd:.7g}")
        found.append((f"v{pin}".lower(), " ".join(pairs)))
    return found


def deck(title, corner, cell, netlist, ports, logic, gmin=None):
    return TEMPLATES.get_template("session.sp.j2").render(
        title=title, models=bench.models_path(), process=corner.process, temp=corner.temp,
        vdd=corner.vdd, reltol=RELTOL, gmin=gmin, netlist=netlist, cell=cell, ports=ports,
        outputs=list(logic.functions), inputs=logic.inputs)


def saves(logic):
    names = [f"v({n.lower()})" for n in logic.inputs + tuple(logic.functions)]
    names += [f"i(v{p.lower()})" for p in logic.inputs]
    return names + ["i(vvpwr)", "i(vvpb)"]


def simulate(session, run, trial, file, where):
    loads = [(f"cload_{output}", pf * 1e-12) for output, pf in trial.loads]
    return session.transient(sources(trial, run.logic.inputs, run.corner.vdd), loads,
                             trial.step, trial.stop, trial.begin, saves(run.logic), file, where)


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Move:
    """One timed edge of a pin from a state reached by a way."""
    pin:    str
    state:  object
    way:    tuple
    loaded: str | None       # the swept output, or None for a move that switches none
    slew:   int
    load:   int


@dataclass
class Run:
    cell:    str
    corner:  object
    group:   str
    logic:   SequentialLogic
    drive:   int
    ports:   tuple
    netlist: str
    moves:   list = field(default_factory=list)
    tables:  list = field(default_factory=list)    # (kind, pin, rising) of constraints
    states:  list = field(default_factory=list)    # leakage

    @property
    def loads(self):
        return bench.loads_pf(self.drive)

    def folder(self, root):
        return Path(root) / self.corner.name / self.cell / self.group

    def what(self, detail=""):
        return f"{self.cell} at {self.corner.name}, {detail or self.group}"


def stores(cell):
    return bool(cell.latch or cell.flop)


def logic_of(cell):
    if cell.latch and cell.flop:
        raise FunctionError(f"{cell.name}: the catalogue gives both a latch and a flip-flop")
    if cell.latch:
        return LatchLogic(cell.name, cell.inputs, cell.functions, cell.latch)
    if cell.flop:
        return FlopLogic(cell.name, cell.inputs, cell.functions, cell.flop)
    raise FunctionError(f"{cell.name}: the catalogue gives neither a latch nor a flip-flop")


def plan(cell, corner, netlist):
    """Table, constraint and leakage runs of one latch or flip-flop at one corner."""
    logic = logic_of(cell)
    ports = bench.read_ports(netlist, cell.name)

    def new(group):
        return Run(cell.name, corner, group, logic, cell.drive, ports, str(netlist))

    runs = []
    for pin in logic.inputs:
        cases = logic.cases(pin)
        moving = list(dict.fromkeys(c.state for c in cases))
        quiet = [s for s in logic.states() if s not in moving
                 and logic.step(s, (pin,)).stored is not None
                 and (pin != logic.clock or logic.idles(s))]
        # a pin that moves no output carries its own energy table, as the clock does
        swept = pin == logic.clock or not cases
        outputs = [o for o in logic.functions if any(c.output == o for c in cases)] or [None]
        for index, output in enumerate(outputs):
            run = new(f"{pin}_{output}" if output else pin)
            for state in dict.fromkeys(c.state for c in cases if c.output == output):
                way = logic.way(state)
                for i in range(len(SLEWS_NS)):
                    for j in range(len(run.loads)):
                        run.moves.append(Move(pin, state, way, output, i, j))
            if index == 0:
                slews = range(len(SLEWS_NS)) if swept else (CAPACITANCE_SLEW,)
                for state in quiet:
                    for i in slews:
                        run.moves.append(Move(pin, state, logic.way(state), None, i, 0))
            runs.append(run)

    for table in logic.constraints():
        kind, pin, rising = table
        run = new(f"{kind}_{pin}_{_edge(rising)}")
        run.tables.append(table)
        runs.append(run)

    run = new("leakage")
    run.states = logic.states()
    runs.append(run)
    return runs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def move_trial(run, move):
    slew = SLEWS_NS[move.slew]
    ramp = slew / RAMP_SHARE
    smallest = run.loads[0]
    load = run.loads[move.load] if move.loaded else smallest
    edges, begin = walk(run, move.way, load)
    # GATE to Q_N passes six stages, 0.64 ns at ss after extraction, so the
    # record runs longer than a combinational one at the same time step
    settle = settle_ns(run, load)
    at = begin + START_NS + ramp / 2
    loads = tuple((o, load if o == move.loaded else smallest) for o in run.logic.functions)
    step = max(ramp, SETTLE_NS + SETTLE_NS_PF * load / run.drive) / STEPS
    return Trial(move.way[0], edges + ((move.pin, at, slew),), loads, begin,
                 begin + START_NS + ramp + settle, step)


def move_where(run, move, case=None):
    edge = "rise" if move.state.levels[move.pin] == 0 else "fall"
    what = f"{case.pin}->{case.output} {edge}" if case else f"{move.pin} {edge}"
    where = f"{run.cell} at {run.corner.name}, arc {what} from {move.state.side}, " \
            f"slew {SLEWS_NS[move.slew]:g} ns"
    if move.loaded:
        where += f", load {run.loads[move.load]:g} pF on {move.loaded}"
    return where


def measure_move(run, move, trial, wave, figures):
    """Adds the delays, slews, energy and input charge of one timed edge."""
    vdd = run.corner.vdd
    logic = run.logic
    try:
        time = wave.get("time")
        if time is None:
            raise waves.MeasureError("the record lacks time")
        after = logic.step(move.state, (move.pin,))
        old = logic.shown(move.state.levels, move.state.stored)
        new = logic.shown(after.levels, after.stored)
        tables.settled(wave, {output: new[output] for output in logic.functions}, vdd)
        loads = dict(trial.loads)
        rising = sum(loads[o] for o in logic.functions if new[o] and not old[o])
        energy_pj = tables.internal_energy(wave, vdd, rising)

        rising_pin = move.state.levels[move.pin] == 0
        before = move.state.vector + (("IQ", move.state.stored),)
        if move.loaded is None:
            figures.energy[(move.pin, rising_pin, before, move.slew)] = energy_pj
        else:
            for case in (c for c in logic.cases(move.pin)
                         if c.state == move.state and c.output == move.loaded):
                try:
                    start = waves.crossing(time, wave[f"v({move.pin.lower()})"], vdd / 2,
                                           rising_pin, trial.begin * 1e-9)
                    column = wave[f"v({case.output.lower()})"]
                    end = waves.crossing(time, column, vdd / 2, case.output_rising,
                                         trial.begin * 1e-9)
                    slew = waves.slew(time, column, vdd, case.output_rising,
                                      after=trial.begin * 1e-9)
                except (KeyError, waves.MeasureError) as error:
                    raise tables.CharacterizeError(
                        f"{move_where(run, move, case)}: {error}") from None
                key = (case.pin, case.output, case.before, move.slew, move.load)
                figures.timing[key] = (waves.finite((end - start) * 1e9, "the delay"),
                                       waves.finite(slew * 1e9, "the slew"), energy_pj)

        if move.slew == CAPACITANCE_SLEW and move.load == 0:
            current = wave.get(f"i(v{move.pin.lower()})")
            if current is None:
                raise waves.MeasureError(f"the record lacks i(v{move.pin})")
            charge = abs(waves.charge(time, current - current[-1])) * 1e15 / vdd
            figures.charge[(move.pin, rising_pin, before)] = waves.finite(charge,
                                                                          "the input charge")
    except waves.MeasureError as error:
        raise tables.CharacterizeError(f"{move_where(run, move)}: {error}") from None


def table_run(run, root):
    start = clock.monotonic()
    figures = tables.Figures()
    text = deck(f"{run.cell} {run.group} at {run.corner.name}", run.corner, run.cell,
                run.netlist, run.ports, run.logic)
    with Session(text, run.folder(root), run.what(f"arcs of {run.group}")) as session:
        for move in run.moves:
            trial = move_trial(run, move)
            where = move_where(run, move)
            try:
                wave = simulate(session, run, trial, "move.txt", where)
            except waves.MeasureError as error:
                raise tables.CharacterizeError(f"{where}: {error}") from None
            measure_move(run, move, trial, wave, figures)
        count = session.transients
    return Outcome(run.corner.name, run.cell, run.group, clock.monotonic() - start, count,
                   figures)


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
def event_slews(race, slews):
    """Slews of the two events: the constrained pin's own, else the related pin's."""
    return tuple(slews[race.pin] if race.pin in pins else slews[race.related]
                 for pins in race.events)


def race_trial(run, race, gap, slews):
    """The way into the race's state, then its two events gap apart (50% to 50%)."""
    way = run.logic.way(race.state)
    edges, begin = walk(run, way, run.loads[0])
    first, second = event_slews(race, slews)
    ramps = (first / RAMP_SHARE, second / RAMP_SHARE)
    at = begin + START_NS + max(ramps) / 2 + max(0.0, -gap)
    times = (at, at + gap)
    timed = tuple((pin, t, slew) for pins, t, slew in zip(race.events, times, (first, second))
                  for pin in pins)
    stop = max(times) + max(ramps) / 2 + FAR_NS
    smallest = run.loads[0]
    loads = tuple((o, smallest) for o in run.logic.functions)
    trial = Trial(way[0], edges + timed, loads, begin, stop, CONSTRAINT_STEP_NS)
    return trial, times


def far_gap(race, slews):
    first, second = event_slews(race, slews)
    return (first + second) / (2 * RAMP_SHARE) + FAR_NS


class ConstraintSearch:
    """Searches of one table, counted a transient at a time."""

    def __init__(self, run, session, table):
        self.run, self.session, self.table = run, session, table
        self.kind, self.pin, self.rising = table
        self.related = self.pin if self.kind == "pulse" else run.logic.clock
        self.transients = 0
        self.references = {}

    def where(self, race, slews):
        text = ", ".join(f"{pin} {slew:g} ns" for pin, slew in slews.items())
        return (f"{self.run.cell} at {self.run.corner.name}, {self.kind} of {self.pin} "
                f"{_edge(self.rising)} against {race.related}, from {race.state.side}, "
                f"slews {text}")

    def transient(self, race, gap, slews):
        trial, times = race_trial(self.run, race, gap, slews)
        where = f"{self.where(race, slews)}, gap {gap * 1e3:.4g} ps"
        try:
            wave = simulate(self.session, self.run, trial, "race.txt", where)
        except waves.MeasureError as error:
            raise tables.CharacterizeError(f"{where}: {error}") from None
        self.transients += 1
        return wave, tuple(t * 1e-9 for t in times)

    def slews(self, point):
        related = CONSTRAINT_SLEWS_NS[point[0]]
        if self.kind == "pulse":
            return {self.pin: related}
        return {self.related: related, self.pin: CONSTRAINT_SLEWS_NS[point[1]]}

    def reference(self, race, slews):
        """Delays at the far gap, which hang on the slew of the event that moves the outputs."""
        key = (race, tuple(slews[pin] for pin in race.moving))
        if key not in self.references:
            far = far_gap(race, slews)
            wave, times = self.transient(race, far, slews)
            try:
                found = search.delays(wave, race.shown, times, self.run.corner.vdd)
            except waves.MeasureError as error:
                works, why = False, str(error)
            else:
                works, why = search.judge(wave, race.shown, times, found, self.run.corner.vdd)
            if not works:
                raise search.SearchError(f"it fails at the far gap of {far * 1e3:.4g} ps: {why}")
            self.references[key] = found
        return self.references[key]

    def __call__(self, point, race, guess):
        slews = self.slews(point)
        vdd = self.run.corner.vdd
        far = far_gap(race, slews)
        try:
            reference = self.reference(race, slews)

            def passes(gap):
                wave, times = self.transient(race, gap, slews)
                return search.judge(wave, race.shown, times, reference, vdd)[0]

            # A gap below least swaps the events, or leaves no pulse at all, so it fails.
            least = 0.0 if race.kind == "pulse" else -far
            value, width = guess
            start = 0.0 if value is None else value
            return search.least_passing(passes, start, width, least, far)
        except (search.SearchError, waves.MeasureError) as error:
            raise tables.CharacterizeError(f"{self.where(race, slews)}: {error}") from None


def constraint_run(run, root):
    start = clock.monotonic()
    figures = tables.Figures()
    text = deck(f"{run.cell} {run.group} at {run.corner.name}", run.corner, run.cell,
                run.netlist, run.ports, run.logic)
    count = 0
    with Session(text, run.folder(root), run.what(run.group)) as session:
        for table in run.tables:
            kind, pin, rising = table
            races = [r for r in run.logic.races(kind, pin) if r.rising == rising]
            if not races:
                raise tables.CharacterizeError(
                    f"{run.cell} at {run.corner.name}: no input sequence times the {kind} "
                    f"of {pin} {_edge(rising)}")
            axes = (CONSTRAINT_SLEWS_NS,) * (1 if kind == "pulse" else 2)
            searcher = ConstraintSearch(run, session, table)
            figures.constraint[table] = search.grid(axes, races, searcher)
            count += searcher.transients
    return Outcome(run.corner.name, run.cell, run.group, clock.monotonic() - start, count,
                   figures, constraint_transients=count)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------
def leakage_trial(run, state):
    way = run.logic.way(state)
    edges, begin = walk(run, way, run.loads[0])
    loads = tuple((o, run.loads[0]) for o in run.logic.functions)
    return Trial(way[0], edges, loads, 0.0, begin + LEAKAGE_NS, LEAKAGE_NS / 100)


def leakage_nw(run, state, wave):
    """Power from every source at the end of a long rest, in nW."""
    vdd = run.corner.vdd
    tables.settled(wave, run.logic.shown(state.levels, state.stored), vdd, FINAL_SHARE,
                   held=True)
    watts = 0.0
    for name in ("i(vvpwr)", "i(vvpb)"):
        if name not in wave:
            raise waves.MeasureError("the record lacks a supply current")
        watts -= vdd * wave[name][-1]
    for pin in run.logic.inputs:
        volts, current = wave.get(f"v({pin.lower()})"), wave.get(f"i(v{pin.lower()})")
        if volts is None or current is None:
            raise waves.MeasureError(f"the record lacks v({pin}) or i(v{pin})")
        watts -= volts[-1] * current[-1]
    return waves.finite(watts * 1e9, "the leakage")


def leakage_run(run, root):
    start = clock.monotonic()
    figures = tables.Figures()
    text = deck(f"{run.cell} leakage at {run.corner.name}", run.corner, run.cell, run.netlist,
                run.ports, run.logic, gmin=LEAKAGE_GMIN)
    with Session(text, run.folder(root), run.what("leakage")) as session:
        for state in run.states:
            where = f"{run.cell} at {run.corner.name}, leakage in {state.side}"
            try:
                wave = simulate(session, run, leakage_trial(run, state), "rest.txt", where)
                nanowatts = leakage_nw(run, state, wave)
                if nanowatts < -RESIDUE_NW:
                    raise waves.MeasureError(f"the leakage is {nanowatts:.3g} nW, below zero")
            except waves.MeasureError as error:
                raise tables.CharacterizeError(f"{where}: {error}") from None
            figures.leakage[state] = max(nanowatts, 0.0)
        count = session.transients
    return Outcome(run.corner.name, run.cell, run.group, clock.monotonic() - start, count,
                   figures)


def task(run):
    """The function that carries out a run."""
    if run.states:
        return leakage_run
    return constraint_run if run.tables else table_run
