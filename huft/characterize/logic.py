# ----------------------------------------------------------------------------
# logic.py  Liberty functions, legal states and timing arcs of a cell
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class FunctionError(ValueError):
    """A Liberty function that can't be read."""


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------
def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"can't read {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return tokens


class Expression:
    """A Liberty function: ! binds first, then ^, &, |."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise FunctionError("empty function")
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"can't read {text!r}: {self._tokens[self._position]!r} "
                                f"is left over")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"{self.text!r} ends too early")
        self._position += 1
        return token

    def _binary(self, operator, lower):
        tree = lower()
        while self._peek() == operator:
            self._take()
            tree = (operator, tree, lower())
        return tree

    def _or(self):
        return self._binary("|", self._and)

    def _and(self):
        return self._binary("&", self._xor)

    def _xor(self):
        return self._binary("^", self._unary)

    def _unary(self):
        token = self._take()
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            tree = self._or()
            if self._take() != ")":
                raise FunctionError(f"{self.text!r}: a bracket is not closed")
            return tree
        if token in "01":
            return ("const", int(token))
        if token in "&|^)":
            raise FunctionError(f"{self.text!r}: {token!r} where a name was expected")
        return ("name", token)

    @property
    def tree(self):
        """("name", pin), ("const", level), ("!", tree) or (operator, left, right)."""
        return self._tree

    @property
    def names(self):
        found = []

        def walk(tree):
            if tree[0] == "name":
                if tree[1] not in found:
                    found.append(tree[1])
            elif tree[0] != "const":
                for branch in tree[1:]:
                    walk(branch)
        walk(self._tree)
        return found

    def __call__(self, state):
        def value(tree):
            kind = tree[0]
            if kind == "const":
                return tree[1]
            if kind == "name":
                if tree[1] not in state:
                    raise FunctionError(f"{self.text!r} names {tree[1]}, which has no value")
                return int(bool(state[tree[1]]))
            if kind == "!":
                return 1 - value(tree[1])
            left, right = value(tree[1]), value(tree[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
        return value(self._tree)


def known_names(expression, known, what, noun="input"):
    """Refuses an expression that names anything outside known."""
    stray = [n for n in expression.names if n not in known]
    if stray:
        raise FunctionError(f"{what} {', '.join(stray)}, which is no {noun}")


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    """One input edge from one state, and the edge that it makes on an output."""
    pin:     str
    rising:  bool
    before:  tuple          # ((pin, level), ...) in input order
    output:  str
    output_rising: bool

    @property
    def side(self):
        return " ".join(f"{name}={level}" for name, level in self.before)


@dataclass(frozen=True)
class Arc:
    """A timing group: one related pin, one output and one sense."""
    pin:    str
    output: str
    sense:  str             # positive_unate or negative_unate
    cases:  tuple


class CellLogic:
    def __init__(self, name, inputs, functions, legal=""):
        self.name = name
        self.inputs = tuple(inputs)
        self.functions = {output: Expression(text) for output, text in functions}
        self.legal = Expression(legal) if legal else None
        known = set(self.inputs)
        for output, expression in self.functions.items():
            known_names(expression, known, f"{name}: function of {output} names")
        if self.legal:
            known_names(self.legal, known, f"{name}: legal states name")

    def states(self):
        """Every legal input state, in counting order."""
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            if self.legal is None or self.legal(state):
                found.append(state)
        return found

    def partner(self, pin):
        """The input that must move with pin to keep every state legal, if any."""
        if self.legal is None:
            return None
        states = self.states()
        for other in self.inputs:
            if other == pin:
                continue
            alone_illegal = all(not self.legal({**s, pin: 1 - s[pin]}) for s in states)
            together_legal = all(self.legal({**s, pin: 1 - s[pin], other: 1 - s[other]})
                                 for s in states)
            if alone_illegal and together_legal:
                return other
        return None

    def selects(self):
        """Inputs that move in complementary pairs."""
        return tuple(pin for pin in self.inputs if self.partner(pin))

    def cases(self, pin):
        partner = self.partner(pin)
        found = []
        for state in self.states():
            after = {**state, pin: 1 - state[pin]}
            if partner:
                after[partner] = 1 - state[partner]
            if self.legal is not None and not self.legal(after):
                continue
            for output, function in self.functions.items():
                old, new = function(state), function(after)
                if old != new:
                    found.append(Case(pin, state[pin] == 0, tuple(state.items()), output,
                                      new == 1))
        return found

    def arcs(self):
        """Timing groups in output, pin and sense order; a non-unate pin gets two, as in the kit."""
        found = []
        for output in self.functions:
            for pin in self.inputs:
                cases = [c for c in self.cases(pin) if c.output == output]
                for sense, follows in (("positive_unate", True), ("negative_unate", False)):
                    chosen = tuple(c for c in cases if (c.rising == c.output_rising) == follows)
                    if chosen:
                        found.append(Arc(pin, output, sense, chosen))
        return found

    def when(self, state):
        return "&".join(name if level else f"!{name}" for name, level in state.items())
