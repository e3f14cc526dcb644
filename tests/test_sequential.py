# ----------------------------------------------------------------------------
# test_sequential.py  Latch logic, constraint searches and latch Liberty
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from huft.cells.catalogue import Cell
from huft.characterize import (bench, corners, latch, liberty, reader, search, sequential,
                               session, tables, waves)
from huft.characterize.logic import FunctionError

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "huft__cfglat_1.spice"
TT      = corners.Corner("tt", "tt", 1.8, 25.0, "lib/huft__tt_025C_1v80.lib")
LATCH   = (("enable", "GATE"), ("data_in", "D"), ("clear", "!RESET_B"))
CFGLAT  = Cell("huft__cfglat_1", (("Q", "IQ"), ("Q_N", "IQ_N")), ("D", "GATE", "RESET_B"),
               ("Q", "Q_N"), 1, "sequential", 1, "CORE", None, latch=LATCH)


def logic():
    return sequential.logic_of(CFGLAT)


def state(d, gate, reset_b, stored):
    return latch.State((("D", d), ("GATE", gate), ("RESET_B", reset_b)), stored)


# ----------------------------------------------------------------------------
# States and arcs
# ----------------------------------------------------------------------------
def test_states_hold_both_levels_only_where_the_latch_holds():
    states = logic().states()
    assert len(states) == 10
    holding = [s for s in states if s.levels["GATE"] == 0 and s.levels["RESET_B"] == 1]
    assert sorted((s.levels["D"], s.stored) for s in holding) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert logic().when(state(1, 0, 1, 0)) == "D&!GATE&RESET_B&!Q&Q_N"


def test_arcs_take_the_latch_timing_types():
    found = [(a.pin, a.output, a.kind, a.sense) for a in logic().arcs()]
    assert found == [
        ("D", "Q", "combinational", "positive_unate"),
        ("GATE", "Q", "rising_edge", "non_unate"),
        ("RESET_B", "Q", "clear", "positive_unate"),
        ("D", "Q_N", "combinational", "negative_unate"),
        ("GATE", "Q_N", "rising_edge", "non_unate"),
        ("RESET_B", "Q_N", "preset", "negative_unate")]
    clear = next(a for a in logic().arcs() if a.kind == "clear")
    # Q falls from 1 with GATE = 0 (either D) or GATE = 1, D = 1; rises only with GATE = 1, D = 1
    assert {(c.state.levels["D"], c.state.levels["GATE"], c.output_rising)
            for c in clear.cases} == {(0, 0, False), (1, 0, False), (1, 1, False), (1, 1, True)}


def test_gate_arcs_start_from_a_stored_level_opposite_to_d():
    gate = next(a for a in logic().arcs() if a.kind == "rising_edge" and a.output == "Q")
    assert {(c.state.levels["D"], c.state.stored, c.output_rising) for c in gate.cases} == \
        {(1, 0, True), (0, 1, False)}


def test_way_sets_the_stored_level_and_keeps_it():
    target = state(0, 0, 1, 1)
    way = logic().way(target)
    assert way[0] == (("D", 1), ("GATE", 1), ("RESET_B", 1))
    assert way[-1] == target.vector
    assert len(way) == 3
    here = latch.State(way[0], logic().settle(dict(way[0]), None))
    for vector in way[1:]:
        moved = [p for (p, a), (_, b) in zip(here.vector, vector) if a != b]
        here = logic().step(here, moved)
        assert here.stored == 1
    assert logic().way(state(1, 1, 1, 1)) == (state(1, 1, 1, 1).vector,)


@pytest.mark.parametrize("kind, pin, rising, events, start", [
    ("setup", "D", True, (("D",), ("GATE",)), (0, 1, 1, 0)),
    ("hold", "D", False, (("GATE",), ("D",)), (1, 1, 1, 1)),
    ("recovery", "RESET_B", True, (("RESET_B",), ("GATE",)), (1, 1, 0, 0)),
    ("removal", "RESET_B", True, (("GATE",), ("RESET_B",)), (1, 1, 0, 0)),
])
def test_races_of_two_pins(kind, pin, rising, events, start):
    races = [r for r in logic().races(kind, pin) if r.rising == rising]
    assert [r.events for r in races] == [events]
    assert races[0].state == state(*start)


