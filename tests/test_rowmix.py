# ----------------------------------------------------------------------------
# test_rowmix.py  Netlist of the rowmix block
# ----------------------------------------------------------------------------
from dataclasses import replace

import pytest

from huft import build
from huft.blocks import rowmix
from huft.cells.catalogue import BY_NAME, CELLS


@pytest.fixture(scope="module")
def block():
    return rowmix.Rowmix()


def drivers(block):
    found = {net: ("port", net) for net in block.inputs}
    for instance in block.instances:
        for pin in instance.cell.outputs:
            found[instance.pins[pin]] = (instance.name, pin)
    return found


# ----------------------------------------------------------------------------
# Content
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_every_row_cell_is_used_at_least_twice(block, cell):
    assert sum(i.cell is cell for i in block.instances) >= 2


def row_ends(block, end):
    """Row index to master of the cells at one end of the rows."""
    masters = {i.name: i.cell.name for i in block.instances}
    return {row: masters[name] for row, name in block.ends[end]}


@pytest.mark.parametrize("end", ["start", "end"])
def test_every_row_cell_sits_at_each_row_end(block, end):
    placed = row_ends(block, end)
    assert len(placed) == len(block.ends[end])
    assert set(placed.values()) == {cell.name for cell in CELLS}


@pytest.mark.parametrize("end", ["start", "end"])
def test_every_row_end_cell_meets_one_across_each_rail(block, end):
    placed = row_ends(block, end)
    for cell in CELLS:
        # rows r and r + 1 share VPWR for even r and VGND for odd r
        rails = {("VPWR" if min(row, other) % 2 == 0 else "VGND")
                 for row, name in placed.items() if name == cell.name
                 for other in (row - 1, row + 1) if other in placed}
        assert rails == {"VPWR", "VGND"}, cell.name


def test_every_row_cell_sits_at_the_row_ends_in_both_orientations(block):
    starts, ends = row_ends(block, "start"), row_ends(block, "end")
    for cell in CELLS:
        parities = {row % 2 for placed in (starts, ends) for row, name in placed.items()
                    if name == cell.name}
        assert parities == {0, 1}, cell.name


def test_first_release_fits_the_22_rows_of_the_floorplan():
    # 19 row cells, the diode among them (template document, Section 9)
    rows = rowmix.end_rows(list(range(19)))
    assert max(row for placed in rows.values() for row, _ in placed) == 21


def test_every_output_drives_a_cell_input(block):
    loads = {}
    for instance in block.instances:
        for pin in instance.cell.inputs:
            loads[instance.pins[pin]] = loads.get(instance.pins[pin], 0) + 1
    outputs = [i.pins[pin] for i in block.instances for pin in i.cell.outputs]
    assert outputs and [net for net in outputs if not loads.get(net)] == []


def test_every_input_is_driven_once_and_nothing_floats(block):
    found = drivers(block)
    for instance in block.instances:
        for pin in instance.cell.inputs:
            assert instance.pins[pin] in found, (instance.name, pin)


def test_select_pairs_come_from_one_split_buffer(block):
    found = drivers(block)
    muxes = [i for i in block.instances if i.cell.name == "huft__tgmux2_1"]
    assert muxes
    for mux in muxes:
        source, pin = found[mux.pins["S"]]
        other, other_pin = found[mux.pins["S_N"]]
        master = next(i.cell.name for i in block.instances if i.name == source)
        assert (master, source, pin, other_pin) == ("huft__spbuf_2", other, "X", "X_N")


def test_network_has_no_loop(block):
    order = {i.name: index for index, i in enumerate(block.instances)}
    found = drivers(block)
    # a cell with no output, such as the diode, closes no loop
    for instance in (i for i in block.instances if i.cell.outputs):
        for pin in instance.cell.inputs:
            source = found[instance.pins[pin]][0]
            assert source == "port" or order[source] < order[instance.name]


def test_long_net_runs_from_a_port_onto_one_minimum_gate(block):
    assert rowmix.LONG_NET in block.inputs
    gates = [(i.name, pin) for i in block.instances for pin in i.cell.inputs
             if i.pins[pin] == rowmix.LONG_NET]
    assert gates == [("far_gate", rowmix.LONG_GATE[1])]


