# ----------------------------------------------------------------------------
# rowmix.py  Structural netlist of the rowmix block
# ----------------------------------------------------------------------------
import argparse
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from huft.build import write_atomic
from huft.cells.catalogue import CELLS

SEED      = 13
COPIES    = 2                          # per row cell, in the mixed network
LONG_NET  = "far_in"                   # input port routed onto the smallest gate
LONG_GATE = ("huft__cfglat_1", "GATE")
CLOCK     = "clk"                      # input port of every flop's clock pin
PAIR      = re.compile(r"^\s*(\w+)\s*\^\s*(\w+)\s*$")
EDGE      = re.compile(r"^\s*!?\s*(\w+)\s*$")
SPLITTER  = "huft__spbuf_2"


class BlockError(ValueError):
    """A catalogue that rowmix can't wire."""


@dataclass
class Instance:
    name:  str
    cell:  object
    pins:  dict = field(default_factory=dict)

    @property
    def is_physical(self):
        return not self.cell.inputs and not self.cell.outputs


def select_pairs(cell):
    """Complementary input pairs of a cell's legal states, as (true, complement)."""
    if not cell.legal:
        return []
    pairs = []
    for term in cell.legal.split("&"):
        match = PAIR.match(term.strip().strip("()"))
        if not match:
            raise BlockError(f"{cell.name}: rowmix can't drive the legal states "
                             f"{cell.legal!r}")
        pairs.append(match.groups()[::-1] if match.group(1).endswith("_N")
                     else match.groups())
    return pairs


def clock_pins(cell):
    """Input pins named by a flop's clocked_on expression."""
    pins = []
    for attribute, expression in cell.flop:
        if attribute != "clocked_on":
            continue
        match = EDGE.match(expression)
        if not match or match.group(1) not in cell.inputs:
            raise BlockError(f"{cell.name}: rowmix can't clock {expression!r} from one port")
        pins.append(match.group(1))
    return pins


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------
def end_rows(cells):
    """(row, cell) at the start and at the end of the rows, from row 0.

    The catalogue runs up rows 1 to n at the row starts and one row higher
    at the row ends, so each cell sits in both orientations. The last cell
    is repeated below and the first above each run, so every cell meets a
    row-end neighbour across its VPWR rail and across its VGND rail.
    """
    count = len(cells)
    starts = [(0, cells[-1])] + [(1 + k, cell) for k, cell in enumerate(cells)]
    starts.append((count + 1, cells[0]))
    ends = [(row + 1, cell) for row, cell in starts]
    return {"start": starts, "end": ends}


