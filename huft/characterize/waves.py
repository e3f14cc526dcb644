# ----------------------------------------------------------------------------
# waves.py  Crossings, slews and charges from ngspice wrdata files
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not give the asked figure."""


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds no waveform")
    names = lines[0].split()
    try:
        values = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path.name}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path.name} holds a value that is not a finite number")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def crossing(time, value, level, rising, after=0.0):
    """First time after 'after' at which value passes level in the given direction."""
    if rising:
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (time[1:] > after))[0]
    else:
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level) & (time[1:] > after))[0]
    if hits.size == 0:
        raise MeasureError(f"never {'rises' if rising else 'falls'} through {level:.4g} V")
    i = hits[0]
    share = (level - value[i]) / (value[i + 1] - value[i])
    return float(time[i] + share * (time[i + 1] - time[i]))


def crossings(time, value, level, rising, after=0.0):
    """Every time after 'after' at which value passes level in the given direction."""
    if rising:
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (time[1:] > after))[0]
    else:
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level) & (time[1:] > after))[0]
    shares = (level - value[hits]) / (value[hits + 1] - value[hits])
    return [float(t) for t in time[hits] + shares * (time[hits + 1] - time[hits])]


def slew(time, value, vdd, rising, low=0.2, high=0.8, after=0.0):
    """Transition time between the two thresholds, as shares of vdd."""
    first, second = (low, high) if rising else (high, low)
    start = crossing(time, value, first * vdd, rising, after)
    end = crossing(time, value, second * vdd, rising, start)
    return end - start


def charge(time, current):
    """Integral of a current over the whole record (trapezoids)."""
    return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2.0)


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number")
    return value