def test_pulse_races_store_either_level():
    gate = logic().races("pulse", "GATE")
    assert sorted((r.state.levels["D"], r.state.stored) for r in gate) == [(0, 1), (1, 0)]
    reset = logic().races("pulse", "RESET_B")
    assert {r.rising for r in reset} == {False}
    assert sorted((r.state.levels["D"], r.state.levels["GATE"], r.state.stored)
                  for r in reset) == [(0, 0, 1), (1, 0, 1)]


def test_constraint_tables_in_liberty_order():
    assert logic().constraints() == [
        ("setup", "D", True), ("setup", "D", False), ("hold", "D", True), ("hold", "D", False),
        ("recovery", "RESET_B", True), ("removal", "RESET_B", True),
        ("pulse", "GATE", True), ("pulse", "RESET_B", False)]


@pytest.mark.parametrize("given, message", [
    ((("enable", "GATE"),), "no data_in"),
    ((("enable", "GATE"), ("data_in", "D"), ("reset", "!RESET_B")), "reset"),
    ((("enable", "CLK"), ("data_in", "D")), "CLK"),
    ((("enable", "GATE & D"), ("data_in", "D")), "one pin"),
    ((("enable", "GATE"), ("data_in", "D"), ("clear", "!RESET_B & D")), "clear must name"),
    ((("enable", "GATE"), ("data_in", "D &")), "ends too early"),
])
def test_garbled_latch_fails(given, message):
    with pytest.raises(FunctionError, match=message):
        latch.LatchLogic("huft__probe", ("D", "GATE", "RESET_B"), CFGLAT.functions, given)


# ----------------------------------------------------------------------------
# Bisection limits
# ----------------------------------------------------------------------------
def counted(edge):
    calls = []

    def passes(gap):
        calls.append(gap)
        return gap >= edge
    return passes, calls


def test_fourteen_steps_reach_one_ps():
    passes, calls = counted(3.0004)
    found = search.bisect(passes, 0.0, 16.384)
    assert len(calls) == 14
    assert 3.0004 <= found <= 3.0004 + 0.001


def test_a_bracket_just_past_fourteen_steps_fails():
    passes, calls = counted(3.0)
    with pytest.raises(search.SearchError, match="needs 15 steps"):
        search.bisect(passes, 0.0, 16.385)
    assert not calls


@pytest.mark.parametrize("width, steps", [(0.001, 0), (0.0010001, 1), (0.002, 1), (0.0021, 2)])
def test_resolution_either_side_of_one_ps(width, steps):
    passes, calls = counted(0.0)
    search.bisect(passes, -width / 2, width / 2)
    assert len(calls) == steps


def test_warm_start_brackets_both_ways():
    passes, calls = counted(0.0371)
    assert 0.0371 <= search.least_passing(passes, 0.030, 0.008, -2.0, 2.0) <= 0.0381
    passes, calls = counted(-0.2)
    assert -0.2 <= search.least_passing(passes, 0.030, 0.008, -2.0, 2.0) <= -0.199


def test_an_edge_that_is_never_bracketed_fails():
    with pytest.raises(search.SearchError, match="never bracketed"):
        search.least_passing(lambda gap: True, 0.0, 0.008, -1.0, 1.0)
    with pytest.raises(search.SearchError, match="far gap"):
        search.least_passing(lambda gap: False, 0.0, 0.008, -1.0, 1.0)


@pytest.mark.parametrize("passes", [lambda gap: gap > 50, lambda gap: gap > -50])
def test_widening_stops_by_count(passes):
    with pytest.raises(search.SearchError, match="after 3 widenings"):
        search.bracket(passes, 0.0, 0.001, -100.0, 100.0, most=3)


def test_widening_just_reaches_its_edge_at_the_last_count():
    # steps of 1, 2 and 4 from 0: the third widening reaches 4 and brackets an edge at 3.5
    assert search.bracket(lambda gap: gap >= 3.5, 0.0, 1.0, -100.0, 100.0, most=3) == (2.0, 4.0)
    with pytest.raises(search.SearchError, match="after 3 widenings"):
        search.bracket(lambda gap: gap >= 4.5, 0.0, 1.0, -100.0, 100.0, most=3)


# ----------------------------------------------------------------------------
# Criteria
# ----------------------------------------------------------------------------
VDD = 1.8
SWITCHING = (("Q", (0, 1, 1)), ("Q_N", (1, 0, 0)))
STANDING = (("Q", (0, 0, 0)), ("Q_N", (1, 1, 1)))


