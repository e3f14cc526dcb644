# ----------------------------------------------------------------------------
# test_flop.py  Flip-flop logic, constraint searches and flip-flop Liberty
# ----------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from huft.cells.catalogue import Cell
from huft.characterize import (__main__ as characterize, bench, corners, flop, latch, liberty,
                               reader, search, sequential, tables, waves)
from huft.characterize.logic import FunctionError
from test_sequential import stored_figures

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases"
NETLIST = ROOT / "cells" / "huft__dff_1.spice"
TT      = corners.Corner("tt", "tt", 1.8, 25.0, "lib/huft__tt_025C_1v80.lib")
FLOP    = (("clocked_on", "CLK"), ("next_state", "D"))
DFF     = Cell("huft__dff_1", (("Q", "IQ"),), ("CLK", "D"), ("Q",), 1, "sequential", 1, "CORE",
               None, flop=FLOP)


def logic():
    return sequential.logic_of(DFF)


def state(clk, d, stored):
    return latch.State((("CLK", clk), ("D", d)), stored)


# ----------------------------------------------------------------------------
# States and arcs
# ----------------------------------------------------------------------------
def test_every_vector_holds_either_level():
    states = logic().states()
    assert [(s.levels["CLK"], s.levels["D"], s.stored) for s in states] == [
        (0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    assert logic().when(state(1, 0, 1)) == "CLK&!D&Q"
    assert logic().when(state(0, 1, 0)) == "!CLK&D&!Q"


@pytest.mark.parametrize("start, pins, after", [
    (state(0, 1, 0), ("CLK",), state(1, 1, 1)),      # the rising edge stores D
    (state(0, 0, 1), ("CLK",), state(1, 0, 0)),
    (state(1, 0, 1), ("CLK",), state(0, 0, 1)),      # the falling edge keeps the level
    (state(1, 1, 0), ("D",), state(1, 0, 0)),        # D moves nothing at either level
    (state(0, 1, 1), ("D",), state(0, 0, 1)),
    (state(0, 0, 1), ("CLK", "D"), state(1, 1, 0)),  # D as it was before the edge
])
def test_step_stores_d_only_at_the_rising_edge(start, pins, after):
    assert logic().step(start, pins) == after


def test_every_way_loads_its_level_by_an_edge_and_keeps_it():
    model = logic()
    for target in model.states():
        way = model.way(target)
        assert way[-1] == target.vector
        first, second = dict(way[0]), dict(way[1])
        assert (first["CLK"], second["CLK"]) == (0, 1)
        assert first["D"] == second["D"] == target.stored
        here = latch.State(way[1], target.stored)
        for vector in way[2:]:
            moved = [p for (p, a), (_, b) in zip(here.vector, vector) if a != b]
            assert len(moved) == 1
            here = model.step(here, moved)
            assert here.stored == target.stored
    assert model.way(state(1, 1, 1)) == ((("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 1)))
    assert len(model.way(state(0, 0, 1))) == 4


def test_only_the_clock_has_an_arc():
    (arc,) = logic().arcs()
    assert (arc.pin, arc.output, arc.kind, arc.sense) == ("CLK", "Q", "rising_edge", "non_unate")
    assert {(c.state, c.output_rising) for c in arc.cases} == \
        {(state(0, 1, 0), True), (state(0, 0, 1), False)}
    assert logic().cases("D") == []


@pytest.mark.parametrize("kind, rising, events, switching, standing", [
    ("setup", True, (("D",), ("CLK",)), state(0, 0, 0), state(0, 0, 1)),
    ("setup", False, (("D",), ("CLK",)), state(0, 1, 1), state(0, 1, 0)),
    ("hold", True, (("CLK",), ("D",)), state(0, 0, 1), state(0, 0, 0)),
    ("hold", False, (("CLK",), ("D",)), state(0, 1, 0), state(0, 1, 1)),
])
def test_setup_and_hold_race_from_either_stored_level(kind, rising, events, switching, standing):
    races = [r for r in logic().races(kind, "D") if r.rising == rising]
    assert {r.state for r in races} == {switching, standing}
    assert all(r.events == events and r.related == "CLK" for r in races)
    moving = {r.state: r.moving for r in races}
    assert moving == {switching: ("CLK",), standing: ()}


def test_pulses_of_both_clock_levels_store_the_new_d():
    races = logic().races("pulse", "CLK")
    found = {(r.rising, r.state, r.shown) for r in races}
    assert found == {
        (True, state(0, 0, 1), (("Q", (1, 0, 0)),)), (True, state(0, 1, 0), (("Q", (0, 1, 1)),)),
        (False, state(1, 0, 1), (("Q", (1, 1, 0)),)), (False, state(1, 1, 0), (("Q", (0, 0, 1)),))}


def test_flop_constraint_tables_in_liberty_order():
    model = logic()
    assert model.constraints() == [
        ("setup", "D", True), ("setup", "D", False), ("hold", "D", True), ("hold", "D", False),
        ("pulse", "CLK", True), ("pulse", "CLK", False)]
    assert model.check_rise and model.clock_rise


def test_falling_edge_flop_checks_the_falling_edge():
    model = flop.FlopLogic("huft__probe", ("CLK", "D"), (("Q", "IQ"),),
                           (("clocked_on", "!CLK"), ("next_state", "D")))
    assert not model.check_rise and model.check_level == 1
    assert [a.kind for a in model.arcs()] == ["falling_edge"]
    assert model.step(state(1, 1, 0), ("CLK",)) == state(0, 1, 1)
    assert {r.state.levels["CLK"] for r in model.races("setup", "D")} == {1}


@pytest.mark.parametrize("given, message", [
    ((("clocked_on", "CLK"),), "flip-flop has no next_state"),
    ((("clocked_on", "CLK"), ("next_state", "D"), ("clear", "!D")),
     "flip-flop has clear, which is no flip-flop attribute"),
    ((("clocked_on", "CK"), ("next_state", "D")), "clocked_on names CK, which is no input"),
    ((("clocked_on", "CLK & D"), ("next_state", "D")), "clocked_on must name one pin"),
    ((("clocked_on", "CLK"), ("next_state", "D |")), "ends too early"),
])
def test_garbled_flop_fails(given, message):
    with pytest.raises(FunctionError, match=message):
        flop.FlopLogic("huft__probe", ("CLK", "D"), DFF.functions, given)


@pytest.mark.parametrize("change, message", [
    ({"latch": (("enable", "CLK"), ("data_in", "D"))}, "both a latch and a flip-flop"),
    ({"flop": ()}, "neither a latch nor a flip-flop"),
])
def test_storage_of_a_catalogue_entry_must_be_one_kind(change, message):
    with pytest.raises(FunctionError, match=message):
        sequential.logic_of(replace(DFF, **change))


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------
def test_flop_plan_splits_runs_per_pin_and_table():
    runs = sequential.plan(DFF, TT, NETLIST)
    assert [r.group for r in runs] == [
        "CLK_Q", "D", "setup_D_rise", "setup_D_fall", "hold_D_rise", "hold_D_fall",
        "pulse_CLK_rise", "pulse_CLK_fall", "leakage"]
    clock, data = runs[0], runs[1]
    assert len([m for m in clock.moves if m.loaded]) == 2 * 49
    quiet = [m for m in clock.moves if not m.loaded]
    # D held at Q, so neither latch changes: both edges with D equal to Q; a
    # falling edge with D against Q moves no output but flips the master
    assert {m.state for m in quiet} == {state(0, 0, 0), state(0, 1, 1), state(1, 0, 0),
                                        state(1, 1, 1)}
    assert state(1, 1, 0) not in {m.state for m in quiet}
    assert len(quiet) == 4 * 7
    # D moves no output, so it takes every slew for its own energy table
    assert not any(m.loaded for m in data.moves)
    assert len(data.moves) == 8 * 7 and {m.slew for m in data.moves} == set(range(7))
    assert [r.tables for r in runs[2:8]] == [[t] for t in logic().constraints()]
    assert len(runs[-1].states) == 8


@pytest.mark.parametrize("load", [0, 6])
def test_the_loading_edge_and_the_last_step_leave_time_to_settle(load):
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "CLK_Q")
    move = next(m for m in run.moves if m.loaded and m.state == state(0, 1, 0)
                and m.slew == 0 and m.load == load)
    trial = sequential.move_trial(run, move)
    settle = sequential.SETTLE_SEQUENTIAL_NS + sequential.SETTLE_NS_PF * run.loads[load]
    (first, loading, _), *rest = trial.edges
    assert (first, loading) == ("CLK", 0.5 * sequential.PRE_NS)
    assert rest[0][1] - loading == pytest.approx(settle + 0.5 * sequential.PRE_NS)
    # the falling clock keeps the latch's spacing, and the record waits for D
    # to settle at the least load, since D moves no output
    assert rest[1][1] - rest[0][1] == pytest.approx(sequential.PRE_NS)
    least = sequential.SETTLE_SEQUENTIAL_NS + sequential.SETTLE_NS_PF * run.loads[0]
    assert trial.begin - rest[1][1] == pytest.approx(least)


def test_a_way_of_the_loading_edge_alone_settles_before_the_record():
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "leakage")
    trial = sequential.leakage_trial(run, state(1, 1, 1))
    ((pin, at, _),) = trial.edges
    assert pin == "CLK" and trial.stop - sequential.LEAKAGE_NS - at == pytest.approx(
        sequential.SETTLE_SEQUENTIAL_NS + sequential.SETTLE_NS_PF * run.loads[0])
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "CLK_Q")
    move = next(m for m in run.moves if not m.loaded and m.state == state(1, 1, 1))
    begin = sequential.move_trial(run, move).begin
    assert begin == pytest.approx(trial.stop - sequential.LEAKAGE_NS)


# ----------------------------------------------------------------------------
# Searches on a flip-flop model
# ----------------------------------------------------------------------------
class FakeFlop:
    """A setup race of D rising against the rising CLK, from a stored 0.

    Q takes D DELAY after the last CLK edge. Closer than EDGE the delay grows
    by 10% for each PUSH of gap lost, and below EDGE - 2 PUSH the flip-flop
    keeps its old level. Each call reads the last 50% crossing of each source.
    """
    DELAY, EDGE, PUSH = 200e-12, 60e-12, 20e-12

    def __init__(self, edge=EDGE, record=None, drop=None):
        self.transients = 0
        self.edge, self.record, self.drop = edge, record, drop

    @staticmethod
    def last_half(text, vdd=1.8):
        numbers = [float(x) for x in text.split()]
        time, volts = numbers[0::2], numbers[1::2]
        found = None
        for k in range(1, len(time)):
            low, high = sorted((volts[k - 1], volts[k]))
            if low < vdd / 2 <= high and volts[k - 1] != volts[k]:
                share = (vdd / 2 - volts[k - 1]) / (volts[k] - volts[k - 1])
                found = time[k - 1] + share * (time[k] - time[k - 1])
        return found

    def transient(self, sources, loads, step, stop, begin, saves, file, where):
        self.transients += 1
        if self.record:
            return waves.read(self.record)
        given = dict(sources)
        at_d, at_clk = self.last_half(given["vd"]), self.last_half(given["vclk"])
        gap = at_clk - at_d
        lost = self.edge - gap
        time = np.linspace(begin * 1e-9, stop * 1e-9, 4001)
        if lost > 2 * self.PUSH:
            q = np.zeros_like(time)
        else:
            at = at_clk + self.DELAY * (1 + 0.1 * max(lost, 0.0) / self.PUSH)
            q = np.interp(time, [at - 10e-12, at + 10e-12], [0.0, 1.8])
        wave = {"time": time, "v(q)": q}
        if self.drop:
            del wave[self.drop]
        return wave


def flop_search(fake):
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "setup_D_rise")
    searcher = sequential.ConstraintSearch(run, fake, ("setup", "D", True))
    (race,) = [r for r in run.logic.races("setup", "D") if r.rising and r.moving]
    return searcher, race


def test_flop_search_finds_the_ten_percent_push_out():
    fake = FakeFlop()
    searcher, race = flop_search(fake)
    found = searcher((0, 0), race, (None, search.WIDE_NS))
    edge = (FakeFlop.EDGE - FakeFlop.PUSH) * 1e9
    assert edge <= found <= edge + search.RESOLUTION_NS
    assert fake.transients <= 1 + 1 + search.MOST_WIDENINGS + search.MOST_STEPS


# The far gap bounds a bracket to 2 x 3.5 ns, 13 steps at 1 ps, so the
# 14-step bound is held by search.bisect itself (test_sequential).
def test_flop_search_needs_at_most_thirteen_steps_inside_its_far_gaps():
    slews = {"CLK": 1.5, "D": 1.5}
    far = sequential.far_gap(flop_search(FakeFlop())[1], slews)
    assert search.steps_needed(2 * far) == 13 <= search.MOST_STEPS


def test_flop_search_that_never_stores_fails_by_name():
    searcher, race = flop_search(FakeFlop(edge=10.0))
    with pytest.raises(tables.CharacterizeError,
                       match="huft__dff_1 at tt, setup of D rise against CLK, from CLK=0 D=0 "
                             "IQ=0.*fails at the far gap of .* Q never rises"):
        searcher((0, 0), race, (None, search.WIDE_NS))


def test_flop_search_that_passes_at_every_gap_fails_by_name():
    searcher, race = flop_search(FakeFlop(edge=-10.0))
    with pytest.raises(tables.CharacterizeError, match="huft__dff_1 at tt, setup.*never bracketed"):
        searcher((0, 0), race, (None, search.WIDE_NS))


@pytest.mark.parametrize("fake, message", [
    (FakeFlop(drop="v(q)"), "lacks v\\(Q\\)"),
    (FakeFlop(record=CASES / "flop_garbled_record.txt"), "flop_garbled_record.txt"),
    (FakeFlop(record=CASES / "flop_short_record.txt"), "holds no waveform"),
])
def test_missing_or_garbled_flop_record_fails_by_name(fake, message):
    searcher, race = flop_search(fake)
    with pytest.raises(tables.CharacterizeError, match=f"huft__dff_1 at tt, setup .*{message}"):
        searcher((0, 0), race, (None, search.WIDE_NS))


class OrderedFlop(flop.FlopLogic):
    """The flip-flop with its races in reverse order."""

    def races(self, kind, pin):
        return super().races(kind, pin)[::-1]


@pytest.mark.parametrize("logic_class", [flop.FlopLogic, OrderedFlop])
def test_worst_side_state_of_a_flop_table_in_both_orders(monkeypatch, logic_class):
    """Setup from a stored 1 is 30 ps worse at three corners, and better at the fourth."""
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "setup_D_rise")
    run.logic = logic_class(DFF.name, DFF.inputs, DFF.functions, DFF.flop)
    asked = []

    def searched(self, point, race, guess):
        asked.append((point, race.state.stored))
        extra = 0.03 if race.state.stored == 1 else 0.0
        if point == (2, 2):
            extra = 0.0 if race.state.stored == 1 else 0.05
        return 0.01 * (point[0] + point[1]) + extra

    class Quiet:
        transients = 0

        def __init__(self, *arguments):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

    monkeypatch.setattr(sequential, "Session", Quiet)
    monkeypatch.setattr(sequential.ConstraintSearch, "__call__", searched)
    outcome = sequential.constraint_run(run, "/nonexistent")
    values = outcome.figures.constraint[("setup", "D", True)]
    assert values[0, 0] == pytest.approx(0.03) and values[2, 2] == pytest.approx(0.09)
    assert values[1, 1] == pytest.approx(0.05)
    corners_ = search.corners((3, 3))
    assert sorted(asked[:8]) == sorted((p, s) for p in corners_ for s in (0, 1))
    assert {s for p, s in asked[8:]} == {1} and len(asked) == 8 + 5


