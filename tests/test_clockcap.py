# ----------------------------------------------------------------------------
# test_clockcap.py  CLK capacitance bench, Liberty check and fault
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from huft.characterize import bench, clockcap, reader

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "clk_cap.sp"
CASES  = Path(__file__).resolve().parent / "cases"
FAULT  = ROOT / "tests" / "faults" / "clk_cap_halved.py"
LIB    = CASES / "clockcap_dff.lib"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
         "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
NETLISTS = {"huft__dff_1": ROOT / "cells" / "huft__dff_1.spice",
            "sky130_fd_sc_hd__dfxtp_1": KIT}

# CLK of huft__dff_1 in clockcap_dff.lib, in fF
LIB_RISE, LIB_FALL = 1.1, 1.0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Nets of each flop by port name; the order comes from the netlists
INSTANCES = {
    "xhuft0": ("huft__dff_1", {"CLK": "clk_h0", "D": "0", "Q": "q_h0"}),
    "xhuft1": ("huft__dff_1", {"CLK": "clk_h1", "D": "high", "Q": "q_h1"}),
    "xkit0":  ("sky130_fd_sc_hd__dfxtp_1", {"CLK": "clk_k0", "D": "0", "Q": "q_k0"}),
    "xkit1":  ("sky130_fd_sc_hd__dfxtp_1", {"CLK": "clk_k1", "D": "high", "Q": "q_k1"}),
}
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "rail", "VPWR": "rail"}


def deck_instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0]] = (words[-1], tuple(words[1:-1]))
    return found


@pytest.mark.parametrize("name", sorted(INSTANCES))
def test_deck_follows_each_subckt_port_order(name):
    cell, nets = INSTANCES[name]
    ports = bench.read_ports(NETLISTS[cell], cell)
    wanted = {**SUPPLIES, **nets}
    assert sorted(ports) == sorted(wanted), f"{cell} has ports {ports}"
    assert deck_instances(DECK.read_text())[name] == (cell, tuple(wanted[p] for p in ports))


def test_deck_holds_exactly_the_four_flops():
    assert sorted(deck_instances(DECK.read_text())) == sorted(INSTANCES)


def test_port_check_refuses_a_swapped_instance_line():
    text = DECK.read_text().replace("xhuft1  clk_h1 high", "xhuft1  high clk_h1")
    ports = bench.read_ports(NETLISTS["huft__dff_1"], "huft__dff_1")
    wanted = {**SUPPLIES, **INSTANCES["xhuft1"][1]}
    assert deck_instances(text)["xhuft1"][1] != tuple(wanted[p] for p in ports)


# ----------------------------------------------------------------------------
# Bench figures against Liberty
# ----------------------------------------------------------------------------
def figures_file(tmp_path, rise=(1.1, 1.0), fall=(0.9, 1.0), worst=None, drop=(),
                 extra=""):
    values = {"dff_1_rise_d0": rise[0], "dff_1_rise_d1": rise[1],
              "dff_1_fall_d0": fall[0], "dff_1_fall_d1": fall[1],
              "dff_1_worst": max(rise + fall) if worst is None else worst,
              "dfxtp_1_worst": 2.0368}
    items = [f"{name}={value:.6g}" for name, value in values.items() if name not in drop]
    path = tmp_path / "clk_cap.txt"
    path.write_text(f"clk_cap tt: {', '.join(items)}{extra}\n"
                    "Not a sign-off. Extracted netlists; runs in build/signoff\n")
    return path


def liberty_file(tmp_path, rise=LIB_RISE, fall=LIB_FALL, capacitance=None):
    """clockcap_dff.lib with huft__dff_1/CLK set to the given fF."""
    capacitance = max(rise, fall) if capacitance is None else capacitance
    text = LIB.read_text()
    for key, old, new in (("capacitance", LIB_RISE, capacitance),
                          ("rise_capacitance", LIB_RISE, rise),
                          ("fall_capacitance", LIB_FALL, fall)):
        line = f"\n            {key} : {old / 1000:g};"
        assert text.count(line) == 1
        text = text.replace(line, f"\n            {key} : {new / 1000:.9g};")
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def judge(figures, lib):
    picked = clockcap.bench_edges(clockcap.read_figures(figures))
    return clockcap.compare(picked, clockcap.liberty_capacitance(lib))


