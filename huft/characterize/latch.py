# ----------------------------------------------------------------------------
# latch.py  States, arcs and constraint races of latches and flip-flops
# ----------------------------------------------------------------------------
import collections
import itertools
from dataclasses import dataclass

from huft.characterize.logic import Expression, FunctionError, known_names

STATE, STATE_N = "IQ", "IQ_N"


@dataclass(frozen=True)
class State:
    vector: tuple           # ((pin, level), ...) in input order
    stored: int

    @property
    def levels(self):
        return dict(self.vector)

    @property
    def side(self):
        return " ".join(f"{pin}={level}" for pin, level in self.vector) + f" {STATE}={self.stored}"


@dataclass(frozen=True)
class Case:
    """One input edge from one state, and the edge that it makes on an output."""
    pin:     str
    rising:  bool
    state:   State
    output:  str
    output_rising: bool

    @property
    def before(self):
        return self.state.vector + ((STATE, self.state.stored),)

    @property
    def side(self):
        return self.state.side


@dataclass(frozen=True)
class Arc:
    """A timing group of an output."""
    pin:    str
    output: str
    kind:   str             # combinational, rising_edge, falling_edge, clear or preset
    sense:  str
    cases:  tuple


@dataclass(frozen=True)
class Race:
    """Two input events whose order decides what the cell ends with."""
    kind:     str           # setup, hold, recovery, removal or pulse
    pin:      str           # the constrained pin
    related:  str
    rising:   bool          # the constrained pin's edge
    state:    State
    events:   tuple         # (pins of the first event, pins of the second)
    shown:    tuple         # {output: (before, between, after)} as pairs

    @property
    def moving(self):
        """Pins of the event that switches the outputs; none where they must stand."""
        if any(between != after for _, (_, between, after) in self.shown):
            return self.events[1]
        if any(before != between for _, (before, between, _) in self.shown):
            return self.events[0]
        return ()


