# ----------------------------------------------------------------------------
# test_taps.py  Tap distance of placed diffusions
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import gdstk
import pytest

from huft import build, tech
from huft.flow import taps

CASES = Path(__file__).parent / "cases"


def write_cell(path, name, shapes):
    """GDS of one cell, one site wide, with rectangles in nm by layer name."""
    library = gdstk.Library("probe", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    shapes = {"areaid.standardc": [(0, 0, tech.SITE_WIDTH, tech.ROW_HEIGHT)], **shapes}
    for layer, rects in shapes.items():
        number, datatype = tech.LAYERS[layer]
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
    library.write_gds(str(path))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(out), "huft__inv_1", "huft__tap_1"]) == 0

    # a p tap at the height of the n tap, told apart only by its layers
    write_cell(out / "huft__probe_ptap.gds", "huft__probe_ptap",
               {"tap.drawing": [(145, tech.N_TAP[0], 315, tech.N_TAP[1])],
                "psdm.drawing": [(0, tech.TAP_NSDM[0], tech.SITE_WIDTH, tech.TAP_NSDM[1])]})
    return out


def run(gds, case, limit=taps.LIMIT):
    return taps.check(CASES / case, gds, limit)


def figures(result):
    return {(f.instance, f.kind): f.distance for f in result.findings}


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------
def test_diffusion_just_past_the_limit_fails(gds):
    result = run(gds, "taps_limit_over.txt")
    assert result.worst.kind == "p diffusion"
    assert result.worst.distance == pytest.approx(math.hypot(15000, 390), abs=taps.TOLERANCE)
    assert not result.passed


def test_diffusion_just_inside_the_limit_passes(gds):
    result = run(gds, "taps_limit_inside.txt")
    assert result.worst.distance == pytest.approx(math.hypot(14990, 390), abs=taps.TOLERANCE)
    assert result.passed


