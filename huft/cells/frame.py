# ----------------------------------------------------------------------------
# frame.py  Rails, wells, implants and pins of the row template
# ----------------------------------------------------------------------------
from huft import tech
from huft.layout.channel import Channel, stack_nets
from huft.layout.shapes import CellLayout, LayoutError
from huft.layout.stack import Stack
from huft.layout.wire import Path

RAIL_Y = {"VGND": 0, "VPWR": tech.ROW_HEIGHT}
N_WIDTH = 650                          # unit fingers, as sky130_fd_sc_hd's _1 stage
P_WIDTH = 1000


# ----------------------------------------------------------------------------
# Supplies and wells
# ----------------------------------------------------------------------------
def rails(layout):
    width = layout.width
    half_metal = tech.RAIL_WIDTH // 2
    for net, y in RAIL_Y.items():
        layout.add("met1.drawing", 0, y - half_metal, width, y + half_metal, net)
        layout.add("met1.pin", 0, y - half_metal, width, y + half_metal, net)
        layout.label("met1.label", net, tech.column_x(0), y)
        points = [(tech.column_x(0), y), (tech.column_x(width // tech.SITE_WIDTH - 1), y)]
        rail = Path("li1", points, net=net, cell=layout.name, axis="h")
        for index in range(width // tech.SITE_WIDTH):
            rail.via("mcon", tech.column_x(index), y)
        rail.draw(layout)
        # li1 rail runs the full width so that abutting rails merge
        half_li = tech.LI_RAIL_WIDTH // 2
        layout.add("li1.drawing", 0, y - half_li, width, y + half_li, net)


def wells(layout, implants=True):
    width = layout.width
    over = tech.WELL_OVERHANG
    top = tech.ROW_HEIGHT + over
    layout.add("nwell.drawing", -over, tech.EDGE, width + over, top)
    layout.add("hvtp.drawing", 0, tech.EDGE, width, tech.ROW_HEIGHT)
    if implants:
        layout.add("nsdm.drawing", 0, -over, width, tech.EDGE)
        layout.add("psdm.drawing", 0, tech.EDGE, width, top)
    layout.add("areaid.standardc", 0, 0, width, tech.ROW_HEIGHT)


def body_pins(layout):
    x = tech.column_x(0)
    half = tech.RULES["li.1"] // 2
    top = tech.ROW_HEIGHT
    layout.add("nwell.pin", x - half, top - half, x + half, top + half, "VPB")
    layout.label("nwell.label", "VPB", x, top)
    layout.add("pwell.pin", x - half, -half, x + half, half, "VNB")
    layout.label("pwell.label", "VNB", x, 0)


def frame(layout):
    rails(layout)
    wells(layout)
    body_pins(layout)


# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
def to_rail(layout, transistor, x, net):
    """li1 from a contact column of a transistor to its row's rail."""
    rows = transistor.contact_centres(x)
    end = rows[0] if transistor.kind == "n" else rows[-1]
    Path("li1", [(x, RAIL_Y[net]), (x, end)], net=net, cell=layout.name).draw(layout)


def signal_pin(layout, net, x, y):
    """Marks every li1 shape of a net as its pin, labelled at a track crossing."""
    if (x - tech.COLUMN_OFFSET) % tech.COLUMN_PITCH or (y - tech.TRACK_OFFSET) % tech.TRACK_PITCH:
        raise LayoutError(f"{layout.name}: pin {net} label at ({x}, {y}) is not on a "
                          f"li1 track crossing")
    shapes = layout.on("li1.drawing", net)
    if not any(r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1 for r in shapes):
        raise LayoutError(f"{layout.name}: pin {net} label at ({x}, {y}) is off its li1")
    for rect in shapes:
        layout.add("li1.pin", rect.x0, rect.y0, rect.x1, rect.y1, net)
    layout.label("li1.label", net, x, y)


# ----------------------------------------------------------------------------
# Stacked cells
# ----------------------------------------------------------------------------
def supply_columns(layout, stack):
    """Ties every contact column of a supply net to its rail."""
    for row in (stack.n, stack.p):
        done = set()
        for transistor in row.transistors:
            for x, net in ((transistor.left_column, transistor.source),
                           (transistor.right_column, transistor.drain)):
                if net in RAIL_Y and x not in done:
                    to_rail(layout, transistor, x, net)
                    done.add(x)


def stacked_cell(name, n_sequence, p_sequence, contacts=(), pins=(), n_width=N_WIDTH,
                 p_width=P_WIDTH, **placement):
    """A framed cell holding a stack of fingers, supply columns tied to rails.

    placement passes on the stack's wide, first, part and remedies.
    """
    stack = Stack(name, n_sequence, p_sequence, n_width, p_width, contacts=contacts,
                  pins=pins, **placement)
    layout = CellLayout(name, stack.width)
    frame(layout)
    stack.draw(layout)
    supply_columns(layout, stack)
    return layout, stack


def routed_cell(name, n_sequence, p_sequence, contacts, pins, n_width=N_WIDTH,
                p_width=P_WIDTH, **placement):
    """A stacked cell wired by the channel router, with its pins labelled."""
    layout, stack = stacked_cell(name, n_sequence, p_sequence, contacts, pins, n_width,
                                 p_width, **placement)
    channel = Channel(layout, stack, stack_nets(stack, pins))
    channel.route()
    for pin in pins:
        x, low, _ = channel.pins[pin]
        signal_pin(layout, pin, x, low)
    return layout, stack, channel