def test_committed_output_matches_committed_liberty():
    assert clockcap.main(["--figures", str(CASES / "clockcap_sim.txt"),
                          "--lib", str(LIB)]) == 0


@pytest.mark.parametrize("key", ["rise", "fall", "capacitance"])
@pytest.mark.parametrize("scale, good", [(1.0199, True), (0.9801, True),
                                         (1.0201, False), (0.9799, False)])
def test_just_past_the_tolerance_on_each_side(tmp_path, key, scale, good):
    figures = figures_file(tmp_path)
    values = {"rise": LIB_RISE, "fall": LIB_FALL, "capacitance": LIB_RISE}
    values[key] *= scale
    lib = liberty_file(tmp_path, values["rise"], values["fall"], values["capacitance"])
    assert judge(figures, lib)[1] is good


@pytest.mark.parametrize("rise, fall", [((1.1, 1.0), (0.9, 1.0)), ((0.9, 1.0), (1.1, 1.0))])
def test_worst_edge_in_either_order(tmp_path, rise, fall):
    figures = figures_file(tmp_path, rise, fall)
    lib = liberty_file(tmp_path, max(rise), max(fall))
    lines, good = judge(figures, lib)
    assert good
    larger = "rise_capacitance" if max(rise) > max(fall) else "fall_capacitance"
    assert f"worst: Liberty {larger} 1.1000 fF, bench 1.1000 fF" in lines[2]


@pytest.mark.parametrize("rise, level", [((1.1, 1.0), "D = 0"), ((1.0, 1.1), "D = 1")])
def test_each_edge_takes_the_larger_d_level(tmp_path, rise, level):
    picked = clockcap.bench_edges(clockcap.read_figures(figures_file(tmp_path, rise)))
    assert picked["rise"] == (1.1, level)
    assert picked["worst"] == (1.1, f"rise, {level}")


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_factor_of_two_fails(tmp_path, scale):
    lib = liberty_file(tmp_path, LIB_RISE * scale, LIB_FALL * scale)
    assert judge(figures_file(tmp_path), lib)[1] is False


def test_swapped_edges_fail(tmp_path):
    lib = liberty_file(tmp_path, LIB_FALL, LIB_RISE, LIB_RISE)
    lines, good = judge(figures_file(tmp_path), lib)
    assert not good
    assert "outside" in lines[0] and "outside" in lines[1]


def test_main_names_cell_edge_and_figures(tmp_path, capsys):
    lib = liberty_file(tmp_path, LIB_FALL, LIB_RISE, LIB_RISE)
    assert clockcap.main(["--figures", str(figures_file(tmp_path)), "--lib", str(lib)]) == 1
    error = capsys.readouterr().err
    assert "huft__dff_1/CLK rise: Liberty rise_capacitance 1.0000 fF, bench 1.1000 fF" in error


@pytest.mark.parametrize("name", ["dff_1_rise_d0", "dff_1_rise_d1", "dff_1_fall_d0",
                                  "dff_1_fall_d1", "dff_1_worst"])
def test_missing_figure_fails(tmp_path, name):
    with pytest.raises(clockcap.ClockCapError, match=name):
        clockcap.bench_edges(clockcap.read_figures(figures_file(tmp_path, drop=(name,))))


@pytest.mark.parametrize("worst", [1.0, 1.2])
def test_printed_worst_must_be_the_largest_edge(tmp_path, worst):
    with pytest.raises(clockcap.ClockCapError, match="largest"):
        clockcap.bench_edges(clockcap.read_figures(figures_file(tmp_path, worst=worst)))


@pytest.mark.parametrize("rise", [(-1.1, 1.0), (float("nan"), 1.0), (0.0, 1.0)])
def test_figure_that_is_no_capacitance_fails(tmp_path, rise):
    with pytest.raises(clockcap.ClockCapError, match="dff_1_rise_d0"):
        clockcap.bench_edges(clockcap.read_figures(figures_file(tmp_path, rise)))


@pytest.mark.parametrize("extra", [", dff_1_rise_d0=1.1", ", dff_1_fall_d0=abc",
                                   ", dff_1_fall_d0 1.0"])
def test_garbled_figures_fail(tmp_path, extra):
    with pytest.raises(clockcap.ClockCapError):
        clockcap.read_figures(figures_file(tmp_path, extra=extra))


