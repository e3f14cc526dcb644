# ----------------------------------------------------------------------------
# search.py  Setup, hold and pulse-width searches by bisection
# ----------------------------------------------------------------------------
import math

import numpy as np

from huft.characterize import waves

RESOLUTION_NS  = 0.001
MOST_STEPS     = 14               # bisection steps from the bracket to the resolution
MOST_WIDENINGS = 12               # doublings while the bracket is sought
WIDTH_NS       = 0.008            # first step away from a close guess
WIDE_NS        = 0.032            # first step away from a far one
SLOPE          = 0.1              # likely change of a constraint with its slews (ns/ns)
PUSH_OUT       = 0.10             # of the delay at a far gap
STAND          = 0.10             # of the swing, for an output that must not move
FINAL          = 0.10             # of the swing, at the end of the record


class SearchError(ValueError):
    """A search that does not find its edge."""


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def steps_needed(width, resolution=RESOLUTION_NS):
    if width <= resolution:
        return 0
    return math.ceil(math.log2(width / resolution) - 1e-9)


def bisect(passes, low, high, resolution=RESOLUTION_NS, most=MOST_STEPS):
    """Least passing value, to the resolution, with low failing and high passing."""
    needed = steps_needed(high - low, resolution)
    if needed > most:
        raise SearchError(f"a bracket of {(high - low) * 1e3:.4g} ps needs {needed} steps "
                          f"to reach {resolution * 1e3:g} ps, more than {most}")
    for _ in range(needed):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def bracket(passes, guess, width, least, far, most=MOST_WIDENINGS):
    """(low, high) about the edge: low fails, high passes.

    The bracket widens from the guess by doubling steps and never leaves
    [least, far]. A gap of least must fail and far must pass, or the edge is
    not bracketed.
    """
    guess = min(max(guess, least), far)
    if passes(guess):
        high = guess
        for k in range(most):
            low = max(guess - width * 2 ** k, least)
            if not passes(low):
                return low, high
            high = low
            if low <= least:
                raise SearchError(f"it still passes at the least gap of {least * 1e3:.4g} ps, "
                                  f"so the edge is never bracketed")
        raise SearchError(f"it still passes at {high * 1e3:.4g} ps after {most} widenings")
    low = guess
    for k in range(most):
        high = min(guess + width * 2 ** k, far)
        if passes(high):
            return low, high
        if high >= far:
            raise SearchError(f"it still fails at the far gap of {far * 1e3:.4g} ps, so the "
                              f"edge is never bracketed")
        low = high
    raise SearchError(f"it still fails at {low * 1e3:.4g} ps after {most} widenings")


def least_passing(passes, guess, width, least, far):
    """The least gap that passes; passes is called once a transient."""
    low, high = bracket(passes, guess, width, least, far)
    return bisect(passes, low, high)


# ----------------------------------------------------------------------------
# Criteria
# ----------------------------------------------------------------------------
def _column(wave, output):
    column = wave.get(f"v({output.lower()})")
    if column is None:
        raise waves.MeasureError(f"the record lacks v({output})")
    return column


def delays(wave, shown, times, vdd):
    """{output: delay} of every output that switches, from the event that moved it."""
    time = wave.get("time")
    if time is None:
        raise waves.MeasureError("the record lacks time")
    found = {}
    for output, (before, between, after) in shown:
        if before == between == after:
            continue
        origin = times[1] if between != after else times[0]
        column = _column(wave, output)
        hits = waves.crossings(time, column, vdd / 2, rising=after == 1, after=min(times))
        if not hits:
            raise waves.MeasureError(f"{output} never {'rises' if after else 'falls'} "
                                     f"through {vdd / 2:.4g} V")
        found[output] = hits[-1] - origin
    return found


def judge(wave, shown, times, reference, vdd):
    """(passes, reason): outputs end right, switch within the push-out and otherwise stand."""
    for output, (before, between, after) in shown:
        column = _column(wave, output)
        final = after * vdd
        if abs(column[-1] - final) > FINAL * vdd:
            return False, f"{output} ends at {column[-1]:.3g} V"
        if before == between == after:
            excursion = float(np.max(np.abs(column - final))) / vdd
            if excursion > STAND:
                return False, f"{output} moves by {excursion:.0%} of the swing"
    try:
        found = delays(wave, shown, times, vdd)
    except waves.MeasureError as error:
        return False, str(error)
    for output, delay in found.items():
        if delay > (1 + PUSH_OUT) * reference[output]:
            return False, (f"{output} is {delay / reference[output] - 1:.0%} late "
                           f"({delay * 1e9:.4g} ns)")
    return True, "works"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def corners(shape):
    return [point for point in np.ndindex(*shape)
            if all(k in (0, n - 1) for k, n in zip(point, shape))]


def visiting_order(shape):
    """Corner points first, then the rest row by row."""
    first = corners(shape)
    return first + [point for point in np.ndindex(*shape) if point not in first]


def guess_for(point, done, axes):
    """(guess, first step) from the points found so far, or (None, WIDE_NS).

    A 2-D table takes the parallelogram of three found points, since a constraint
    moves with its two slews nearly independently. A 1-D table takes the line
    between found points on either side. Otherwise the nearest found point serves,
    with a first step that grows with the slews between the two.
    """
    if len(axes) == 2:
        i, j = point
        options = [(abs(i - k) + abs(j - m), k, m) for k, m in done
                   if k != i and m != j and (k, j) in done and (i, m) in done]
        if options:
            _, k, m = min(options)
            return done[(k, j)] + done[(i, m)] - done[(k, m)], WIDTH_NS
    if len(axes) == 1:
        below = [p for p in done if p[0] < point[0]]
        above = [p for p in done if p[0] > point[0]]
        if below and above:
            low, high = max(below), min(above)
            x0, x1, x = axes[0][low[0]], axes[0][high[0]], axes[0][point[0]]
            return done[low] + (done[high] - done[low]) * (x - x0) / (x1 - x0), WIDTH_NS
    if not done:
        return None, WIDE_NS
    nearest = min(done, key=lambda p: (sum(abs(a - b) for a, b in zip(p, point)), p))
    moved = sum(abs(index[a] - index[b]) for index, a, b in zip(axes, nearest, point))
    return done[nearest], max(WIDE_NS, SLOPE * moved)


def chosen_state(winners, values):
    """The side state that was worst at most corner points; ties go to the larger sum."""
    counts = {}
    for state in winners:
        counts[state] = counts.get(state, 0) + 1
    return max(counts, key=lambda state: (counts[state], sum(values[state])))


def grid(axes, states, search):
    """values[point], the greatest over the side states at the corner points.

    search(point, state, (guess, step)) gives the constraint of one state at one point.
    Between the corners only the state that was worst there is searched.
    """
    shape = tuple(len(index) for index in axes)
    done, winners, sums = {}, [], {state: [] for state in states}
    chosen = None
    for point in visiting_order(shape):
        guess = guess_for(point, done, axes)
        if point in corners(shape):
            found = {state: search(point, state, guess) for state in states}
            worst = max(states, key=lambda state: found[state])
            winners.append(worst)
            for state in states:
                sums[state].append(found[state])
            done[point] = found[worst]
        else:
            if chosen is None:
                chosen = chosen_state(winners, sums)
            done[point] = search(point, chosen, guess)
    values = np.zeros(shape)
    for point, value in done.items():
        values[point] = value
    return values