def edge_wave(at, rising=True, stop=2e-9, bump=0.0):
    """Q switches at 'at' (50% point) with a 20 ps ramp, or stands with a bump."""
    time = np.linspace(0, stop, 2001)
    if at is None:
        q = np.interp(time, [0.5e-9, 0.55e-9, 0.6e-9], [0, bump * VDD, 0])
    else:
        q = np.interp(time, [at - 10e-12, at + 10e-12], [0, VDD] if rising else [VDD, 0])
    return {"time": time, "v(q)": q, "v(q_n)": VDD - q}


@pytest.mark.parametrize("late, works", [(0.099, True), (0.101, False)])
def test_push_out_just_either_side_of_ten_percent(late, works):
    reference = {"Q": 100e-12, "Q_N": 100e-12}
    wave = edge_wave(0.2e-9 + 100e-12 * (1 + late))
    assert search.judge(wave, SWITCHING, (0.2e-9, 0.5e-9), reference, VDD)[0] == works


@pytest.mark.parametrize("bump, works", [(0.099, True), (0.101, False)])
def test_standing_output_just_either_side_of_ten_percent(bump, works):
    wave = edge_wave(None, bump=bump)
    assert search.judge(wave, STANDING, (0.2e-9, 0.5e-9), {}, VDD)[0] == works


def test_wrong_final_level_fails():
    wave = edge_wave(1.0e-9, rising=True)
    works, why = search.judge(wave, STANDING, (0.2e-9, 0.5e-9), {}, VDD)
    assert not works and "ends at" in why


def test_missing_or_garbled_record_fails(tmp_path):
    wave = edge_wave(0.3e-9)
    del wave["v(q_n)"]
    with pytest.raises(waves.MeasureError, match="lacks v\\(Q_N\\)"):
        search.judge(wave, SWITCHING, (0.2e-9, 0.5e-9), {"Q": 1e-10, "Q_N": 1e-10}, VDD)
    (tmp_path / "race.txt").write_text(" time v(q)\n 0 0\n 1e-10 x\n 2e-10 1.8\n")
    with pytest.raises(waves.MeasureError):
        waves.read(tmp_path / "race.txt")


def test_delay_is_taken_from_the_event_that_moved_the_output():
    wave = edge_wave(0.65e-9)
    # Q rises between the first and the second event, so its delay counts from the first
    found = search.delays(wave, SWITCHING, (0.2e-9, 0.5e-9), VDD)
    assert found["Q"] == pytest.approx(0.45e-9)
    late = (("Q", (0, 0, 1)), ("Q_N", (1, 1, 0)))
    assert search.delays(wave, late, (0.2e-9, 0.5e-9), VDD)["Q"] == pytest.approx(0.15e-9)


# ----------------------------------------------------------------------------
# Worst side state on a grid
# ----------------------------------------------------------------------------
AXES = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_at_the_corners_in_both_orders(order):
    names = ["low", "high"]
    states = [names[k] for k in order]
    asked = []

    def value(point, name, guess):
        asked.append((point, name))
        return sum(point) * 0.01 + (0.05 if name == "high" else 0.0)

    values = search.grid(AXES, states, value)
    assert values[2, 2] == pytest.approx(0.09)
    assert values[1, 1] == pytest.approx(0.07)
    between = [name for point, name in asked if point not in search.corners((3, 3))]
    assert set(between) == {"high"} and len(between) == 5


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_tie_of_corners_goes_to_the_larger_sum(order):
    worst = {(0, 0): {"a": 2.0, "b": 1.0}, (2, 2): {"a": 2.0, "b": 1.0},
             (0, 2): {"a": 1.5, "b": 2.0}, (2, 0): {"a": 1.5, "b": 2.0}}
    asked = []

    def value(point, name, guess):
        asked.append((point, name))
        return worst[point][name] if point in worst else 0.0

    search.grid(AXES, list(order), value)
    assert {name for point, name in asked if point not in worst} == {"a"}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_most_corners_outweigh_a_larger_sum(order):
    winners = ["a", "a", "a", "b"]
    sums = {"a": [1.0, 1.0, 1.0, 0.0], "b": [0.9, 0.9, 0.9, 9.0]}
    assert search.chosen_state([winners[k] for k in (0, 1, 2, 3)], sums) == "a"
    assert search.chosen_state(winners[::-1], {k: sums[k] for k in order}) == "a"