class Rowmix:
    """Every row cell COPIES times in one network, plus the row-end cells.

    Instances are wired in order, each input from the least loaded output of
    an earlier instance, so the network has no loop. Flop clock pins are on
    the port clk alone. Outputs left unloaded drive diode inputs and an
    output port.
    """

    def __init__(self, cells=CELLS, seed=SEED):
        self.random = random.Random(seed)
        self.instances = []
        self.inputs = []
        self.outputs = []
        self.loads = {}                # output net -> number of cell inputs
        self.ends = {"start": [], "end": []}
        self.diode = next((c for c in cells if c.lef_class == "CORE ANTENNACELL"), None)
        self.splitter = next((c for c in cells if c.name == SPLITTER), None)
        long_gate = next((c for c in cells if c.name == LONG_GATE[0]), None)
        if self.diode is None or long_gate is None:
            raise BlockError(f"rowmix needs an antenna cell and {LONG_GATE[0]} in the "
                             f"catalogue")

        for copy in range(COPIES):
            for cell in cells:
                self.add(f"mix{copy}_{cell.name[6:]}", cell)
        for end, placed in end_rows(cells).items():
            for row, cell in placed:
                instance = self.add(f"{end}{row}_{cell.name[6:]}", cell)
                self.ends[end].append((row, instance.name))

        self.wire()
        far = self.add("far_gate", long_gate)
        far.pins[LONG_GATE[1]] = LONG_NET
        self.inputs.append(LONG_NET)
        clocked = self.clock(far)
        for pin in long_gate.inputs:
            if pin != LONG_GATE[1] and pin not in clocked:
                far.pins[pin] = self.driver(far)
        self.drive_outputs(far)
        self.sink_unloaded()

        if not any(net == CLOCK for i in self.instances for net in i.pins.values()):
            raise BlockError("rowmix needs a flop in the catalogue to clock")
        self.inputs.insert(0, CLOCK)

    def add(self, name, cell):
        instance = Instance(name, cell)
        self.instances.append(instance)
        return instance

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    def wire(self):
        splitters = [i for i in self.instances if i.cell is self.splitter]
        paired = [i for i in self.instances if select_pairs(i.cell)]
        for instance in self.instances:
            if instance.is_physical or instance.cell is self.diode:
                continue
            pairs = select_pairs(instance.cell)
            taken = {pin for pair in pairs for pin in pair}
            taken.update(self.clock(instance))
            if pairs:
                splitter = self.splitter_for(instance, splitters, paired)
                true_out, complement_out = self.splitter.outputs[0], self.splitter.outputs[1]
                for true_pin, complement_pin in pairs:
                    instance.pins[true_pin] = splitter.pins[true_out]
                    instance.pins[complement_pin] = splitter.pins[complement_out]
                    for net in (splitter.pins[true_out], splitter.pins[complement_out]):
                        self.loads[net] += 1
            for pin in instance.cell.inputs:
                if pin not in taken:
                    instance.pins[pin] = self.driver(instance)
            self.drive_outputs(instance)

    def clock(self, instance):
        pins = clock_pins(instance.cell)
        for pin in pins:
            instance.pins[pin] = CLOCK
        return pins

    def splitter_for(self, instance, splitters, paired):
        """One split buffer drives each select pair, earlier in the order."""
        if self.splitter is None:
            raise BlockError(f"{instance.cell.name}: no {SPLITTER} to drive its select pairs")
        position = self.instances.index(instance)
        earlier = [s for s in splitters if self.instances.index(s) < position]
        if not earlier:
            raise BlockError(f"{instance.name}: no {SPLITTER} placed before it")
        return earlier[paired.index(instance) % len(earlier)]

    def driver(self, instance):
        """The least loaded output of an earlier instance, or a new input port."""
        candidates = [net for net, count in self.loads.items()
                      if not net.startswith(instance.name + "_")]
        if not candidates:
            net = f"in{len(self.inputs)}"
            self.inputs.append(net)
            return net
        least = min(self.loads[net] for net in candidates)
        net = self.random.choice(sorted(n for n in candidates if self.loads[n] == least))
        self.loads[net] += 1
        return net

    def drive_outputs(self, instance):
        for pin in instance.cell.outputs:
            net = f"{instance.name}_{pin}"
            instance.pins[pin] = net
            self.loads[net] = 0

    def sink_unloaded(self):
        """Diode inputs for every output that drives no cell, and one output port."""
        diodes = [i for i in self.instances if i.cell is self.diode]
        unloaded = sorted(net for net, count in self.loads.items() if count == 0)
        for index, net in enumerate(unloaded):
            if index < len(diodes):
                diode = diodes[index]
            else:
                diode = self.add(f"sink{index}_{self.diode.name[6:]}", self.diode)
            diode.pins[self.diode.inputs[0]] = net
            self.loads[net] += 1
            self.outputs.append(net)
        for diode in diodes[len(unloaded):]:
            diode.pins[self.diode.inputs[0]] = self.driver(diode)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    def verilog(self):
        ports = self.inputs + [f"out_{net}" for net in self.outputs]
        lines = ["// Generated by huft.blocks.rowmix from the cell catalogue",
                 f"// (seed {SEED}); every instance is kept by set_dont_touch, and",
                 f"// every flop is clocked from the input {CLOCK}.",
                 f"module rowmix ({', '.join(ports)});"]
        lines += [f"  input {net};" for net in self.inputs]
        lines += [f"  output out_{net};" for net in self.outputs]
        nets = sorted({net for i in self.instances for net in i.pins.values()}
                      - set(self.inputs))
        lines += [f"  wire {net};" for net in nets]
        lines.append("")
        for instance in self.instances:
            pins = ", ".join(f".{pin}({net})" for pin, net in sorted(instance.pins.items()))
            lines.append(f"  {instance.cell.name} {instance.name} ({pins});")
        lines.append("")
        lines += [f"  assign out_{net} = {net};" for net in self.outputs]
        lines.append("endmodule")
        return "\n".join(lines) + "\n"

    def ends_tcl(self):
        lines = ["# Generated by huft.blocks.rowmix: row and instance of every row-end",
                 "# cell, rows counted from 0 at the bottom of the core"]
        for end in ("start", "end"):
            pairs = " ".join(f"{{{row} {name}}}" for row, name in self.ends[end])
            lines.append(f"set rowmix_{end} {{{pairs}}}")
        lines.append(f"set rowmix_long_net {LONG_NET}")
        lines.append("set rowmix_long_gate far_gate")
        return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the rowmix block netlist")
    parser.add_argument("--out", default="build/blocks/rowmix")
    args = parser.parse_args(argv)
    try:
        block = Rowmix()
    except BlockError as error:
        print(f"rowmix: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in (("rowmix.v", block.verilog()), ("ends.tcl", block.ends_tcl())):
        write_atomic(out / name, lambda path, text=text: path.write_text(text))
    print(f"rowmix: {len(block.instances)} instances, {len(block.inputs)} inputs, "
          f"{len(block.outputs)} outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
