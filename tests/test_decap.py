# ----------------------------------------------------------------------------
# test_decap.py  Decap bench against a hand capacitance
# ----------------------------------------------------------------------------
import re
from collections import Counter
from pathlib import Path

import pytest

from huft.characterize import bench, runner, tables

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "decap.sp"
EXTRACTED = ROOT / "build" / "extracted"
CASES     = Path(__file__).resolve().parent / "cases"
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# Gate oxide of huft__decap_4 at tt, C = W L Cox over every finger
#   toxe: libs.tech/combined/continuous/models_fet.spice, every bin of the
#         sky130_fd_pr__nfet_01v8 model (4.148e-9 m) and of
#         sky130_fd_pr__pfet_01v8_hvt (4.23e-9 m)
#   eps_ox  = 3.9 x 8.854e-12            = 3.45306e-11 F/m
#   Cox n   = 3.45306e-11 / 4.148e-9     = 8.3246 fF/um2
#   Cox p   = 3.45306e-11 / 4.23e-9      = 8.1633 fF/um2
#   nfet    = 3 x 0.65 um x 0.15 um      = 0.2925 um2 -> 2.4350 fF
#   pfet    = 3 x 1.00 um x 0.15 um      = 0.4500 um2 -> 3.6735 fF
#   total   = 2.4350 + 3.6735            = 6.108 fF
HAND_FF = 6.108
GATES   = Counter({("sky130_fd_pr__nfet_01v8", "0.65", "0.15"): 3,
                   ("sky130_fd_pr__pfet_01v8_hvt", "1", "0.15"): 3})

# The bench reads 1.41 times the hand value at tt. It also sees the gate
# overlap capacitance (cgso and cgdo, 1.31 fF) and the extracted wiring
# capacitance between the rails with the wells tied (1.64 fF), less what
# the nfet's dlc and the inversion charge centroid take from the channel.
# The window spans a factor of 2 only, so a bench reading half or twice its
# value fails.
RATIO = (0.8, 1.6)


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
def with_header(deck, netlists, corner, vdd, temp):
    """The deck with the kit's models and the cells after its title line."""
    models = bench.models_path()
    for path in [models, *netlists]:
        if not Path(path).is_file():
            raise tables.CharacterizeError(f"{path} does not exist")
    title, _, body = Path(deck).read_text().partition("\n")
    header = [f'.lib "{models}" {corner}', f".temp {temp}", f".param vdd={vdd}"]
    header += [f'.include "{path}"' for path in netlists]
    return "\n".join([title, *header, body])


def figures(deck, netlists, folder, corner="tt", vdd=1.8, temp=25):
    text = with_header(deck, netlists, corner, vdd, temp)
    log = runner.ngspice(text, folder, f"{Path(deck).name} at {corner}")
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if not found:
        raise tables.CharacterizeError(f"{Path(deck).name} printed no figure")
    return found


def gates(netlist):
    fingers = Counter()
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("X"):
            model = line.split()[5]
            size = dict(re.findall(r"\b([wl])=(\S+)", line))
            fingers[(model, size["w"], size["l"])] += 1
    return fingers


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
def test_hand_calculation_uses_the_extracted_fingers():
    assert gates(EXTRACTED / "huft__decap_4.spice") == GATES


def test_decap_4_capacitance_at_tt_agrees_with_the_hand_value(tmp_path):
    netlists = [EXTRACTED / "huft__decap_4.spice", EXTRACTED / "huft__decap_8.spice"]
    found = figures(DECK, netlists, tmp_path)
    ratio = found["decap_4_capacitance"] / HAND_FF
    assert RATIO[0] <= ratio <= RATIO[1], f"{found['decap_4_capacitance']} fF"


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    netlists = [EXTRACTED / "huft__decap_4.spice", tmp_path / "huft__decap_8.spice"]
    with pytest.raises(tables.CharacterizeError, match="huft__decap_8.spice does not exist"):
        figures(DECK, netlists, tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    deck = CASES / "decap_unknown_cell.sp"
    with pytest.raises(tables.CharacterizeError, match="decap_unknown_cell.sp at tt"):
        figures(deck, [EXTRACTED / "huft__decap_4.spice"], tmp_path)