def test_guesses_come_from_found_points():
    done = {(0, 0): 0.1, (0, 2): 0.3, (2, 0): -0.1}
    guess, width = search.guess_for((2, 2), done, AXES)
    assert guess == pytest.approx(0.1) and width == search.WIDTH_NS
    guess, width = search.guess_for((0, 1), {(0, 0): 0.1}, AXES)
    assert guess == 0.1 and width == pytest.approx(max(search.WIDE_NS, search.SLOPE * 0.49))
    assert search.guess_for((1,), {(0,): 0.1, (2,): 1.5}, AXES[:1])[0] == \
        pytest.approx(0.1 + 1.4 * 0.49 / 1.49)
    assert search.guess_for((0, 0), {}, AXES) == (None, search.WIDE_NS)


# ----------------------------------------------------------------------------
# Sources and trials
# ----------------------------------------------------------------------------
def pwl_points(text):
    numbers = [float(x) for x in text.split()]
    return np.array(numbers[0::2]) * 1e9, np.array(numbers[1::2])


def test_edges_cross_half_swing_at_their_stated_time():
    trial = sequential.Trial((("D", 0), ("GATE", 1), ("RESET_B", 1)),
                             (("D", 0.3, 0.06), ("GATE", 0.62, 0.6)), (), 0.0, 2.0, 0.005)
    found = dict(sequential.sources(trial, ("D", "GATE", "RESET_B"), 1.8))
    time, volts = pwl_points(found["vd"])
    assert np.interp(0.3, time, volts) == pytest.approx(0.9)
    assert np.interp(0.25, time, volts) == pytest.approx(0.0)      # a 0.1 ns ramp
    time, volts = pwl_points(found["vgate"])
    assert np.interp(0.62, time, volts) == pytest.approx(0.9)
    assert pwl_points(found["vreset_b"])[1].tolist() == [1.8, 1.8]


def test_a_pulse_shorter_than_its_ramps_is_a_clipped_triangle():
    trial = sequential.Trial((("GATE", 0),), (("GATE", 1.0, 0.6), ("GATE", 1.2, 0.6)), (),
                             0.0, 3.0, 0.005)
    ((_, text),) = sequential.sources(trial, ("GATE",), 1.8)
    time, volts = pwl_points(text)
    assert volts.max() == pytest.approx(1.8 * 0.2)
    assert volts[-1] == 0.0 and np.all(volts >= 0.0)


def test_way_edges_are_spaced_and_the_timed_edge_follows():
    run = next(r for r in sequential.plan(CFGLAT, TT, NETLIST) if r.group == "GATE_Q")
    move = next(m for m in run.moves if m.state == state(0, 0, 1, 1) and m.slew == 0)
    trial = sequential.move_trial(run, move)
    assert trial.start == (("D", 1), ("GATE", 1), ("RESET_B", 1))
    pins = [(p, t) for p, t, _ in trial.edges]
    assert pins[:2] == [("GATE", 0.5 * sequential.PRE_NS), ("D", 1.5 * sequential.PRE_NS)]
    # the record starts once the cell has settled from the last step of the way
    settle = sequential.SETTLE_SEQUENTIAL_NS + sequential.SETTLE_NS_PF * run.loads[0]
    assert trial.begin == pytest.approx(1.5 * sequential.PRE_NS + settle)
    assert pins[2][0] == "GATE" and pins[2][1] > trial.begin


def test_plans_cover_every_arc_and_table():
    runs = sequential.plan(CFGLAT, TT, NETLIST)
    groups = [r.group for r in runs]
    assert groups == ["D_Q", "D_Q_N", "GATE_Q", "GATE_Q_N", "RESET_B_Q", "RESET_B_Q_N",
                      "setup_D_rise", "setup_D_fall", "hold_D_rise", "hold_D_fall",
                      "recovery_RESET_B_rise", "removal_RESET_B_rise", "pulse_GATE_rise",
                      "pulse_RESET_B_fall", "leakage"]
    gate = runs[2]
    timed = [m for m in gate.moves if m.loaded]
    assert len(timed) == 2 * 49
    quiet = [m for m in gate.moves if not m.loaded]
    assert len(quiet) == 8 * 7 and {m.slew for m in quiet} == set(range(7))
    assert all(sequential.task(r) is sequential.constraint_run for r in runs[6:14])
    assert [len(r.tables) for r in runs[6:14]] == [1] * 8


