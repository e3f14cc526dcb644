# ----------------------------------------------------------------------------
# test_path.py  Table lookup and judgement of the select path check
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from huft.characterize import path

SLEWS = np.array([0.01, 0.1])
LOADS = np.array([0.001, 0.011])


def test_bilinear_point_by_hand():
    table = path.Table(SLEWS, LOADS, np.array([[0.10, 0.20], [0.30, 0.40]]))
    assert table.at(0.01, 0.001) == pytest.approx(0.10)
    assert table.at(0.1, 0.011) == pytest.approx(0.40)
    # a quarter along the slews and half along the loads: 0.10 + 0.25 x 0.2 + 0.5 x 0.1
    assert table.at(0.0325, 0.006) == pytest.approx(0.20)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (0.1001, 0.005), (0.05, 0.0009),
                                        (0.05, 0.0111)])
def test_point_just_outside_the_table_is_refused(slew, load):
    table = path.Table(SLEWS, LOADS, np.zeros((2, 2)))
    with pytest.raises(path.PathError, match="outside"):
        table.at(slew, load)


@pytest.mark.parametrize("figure, good", [(0.1049, True), (0.0951, True), (0.1051, False),
                                          (0.0949, False)])
def test_two_sided_tolerance_just_past_each_limit(figure, good):
    assert path.judge(0.100, figure)[1] is good


@pytest.mark.parametrize("figure, good", [(0.5, True), (0.0951, True), (0.0949, False)])
def test_slice_judgement_refuses_only_optimism(figure, good):
    assert path.judge(0.100, figure, optimistic_only=True)[1] is good


def test_two_picosecond_floor():
    assert path.judge(0.010, 0.0119)[1] is True
    assert path.judge(0.010, 0.0121)[1] is False


class FlatLibrary:
    """Every table holds one value per cell and related pin."""

    def __init__(self, delays):
        self.delays = delays

    def capacitance(self, cell, pin):
        return 0.002

    def table(self, cell, pin, output, sense, kind):
        value = 0.05 if "transition" in kind else self.delays[(cell, pin)]
        return path.Table(np.array([0.001, 2.0]), np.array([0.0001, 1.0]),
                          np.full((2, 2), value))


@pytest.mark.parametrize("late, early", [("S", "S_N"), ("S_N", "S")])
def test_estimate_takes_the_later_select_in_both_orders(late, early):
    delays = {(path.BUFFER, "A"): 0.1, (path.MUX, late): 0.3, (path.MUX, early): 0.2}
    arrival, pin = path.estimate(FlatLibrary(delays), True, (0, 1))
    assert (arrival, pin) == (pytest.approx(0.4), late)


def test_missing_liberty_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(path.PathError, match="huft__tt_025C_1v80.lib"):
        path.Library(tmp_path / "huft__tt_025C_1v80.lib")
    (tmp_path / "bad.lib").write_text('library ("x") {\n  cell ("a") {\n')
    with pytest.raises(path.PathError, match="bad.lib"):
        path.Library(tmp_path / "bad.lib")


def test_missing_table_names_cell_and_arc(tmp_path):
    (tmp_path / "one.lib").write_text(
        'library ("one") {\n  time_unit : "1ns";\n  cell ("huft__tgmux2_1") {\n'
        '    pin ("X") {\n'
        '      direction : "output";\n    }\n  }\n}\n')
    library = path.Library(tmp_path / "one.lib")
    with pytest.raises(path.PathError,
                       match="huft__tgmux2_1 positive_unate timing from S to X is missing"):
        library.table(path.MUX, "S", "X", "positive_unate", "cell_rise")
    with pytest.raises(path.PathError, match="cell huft__spbuf_2 is missing"):
        library.capacitance(path.BUFFER, "A")
