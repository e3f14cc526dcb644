# ----------------------------------------------------------------------------
# tech.py  SKY130 layers, design rules and the HUFT row template
# ----------------------------------------------------------------------------
"""All lengths are integers in nanometres on the 5 nm manufacturing grid."""

GRID = 5

# ----------------------------------------------------------------------------
# GDS layers, by the kit's names
# ----------------------------------------------------------------------------
LAYERS = {
    "diff.drawing":      (65, 20),
    "tap.drawing":       (65, 44),
    "nwell.drawing":     (64, 20),
    "nwell.pin":         (64, 16),
    "nwell.label":       (64, 5),
    "pwell.pin":         (122, 16),
    "pwell.label":       (64, 59),
    "poly.drawing":      (66, 20),
    "licon1.drawing":    (66, 44),
    "npc.drawing":       (95, 20),
    "nsdm.drawing":      (93, 44),
    "psdm.drawing":      (94, 20),
    "hvtp.drawing":      (78, 44),
    "li1.drawing":       (67, 20),
    "li1.pin":           (67, 16),
    "li1.label":         (67, 5),
    "mcon.drawing":      (67, 44),
    "met1.drawing":      (68, 20),
    "met1.pin":          (68, 16),
    "met1.label":        (68, 5),
    "via.drawing":       (68, 44),
    "met2.drawing":      (69, 20),
    "met2.pin":          (69, 16),
    "met2.label":        (69, 5),
    "areaid.standardc":  (81, 4),
    "areaid.diode":      (81, 23),
}

# pin layer and label layer of each routing or well layer
PIN_LAYERS = {
    "li1":   ("li1.pin", "li1.label"),
    "met1":  ("met1.pin", "met1.label"),
    "met2":  ("met2.pin", "met2.label"),
    "nwell": ("nwell.pin", "nwell.label"),
    "pwell": ("pwell.pin", "pwell.label"),
}

# ----------------------------------------------------------------------------
# Design rules, by the kit's rule names (nm, nm2 for areas)
# ----------------------------------------------------------------------------
RULES = {
    "difftap.1":  150,    # diff and tap width
    "difftap.3":  270,    # diff and tap spacing
    "difftap.8":  180,    # nwell enclosure of p diff
    "difftap.9":  340,    # nwell spacing to n diff
    "difftap.10": 180,    # nwell enclosure of n tap
    "difftap.11": 130,    # nwell spacing to p tap
    "nwell.1":    840,
    "nwell.2a":   1270,
    "hvtp.1":     380,
    "hvtp.2":     380,
    "hvtp.4":     180,    # hvtp enclosure of p diff
    "nsdm.1":     380,
    "nsdm.2":     380,
    "psdm.1":     380,
    "psdm.2":     380,
    "nsd.5a":     125,    # implant enclosure of diff
    "poly.1a":    150,
    "poly.2":     210,
    "poly.4":     75,     # poly spacing to diff
    "poly.7":     250,    # diff extension beyond gate
    "poly.8":     130,    # poly end cap beyond diff
    "licon.1":    170,
    "licon.2":    170,
    "licon.5a":   40,     # diff enclosure of licon
    "licon.5c":   60,     # diff enclosure of licon, one axis
    "licon.7":    120,    # tap enclosure of licon, one axis
    "licon.8":    50,     # poly enclosure of licon
    "licon.8a":   80,     # poly enclosure of licon, one axis
    "licon.9":    110,    # poly licon spacing to psdm
    "licon.11":   55,     # diff licon spacing to gate
    "licon.11a":  50,     # diff licon spacing to gate inside areaid.standardc
    "licon.14":   190,    # poly licon spacing to diff
    "licon.15":   100,    # npc enclosure of poly licon
    "npc.1":      270,
    "npc.2":      270,
    "li.1":       170,
    "li.3":       170,
    "li.5":       80,     # li1 enclosure of licon, one axis
    "li.6":       56100,
    "ct.1":       170,
    "ct.2":       190,
    "ct.4":       0,      # li1 enclosure of mcon
    "m1.1":       140,
    "m1.2":       140,
    "m1.4":       30,     # met1 enclosure of mcon
    "m1.5":       60,     # met1 enclosure of mcon, one axis
    "m1.6":       83000,
    "via.1a":     150,
    "via.2":      170,
    "via.4a":     55,     # met1 enclosure of via
    "via.5a":     85,     # met1 enclosure of via, one axis
    "m2.1":       140,
    "m2.2":       140,
    "m2.4":       55,     # met2 enclosure of via
    "m2.5":       85,     # met2 enclosure of via, one axis
}

# width and spacing of each wiring layer
WIDTH = {"poly": RULES["poly.1a"], "li1": RULES["li.1"], "met1": RULES["m1.1"], "met2": RULES["m2.1"]}
SPACE = {"poly": RULES["poly.2"], "li1": RULES["li.3"], "met1": RULES["m1.2"], "met2": RULES["m2.2"]}