# ----------------------------------------------------------------------------
# Liberty of a flip-flop
# ----------------------------------------------------------------------------
def flop_figures():
    figures = stored_figures(logic(), DFF.inputs)
    # the greater of two states wins in either order: CLK=0 on rise, CLK=1 on fall
    for pin, scale in (("CLK", 1.0), ("D", 2.0)):
        for rising in (True, False):
            for i in range(7):
                for clk, rise, fall in ((0, 0.004, 0.002), (1, 0.003, 0.012)):
                    before = (("CLK", clk), ("D", 0), ("IQ", 0))
                    figures.energy[(pin, rising, before, i)] = scale * (rise if rising else fall)
    return figures


def test_flop_liberty_reads_back_as_agreed(tmp_path):
    view = liberty.cell_view(DFF, flop_figures(), 20.0)
    path = tmp_path / "huft__tt_025C_1v80.lib"
    path.write_text(liberty.render(TT, [view]))
    library = reader.read(path)
    cell = reader.one(library.get_groups("cell", "huft__dff_1"), "cell")
    storage = reader.one(cell.get_groups("ff"), "ff")
    assert [reader.text(a) for a in storage.args] == ["IQ", "IQ_N"]
    assert {k: reader.text(storage[k]) for k in ("clocked_on", "next_state")} == \
        {"clocked_on": "CLK", "next_state": "D"}
    assert not cell.get_groups("latch")
    whens = [reader.text(g["when"]) for g in cell.get_groups("leakage_power")]
    assert len(whens) == 8 and "CLK&!D&Q" in whens

    def pin(name):
        return reader.one(cell.get_groups("pin", name), name)

    def timings(name):
        return [(reader.text(t["related_pin"]), reader.text(t["timing_type"]),
                 sorted(g.group_name for g in t.groups)) for t in pin(name).get_groups("timing")]

    assert reader.text(pin("CLK")["clock"]) == "true"
    assert timings("CLK") == [("CLK", "min_pulse_width", ["fall_constraint", "rise_constraint"])]
    assert timings("D") == [
        ("CLK", "setup_rising", ["fall_constraint", "rise_constraint"]),
        ("CLK", "hold_rising", ["fall_constraint", "rise_constraint"])]
    assert timings("Q") == [("CLK", "rising_edge", ["cell_fall", "cell_rise", "fall_transition",
                                                    "rise_transition"])]
    assert reader.text(pin("Q")["function"]) == "IQ"
    for name, scale in (("CLK", 1.0), ("D", 2.0)):
        (power,) = pin(name).get_groups("internal_power")
        assert "when" not in power
        rise = reader.one(power.get_groups("rise_power"), "rise_power")
        fall = reader.one(power.get_groups("fall_power"), "fall_power")
        assert rise.get_array("values").ravel() == pytest.approx([scale * 0.004] * 7)
        assert fall.get_array("values").ravel() == pytest.approx([scale * 0.012] * 7)
    (power,) = pin("Q").get_groups("internal_power")
    assert reader.text(power["related_pin"]) == "CLK"


