# ----------------------------------------------------------------------------
# corners.py  Process corners of the specification
# ----------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/huft.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    """A corner table that can't be used."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    lib:     str             # committed Liberty path

    @property
    def library(self):
        """Liberty library name, as huft__tt_025C_1v80."""
        return Path(self.lib).stem


def read(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry["lib"][0])
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process}, "
                              f"which the kit's models lack")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners
