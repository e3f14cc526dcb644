# ----------------------------------------------------------------------------
# test_characterize.py  Characteriser logic, measurements and failures
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from huft.cells.catalogue import BY_NAME
from huft.characterize import __main__ as characterize
from huft.characterize import bench, corners, liberty, logic, runner, tables, waves

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "char_inverter.spice"
TT = corners.Corner("tt", "tt", 1.8, 25.0, "lib/huft__tt_025C_1v80.lib")


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, 1),
    ("A0&!S | A1&S", {"A0": 1, "A1": 0, "S": 1}, 0),
    ("(A0&S_N) | (A1&S)", {"A0": 0, "A1": 1, "S": 1, "S_N": 0}, 1),
    ("!A ^ B", {"A": 1, "B": 1}, 1),          # ! before ^
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),   # ^ before &
    ("1", {}, 1),
])
def test_expression_values(text, state, value):
    assert logic.Expression(text)(state) == value


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B", "& A"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.Expression(text)


def test_function_naming_no_input_fails():
    with pytest.raises(logic.FunctionError, match="huft__probe.*Z"):
        logic.CellLogic("huft__probe", ("A",), (("Y", "A & Z"),))


def test_multiplexer_arcs_follow_the_stated_function():
    cell = BY_NAME["huft__tgmux2_1"]
    mux = logic.CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    assert len(mux.states()) == 8
    assert mux.partner("S") == "S_N" and mux.partner("A0") is None
    groups = [(a.pin, a.sense) for a in mux.arcs()]
    assert groups == [("A0", "positive_unate"), ("A1", "positive_unate"),
                      ("S", "positive_unate"), ("S", "negative_unate"),
                      ("S_N", "positive_unate"), ("S_N", "negative_unate")]
    rising_s = [c for c in mux.cases("S") if c.rising]
    assert {(dict(c.before)["A0"], dict(c.before)["A1"], c.output_rising)
            for c in rising_s} == {(0, 1, True), (1, 0, False)}


# ----------------------------------------------------------------------------
# Waveform measurements by hand
# ----------------------------------------------------------------------------
def ramp(time, start, end, low, high):
    return np.interp(time, [start, end], [low, high])


def test_crossing_and_slew_by_hand():
    time = np.linspace(0, 1e-9, 1001)
    value = ramp(time, 0.2e-9, 0.3e-9, 1.8, 0.0)
    assert waves.crossing(time, value, 0.9, rising=False) == pytest.approx(0.25e-9)
    assert waves.slew(time, value, 1.8, rising=False) == pytest.approx(0.06e-9)
    with pytest.raises(waves.MeasureError, match="never rises"):
        waves.crossing(time, value, 0.9, rising=True)


def test_charge_of_a_triangle_by_hand():
    time = np.linspace(0, 1e-9, 1001)
    current = np.interp(time, [0.2e-9, 0.25e-9, 0.3e-9], [0, 2e-3, 0])
    assert waves.charge(time, current) == pytest.approx(1e-13)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="was not written"):
        waves.read(tmp_path / "t0_s0_l0.txt")
    with pytest.raises(waves.MeasureError, match="nine"):
        waves.read(CASES / "char_garbled.txt")
    (tmp_path / "nan.txt").write_text(" time v(a)\n 0 0\n 1e-10 nan\n 2e-10 1.8\n")
    with pytest.raises(waves.MeasureError, match="not a finite number"):
        waves.read(tmp_path / "nan.txt")


# ----------------------------------------------------------------------------
# One transient of inv_1
# ----------------------------------------------------------------------------
def inverter_run():
    (run,) = bench.plan(BY_NAME["huft__inv_1"], TT, NETLIST)
    return run


def point_of(run, rising, slew, load):
    return next(p for p in run.points if dict(p.transition.before)["A"] == (0 if rising else 1)
                and p.slew == slew and p.load == load)


def inverter_wave(rising):
    """A moves at 0.10 to 0.20 ns, Y at 0.20 to 0.30 ns; 0.1 pC from VPWR, 0.2 fC into A."""
    time = np.linspace(0, 2e-9, 2001)
    a = ramp(time, 0.1e-9, 0.2e-9, *((0, 1.8) if rising else (1.8, 0)))
    y = ramp(time, 0.2e-9, 0.3e-9, *((1.8, 0) if rising else (0, 1.8)))
    supply = -np.interp(time, [0.2e-9, 0.25e-9, 0.3e-9], [0, 2e-3, 0])
    into_a = -np.interp(time, [0.1e-9, 0.15e-9, 0.2e-9], [0, 4e-6, 0])
    zero = np.zeros_like(time)
    return {"time": time, "v(a)": a, "v(y)": y, "i(va)": into_a if rising else -into_a,
            "i(vvpwr)": supply, "i(vvpb)": zero, "i(vvgnd)": zero, "i(vvnb)": zero}


@pytest.mark.parametrize("rising", [True, False])
def test_delay_slew_energy_and_charge_by_hand(rising):
    run = inverter_run()
    point = point_of(run, rising, tables.CAPACITANCE_SLEW, 0)
    figures = tables.Figures()
    tables.measure(run, point, inverter_wave(rising), figures)
    ((key, (delay, slew, energy)),) = figures.timing.items()
    assert delay == pytest.approx(0.1)
    assert slew == pytest.approx(0.06)
    # 0.1 pC at 1.8 V is 0.18 pJ; a rising Y also took C V2 = 0.0005 pF x 3.24 V2
    assert energy == pytest.approx(0.18 - (0.0005 * 1.8 ** 2 if not rising else 0))
    ((_, charge),) = figures.charge.items()
    assert charge == pytest.approx(0.2 / 1.8)        # fC over volts, in fF


@pytest.mark.parametrize("column, message", [
    ("v(y)", "lacks v\\(Y\\)"),
    ("v(a)", "A->Y rise"),
    ("i(vvpb)", "lacks a supply current"),
])
def test_missing_measurement_names_cell_corner_and_arc(column, message):
    run = inverter_run()
    point = point_of(run, True, 0, 0)
    wave = inverter_wave(True)
    del wave[column]
    with pytest.raises(tables.CharacterizeError, match=f"huft__inv_1 at tt.*{message}"):
        tables.measure(run, point, wave, tables.Figures())


def test_nan_names_cell_corner_and_arc():
    run = inverter_run()
    point = point_of(run, False, 0, 0)
    wave = inverter_wave(False)
    wave["i(vvpwr)"][5] = np.nan
    with pytest.raises(tables.CharacterizeError,
                       match="huft__inv_1 at tt, arc A from A=1.*not a finite number"):
        tables.measure(run, point, wave, tables.Figures())


def test_unsettled_output_fails():
    run = inverter_run()
    point = point_of(run, True, 0, 0)
    wave = inverter_wave(True)
    wave["v(y)"] = np.maximum(wave["v(y)"], 0.2)
    with pytest.raises(tables.CharacterizeError, match="not settled"):
        tables.measure(run, point, wave, tables.Figures())


# ----------------------------------------------------------------------------
# Worst side state
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_in_both_orders(order):
    cell = BY_NAME["huft__tgmux2_1"]
    mux = logic.CellLogic(cell.name, cell.inputs, cell.functions, cell.legal)
    cases = [c for c in mux.cases("A0") if c.output_rising]
    assert len(cases) == 2
    values = {cases[0].before: 0.120, cases[1].before: 0.150}
    figures = tables.Figures()
    for case in cases:
        for i in range(7):
            for j in range(7):
                figures.timing[("A0", "X", case.before, i, j)] = (values[case.before], 0.05, 0.0)
    table = tables.worst_table(figures, [cases[k] for k in order], 0, bench.loads_pf(1))
    assert table[3][4] == 0.150


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_capacitance_takes_the_worst_state(order):
    figures = tables.Figures()
    states = [(("A0", 0), ("A1", 0)), (("A0", 0), ("A1", 1))]
    for k, value in zip(order, (3.0, 8.5)):
        figures.charge[("A0", True, states[k])] = value
        figures.charge[("A0", False, states[k])] = value - 1
    assert tables.pin_capacitance(figures, "A0") == pytest.approx((0.0085, 0.0075))