def test_long_gate_is_the_smallest_input_gate_of_the_library():
    areas = {}
    for cell in CELLS:
        data = build.pin_data(cell, cell.build())["pins"]
        areas.update({(cell.name, pin): data[pin]["gate_area"] for pin in cell.inputs
                      if data[pin]["gate_area"]})
    # cfglat_1's GATE: (0.42 + 0.42) x 0.15 um
    assert areas[rowmix.LONG_GATE] == pytest.approx(0.126)
    assert min(areas.values()) == areas[rowmix.LONG_GATE]


def test_netlist_is_the_same_on_every_run(block):
    assert rowmix.Rowmix().verilog() == block.verilog()
    assert block.verilog().startswith("// Generated by huft.blocks.rowmix")


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
def on_clock(block):
    return sorted((i.cell.name, i.name, pin) for i in block.instances
                  for pin, net in i.pins.items() if net == rowmix.CLOCK)


def test_every_flop_is_clocked_from_the_clock_port_alone(block):
    flops = sorted((i.cell.name, i.name, "CLK") for i in block.instances
                   if i.cell.name == "huft__dff_1")
    assert len(flops) >= 4
    assert on_clock(block) == flops
    assert block.inputs[0] == rowmix.CLOCK
    assert f"  input {rowmix.CLOCK};" in block.verilog()


def test_flop_data_inputs_stay_in_the_network(block):
    found = drivers(block)
    for flop in (i for i in block.instances if i.cell.name == "huft__dff_1"):
        assert found[flop.pins["D"]][0] != "port", flop.name


def test_clock_pin_is_read_from_the_flop_entry_not_its_name():
    dff = BY_NAME["huft__dff_1"]
    falling = replace(dff, name="huft__probe", inputs=("CP", "D"),
                      flop=(("clocked_on", "!CP"), ("next_state", "D")))
    decoy = replace(BY_NAME["huft__inv_1"], name="huft__decoy", inputs=("CLK",),
                    functions=(("Y", "!CLK"),))
    block = rowmix.Rowmix(CELLS + [falling, decoy])
    pins = {(cell, pin) for cell, _, pin in on_clock(block)}
    assert pins == {("huft__dff_1", "CLK"), ("huft__probe", "CP")}


def test_clock_of_more_than_one_pin_is_refused():
    gated = replace(BY_NAME["huft__dff_1"], name="huft__probe", inputs=("CLK", "D", "EN"),
                    flop=(("clocked_on", "CLK & EN"), ("next_state", "D")))
    with pytest.raises(rowmix.BlockError, match="huft__probe: rowmix can't clock 'CLK & EN'"):
        rowmix.Rowmix(CELLS + [gated])


def test_clock_pin_that_is_not_an_input_is_refused():
    wrong = replace(BY_NAME["huft__dff_1"], name="huft__probe",
                    flop=(("clocked_on", "CK"), ("next_state", "D")))
    with pytest.raises(rowmix.BlockError, match="huft__probe: rowmix can't clock 'CK'"):
        rowmix.Rowmix(CELLS + [wrong])


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_catalogue_without_an_antenna_cell_is_refused():
    cells = [c for c in CELLS if c.lef_class != "CORE ANTENNACELL"]
    with pytest.raises(rowmix.BlockError, match="needs an antenna cell"):
        rowmix.Rowmix(cells)


def test_catalogue_without_a_flop_is_refused():
    cells = [c for c in CELLS if not c.flop]
    with pytest.raises(rowmix.BlockError, match="needs a flop"):
        rowmix.Rowmix(cells)


def test_legal_states_rowmix_cannot_drive_are_refused():
    onehot = replace(BY_NAME["huft__tgmux2_1"], name="huft__probe", legal="S | S_N")
    with pytest.raises(rowmix.BlockError, match="huft__probe: rowmix can't drive"):
        rowmix.Rowmix(CELLS + [onehot])