@pytest.mark.parametrize("table, message", [
    (("pulse", "CLK", False), "huft__dff_1: no pulse of CLK fall was measured"),
    (("hold", "D", True), "huft__dff_1: no hold of D rise was measured"),
])
def test_missing_flop_constraint_fails(table, message):
    figures = flop_figures()
    del figures.constraint[table]
    with pytest.raises(tables.CharacterizeError, match=message):
        liberty.cell_view(DFF, figures, 20.0)


def test_missing_data_energy_fails():
    figures = flop_figures()
    figures.energy = {k: v for k, v in figures.energy.items() if not (k[0] == "D" and k[3] == 6)}
    with pytest.raises(tables.CharacterizeError,
                       match="huft__dff_1: no rise energy of D was measured at slew 1.5 ns"):
        liberty.cell_view(DFF, figures, 20.0)


# ----------------------------------------------------------------------------
# Table measurements
# ----------------------------------------------------------------------------
def clock_run_and_move():
    run = next(r for r in sequential.plan(DFF, TT, NETLIST) if r.group == "CLK_Q")
    move = next(m for m in run.moves if m.loaded and m.state == state(0, 1, 0)
                and m.slew == bench.CAPACITANCE_SLEW and m.load == 0)
    return run, move


def clock_wave(trial):
    """CLK rises at 50% at the timed edge, Q 0.2 ns later; 0.1 pC from VPWR, 1 fC into CLK."""
    at = trial.edges[-1][1] * 1e-9
    time = np.linspace(trial.begin * 1e-9, trial.stop * 1e-9, 2001)
    clk = np.interp(time, [at - 0.05e-9, at + 0.05e-9], [0, 1.8])
    q = np.interp(time, [at + 0.19e-9, at + 0.21e-9], [0, 1.8])
    supply = -np.interp(time, [at + 0.1e-9, at + 0.15e-9, at + 0.2e-9], [0, 2e-3, 0])
    into = -np.interp(time, [at - 0.05e-9, at, at + 0.05e-9], [0, 20e-6, 0])
    zero = np.zeros_like(time)
    return {"time": time, "v(clk)": clk, "v(d)": zero + 1.8, "v(q)": q, "i(vclk)": into,
            "i(vd)": zero, "i(vvpwr)": supply, "i(vvpb)": zero}


