# ----------------------------------------------------------------------------
# catalogue.py  Every HUFT cell with its function, pins and kind
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from huft.cells import inverters, multiplexers, physical, storage


@dataclass(frozen=True)
class Cell:
    name:      str
    functions: tuple                   # (output, Liberty function) pairs
    inputs:    tuple
    outputs:   tuple
    drive:     int
    kind:      str                     # logic, sequential or physical
    use_case:  int
    lef_class: str
    build:     object = field(repr=False, compare=False)
    supplies:  tuple = ("VGND", "VNB", "VPB", "VPWR")
    legal:     str = ""                # Liberty expression of the allowed input states
    latch:     tuple = ()              # (Liberty latch attribute, expression) pairs
    flop:      tuple = ()              # (Liberty ff attribute, expression) pairs

    @property
    def ports(self):
        """Port order of the kit: inputs, supplies, outputs."""
        return self.inputs + self.supplies + self.outputs


CELLS = [
    Cell("huft__inv_1",    (("Y", "!A"),), ("A",), ("Y",), 1, "logic", 3, "CORE",
         inverters.inverter(1)),
    Cell("huft__inv_2",    (("Y", "!A"),), ("A",), ("Y",), 2, "logic", 1, "CORE",
         inverters.inverter(2)),
    Cell("huft__buf_4",    (("X", "A"),), ("A",), ("X",), 4, "logic", 1, "CORE", inverters.buf_4),
    Cell("huft__spbuf_2",  (("X", "A"), ("X_N", "!A")), ("A",), ("X", "X_N"), 2, "logic", 1,
         "CORE", inverters.spbuf_2),
    Cell("huft__tgmux2_1", (("X", "(A0&S_N) | (A1&S)"),), ("A0", "A1", "S", "S_N"),
         ("X",), 1, "logic", 1, "CORE", multiplexers.tgmux2_1, legal="S ^ S_N"),
    Cell("huft__cfglat_1", (("Q", "IQ"), ("Q_N", "IQ_N")), ("D", "GATE", "RESET_B"),
         ("Q", "Q_N"), 1, "sequential", 1, "CORE", storage.cfglat_1,
         latch=(("enable", "GATE"), ("data_in", "D"), ("clear", "!RESET_B"))),
    Cell("huft__dff_1",    (("Q", "IQ"),), ("CLK", "D"), ("Q",), 1, "sequential", 1, "CORE",
         storage.dff_1, flop=(("clocked_on", "CLK"), ("next_state", "D"))),
    Cell("huft__tie_1",    (("HI", "1"), ("LO", "0")), (), ("HI", "LO"), 1, "logic", 1, "CORE",
         physical.tie_1),
    Cell("huft__tap_1",    (), (), (), 1, "physical", 1, "CORE WELLTAP", physical.tap_1,
         supplies=("VGND", "VPWR")),
    Cell("huft__fill_1",   (), (), (), 1, "physical", 1, "CORE SPACER", physical.fill(1)),
    Cell("huft__fill_2",   (), (), (), 2, "physical", 1, "CORE SPACER", physical.fill(2)),
    Cell("huft__fill_4",   (), (), (), 4, "physical", 1, "CORE SPACER", physical.fill(4)),
    Cell("huft__fill_8",   (), (), (), 8, "physical", 1, "CORE SPACER", physical.fill(8)),
    Cell("huft__decap_4",  (), (), (), 4, "physical", 1, "CORE", physical.decap(4)),
    Cell("huft__decap_8",  (), (), (), 8, "physical", 1, "CORE", physical.decap(8)),
    Cell("huft__diode_2",  (), ("DIODE",), (), 2, "physical", 1, "CORE ANTENNACELL",
         physical.diode(2)),
]

BY_NAME = {cell.name: cell for cell in CELLS}
