import math
import os
import re
from pathlib import Path

import numpy as np

CYCLES = 10                     # in each measuring window
CROSSINGS = 2 * CYCLES + 1      # two windows back to back
SAMPLES = 200                   # per cycle, for the DFT


class InputError(Exception):
    pass


# RUN FOLDER AND LOG
def folder(argument):
    if argument is not None:
        return Path(argument)
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise InputError("no --dir given and SIGNOFF_DIR is not set")
    return Path(name)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")


def marker(text, name, where):
    """The value on the one line 'name = value' of a run's log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise InputError(f"{where}: {len(found)} lines '{name} = ...', expected exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{where}: {name} = '{found[0]}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: {name} = '{found[0]}' is not a finite number")
    return value


def count(text, name, where):
    # ngspice's print gives a whole number as 3.000000e+00, so any float form of it is taken.
    value = marker(text, name, where)
    if value < 1 or value != int(value):
        raise InputError(f"{where}: {name} = {value:g} is not a positive whole number")
    return int(value)


# WRDATA FILES
def read(path, names):
    """{name: column} of a file written with wr_singlescale and wr_vecnames, names in any case."""
    text = read_text(path)
    if not text.endswith("\n"):
        raise InputError(f"{path}: the last line is cut short")
    lines = text.splitlines()
    header = [name.lower() for name in lines[0].split()] if lines else []
    if not header or header[0] != "time":
        raise InputError(f"{path}: the first line must name the columns, time first")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for index, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise InputError(f"{path}:{index}: {len(fields)} values for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{index}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} rows of data")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise InputError(f"{path}: a value is not finite")
    backwards = np.nonzero(np.diff(table[:, 0]) < 0)[0]
    if backwards.size:
        raise InputError(f"{path}:{backwards[0] + 3}: time goes back")
    return {name: table[:, header.index(name.lower())] for name in names}


# CYCLES
def middle(time, values, fraction):
    """(max + min) / 2 over the record after the given fraction of its length."""
    tail = values[time >= time[0] + fraction * (time[-1] - time[0])]
    return (tail.max() + tail.min()) / 2


def rising(time, values, level):
    """Times at which values rise through level, linear between samples."""
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def windows(edges, cycles=CYCLES):
    """The last two runs of the given count of cycles, each as (start, end)."""
    return (edges[-2 * cycles - 1], edges[-cycles - 1]), (edges[-cycles - 1], edges[-1])


def mvpp(time, values, window):
    first = np.searchsorted(time, window[0], "left")
    last = np.searchsorted(time, window[1], "right")
    inside = values[first:last]
    return (inside.max() - inside.min()) * 1e3 if inside.size else 0.0


def mean(time, values, window):
    """Time average over the window, trapezoidal on the simulator's own steps."""
    start, end = window
    inside = time[(time > start) & (time < end)]
    points = np.concatenate(([start], inside, [end]))
    sampled = np.interp(points, time, values)
    return np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(points)) / (end - start)


def phase(time, values, window, frequency):
    """Phase in degrees of the component at frequency, over a window of whole cycles."""
    start, end = window
    count = round((end - start) * frequency) * SAMPLES
    grid = start + (end - start) * np.arange(count) / count
    sampled = np.interp(grid, time, values)
    return math.degrees(np.angle(np.sum(sampled * np.exp(-2j * np.pi * frequency * grid))))


def wrap(degrees):
    """Into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def show(name, value):
    print(f"{name} = {value:.6g}")