def test_exit_codes_and_report_line(gds, capsys):
    assert taps.main(["--def", str(CASES / "taps_limit_inside.txt"), "--gds", str(gds)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "taps limit_inside: worst 14.996 um (logic, huft__inv_1, p diffusion, ROW_0 start), "
        "limit 15 um, 1 instance, 1 tap"]

    assert taps.main(["--def", str(CASES / "taps_limit_over.txt"), "--gds", str(gds)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "over 15.006 um (logic, huft__inv_1, p diffusion, ROW_0 start)"
    assert lines[-1].startswith("taps limit_over: worst 15.006 um")


def test_limit_option_moves_the_verdict(gds):
    assert taps.main(["--def", str(CASES / "taps_limit_inside.txt"), "--gds", str(gds),
                      "--limit", "14.99"]) == 1


# ----------------------------------------------------------------------------
# Wells
# ----------------------------------------------------------------------------
def test_tap_of_the_wrong_well_does_not_count(gds):
    found = figures(run(gds, "taps_wrong_well.txt"))
    # p diffusion: only the n tap at 9.805 um, 9.67 along and 0.39 across
    assert found["logic", "p diffusion"] == pytest.approx(math.hypot(9670, 390), abs=0.1)
    # n diffusion: the probe's p tap at (1.525, 3.235) from the corner (0.135, 0.235)
    assert found["logic", "n diffusion"] == pytest.approx(math.hypot(1390, 3000), abs=0.1)


def test_row_that_shares_no_well_does_not_count(gds):
    found = figures(run(gds, "taps_no_shared_well.txt"))
    assert found["logic", "p diffusion"] == pytest.approx(math.hypot(9670, 390), abs=0.1)
    assert found["logic", "n diffusion"] == pytest.approx(math.hypot(9670, 80), abs=0.1)


def test_row_across_vgnd_serves_only_n_diffusion(gds):
    found = figures(run(gds, "taps_across_vgnd.txt"))
    # the flipped p tap below ends at 3.765, the n row's top is at 4.965
    assert found["logic", "n diffusion"] == pytest.approx(math.hypot(1390, 1200), abs=0.1)
    assert found["logic", "p diffusion"] == pytest.approx(math.hypot(9670, 390), abs=0.1)


def test_block_without_taps_fails(gds, capsys):
    result = run(gds, "taps_no_tap.txt")
    assert math.isinf(result.worst.distance) and not result.passed
    assert taps.main(["--def", str(CASES / "taps_no_tap.txt"), "--gds", str(gds)]) == 1
    assert "worst no tap (logic" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Orientation
# ----------------------------------------------------------------------------
def test_flipped_and_mirrored_instances(gds):
    found = figures(run(gds, "taps_flipped.txt"))
    expected = {
        # FS in ROW_1: p row 4.315 to 5.315, n tap of ROW_0 up to 3.765
        ("flip", "p diffusion"):       math.hypot(9670, 1550),
        # only the p tap of ROW_1 (7.315 to 7.845) serves the n row 7.275 to 7.925
        ("flip", "n diffusion"):       math.hypot(13810, 80),
        # S: the diffusion's right side lands at 19.185, the taps of ROW_1 end at 14.115
        ("mirror", "p diffusion"):     math.hypot(5070, 390),
        ("mirror", "n diffusion"):     math.hypot(5070, 80),
        # FN: the n tap of ROW_1 starts at 4.395, the p row's bottom is 2.845
        ("mirror_low", "p diffusion"): math.hypot(5070, 1550),
        ("mirror_low", "n diffusion"): math.hypot(9210, 80),
    }
    assert found == pytest.approx(expected, abs=0.1)


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["taps_order_worst_first.txt", "taps_order_worst_last.txt"])
def test_worst_instance_in_either_order(gds, case):
    result = run(gds, case)
    assert result.worst.instance == "far"
    assert result.worst.distance == pytest.approx(math.hypot(9690, 390), abs=0.1)
    assert [f.instance for f in run(gds, case, limit=5).over] == ["far", "near"]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_tap_in_either_order(order):
    near, far = (2000, 0, 2170, 500), (9000, 0, 9170, 500)
    distance, point = taps.farthest((0, 0, 1000, 500), [near, far][::order])
    assert distance == pytest.approx(2000, abs=taps.TOLERANCE)
    assert point[0] == 0


def test_farthest_point_between_two_taps():
    # The taps end at -0.4 and start at 1.333, so the point 0.8665 from both
    # lies on x = 0.4665, inside the diffusion.
    distance, point = taps.farthest((0, 0, 1000, 650), [(-500, 0, -400, 650),
                                                         (1333, 0, 1433, 650)])
    assert 866.5 <= distance <= 866.5 + taps.TOLERANCE
    assert point[0] == pytest.approx(466.5, abs=taps.TOLERANCE)


# ----------------------------------------------------------------------------
# Checkerboard of tapcell -distance 14
# ----------------------------------------------------------------------------
def test_checkerboard_row_start_by_hand(gds):
    result = run(gds, "taps_checkerboard.txt")
    # By hand: the flipped row's own first tap is 27.6 um in, so the p
    # diffusion at its start (0.135 to 0.805, 4.315 to 5.315) is served by the
    # n tap of ROW_0 at 13.8 um (13.945 to 14.115, 3.235 to 3.765). Its corner
    # (0.135, 5.315) lies 13.81 um along and 1.55 um across:
    # sqrt(13.81^2 + 1.55^2) = 13.897 um.
    assert result.worst.instance == "start" and result.worst.kind == "p diffusion"
    assert result.worst.distance == pytest.approx(math.hypot(13810, 1550), abs=0.1)
    assert result.worst.point == (135, 5315)
    # the n diffusion reaches the p tap of ROW_2 across 1.2 um
    assert figures(result)["start", "n diffusion"] == pytest.approx(math.hypot(13810, 1200),
                                                                    abs=0.1)
    assert result.passed


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_def_fails(gds, tmp_path, capsys):
    assert taps.main(["--def", str(tmp_path / "none.def"), "--gds", str(gds)]) == 2
    assert "none.def: no such file" in capsys.readouterr().err


def test_missing_gds_names_the_cell(gds, capsys):
    assert taps.main(["--def", str(CASES / "taps_missing_gds.txt"), "--gds", str(gds)]) == 2
    assert "huft__buf_4: no GDS at" in capsys.readouterr().err


def test_garbled_component_names_file_and_line(gds):
    with pytest.raises(taps.TapError, match=r"taps_garbled\.txt:12: expected \( x y \)"):
        run(gds, "taps_garbled.txt")


@pytest.mark.parametrize("case, message", [
    ("taps_unknown_option.txt", r":12: unknown option 'COLOUR' of component logic"),
    ("taps_wrong_count.txt", r":11: COMPONENTS gives 3, the section holds 2"),
    ("taps_off_row.txt", r":12: logic lies on no row"),
    ("taps_wrong_orient.txt", r":12: logic is placed FS on row ROW_0, which is N"),
])
def test_component_that_cannot_be_judged_fails(gds, case, message):
    with pytest.raises(taps.TapError, match=case.replace(".", r"\.") + message):
        run(gds, case)


def test_missing_components_section_fails(gds):
    with pytest.raises(taps.TapError, match=r"taps_no_components\.txt: no COMPONENTS"):
        run(gds, "taps_no_components.txt")


def test_truncated_gds_fails(gds, tmp_path, capsys):
    for name in ("huft__inv_1", "huft__tap_1"):
        data = (gds / f"{name}.gds").read_bytes()
        (tmp_path / f"{name}.gds").write_bytes(data[:-40] if name == "huft__inv_1" else data)
    assert taps.main(["--def", str(CASES / "taps_limit_inside.txt"),
                      "--gds", str(tmp_path)]) == 2
    assert "huft__inv_1.gds" in capsys.readouterr().err


def test_diffusion_is_classed_by_its_layers(tmp_path):
    # a p diffusion below the common nwell edge, in a deeper nwell
    write_cell(tmp_path / "huft__probe_pdiff.gds", "huft__probe_pdiff",
               {"diff.drawing": [(135, 1900, 325, 2400)],
                "nwell.drawing": [(-190, 1700, 650, 4270)],
                "psdm.drawing": [(0, 1700, 460, 4270)]})
    master = taps.load_master(tmp_path, "huft__probe_pdiff")
    assert master.shapes == [("p diffusion", (135, 1900, 325, 2400))]


def test_nwell_island_fails(tmp_path):
    write_cell(tmp_path / "huft__probe_pdiff.gds", "huft__probe_pdiff",
               {"diff.drawing": [(135, 1900, 325, 2400)],
                "nwell.drawing": [(-190, 1700, 650, 2600)],
                "psdm.drawing": [(0, 1700, 460, 2600)]})
    with pytest.raises(taps.TapError, match="does not reach the VPWR side"):
        taps.load_master(tmp_path, "huft__probe_pdiff")


def test_diffusion_across_the_nwell_edge_fails(tmp_path):
    write_cell(tmp_path / "huft__probe_ptap.gds", "huft__probe_ptap",
               {"tap.drawing": [(145, 2400, 315, 2900)],
                "nwell.drawing": [(-190, tech.EDGE, 650, 4270)],
                "psdm.drawing": [(0, 2300, 460, 3000)]})
    with pytest.raises(taps.TapError, match="lies partly in nwell"):
        taps.load_master(tmp_path, "huft__probe_ptap")
