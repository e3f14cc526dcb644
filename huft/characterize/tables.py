# ----------------------------------------------------------------------------
# tables.py  Delay, slew, energy and capacitance figures from the runs
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from huft.characterize import waves
from huft.characterize.bench import CAPACITANCE_SLEW, SLEWS_NS, START_NS

SETTLED          = 0.02               # of vdd, at the end of every transient


class CharacterizeError(RuntimeError):
    """A run or measurement that gives no usable figure."""


@dataclass
class Figures:
    """What one cell gives at one corner."""
    timing:      dict = field(default_factory=dict)   # (pin, output, before, slew, load)
    charge:      dict = field(default_factory=dict)   # (pin, rising, before) -> fF
    leakage:     dict = field(default_factory=dict)   # state tuple -> nW
    energy:      dict = field(default_factory=dict)   # (pin, rising, before, slew) -> pJ
    constraint:  dict = field(default_factory=dict)   # (kind, pin, rising) -> ns table


def _where(run, point, case=None):
    slew = SLEWS_NS[point.slew]
    load = run.loads[point.load]
    if case is None:
        moved = "/".join(run.moved)
        what = f"{moved} from {' '.join(f'{p}={v}' for p, v in point.transition.before)}"
    else:
        edge = "rise" if case.rising else "fall"
        what = f"{case.pin}->{case.output} {edge} from {case.side}"
    if point.loaded is None:
        return f"{run.cell} at {run.corner.name}, edge {what}, slew {slew:g} ns"
    return (f"{run.cell} at {run.corner.name}, arc {what}, slew {slew:g} ns, "
            f"load {load:g} pF on {point.loaded}")


def settled(wave, levels, vdd, share=SETTLED, held=False):
    """Each output ends within share of vdd from the rail that levels gives it.

    held names the failure as a lost stored state instead of an unsettled edge.
    """
    for output, level in levels.items():
        column = wave.get(f"v({output.lower()})")
        if column is None:
            raise waves.MeasureError(f"the record lacks v({output})")
        if abs(column[-1] - level * vdd) > share * vdd:
            found = "so the state is lost" if held else f"not settled at {level * vdd:.4g} V"
            raise waves.MeasureError(f"{output} ends at {column[-1]:.4g} V, {found}")


def internal_energy(wave, vdd, rising_load_pf):
    """pJ from VPWR and VPB, less the leakage at the start and the charged loads."""
    time = wave.get("time")
    if time is None:
        raise waves.MeasureError("the record lacks time")
    currents = [wave.get(name) for name in ("i(vvpwr)", "i(vvpb)")]
    if any(c is None for c in currents):
        raise waves.MeasureError("the record lacks a supply current")
    supply = -vdd * (currents[0] + currents[1])
    leakage = supply[0] * (time[-1] - time[0])
    energy_pj = (waves.charge(time, supply) - leakage) * 1e12 - rising_load_pf * vdd ** 2
    return waves.finite(energy_pj, "the internal energy")


def measure(run, point, wave, figures):
    """Adds the delays, slews, energy and input charge of one transient."""
    if point.loaded is None:
        return measure_charge(run, point, wave, figures)
    vdd = run.corner.vdd
    time = wave["time"]
    try:
        cases = [c for pin in run.moved for c in run.logic.cases(pin)
                 if c.before == point.transition.before and c.output == point.loaded]
        if not cases:
            raise waves.MeasureError("no output moves")

        after = dict(point.transition.after())
        settled(wave, {output: function(after)
                       for output, function in run.logic.functions.items()}, vdd)
        rising_loads = sum(run.loads[point.load] if o == point.loaded else run.loads[0]
                           for o, f in run.logic.functions.items()
                           if f(after) and not f(dict(point.transition.before)))
        energy_pj = internal_energy(wave, vdd, rising_loads)

        for case in cases:
            try:
                start = waves.crossing(time, wave[f"v({case.pin.lower()})"], vdd / 2,
                                       case.rising)
                column = wave[f"v({case.output.lower()})"]
                end = waves.crossing(time, column, vdd / 2, case.output_rising,
                                     START_NS * 1e-9)
                slew = waves.slew(time, column, vdd, case.output_rising)
            except (KeyError, waves.MeasureError) as error:
                raise CharacterizeError(f"{_where(run, point, case)}: {error}") from None
            key = (case.pin, case.output, case.before, point.slew, point.load)
            figures.timing[key] = (waves.finite((end - start) * 1e9, "the delay"),
                                   waves.finite(slew * 1e9, "the slew"), energy_pj)

        if point.slew == CAPACITANCE_SLEW and point.load == 0:
            for pin in run.moved:
                current = wave.get(f"i(v{pin.lower()})")
                if current is None:
                    continue
                _add_charge(run, point, pin, time, current, figures)
    except waves.MeasureError as error:
        raise CharacterizeError(f"{_where(run, point)}: {error}") from None


def measure_charge(run, point, wave, figures):
    """Input charge of one edge on a pin that moves no output."""
    vdd = run.corner.vdd
    try:
        time = wave.get("time")
        if time is None:
            raise waves.MeasureError("the record lacks time")
        after = dict(point.transition.after())
        for pin in run.moved:
            column = wave.get(f"v({pin.lower()})")
            current = wave.get(f"i(v{pin.lower()})")
            if column is None or current is None:
                raise waves.MeasureError(f"the record lacks v({pin}) or i(v{pin})")
            if abs(column[-1] - after[pin] * vdd) > SETTLED * vdd:
                raise waves.MeasureError(f"{pin} ends at {column[-1]:.4g} V, not at "
                                         f"{after[pin] * vdd:.4g} V")
            _add_charge(run, point, pin, time, current, figures)
    except waves.MeasureError as error:
        raise CharacterizeError(f"{_where(run, point)}: {error}") from None


def _add_charge(run, point, pin, time, current, figures):
    rising = dict(point.transition.before)[pin] == 0
    charge_fc = abs(waves.charge(time, current)) * 1e15
    figures.charge[(pin, rising, point.transition.before)] = waves.finite(
        charge_fc / run.corner.vdd, "the input charge")


# ----------------------------------------------------------------------------
# Worst side states
# ----------------------------------------------------------------------------
def worst_table(figures, cases, index, loads):
    """For each point, the greatest figure (0 delay, 1 slew, 2 energy) over the cases."""
    table = []
    for i in range(len(SLEWS_NS)):
        row = []
        for j in range(len(loads)):
            values = []
            for case in cases:
                key = (case.pin, case.output, case.before, i, j)
                if key not in figures.timing:
                    raise CharacterizeError(f"no figure for {case.pin}->{case.output} "
                                            f"from {case.side} at slew {SLEWS_NS[i]:g} ns, "
                                            f"load {loads[j]:g} pF")
                values.append(figures.timing[key][index])
            row.append(max(values))
        table.append(row)
    return table


def pin_capacitance(figures, pin):
    """Rise and fall capacitance (pF) in the worst side state."""
    found = {}
    for rising in (True, False):
        values = [v for (p, r, _), v in figures.charge.items() if p == pin and r == rising]
        if not values:
            raise CharacterizeError(f"no {'rising' if rising else 'falling'} charge "
                                    f"was measured on {pin}")
        found[rising] = max(values) * 1e-3
    return found[True], found[False]
