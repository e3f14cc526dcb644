# ----------------------------------------------------------------------------
# test_diode.py  Antenna diode layout, views and pin figures
# ----------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from huft import build, tech
from huft.cells import physical
from huft.cells.catalogue import BY_NAME
from huft.characterize import bench, corners, liberty, reader, tables
from huft.layout.shapes import LayoutError
from huft.views import access, lef, verilog

from test_decap import figures

ROOT      = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "huft__diode_2.spice"
DECK      = ROOT / "benches" / "diode.sp"
EXTRACTED = ROOT / "build" / "extracted" / "huft__diode_2.spice"
TT_LIB    = ROOT / "lib" / "huft__tt_025C_1v80.lib"
CELL      = BY_NAME["huft__diode_2"]
TT        = corners.Corner("tt", "tt", 1.8, 25.0, "lib/huft__tt_025C_1v80.lib")

# Drawn diffusion, 0.65 x 0.69 um from y = 0.235 um
AREA_UM2  = 0.65 * 0.69                # 0.4485
PERIM_UM  = 2 * (0.65 + 0.69)          # 2.68


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def diffusion(layout):
    (rect,) = layout.on("diff.drawing")
    return rect


def test_drawn_diffusion_matches_the_hand_area(tmp_path):
    layout = CELL.build()
    rect = diffusion(layout)
    assert rect.box() == (135, 235, 785, 925)
    assert (rect.x1 - rect.x0) * (rect.y1 - rect.y0) / 1e6 == pytest.approx(AREA_UM2)
    assert layout.on("areaid.diode")[0].box() == rect.box()
    assert AREA_UM2 >= tech.KIT_DIODE_AREA / 1e6

    assert build.main(["--out", str(tmp_path), CELL.name]) == 0
    data = json.loads((tmp_path / f"{CELL.name}.json").read_text())
    assert data["pins"]["DIODE"] == {"diff_area": pytest.approx(AREA_UM2), "gate_area": 0.0}


def test_diffusion_keeps_difftap_3_to_both_sides():
    rect = diffusion(CELL.build())
    assert rect.x0 >= tech.EDGE_CLEAR["diff"]
    assert 2 * tech.SITE_WIDTH - rect.x1 >= tech.EDGE_CLEAR["diff"]


def test_diffusion_5_nm_too_wide_is_refused():
    with pytest.raises(LayoutError, match="huft__diode_2: .*655 nm wide ends 130 nm"):
        physical.diode(2, width=655)()


@pytest.mark.parametrize("height, refused", [(665, True), (670, False)])
def test_area_either_side_of_the_kit_diode(height, refused):
    # 0.65 x 0.665 = 0.43225 um2 and 0.65 x 0.670 = 0.4355 um2, about 0.4347
    build_cell = physical.diode(2, height=height)
    if refused:
        with pytest.raises(LayoutError, match="0.43225 um2 is under the kit's 0.4347 um2"):
            build_cell()
    else:
        assert diffusion(build_cell()).y1 == 235 + height


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def test_schematic_holds_the_drawn_diode():
    # LVS compares the area only, so the perimeter is held to the layout here
    lines = [line for line in SCHEMATIC.read_text().splitlines()
             if line and not line.startswith("*")]
    assert lines[0].split()[1:] == ["huft__diode_2", "DIODE", "VGND", "VNB", "VPB", "VPWR"]
    (device,) = [line for line in lines if line.startswith("X")]
    words = device.split()
    assert words[1:4] == ["VNB", "DIODE", tech.DIODE_DEVICE]
    sizes = dict(word.split("=") for word in words[4:])
    assert float(sizes["area"]) == pytest.approx(AREA_UM2)
    assert float(sizes["perim"]) == pytest.approx(PERIM_UM)


# ----------------------------------------------------------------------------
# LEF and access
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def diode_lef(tmp_path_factory):
    folder = tmp_path_factory.mktemp("diode")
    assert build.main(["--out", str(folder), CELL.name]) == 0
    assert lef.main(["--gds", str(folder), "--out", str(folder), CELL.name]) == 0
    return folder / f"{CELL.name}.lef"


def test_lef_class_and_antenna_area(diode_lef):
    text = diode_lef.read_text()
    assert "  CLASS CORE ANTENNACELL ;" in text
    pin = text[text.index("  PIN DIODE"):text.index("  END DIODE")]
    assert "ANTENNADIFFAREA 0.4485 ;" in pin
    assert "ANTENNAGATEAREA" not in pin
    assert "DIRECTION INPUT ;" in pin
    macro = access.read_lef(diode_lef)[CELL.name]
    assert macro["size"] == (920, 4080)


def test_pin_offers_four_access_points(diode_lef):
    macro = access.read_lef(diode_lef)[CELL.name]
    assert access.access_points(macro, "DIODE") == [(230, 510), (230, 850),
                                                    (690, 510), (690, 850)]
    report, ok = access.check([diode_lef])
    assert ok and report == ["pass huft__diode_2/DIODE: 4 access points"]


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
def charge_run():
    (run,) = bench.plan(CELL, TT, SCHEMATIC)
    return run


def test_plan_gives_one_edge_each_way_at_the_capacitance_slew():
    run = charge_run()
    assert run.group == "DIODE" and not run.logic.functions
    assert [(p.transition.before, p.loaded, p.slew, p.load) for p in run.points] == [
        ((("DIODE", 0),), None, bench.CAPACITANCE_SLEW, 0),
        ((("DIODE", 1),), None, bench.CAPACITANCE_SLEW, 0)]