# ----------------------------------------------------------------------------
# Searches on a latch model
# ----------------------------------------------------------------------------
class FakeSession:
    """A setup race of D against a falling GATE, with its edge at a known gap.

    Q follows D by DELAY. Closer than EDGE the delay grows by 10% for each
    PUSH of gap lost, and below EDGE - 2 PUSH the latch keeps its old level.
    """
    DELAY, EDGE, PUSH = 100e-12, 30e-12, 10e-12

    def __init__(self, broken=None):
        self.transients = 0
        self.broken = broken

    @staticmethod
    def half(text, vdd):
        time, volts = pwl_points(text)
        return float(np.interp(vdd / 2, volts, time) if volts[-1] > volts[0]
                     else np.interp(vdd / 2, volts[::-1], time[::-1])) * 1e-9

    def transient(self, sources, loads, step, stop, begin, saves, file, where):
        self.transients += 1
        given = dict(sources)
        at_d, at_gate = self.half(given["vd"], 1.8), self.half(given["vgate"], 1.8)
        gap = at_gate - at_d
        if self.broken == "always":
            gap = 1.0
        lost = self.EDGE - gap
        time = np.linspace(begin * 1e-9, stop * 1e-9, 4001)
        if lost > 2 * self.PUSH:
            q = np.zeros_like(time)
        else:
            at = at_d + self.DELAY * (1 + 0.1 * max(lost, 0.0) / self.PUSH)
            q = np.interp(time, [at - 10e-12, at + 10e-12], [0.0, 1.8])
        wave = {"time": time, "v(q)": q, "v(q_n)": 1.8 - q}
        if self.broken == "garbled":
            del wave["v(q_n)"]
        return wave


def setup_search(fake):
    run = next(r for r in sequential.plan(CFGLAT, TT, NETLIST) if r.group == "setup_D_rise")
    searcher = sequential.ConstraintSearch(run, fake, ("setup", "D", True))
    (race,) = [r for r in run.logic.races("setup", "D") if r.rising]
    return searcher, race


def test_search_finds_the_ten_percent_push_out():
    fake = FakeSession()
    searcher, race = setup_search(fake)
    found = searcher((0, 0), race, (None, search.WIDE_NS))
    edge = (FakeSession.EDGE - FakeSession.PUSH) * 1e9
    assert edge <= found <= edge + 0.001
    assert fake.transients <= 1 + 1 + search.MOST_WIDENINGS + search.MOST_STEPS


def test_warm_search_reuses_the_reference_of_its_data_slew():
    fake = FakeSession()
    searcher, race = setup_search(fake)
    first = searcher((0, 0), race, (None, search.WIDE_NS))
    before = fake.transients
    searcher((1, 0), race, (first, search.WIDTH_NS))
    # same D slew, so no new far-gap transient: bracket in two, bisect in three
    assert fake.transients - before == 5


def test_search_that_never_brackets_names_cell_corner_and_arc():
    searcher, race = setup_search(FakeSession("always"))
    with pytest.raises(tables.CharacterizeError,
                       match="huft__cfglat_1 at tt, setup of D rise against GATE.*never "
                             "bracketed"):
        searcher((0, 0), race, (None, search.WIDE_NS))


def test_garbled_search_record_names_cell_corner_and_arc():
    searcher, race = setup_search(FakeSession("garbled"))
    with pytest.raises(tables.CharacterizeError,
                       match="huft__cfglat_1 at tt, setup of D rise against GATE.*Q_N"):
        searcher((0, 0), race, (None, search.WIDE_NS))


# ----------------------------------------------------------------------------
# Table and leakage measurements
# ----------------------------------------------------------------------------
def d_run_and_move():
    run = next(r for r in sequential.plan(CFGLAT, TT, NETLIST) if r.group == "D_Q")
    move = next(m for m in run.moves if m.loaded and m.state == state(0, 1, 1, 0)
                and m.slew == bench.CAPACITANCE_SLEW and m.load == 0)
    return run, move


