# ----------------------------------------------------------------------------
# flop.py  States and loading edges of a flip-flop
# ----------------------------------------------------------------------------
from huft.characterize.latch import SequentialLogic, State


class FlopLogic(SequentialLogic):
    """A flip-flop that stores next_state as clocked_on rises, from the levels before the edge."""
    NOUN    = "flip-flop"
    KEYS    = ("clocked_on", "next_state")
    NEEDED  = KEYS
    CLOCK   = "clocked_on"
    DATA    = "next_state"
    LOADING = 1

    @property
    def check_level(self):
        return 0 if self.clock_rise else 1

    def idles(self, state):
        """D stands at the stored level, so neither latch changes at a clock edge."""
        return self.controls["next_state"](state.levels) == state.stored

    def _clocked(self, levels):
        return self.controls["clocked_on"](levels) == 1

    def states(self):
        """Every vector with either stored level, in counting order."""
        return [State(vector, stored) for vector in self.vectors() for stored in (0, 1)]

    def step(self, state, pins):
        levels, vector = self.flipped(state, pins)
        stored = state.stored
        if not self._clocked(state.levels) and self._clocked(levels):
            stored = self.controls["next_state"](state.levels)
        return State(vector, stored)

    def loads(self, stored):
        """The storing edge from each vector that waits for it with stored as its next state.

        The first vector holds the slave at whatever level the operating point
        finds, so the edge has to follow before the level counts as set, and Q
        may move at that edge.
        """
        found = []
        for vector in self.vectors():
            levels = dict(vector)
            if self._clocked(levels) or self.controls["next_state"](levels) != stored:
                continue
            after = self.step(State(vector, None), (self.clock,))
            found.append(((vector, after.vector), after))
        return found