def test_output_of_another_corner_fails(tmp_path):
    path = figures_file(tmp_path)
    path.write_text(path.read_text().replace("clk_cap tt:", "clk_cap ss:"))
    with pytest.raises(clockcap.ClockCapError, match="0 lines"):
        clockcap.read_figures(path)


def test_two_runs_in_one_file_fail(tmp_path):
    path = figures_file(tmp_path)
    path.write_text(path.read_text() * 2)
    with pytest.raises(clockcap.ClockCapError, match="2 lines"):
        clockcap.read_figures(path)


@pytest.mark.parametrize("case, match", [("clockcap_no_clk.lib", "pin CLK is missing"),
                                         ("clockcap_no_dff.lib", "cell huft__dff_1 is missing"),
                                         ("clockcap_garbled.lib", "can't be read"),
                                         ("nothing.lib", "No such file")])
def test_liberty_without_the_pin_fails(case, match):
    with pytest.raises(clockcap.ClockCapError, match=match):
        clockcap.liberty_capacitance(CASES / case)


@pytest.mark.parametrize("key", ["capacitance", "rise_capacitance", "fall_capacitance"])
def test_liberty_without_one_figure_fails(tmp_path, key):
    path = liberty_file(tmp_path)
    lines = [line for line in path.read_text().splitlines(keepends=True)
             if line.strip() != f"{key} : {(LIB_FALL if key.startswith('fall') else LIB_RISE) / 1000:g};"]
    path.write_text("".join(lines))
    with pytest.raises(clockcap.ClockCapError, match=f"has no {key}"):
        clockcap.liberty_capacitance(path)


def test_main_fails_on_a_missing_figures_file(tmp_path):
    assert clockcap.main(["--figures", str(tmp_path / "none.txt"), "--lib", str(LIB)]) == 1


# ----------------------------------------------------------------------------
# Fault
# ----------------------------------------------------------------------------
def run_fault(folder):
    return subprocess.run([sys.executable, str(FAULT)], cwd=folder, capture_output=True,
                          text=True)


def clk_values(path):
    group = reader.one(reader.read(path).get_groups("cell", "huft__dff_1"), "dff_1")
    group = reader.one(group.get_groups("pin", "CLK"), "CLK")
    return [float(group[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance")]


def test_fault_starts_as_a_deliberate_test_bug():
    assert "deliberate test bug" in "".join(FAULT.read_text().splitlines(keepends=True)[:2])


def test_fault_halves_the_three_values_and_nothing_else(tmp_path):
    (tmp_path / "lib").mkdir()
    names = ("huft__tt_025C_1v80.lib", "huft__ss_100C_1v60.lib")
    for name in names:
        shutil.copy(LIB, tmp_path / "lib" / name)
    run = run_fault(tmp_path)
    assert run.returncode == 0, run.stderr

    before = LIB.read_text().splitlines()
    for name in names:
        path = tmp_path / "lib" / name
        assert clk_values(path) == pytest.approx([v / 2 for v in clk_values(LIB)])
        after = path.read_text().splitlines()
        assert len(after) == len(before)
        changed = [(old.strip(), new.strip()) for old, new in zip(before, after) if old != new]
        assert changed == [("capacitance : 0.0011;", "capacitance : 0.00055;"),
                           ("rise_capacitance : 0.0011;", "rise_capacitance : 0.00055;"),
                           ("fall_capacitance : 0.001;", "fall_capacitance : 0.0005;")]


def test_fault_fails_loudly_without_a_dff_1(tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(LIB, tmp_path / "lib" / "huft__tt_025C_1v80.lib")
    shutil.copy(CASES / "clockcap_no_dff.lib", tmp_path / "lib" / "huft__ss_100C_1v60.lib")
    run = run_fault(tmp_path)
    assert run.returncode != 0
    assert "huft__ss_100C_1v60.lib" in run.stderr and "huft__dff_1" in run.stderr
    # the other file is left as it was
    assert (tmp_path / "lib" / "huft__tt_025C_1v80.lib").read_text() == LIB.read_text()


@pytest.mark.parametrize("case", ["clockcap_no_clk.lib", None])
def test_fault_fails_with_nothing_to_edit(tmp_path, case):
    (tmp_path / "lib").mkdir()
    if case:
        shutil.copy(CASES / case, tmp_path / "lib" / "huft__tt_025C_1v80.lib")
    run = run_fault(tmp_path)
    assert run.returncode != 0 and run.stderr