class SequentialLogic:
    """Arcs and races of a cell that stores one level.

    A subclass states how the level is stored (step), which input sequences
    set it (loads) and which states the inputs can reach (states).
    """
    NOUN    = ""
    KEYS    = ()
    NEEDED  = ()
    CLOCK   = ""
    DATA    = ""
    LOADING = 0             # steps that start every way and may move an output

    def __init__(self, name, inputs, functions, given):
        self.name = name
        self.inputs = tuple(inputs)
        self.functions = {output: Expression(text) for output, text in functions}
        given = dict(given)
        unknown = sorted(set(given) - set(self.KEYS))
        if unknown:
            raise FunctionError(f"{name}: the {self.NOUN} has {', '.join(unknown)}, "
                                f"which is no {self.NOUN} attribute")
        for key in self.NEEDED:
            if key not in given:
                raise FunctionError(f"{name}: the {self.NOUN} has no {key}")
        self.texts = given
        self.controls = {key: Expression(text) for key, text in given.items()}
        known = set(self.inputs)
        for key, expression in self.controls.items():
            known_names(expression, known, f"{name}: the {self.NOUN}'s {key} names")
        for output, expression in self.functions.items():
            known_names(expression, known | {STATE, STATE_N},
                        f"{name}: function of {output} names", "input or state")
        # the clock edge that can move an output
        self.clock = self._single(self.CLOCK)
        high = self.controls[self.CLOCK]({**dict.fromkeys(self.inputs, 0), self.clock: 1})
        self.clock_rise = bool(high)
        self.asynchronous = [self._single(key) for key in ("clear", "preset")
                             if key in self.controls]
        self.data = list(self.controls[self.DATA].names)

    def idles(self, state):
        """Whether a clock edge from this state belongs to the clock's own energy."""
        return True

    def _single(self, key):
        names = self.controls[key].names
        if len(names) != 1:
            raise FunctionError(f"{self.name}: the {self.NOUN}'s {key} must name one pin, "
                                f"not {len(names)}")
        return names[0]

    @property
    def check_level(self):
        """The clock's level before the edge that setup and hold are taken against."""
        raise NotImplementedError

    @property
    def check_rise(self):
        return self.check_level == 0

    # ------------------------------------------------------------------------
    # Levels
    # ------------------------------------------------------------------------
    def shown(self, levels, stored):
        values = {**levels, STATE: stored, STATE_N: 1 - stored}
        return {output: function(values) for output, function in self.functions.items()}

    def vectors(self):
        return [tuple(zip(self.inputs, levels))
                for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def flipped(self, state, pins):
        """Input levels after pins turn over, as a dict and as a vector in input order."""
        levels = {**state.levels, **{p: 1 - state.levels[p] for p in pins}}
        return levels, tuple((p, levels[p]) for p in self.inputs)

    def when(self, state):
        words = [pin if level else f"!{pin}" for pin, level in state.vector]
        for output, level in self.shown(state.levels, state.stored).items():
            words.append(output if level else f"!{output}")
        return "&".join(words)

    def states(self):
        raise NotImplementedError

    def step(self, state, pins):
        raise NotImplementedError

    def loads(self, stored):
        """[(input sequence, state at its end)] of the sequences that set a stored level."""
        raise NotImplementedError

    # ------------------------------------------------------------------------
    # Ways into a state
    # ------------------------------------------------------------------------
    def way(self, state):
        """The shortest input sequence into a state from a sequence that sets its stored level.

        The stored level stays put on the way, so no output moves before the timed edge.
        """
        paths = {}
        for path, start in self.loads(state.stored):
            paths.setdefault(start, path)
        queue = collections.deque(paths)
        while queue and state not in paths:
            here = queue.popleft()
            for pin in self.inputs:
                there = self.step(here, (pin,))
                if there.stored != state.stored or there in paths:
                    continue
                paths[there] = paths[here] + (there.vector,)
                queue.append(there)
        if state not in paths:
            raise FunctionError(f"{self.name}: no input sequence reaches {state.side}")
        return paths[state]

    # ------------------------------------------------------------------------
    # Arcs
    # ------------------------------------------------------------------------
    def cases(self, pin):
        found = []
        for state in self.states():
            after = self.step(state, (pin,))
            if after.stored is None:
                continue
            old = self.shown(state.levels, state.stored)
            new = self.shown(after.levels, after.stored)
            for output in self.functions:
                if old[output] != new[output]:
                    found.append(Case(pin, state.levels[pin] == 0, state, output,
                                      new[output] == 1))
        return found

    def _asserting(self, pin):
        """The level at which an asynchronous pin acts, and the stored level that it forces."""
        for key, forced in (("clear", 0), ("preset", 1)):
            if key in self.controls and self.controls[key].names == [pin]:
                return self.controls[key]({pin: 1}), forced
        raise FunctionError(f"{self.name}: {pin} is no clear or preset of the "
                            f"{self.NOUN}")

    def arcs(self):
        """Timing groups in output and input order."""
        found = []
        for output in self.functions:
            for pin in self.inputs:
                cases = tuple(c for c in self.cases(pin) if c.output == output)
                if not cases:
                    continue
                if pin == self.clock:
                    kind = "rising_edge" if self.clock_rise else "falling_edge"
                    found.append(Arc(pin, output, kind, "non_unate", cases))
                    continue
                senses = {("positive_unate" if c.rising == c.output_rising
                           else "negative_unate") for c in cases}
                if pin in self.asynchronous:
                    level, forced = self._asserting(pin)
                    shown = self.shown(dict.fromkeys(self.inputs, 0), forced)[output]
                    kind = "clear" if shown == 0 else "preset"
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    found.append(Arc(pin, output, kind, sense, cases))
                    continue
                for sense in ("positive_unate", "negative_unate"):
                    chosen = tuple(c for c in cases if (c.rising == c.output_rising)
                                   == (sense == "positive_unate"))
                    if chosen:
                        found.append(Arc(pin, output, "combinational", sense, chosen))
        return found

    # ------------------------------------------------------------------------
    # Constraint races
    # ------------------------------------------------------------------------
    def _outcome(self, state, events):
        shown = [self.shown(state.levels, state.stored)]
        for pins in events:
            state = self.step(state, pins)
            if state.stored is None:
                return None
            shown.append(self.shown(state.levels, state.stored))
        return tuple((output, tuple(levels[output] for levels in shown))
                     for output in self.functions)

    def races(self, kind, pin):
        """Every state from which the constraint decides the outcome, with its events."""
        clock = self.clock
        found = []
        for state in self.states():
            levels = state.levels
            if kind == "pulse":
                events = ((pin,), (pin,))
                shown = self._outcome(state, events)
                if shown is None or all(levels[0] == levels[2] for _, levels in shown):
                    continue
                found.append(Race(kind, pin, pin, levels[pin] == 0, state, events, shown))
                continue
            if levels[clock] != self.check_level:
                continue
            if kind in ("recovery", "removal"):
                level, _ = self._asserting(pin)
                if levels[pin] != level:
                    continue
            first, second = ((pin,), (clock,)) if kind in ("setup", "recovery") \
                else ((clock,), (pin,))
            shown = self._outcome(state, (first, second))
            other = self._outcome(state, (second, first))
            if shown is None or other is None:
                continue
            if all(a[1][2] == b[1][2] for a, b in zip(shown, other)):
                continue
            found.append(Race(kind, pin, clock, levels[pin] == 0, state, (first, second),
                              shown))
        return found

    def constraints(self):
        """(kind, pin, rising) of every constraint table, in Liberty order."""
        found = []
        for pin in self.data:
            for kind in ("setup", "hold"):
                for rising in (True, False):
                    found.append((kind, pin, rising))
        for pin in self.asynchronous:
            level, _ = self._asserting(pin)
            for kind in ("recovery", "removal"):
                found.append((kind, pin, level == 0))
        for pin in [self.clock] + self.asynchronous:
            edges = {race.rising for race in self.races("pulse", pin)}
            found += [("pulse", pin, rising) for rising in (True, False) if rising in edges]
        return found


# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
class LatchLogic(SequentialLogic):
    """A latch, open while its enable is active, with an optional clear and preset."""
    NOUN   = "latch"
    KEYS   = ("enable", "data_in", "clear", "preset")
    NEEDED = ("enable", "data_in")
    CLOCK  = "enable"
    DATA   = "data_in"

    @property
    def check_level(self):
        return 1 if self.clock_rise else 0

    def _active(self, key, levels):
        return key in self.controls and self.controls[key](levels) == 1

    def settle(self, levels, stored):
        """Stored level after the inputs have stood at levels."""
        clear, preset = self._active("clear", levels), self._active("preset", levels)
        if clear and preset:
            return None
        if clear:
            return 0
        if preset:
            return 1
        if self._active("enable", levels):
            return self.controls["data_in"](levels)
        return stored

    def determined(self, levels):
        return self.settle(levels, 0) == self.settle(levels, 1) is not None

    def states(self):
        """Every state, in counting order; a holding vector gives one for each stored level."""
        found = []
        for vector in self.vectors():
            levels = dict(vector)
            if self.determined(levels):
                found.append(State(vector, self.settle(levels, 0)))
            elif self.settle(levels, 0) is not None:
                found += [State(vector, 0), State(vector, 1)]
        return found

    def step(self, state, pins):
        levels, vector = self.flipped(state, pins)
        return State(vector, self.settle(levels, state.stored))

    def loads(self, stored):
        """Each vector that sets the level by itself."""
        return [((s.vector,), s) for s in self.states()
                if self.determined(s.levels) and s.stored == stored]
