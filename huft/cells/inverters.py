# ----------------------------------------------------------------------------
# inverters.py  Inverter and buffer cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import poly_strap, signal_pin, stacked_cell
from huft.layout.transistor import gate_contact
from huft.layout.wire import Path


def column_link(layout, stack, x, net, jog=None):
    """li1 across the channel from a column's n contacts to its p contacts.

    jog = (x, low, high) moves the middle of the branch to another centre
    line between heights low and high.
    """
    n = next(t for t in stack.n.transistors if x in (t.left_column, t.right_column))
    p = next(t for t in stack.p.transistors if x in (t.left_column, t.right_column))
    bottom, top = n.contact_centres()[-1], p.contact_centres()[0]
    if jog is None:
        points = [(x, bottom), (x, top)]
    else:
        jog_x, low, high = jog
        points = [(x, bottom), (x, low), (jog_x, low), (jog_x, high), (x, high), (x, top)]
    return Path("li1", points, net=net, cell=layout.name)


# ----------------------------------------------------------------------------
# huft__inv_2
# ----------------------------------------------------------------------------
def inv_2(name="huft__inv_2"):
    layout, stack = stacked_cell(name, ["VGND", "A", "Y", "A", "VGND"],
                                 ["VPWR", "A", "Y", "A", "VPWR"])
    gate_b = stack.n.gate_positions[-1]
    out_x = stack.n.column(1)

    # output branch, widened over the next track for pin access
    column_link(layout, stack, out_x, "Y").draw(layout)
    pin_x = tech.column_x(2)
    half_li = tech.RULES["li.1"] // 2
    left, right = out_x - half_li, pin_x + half_li
    bottom = tech.CHANNEL_TRACKS[0] - half_li + (right - left) // 2
    top = tech.CHANNEL_TRACKS[-1] + half_li - (right - left) // 2
    Path("li1", [((left + right) // 2, bottom), ((left + right) // 2, top)],
         right - left, net="Y", cell=name).draw(layout)

    # input contact in the free column left of the gates
    contact_x = stack.n.column(0)
    y = tech.GATE_CONTACT_Y[2]
    poly_strap(layout, contact_x, gate_b, y, "A")
    gate_contact(layout, contact_x, y, "A", name,
                 li_points=[(contact_x, y), (tech.column_x(0), y),
                            (tech.column_x(0), tech.CHANNEL_TRACKS[3])])

    signal_pin(layout, "A", tech.column_x(0), y)
    signal_pin(layout, "Y", pin_x, tech.CHANNEL_TRACKS[2])
    return layout


# ----------------------------------------------------------------------------
# huft__buf_4
# ----------------------------------------------------------------------------
def buf_4(name="huft__buf_4"):
    n_sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    p_sequence = [net if net != "VGND" else "VPWR" for net in n_sequence]
    layout, stack = stacked_cell(name, n_sequence, p_sequence)
    gates = stack.n.gate_positions
    columns = stack.n.column_positions
    track = dict(zip(("t1", "t2", "t3", "t4", "t5"), tech.CHANNEL_TRACKS))

    # input gate contact on its own line; the n1 branch steps left around it
    a_x = gates[0]
    pad = gate_contact(layout, a_x, track["t3"], "A", name,
                       li_points=[(a_x, track["t3"]), (a_x, track["t4"])])
    pad_x0, pad_y0, _, pad_y1 = _bounds(pad.rects())
    clear = tech.RULES["li.3"] + tech.RULES["li.1"] // 2
    column_link(layout, stack, columns[0], "n1",
                jog=(pad_x0 - clear, pad_y0 - clear, pad_y1 + clear)).draw(layout)

    # output stage gates joined by poly, contact in the ground column between them
    n1_x = columns[3]
    poly_strap(layout, gates[1], gates[-1], track["t2"], "n1")
    gate_contact(layout, n1_x, track["t2"], "n1", name,
                 li_points=[(n1_x, track["t2"]), (n1_x, track["t1"])],
                 vias=[("mcon", n1_x, track["t1"])])
    trunk = Path("met1", [(columns[0], track["t1"]), (n1_x, track["t1"])], net="n1", cell=name)
    trunk.via("mcon", columns[0], track["t1"]).via("mcon", n1_x, track["t1"]).draw(layout)

    # outputs joined on li1 below the p row
    for x in (columns[2], columns[4]):
        column_link(layout, stack, x, "X").draw(layout)
    Path("li1", [(columns[2], track["t4"]), (columns[4], track["t4"])], net="X",
         cell=name).draw(layout)

    signal_pin(layout, "A", a_x, track["t3"])
    signal_pin(layout, "X", tech.column_x(3), track["t4"])
    return layout


def _bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))