def test_clock_to_q_delay_slew_energy_and_charge_by_hand():
    run, move = clock_run_and_move()
    trial = sequential.move_trial(run, move)
    assert trial.start == (("CLK", 0), ("D", 0))
    figures = tables.Figures()
    sequential.measure_move(run, move, trial, clock_wave(trial), figures)
    ((key, (delay, slew, energy)),) = figures.timing.items()
    assert key[:2] == ("CLK", "Q")
    assert delay == pytest.approx(0.2)
    assert slew == pytest.approx(0.012)
    # the record's grid does not meet the triangle's corners, hence the tolerance
    assert energy == pytest.approx(0.18 - run.loads[0] * 1.8 ** 2, rel=1e-4)
    ((_, charge),) = figures.charge.items()
    assert charge == pytest.approx(1.0 / 1.8, rel=1e-4)


@pytest.mark.parametrize("column, message", [("v(q)", "lacks v\\(Q\\)"),
                                             ("i(vvpwr)", "supply current"),
                                             ("v(clk)", "CLK->Q rise"),
                                             ("i(vclk)", "lacks i\\(vCLK\\)")])
def test_missing_flop_measurement_names_cell_corner_and_arc(column, message):
    run, move = clock_run_and_move()
    trial = sequential.move_trial(run, move)
    wave = clock_wave(trial)
    del wave[column]
    with pytest.raises(tables.CharacterizeError, match=f"huft__dff_1 at tt, arc .*{message}"):
        sequential.measure_move(run, move, trial, wave, tables.Figures())


def test_flop_that_keeps_its_level_fails():
    run, move = clock_run_and_move()
    trial = sequential.move_trial(run, move)
    wave = clock_wave(trial)
    wave["v(q)"] = np.zeros_like(wave["v(q)"])
    with pytest.raises(tables.CharacterizeError, match="Q ends at 0 V, not settled at 1.8 V"):
        sequential.measure_move(run, move, trial, wave, tables.Figures())


# ----------------------------------------------------------------------------
# Cell choice
# ----------------------------------------------------------------------------
def test_cells_option_keeps_catalogue_order():
    names = [c.name for c in characterize.chosen(["huft__dff_1", "huft__inv_1"])]
    assert names == ["huft__inv_1", "huft__dff_1"]
    assert len(characterize.chosen(None)) == len(characterize.CELLS)


def test_unknown_cell_writes_no_liberty(tmp_path, capsys):
    out = tmp_path / "lib"
    assert characterize.main(["--cells", "huft__nokit_1", "--out", str(out),
                              "--work", str(tmp_path / "work")]) == 1
    assert "huft__nokit_1: no such cell in the catalogue" in capsys.readouterr().err
    assert not out.exists()
