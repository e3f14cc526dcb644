# ----------------------------------------------------------------------------
# test_rules.py  Own licon.9 measurement on small GDS files
# ----------------------------------------------------------------------------
import random
import subprocess
import sys

import gdstk
import pytest

from huft import rules, tech

PSDM      = (0, 0, 1000, 1000)     # licons are placed right of x = 1000 or above y = 1000
SIZE      = 170                    # licon
ENCLOSURE = 80                     # poly around a poly licon


def write_gds(path, cells):
    library = gdstk.Library("probe", unit=1e-6, precision=1e-9)
    for name, shapes in cells.items():
        cell = library.new_cell(name)
        for layer, rects in shapes.items():
            number, datatype = tech.LAYERS[f"{layer}.drawing"]
            for x0, y0, x1, y1 in rects:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                         layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def probe(tmp_path, *corners, diff=(), psdm=(PSDM,), name="probe.gds"):
    """GDS of one cell with a poly licon at each lower left corner (nm)."""
    licons = [(x, y, x + SIZE, y + SIZE) for x, y in corners]
    pads = [(x - ENCLOSURE, y - ENCLOSURE, x + SIZE + ENCLOSURE, y + SIZE + ENCLOSURE)
            for x, y in corners]
    licons += [(x, y, x + SIZE, y + SIZE) for x, y in diff]
    diffs = [(x - 60, y - 60, x + SIZE + 60, y + SIZE + 60) for x, y in diff]
    shapes = {"licon1": licons, "poly": pads, "diff": diffs, "psdm": list(psdm)}
    return write_gds(tmp_path / name, {"huft__probe": shapes})


# ----------------------------------------------------------------------------
# Distances
# ----------------------------------------------------------------------------
def test_licon_at_limit_passes(tmp_path):
    result = rules.measure(probe(tmp_path, (1110, 400)))
    assert result.passed and result.least == 110


def test_licon_5nm_inside_limit_fails(tmp_path):
    result = rules.measure(probe(tmp_path, (1105, 400)))
    assert [v.distance for v in result.violations] == [105]


def test_corner_to_corner_is_euclidean(tmp_path):
    result = rules.measure(probe(tmp_path, (1080, 1075)))
    assert not result.passed
    assert result.least == pytest.approx(109.659, abs=1e-3)


@pytest.mark.parametrize("corners, centre", [([(1105, 200), (1130, 600)], (1190, 285)),
                                             ([(1130, 200), (1105, 600)], (1190, 685))])
def test_least_of_two_licons_in_either_order(tmp_path, corners, centre):
    result = rules.measure(probe(tmp_path, *corners))
    assert result.least == 105 and result.licons == 2
    assert [v.centre for v in result.violations] == [centre]


def test_diff_licon_near_psdm_is_ignored(tmp_path):
    result = rules.measure(probe(tmp_path, (1200, 200), diff=[(1030, 600)]))
    assert result.passed and result.licons == 1 and result.least == 200


def test_licon_on_poly_over_diff_is_not_a_poly_licon(tmp_path):
    # poly over the diff licon too, as where a gate's poly runs over its contact
    path = probe(tmp_path, (1200, 200), diff=[(1030, 600)])
    library = gdstk.read_gds(str(path))
    number, datatype = tech.LAYERS["poly.drawing"]
    library.cells[0].add(gdstk.rectangle((0.95, 0.52), (1.28, 0.85), layer=number,
                                         datatype=datatype))
    library.write_gds(str(path))
    result = rules.measure(path)
    assert result.passed and result.licons == 1 and result.least == 200


def test_cell_without_poly_licon_passes_plainly(tmp_path):
    result = rules.measure(probe(tmp_path, diff=[(1030, 600)]))
    assert rules.report(result) == ["pass huft__probe: no poly licon"]


# ----------------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing.gds: no such file"):
        rules.measure(tmp_path / "missing.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(9).randbytes(2048))
    with pytest.raises(rules.RuleError, match="garbled.gds"):
        rules.measure(path)


def test_truncated_file_fails(tmp_path):
    path = probe(tmp_path, (1200, 400))
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(rules.RuleError, match="probe.gds"):
        rules.measure(path)


def test_two_top_cells_fail(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"huft__a": {"psdm": [PSDM]},
                                            "huft__b": {"psdm": [PSDM]}})
    with pytest.raises(rules.RuleError, match=r"two.gds: .* found 2 \(huft__a, huft__b\)"):
        rules.measure(path)


def test_licon_partly_on_poly_fails(tmp_path):
    shapes = {"licon1": [(1200, 400, 1370, 570)], "poly": [(1120, 320, 1300, 650)],
              "psdm": [PSDM]}
    with pytest.raises(rules.RuleError, match="partly on poly"):
        rules.measure(write_gds(tmp_path / "partial.gds", {"huft__probe": shapes}))


def test_off_grid_coordinate_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="off the 5 nm grid"):
        rules.measure(probe(tmp_path, (1112, 400)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_cli_exit_codes(tmp_path, capsys):
    good = probe(tmp_path, (1110, 400), name="good.gds")
    bad = probe(tmp_path, (1105, 400), name="bad.gds")
    assert rules.main([str(good)]) == 0
    assert capsys.readouterr().out == "pass huft__probe: least poly licon to psdm 0.110 um\n"
    assert rules.main([str(good), str(bad)]) == 1
    assert "FAIL huft__probe: least poly licon to psdm 0.105 um" in capsys.readouterr().out
    assert rules.main([str(tmp_path / "missing.gds")]) == 1
    assert capsys.readouterr().err.startswith("licon.9: ")


def test_module_runs_from_the_shell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "huft.rules", str(probe(tmp_path, (1105, 400)))],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "licon at (1.190, 0.485) um: 0.105 um from psdm" in run.stdout