def d_wave(trial):
    """D rises at 0.1 ns, Q 0.1 ns later, Q_N 0.15 ns later; 0.1 pC from VPWR, 1 fC into D."""
    time = np.linspace(0, 1e-9, 1001)
    d = np.interp(time, [0.05e-9, 0.15e-9], [0, 1.8])
    q = np.interp(time, [0.19e-9, 0.21e-9], [0, 1.8])
    q_n = np.interp(time, [0.24e-9, 0.26e-9], [1.8, 0])
    supply = -np.interp(time, [0.2e-9, 0.25e-9, 0.3e-9], [0, 2e-3, 0])
    into_d = -np.interp(time, [0.05e-9, 0.1e-9, 0.15e-9], [0, 20e-6, 0])
    zero = np.zeros_like(time)
    return {"time": time, "v(d)": d, "v(gate)": zero + 1.8, "v(reset_b)": zero + 1.8,
            "v(q)": q, "v(q_n)": q_n, "i(vd)": into_d, "i(vgate)": zero, "i(vreset_b)": zero,
            "i(vvpwr)": supply, "i(vvpb)": zero}


def test_latch_delay_slew_energy_and_charge_by_hand():
    run, move = d_run_and_move()
    trial = sequential.move_trial(run, move)
    figures = tables.Figures()
    sequential.measure_move(run, move, trial, d_wave(trial), figures)
    ((key, (delay, slew, energy)),) = figures.timing.items()
    assert key[:2] == ("D", "Q")
    assert delay == pytest.approx(0.1)
    assert slew == pytest.approx(0.012)
    # 0.1 pC at 1.8 V is 0.18 pJ, less the rising Q's C V2
    assert energy == pytest.approx(0.18 - run.loads[0] * 1.8 ** 2)
    ((_, charge),) = figures.charge.items()
    assert charge == pytest.approx(1.0 / 1.8)


@pytest.mark.parametrize("column, message", [("v(q_n)", "lacks v\\(Q_N\\)"),
                                             ("i(vvpb)", "supply current"),
                                             ("v(d)", "D->Q rise")])
def test_missing_latch_measurement_names_cell_corner_and_arc(column, message):
    run, move = d_run_and_move()
    trial = sequential.move_trial(run, move)
    wave = d_wave(trial)
    del wave[column]
    with pytest.raises(tables.CharacterizeError, match=f"huft__cfglat_1 at tt, arc .*{message}"):
        sequential.measure_move(run, move, trial, wave, tables.Figures())


def test_unsettled_latch_output_fails():
    run, move = d_run_and_move()
    trial = sequential.move_trial(run, move)
    wave = d_wave(trial)
    wave["v(q)"] = np.minimum(wave["v(q)"], 1.5)
    with pytest.raises(tables.CharacterizeError, match="not settled"):
        sequential.measure_move(run, move, trial, wave, tables.Figures())


def rest_wave(q, supply=-1e-11, nan=False):
    wave = {"v(q)": np.array([q, q]), "v(q_n)": np.array([1.8 - q, 1.8 - q]),
            "i(vvpwr)": np.array([supply, supply]), "i(vvpb)": np.zeros(2)}
    for pin in ("d", "gate", "reset_b"):
        wave[f"v({pin})"] = np.array([1.8, 1.8])
        wave[f"i(v{pin})"] = np.zeros(2)
    if nan:
        wave["i(vvpwr)"][-1] = np.nan
    return wave


def test_leakage_of_a_held_state():
    run = next(r for r in sequential.plan(CFGLAT, TT, NETLIST) if r.group == "leakage")
    held = state(1, 0, 1, 1)
    assert sequential.leakage_nw(run, held, rest_wave(1.8)) == pytest.approx(0.018)
    with pytest.raises(waves.MeasureError, match="state is lost"):
        sequential.leakage_nw(run, held, rest_wave(0.0))
    with pytest.raises(waves.MeasureError, match="not a finite number"):
        sequential.leakage_nw(run, held, rest_wave(1.8, nan=True))
    wave = rest_wave(1.8)
    del wave["i(vd)"]
    with pytest.raises(waves.MeasureError, match="i\\(vD\\)"):
        sequential.leakage_nw(run, held, wave)