# cut size and the enclosures that a cut needs in each layer it joins:
# (layer, enclosure on all sides, enclosure on two opposite sides of one axis)
CUTS = {
    "licon": {"layer": "licon1.drawing", "size": RULES["licon.1"],
              "enclose": {"li1":  (0, RULES["li.5"]),
                          "poly": (RULES["licon.8"], RULES["licon.8a"]),
                          "diff": (RULES["licon.5a"], RULES["licon.5c"]),
                          "tap":  (0, RULES["licon.7"])}},
    "mcon":  {"layer": "mcon.drawing", "size": RULES["ct.1"],
              "enclose": {"li1":  (RULES["ct.4"], RULES["ct.4"]),
                          "met1": (RULES["m1.4"], RULES["m1.5"])}},
    "via":   {"layer": "via.drawing", "size": RULES["via.1a"],
              "enclose": {"met1": (RULES["via.4a"], RULES["via.5a"]),
                          "met2": (RULES["m2.4"], RULES["m2.5"])}},
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
DEVICES = {
    ("n", ""):    "sky130_fd_pr__nfet_01v8",
    ("p", "hvt"): "sky130_fd_pr__pfet_01v8_hvt",
    ("p", ""):    "sky130_fd_pr__pfet_01v8",
}
GATE_LENGTH = 150
MIN_WIDTH = {"n": 420, "p": 420}       # no nfet_01v8 model bin below 0.42 um

DIODE_DEVICE = "sky130_fd_pr__diode_pw2nd_05v5"
KIT_DIODE_AREA = 434700                # nm2, the diffusion of sky130_fd_sc_hd__diode_2

# ----------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------
SITE = "huft12t"
SITE_WIDTH = 460
ROW_HEIGHT = 4080
TRACK_PITCH = 340                      # horizontal tracks, y = 170 + 340 j
TRACK_OFFSET = 170
COLUMN_PITCH = 460                     # vertical tracks, x = 230 + 460 i
COLUMN_OFFSET = 230

RAIL_WIDTH = 480                       # met1 rails centred on y = 0 and ROW_HEIGHT
LI_RAIL_WIDTH = 170

N_ROW = (235, 885)                     # nfet diffusion, one finger at most 0.65 um
P_ROW = (2845, 3845)                   # pfet diffusion, one finger at most 1.00 um
CHANNEL_TRACKS = (1190, 1530, 1870, 2210, 2550)

# nwell, hvtp and psdm lie above one height and nsdm below it, in every cell.
# It sits as high as the p row allows (difftap.8, hvtp.4), which leaves the
# most room for p-gate contacts under licon.9.
EDGE = P_ROW[0] - RULES["difftap.8"]
WELL_OVERHANG = 190                    # beyond the rail centre and the cell sides
TAP_IMPLANT_CLEAR = RULES["nsdm.2"]    # tap implants keep this far from EDGE

# gate contacts: licon.14 from the n row, licon.9 from psdm
CONTACT_BAND = (N_ROW[1] + RULES["licon.14"] + RULES["licon.1"] // 2,
                EDGE - RULES["licon.9"] - RULES["licon.1"] // 2)

# column placement by the rules
HALF_LICON = RULES["licon.1"] // 2
DIFF_BEYOND_COLUMN = HALF_LICON + RULES["licon.5a"]
FIRST_COLUMN = DIFF_BEYOND_COLUMN + RULES["difftap.3"] // 2
GATE_TO_COLUMN = GATE_LENGTH // 2 + RULES["licon.11a"] + HALF_LICON
GATE_PITCH = 2 * GATE_TO_COLUMN
WIDE_PITCH = 2 * (HALF_LICON + RULES["li.3"] + RULES["li.1"] // 2)
BREAK_PITCH = 2 * DIFF_BEYOND_COLUMN + RULES["difftap.3"]
EDGE_CLEAR = {"diff": RULES["difftap.3"] // 2, "poly": RULES["poly.2"] // 2,
              "li1": RULES["li.3"] // 2, "met1": RULES["m1.2"] // 2,
              "npc": RULES["npc.2"] // 2}

# tap cell
TAP_DIFF_WIDTH = 170
P_TAP = (315, 845)
N_TAP = (ROW_HEIGHT - 845, ROW_HEIGHT - 315)
TAP_NSDM_RAIL = (-190, 190)            # nsdm band across the ground rail
TAP_PSDM = (190, 970)
TAP_NSDM = (ROW_HEIGHT - 970, ROW_HEIGHT - 190)


def snap(value):
    """Round a length to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def track_y(index):
    return TRACK_OFFSET + TRACK_PITCH * index


def column_x(index):
    return COLUMN_OFFSET + COLUMN_PITCH * index