def diode_wave(rising, charge_fc):
    """DIODE moves at 0.02 to 0.11 ns, drawing charge_fc from its source."""
    time = np.linspace(0, 0.7e-9, 701)
    level = np.interp(time, [0.02e-9, 0.11e-9], [0, 1.8] if rising else [1.8, 0])
    peak = 2 * charge_fc * 1e-15 / 0.09e-9
    current = -np.interp(time, [0.02e-9, 0.065e-9, 0.11e-9], [0, peak, 0])
    return {"time": time, "v(diode)": level, "i(vdiode)": current if rising else -current}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_charge_over_swing_by_hand_in_both_orders(order):
    run = charge_run()
    found = tables.Figures()
    charges = (1.26, 1.17)                    # fC on the rising and the falling edge
    for k in order:
        point = run.points[k]
        tables.measure(run, point, diode_wave(k == 0, charges[k]), found)
    rise, fall = tables.pin_capacitance(found, "DIODE")
    assert rise == pytest.approx(1.26 / 1.8 * 1e-3, rel=1e-3)
    assert fall == pytest.approx(1.17 / 1.8 * 1e-3, rel=1e-3)


@pytest.mark.parametrize("column", ["v(diode)", "i(vdiode)", "time"])
def test_missing_column_names_cell_corner_and_edge(column):
    run = charge_run()
    wave = diode_wave(True, 1.2)
    del wave[column]
    with pytest.raises(tables.CharacterizeError,
                       match="huft__diode_2 at tt, edge DIODE from DIODE=0, slew 0.0531"):
        tables.measure(run, run.points[0], wave, tables.Figures())


def test_edge_that_does_not_reach_the_rail_fails():
    run = charge_run()
    wave = diode_wave(True, 1.2)
    wave["v(diode)"] = np.minimum(wave["v(diode)"], 1.7)
    with pytest.raises(tables.CharacterizeError, match="ends at 1.7 V, not at 1.8 V"):
        tables.measure(run, run.points[0], wave, tables.Figures())


def test_liberty_view_has_a_pin_and_leakage_and_no_arc():
    found = tables.Figures()
    found.charge = {("DIODE", True, (("DIODE", 0),)): 0.69,
                    ("DIODE", False, (("DIODE", 1),)): 0.68}
    found.leakage = {(("DIODE", 0),): 0.0, (("DIODE", 1),): 6e-6}
    view = liberty.cell_view(CELL, found, 3.7536)
    assert view["outputs"] == [] and view["antenna"]
    (pin,) = view["inputs"]
    assert (pin["name"], pin["capacitance"]) == ("DIODE", "0.00069")
    assert view["leakage"] == [("!DIODE", "0"), ("DIODE", "6e-06")]
    text = liberty.render(TT, [view])
    assert 'antenna_diode_type : "ground";' in text and "dont_use : true;" in text
    assert "timing ()" not in text and "internal_power" not in text


def test_other_cells_carry_no_antenna_attributes():
    found = tables.Figures()
    found.leakage = {(): 0.0}
    view = liberty.cell_view(BY_NAME["huft__fill_1"], found, 1.8768)
    assert not view["antenna"]
    assert "dont_use" not in liberty.render(TT, [view])


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------
def test_verilog_model_has_ports_and_no_function():
    text = verilog.cell_text(CELL, reader.read(TT_LIB), TT_LIB)
    assert "module huft__diode_2 (DIODE, VGND, VNB, VPB, VPWR);" in text
    assert re.findall(r"^\s+input\s+(\w+);", text, re.MULTILINE) == [
        "DIODE", "VGND", "VNB", "VPB", "VPWR"]
    assert "assign" not in text and "specify" not in text and "output" not in text


# ----------------------------------------------------------------------------
# Bench against the hand figure and the committed Liberty
# ----------------------------------------------------------------------------
# Junction charge over the 0 to 1.8 V swing at tt (25 C, TNOM 27 C), from
# sky130_fd_pr__diode_pw2nd_05v5 in libs.tech/combined/continuous/models_diodes.spice:
#   cj    = 1.35 fF/um2 x (1 + 0.000792 x -2)          = 1.3479 fF/um2
#   pb    = 0.729 - 0.0012287 x -2                     = 0.7315 V
#   area  = 1.3479 x 0.4485 x pb / 0.56 x ((1 + 1.8 / pb)^0.56 - 1) / 1.8
#                                                      = 0.4405 fF
#   side  = 0.036 fF/um x 2.68 um, mjsw = 0.0009       = 0.0963 fF
# Extracted wiring on DIODE (Cw to VGND, VNB, VPB, VPWR) = 0.1517 fF
HAND_FF = 0.4405 + 0.0963 + 0.1517


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    return figures(DECK, [EXTRACTED], tmp_path_factory.mktemp("diode_bench"))


@needs_ngspice
def test_bench_capacitance_agrees_with_the_hand_figure(bench_tt):
    assert bench_tt["diode_2_capacitance"] == pytest.approx(HAND_FF, rel=0.02)


@needs_ngspice
def test_committed_liberty_agrees_with_the_bench(bench_tt):
    cell = reader.one(reader.read(TT_LIB).get_groups("cell", CELL.name), CELL.name)
    pin = reader.one(cell.get_groups("pin", "DIODE"), "pin DIODE")
    capacitance_ff = float(pin["capacitance"]) * 1e3
    assert capacitance_ff == pytest.approx(bench_tt["diode_2_capacitance"], rel=0.05)
    states = {reader.text(group["when"]): float(group["value"])
              for group in cell.get_groups("leakage_power")}
    assert states["DIODE"] * 1e3 == pytest.approx(bench_tt["diode_2_leakage"], rel=0.05)
