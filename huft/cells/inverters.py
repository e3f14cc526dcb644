# ----------------------------------------------------------------------------
# inverters.py  Inverter and buffer cells
# ----------------------------------------------------------------------------
from huft import tech
from huft.cells.frame import signal_pin, stacked_cell
from huft.layout.stack import HALF_LI, Contact
from huft.layout.transistor import PAD_LI
from huft.layout.wire import Path

TRACK = dict(zip(("t1", "t2", "t3", "t4", "t5"), tech.CHANNEL_TRACKS))


def nearest_track_x(x):
    index = round((x - tech.COLUMN_OFFSET) / tech.COLUMN_PITCH)
    return tech.column_x(index)


def pin_run(layout, site, low, high):
    """li1 from a gate contact to the nearest vertical track, run from low to high.

    The link is as tall as the contact's li1 pad, so that the pad and the run
    leave no notch between them.
    """
    track_x = nearest_track_x(site.x)
    left, right = sorted((site.x, track_x))
    layout.add("li1.drawing", left - HALF_LI, site.y - PAD_LI[1], right + HALF_LI,
               site.y + PAD_LI[1], site.net)
    Path("li1", [(track_x, low), (track_x, high)], net=site.net, cell=layout.name).draw(layout)
    return track_x


def output_branch(layout, stack, x, net):
    """Output column across the channel, widened over its nearest track."""
    stack.branch_path(net, x).draw(layout)
    track_x = nearest_track_x(x)
    Path("li1", [(track_x, TRACK["t2"]), (track_x, TRACK["t4"])], net=net,
         cell=layout.name).draw(layout)
    return track_x


# ----------------------------------------------------------------------------
# huft__inv_1, huft__inv_2
# ----------------------------------------------------------------------------
def inverter(fingers):
    def build(name=f"huft__inv_{fingers}"):
        n_sequence, p_sequence = ["VGND"], ["VPWR"]
        for index in range(fingers):
            n_sequence += ["A", "Y" if index % 2 == 0 else "VGND"]
            p_sequence += ["A", "Y" if index % 2 == 0 else "VPWR"]
        layout, stack = stacked_cell(name, n_sequence, p_sequence,
                                     contacts=[Contact("A", TRACK["t3"])])
        out_x = output_branch(layout, stack, stack.n.column(1), "Y")

        site = stack.sites["A"]
        pin_x = pin_run(layout, site, TRACK["t3"], TRACK["t4"])

        signal_pin(layout, "A", pin_x, TRACK["t3"])
        signal_pin(layout, "Y", out_x, TRACK["t3"])
        return layout
    return build


# ----------------------------------------------------------------------------
# huft__buf_4
# ----------------------------------------------------------------------------
def buf_4(name="huft__buf_4"):
    n_sequence = ["n1", "A", "VGND", "n1", "X", "n1", "VGND", "n1", "X", "n1", "VGND"]
    p_sequence = [net if net != "VGND" else "VPWR" for net in n_sequence]
    layout, stack = stacked_cell(name, n_sequence, p_sequence,
                                 contacts=[Contact("A", TRACK["t3"]), Contact("n1", TRACK["t2"])])
    columns = stack.n.column_positions

    # input node: a met1 join where its branch would block the input contact
    n1_x = columns[0]
    site = stack.sites["n1"]
    trunk = Path("met1", [(n1_x, TRACK["t1"]), (site.x, TRACK["t1"])], net="n1", cell=name)
    if "n1" in stack.met1:
        stack.met1_join(layout, "n1", n1_x)
    else:
        stack.branch_path("n1", n1_x).draw(layout)
        trunk.via("mcon", n1_x, TRACK["t1"])
    Path("li1", [(site.x, site.y), (site.x, TRACK["t1"])], net="n1", cell=name).draw(layout)
    trunk.via("mcon", site.x, TRACK["t1"]).draw(layout)

    # outputs joined on li1 below the p row
    for x in (columns[2], columns[4]):
        stack.branch_path("X", x).draw(layout)
    Path("li1", [(columns[2], TRACK["t4"]), (columns[4], TRACK["t4"])], net="X",
         cell=name).draw(layout)

    site = stack.sites["A"]
    pin_x = pin_run(layout, site, TRACK["t3"], TRACK["t4"])

    signal_pin(layout, "A", pin_x, TRACK["t3"])
    signal_pin(layout, "X", nearest_track_x(columns[2]), TRACK["t4"])
    return layout
