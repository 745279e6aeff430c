"""Waveform measurements that the benches share: the wrdata reader, crossings, charge per window, and the corner."""

import math
import os
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


# CORNER
def corner_setup(environment=None):
    """Run folder and corner (name, vdd, header, netlist) of a command bench, from the variables that signoff
    sets. A variable that is missing or empty, or a supply that is not a positive number, raises."""
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"the environment does not set {', '.join(missing)}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={environment['SIGNOFF_VDD']!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD={environment['SIGNOFF_VDD']!r} is not a positive supply")
    corner = {"name": environment["SIGNOFF_CORNER"], "vdd": vdd, "header": environment["SIGNOFF_HEADER"],
              "netlist": environment["SIGNOFF_NETLIST"]}
    return Path(environment["SIGNOFF_DIR"]), corner


# WAVEFORM FILE
def read_wave(path, columns, stop=None, repeats=False):
    """The vectors of a wrdata file written with wr_singlescale.

    columns is either the number of columns, and the array is returned, or their names, which the first line
    must then give exactly (wr_vecnames), and a dict of vectors by name is returned. Every other line must hold
    one finite number a column, with time rising from line to line. Where stop is given, the last line must
    reach it, so that a run cut short raises rather than reads as a quiet one.

    With repeats, a line may repeat the time of the line before it, as the file's eleven digits print it where
    the time step falls below 1e-17 s, but time must still never fall.
    """
    named = not isinstance(columns, int)
    count = len(columns) if named else columns
    try:
        lines = Path(path).read_text().splitlines()
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} is not text: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    if named:
        header = lines[0].split()
        if tuple(header) != tuple(columns):
            raise BenchError(f"{path} has the columns {header}, not {list(columns)}")
    first = 2 if named else 1
    rows = []
    for number, line in enumerate(lines[first - 1:], first):
        words = line.split()
        if len(words) != count:
            raise BenchError(f"{path}:{number}: {len(words)} numbers where {count} are expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0) or not repeats and np.any(steps == 0):
        raise BenchError(f"{path}: time does not rise from line to line")
    # The file holds eleven significant digits, so the stop is met to a part in 1e9.
    if stop is not None and data[-1, 0] < stop * (1 - 1e-9):
        raise BenchError(f"{path} ends at {data[-1, 0]:.6e} s, before {stop:.6e} s")
    return {name: data[:, index] for index, name in enumerate(columns)} if named else data


# CROSSINGS
def waveform(times, values):
    """Times and values as float vectors of one length, finite, of two points at least, with time never
    running backwards."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise BenchError(f"a waveform of {times.shape} times and {values.shape} values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise BenchError("the waveform's time runs backwards")
    return times, values


def crossings(times, values, level, direction="rising"):
    """Times at which values pass through level, by linear interpolation between samples. A rise goes from
    below level to level or above; direction is "rising", "falling" or "both"."""
    times, values = waveform(times, values)
    above = values >= level
    rising, falling = ~above[:-1] & above[1:], above[:-1] & ~above[1:]
    chosen = {"rising": rising, "falling": falling, "both": rising | falling}
    if direction not in chosen:
        raise BenchError(f"direction {direction!r} is not rising, falling or both")
    index = np.nonzero(chosen[direction])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


# CHARGE
def window_charges(times, current, bounds):
    """Integral of the current in each window between consecutive bounds: the trapezoidal integral over the
    samples, read at the bounds by linear interpolation. The bounds must rise and lie within the waveform."""
    times, current = waveform(times, current)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or len(bounds) < 2 or not np.all(np.isfinite(bounds)) or np.any(np.diff(bounds) <= 0):
        raise BenchError("the window bounds must be finite, rise, and number two at least")
    if times[0] > bounds[0]:
        raise BenchError(f"the waveform starts at {times[0]:.4e} s, after the first bound at {bounds[0]:.4e} s")
    if times[-1] < bounds[-1]:
        raise BenchError(f"the waveform stopped at {times[-1]:.4e} s, before the last bound at {bounds[-1]:.4e} s")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(bounds, times, cumulative))