# ----------------------------------------------------------------------------
# Liberty of a latch
# ----------------------------------------------------------------------------
def stored_figures(model, inputs):
    """Figures of every arc, pin, constraint and state of a latch or flip-flop, energy aside."""
    figures = tables.Figures()
    for arc in model.arcs():
        for case in arc.cases:
            for i in range(7):
                for j in range(7):
                    value = 0.2 + 0.01 * i + (0.05 if case.output_rising else 0.0)
                    figures.timing[(case.pin, case.output, case.before, i, j)] = \
                        (value, 0.1 + 0.1 * j, 0.01)
    for pin in inputs:
        for rising in (True, False):
            figures.charge[(pin, rising, ((inputs[0], 0),))] = 1.5 if rising else 1.2
    for table in model.constraints():
        shape = (3,) if table[0] == "pulse" else (3, 3)
        figures.constraint[table] = np.full(shape, 0.05)
    figures.leakage = {s: 0.01 for s in model.states()}
    return figures


def latch_figures():
    figures = stored_figures(logic(), CFGLAT.inputs)
    # the greater of two states wins in either order: D=0 on rise, D=1 on fall
    for rising in (True, False):
        for i in range(7):
            for reset, scale in ((1, 1.0), (0, 10.0)):
                for d, rise, fall in ((0, 0.004, 0.002), (1, 0.003, 0.012)):
                    before = (("D", d), ("GATE", 0), ("RESET_B", reset), ("IQ", 0))
                    figures.energy[("GATE", rising, before, i)] = \
                        scale * (rise if rising else fall)
    return figures


def test_latch_liberty_reads_back_as_agreed(tmp_path):
    view = liberty.cell_view(CFGLAT, latch_figures(), 21.0)
    path = tmp_path / "huft__tt_025C_1v80.lib"
    path.write_text(liberty.render(TT, [view]))
    library = reader.read(path)
    cell = reader.one(library.get_groups("cell", "huft__cfglat_1"), "cell")
    storage = reader.one(cell.get_groups("latch"), "latch")
    assert [reader.text(a) for a in storage.args] == ["IQ", "IQ_N"]
    assert {k: reader.text(storage[k]) for k in ("clear", "data_in", "enable")} == \
        {"clear": "!RESET_B", "data_in": "D", "enable": "GATE"}
    assert len(cell.get_groups("leakage_power")) == 10

    def timings(pin):
        group = reader.one(cell.get_groups("pin", pin), pin)
        return group, [(reader.text(t["related_pin"]), reader.text(t["timing_type"]),
                        sorted(g.group_name for g in t.groups)) for t in group.get_groups("timing")]

    _, d = timings("D")
    assert d == [("GATE", "setup_falling", ["fall_constraint", "rise_constraint"]),
                 ("GATE", "hold_falling", ["fall_constraint", "rise_constraint"])]
    gate, found = timings("GATE")
    assert reader.text(gate["clock"]) == "true"
    assert found == [("GATE", "min_pulse_width", ["rise_constraint"])]
    powers = {reader.text(p["when"]): p for p in gate.get_groups("internal_power")}
    assert sorted(powers) == ["!RESET_B", "RESET_B"]
    for when, scale in (("RESET_B", 1.0), ("!RESET_B", 10.0)):
        rise = reader.one(powers[when].get_groups("rise_power"), "rise_power")
        fall = reader.one(powers[when].get_groups("fall_power"), "fall_power")
        assert reader.text(rise.args[0]) == "energy_7"
        assert rise.get_array("values").ravel() == pytest.approx([scale * 0.004] * 7)
        assert fall.get_array("values").ravel() == pytest.approx([scale * 0.012] * 7)
    _, reset = timings("RESET_B")
    assert reset == [("GATE", "recovery_falling", ["rise_constraint"]),
                     ("GATE", "removal_falling", ["rise_constraint"]),
                     ("RESET_B", "min_pulse_width", ["fall_constraint"])]
    q, found = timings("Q")
    assert reader.text(q["function"]) == "IQ"
    assert [(p, k) for p, k, _ in found] == [("D", "combinational"), ("GATE", "rising_edge"),
                                            ("RESET_B", "clear")]
    assert all(len(tables_) == 4 for _, _, tables_ in found)
    _, found = timings("Q_N")
    assert [k for _, k, _ in found] == ["combinational", "rising_edge", "preset"]
    d_pin = reader.one(cell.get_groups("pin", "D"), "D")
    setup = d_pin.get_groups("timing")[0]
    check = reader.one(setup.get_groups("rise_constraint"), "setup")
    assert reader.text(check.args[0]) == "constraint_3x3"
    assert check.get_array("index_1").ravel().tolist() == [0.01, 0.5, 1.5]
    assert check.get_array("values").shape == (3, 3)