def test_missing_table_point_names_the_arc():
    cell = BY_NAME["huft__inv_1"]
    inverter = logic.CellLogic(cell.name, cell.inputs, cell.functions)
    with pytest.raises(tables.CharacterizeError, match="A->Y from A=0"):
        tables.worst_table(tables.Figures(), inverter.cases("A")[:1], 0, bench.loads_pf(1))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_plans_cover_every_arc_once():
    runs = bench.plan(BY_NAME["huft__spbuf_2"], TT, NETLIST)
    assert [r.group for r in runs] == ["A"]
    assert len(runs[0].points) == 2 * 2 * 49            # two edges, two swept outputs
    runs = bench.plan(BY_NAME["huft__tgmux2_1"], TT, NETLIST, NETLIST)
    assert [r.group for r in runs] == ["A0", "A1", "S_S_N"]
    assert runs[2].drivers and not runs[0].drivers
    assert len(runs[2].points) == 4 * 49


def test_select_runs_need_the_driver_netlist():
    with pytest.raises(FileNotFoundError, match="huft__inv_1"):
        bench.plan(BY_NAME["huft__tgmux2_1"], TT, NETLIST)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


@needs_ngspice
def test_ngspice_error_names_cell_corner_and_arc(tmp_path, monkeypatch):
    run = inverter_run()
    monkeypatch.setattr(bench, "transient_deck",
                        lambda run: "* broken\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(tables.CharacterizeError, match="huft__inv_1 at tt, arcs of A: "):
        runner.timing_run(run, tmp_path)


@needs_ngspice
def test_unwritten_record_names_cell_corner_and_arc(tmp_path, monkeypatch):
    run = inverter_run()
    monkeypatch.setattr(bench, "transient_deck",
                        lambda run: "* no transient\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(tables.CharacterizeError,
                       match="huft__inv_1 at tt, arc A from A=0, slew 0.01 ns.*not written"):
        runner.timing_run(run, tmp_path)


@needs_ngspice
def test_failed_run_writes_no_liberty(tmp_path, monkeypatch, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(NETLIST, extracted / "huft__inv_1.spice")
    out = tmp_path / "lib"
    out.mkdir()
    (out / "huft__tt_025C_1v80.lib").write_text("earlier\n")
    broken = "* broken\nx1 a b nosuchcell\n.end\n"
    monkeypatch.setattr(characterize, "CELLS", [BY_NAME["huft__inv_1"]])
    monkeypatch.setattr(bench, "transient_deck", lambda run: broken)
    monkeypatch.setattr(bench, "leakage_deck", lambda entries, corner, netlists: broken)
    monkeypatch.setattr(characterize.liberty, "area_um2", lambda lef, cell: 1.0)
    assert characterize.main(["--extracted", str(extracted), "--out", str(out),
                              "--work", str(tmp_path / "work"), "--jobs", "2"]) == 1
    assert "no Liberty was written" in capsys.readouterr().err
    assert sorted(p.name for p in out.iterdir()) == ["huft__tt_025C_1v80.lib"]
    assert (out / "huft__tt_025C_1v80.lib").read_text() == "earlier\n"


def test_missing_netlist_fails(tmp_path, capsys):
    assert characterize.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "lib")]) == 1
    assert "huft__inv_1" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_corner_table_errors(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\n'
                                          'vdd = 1.8\ntemp = 25\nlib = ["lib/a.lib"]\n')
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.read(tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text('kind = "cells"\n')
    with pytest.raises(corners.CornerError, match="no corner"):
        corners.read(tmp_path / "limits.toml")


# ----------------------------------------------------------------------------
# Liberty assembly
# ----------------------------------------------------------------------------
def test_rise_and_fall_tables_take_their_own_edges():
    cell = BY_NAME["huft__inv_1"]
    inverter = logic.CellLogic(cell.name, cell.inputs, cell.functions)
    figures = tables.Figures()
    for case in inverter.cases("A"):
        # Y rises after A falls: delay 0.3, slew 0.4, energy 0.5; Y falls: 0.1, 0.2, 0.05
        value = (0.3, 0.4, 0.5) if case.output_rising else (0.1, 0.2, 0.05)
        for i in range(7):
            for j in range(7):
                figures.timing[("A", "Y", case.before, i, j)] = value
    for rising in (True, False):
        figures.charge[("A", rising, (("A", 0 if rising else 1),))] = 2.0 if rising else 3.0
    figures.leakage = {(("A", 0),): 0.001, (("A", 1),): 0.003}
    view = liberty.cell_view(cell, figures, 5.6304)
    (output,) = view["outputs"]
    (arc,) = output["timing"]
    assert arc["sense"] == "negative_unate"
    assert arc["cell_rise"][2][2] == 0.3 and arc["rise_transition"][2][2] == 0.4
    assert arc["cell_fall"][2][2] == 0.1 and arc["fall_transition"][2][2] == 0.2
    (power,) = output["power"]
    assert power["rise"][0][0] == 0.5 and power["fall"][0][0] == 0.05
    (pin,) = view["inputs"]
    assert (pin["rise"], pin["fall"], pin["capacitance"]) == ("0.002", "0.003", "0.003")
    assert view["leakage"] == [("!A", "0.001"), ("A", "0.003")]
    assert view["cell_leakage"] == "0.002"


@needs_ngspice
def test_missing_leakage_figure_names_cell_corner_and_state(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "leakage_deck", lambda entries, corner, netlists:
                        "* no power\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n"
                        ".end\n")
    entries = [{"cell": "huft__inv_1", "ports": (), "state": {"A": 1}}]
    with pytest.raises(tables.CharacterizeError,
                       match="huft__inv_1 at tt, leakage in A=1: ngspice printed no figure"):
        runner.leakage_run(entries, TT, {}, tmp_path)


@pytest.mark.parametrize("text, nanowatts", [("4.9e-12", 0.0049), ("-0.99e-13", 0.0),
                                             ("0", 0.0)])
def test_leakage_residue_reads_as_none(text, nanowatts):
    assert runner.leakage_nw(text) == pytest.approx(nanowatts)


@pytest.mark.parametrize("text", ["-1.01e-13", "nan", "power"])
def test_negative_or_garbled_leakage_fails(text):
    with pytest.raises((ValueError, waves.MeasureError)):
        runner.leakage_nw(text)


# ----------------------------------------------------------------------------
# Largest load
# ----------------------------------------------------------------------------
LOADS = (0.001, 0.01, 0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_load_is_where_the_first_table_reaches_the_limit(order):
    slow = [[0.1, 1.0, 2.0]]               # 1.5 ns half way between 0.01 and 0.1 pF
    fast = [[0.1, 0.5, 1.7]]               # 1.5 ns at 5/6 of the way
    found = liberty.max_capacitance([[slow, fast][k] for k in order], LOADS)
    assert found == pytest.approx(0.055)


@pytest.mark.parametrize("last, largest", [(1.499, 0.1), (1.501, 0.1 - 0.09 * 0.001 / 1.001)])
def test_largest_load_just_either_side_of_the_limit(last, largest):
    table = [[0.1, 0.5, last]]
    assert liberty.max_capacitance([table], LOADS) == pytest.approx(largest, rel=1e-6)


def test_output_too_slow_at_the_least_load_fails():
    with pytest.raises(tables.CharacterizeError, match="least load"):
        liberty.max_capacitance([[[1.6, 2.0, 3.0]]], LOADS)