def test_templates_stay_out_of_a_library_without_latches():
    text = liberty.render(TT, [])
    assert "constraint_3x3" not in text and "energy_7\"" not in text


def test_missing_constraint_table_fails():
    figures = latch_figures()
    del figures.constraint[("hold", "D", False)]
    with pytest.raises(tables.CharacterizeError, match="huft__cfglat_1: no hold of D fall"):
        liberty.cell_view(CFGLAT, figures, 21.0)


def test_clock_without_any_energy_fails():
    figures = latch_figures()
    figures.energy = {}
    with pytest.raises(tables.CharacterizeError, match="huft__cfglat_1: no energy of GATE"):
        liberty.cell_view(CFGLAT, figures, 21.0)


def test_missing_clock_energy_fails():
    figures = latch_figures()
    figures.energy = {k: v for k, v in figures.energy.items() if k[3] != 4}
    with pytest.raises(tables.CharacterizeError,
                       match="no rise energy of GATE.*0.282311 ns with RESET_B=0"):
        liberty.cell_view(CFGLAT, figures, 21.0)


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")

DIVIDER = "* divider\nv1 a 0 pwl(0 0 1 0)\nr1 a b 1k\nr2 b 0 1k\n.end\n"


@needs_ngspice
def test_session_runs_transients_in_one_process(tmp_path):
    with session.Session(DIVIDER, tmp_path / "run", "divider") as one:
        wave = one.transient([("v1", "0 0 1e-9 1 1 1")], [], 0.01, 2.0, 0.0, ["v(b)"], "t.txt")
        wave = one.transient([("v1", "0 0 1e-9 2 1 2")], [], 0.01, 2.0, 0.0, ["v(b)"], "t.txt")
        assert one.transients == 2
    assert wave["v(b)"][-1] == pytest.approx(1.0)


@needs_ngspice
def test_session_error_names_what_ran(tmp_path):
    with session.Session(DIVIDER, tmp_path / "run", "huft__probe at tt, setup_D") as one:
        with pytest.raises(tables.CharacterizeError,
                           match="huft__probe at tt, setup_D: .*no such vector"):
            one.transient([("v1", "0 0 1 1")], [], 0.01, 2.0, 0.0, ["v(nowhere)"], "t.txt")


@needs_ngspice
def test_session_error_names_the_arc_it_was_given(tmp_path):
    with session.Session(DIVIDER, tmp_path / "run", "huft__probe at tt, arcs of D_Q") as one:
        with pytest.raises(tables.CharacterizeError,
                           match="huft__probe at tt, arc D->Q rise: .*no such vector"):
            one.transient([("v1", "0 0 1 1")], [], 0.01, 2.0, 0.0, ["v(nowhere)"], "t.txt",
                          "huft__probe at tt, arc D->Q rise")


@needs_ngspice
def test_session_on_a_broken_deck_fails(tmp_path):
    with pytest.raises(tables.CharacterizeError, match="broken at tt"):
        with session.Session("* broken\nx1 a b nosuchcell\n.end\n", tmp_path / "run",
                             "broken at tt") as one:
            one.transient([("v1", "0 0 1 1")], [], 0.01, 2.0, 0.0, ["v(a)"], "t.txt")


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(tables.CharacterizeError, match="ngspice is not installed"):
        session.Session(DIVIDER, tmp_path / "run", "divider")


# ----------------------------------------------------------------------------
# Whole characterisation
# ----------------------------------------------------------------------------
def test_failed_latch_run_writes_no_liberty(tmp_path, monkeypatch, capsys):
    from huft.characterize import __main__ as characterize
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(NETLIST, extracted / "huft__cfglat_1.spice")
    out = tmp_path / "lib"

    def broken(run, root):
        raise tables.CharacterizeError(f"{run.cell} at {run.corner.name}, {run.group}: failed")

    monkeypatch.setattr(characterize, "CELLS", [CFGLAT])
    monkeypatch.setattr(sequential, "task", lambda run: broken)
    monkeypatch.setattr(characterize.liberty, "area_um2", lambda lef, cell: 1.0)
    assert characterize.main(["--extracted", str(extracted), "--out", str(out),
                              "--work", str(tmp_path / "work"), "--jobs", "2"]) == 1
    assert "huft__cfglat_1 at" in capsys.readouterr().err
    assert not out.exists()
