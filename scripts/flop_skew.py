#!/usr/bin/env python3
"""Delay from each PFD port to its flip-flop clock in a loop bench's ten-cycle waveform, and their difference."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "measure"))
from measure import BenchError, crossings  # noqa: E402

COLUMNS = {"ref": "v(ref)", "div": "v(xtop.pfd_div)", "ref_clock": "v(xtop.xpfd.ref_clock)",
           "div_clock": "v(xtop.xpfd.div_clock)"}
REACH = 0.5e-9                        # longest port to clock delay taken as the same edge
HALF_PERIOD = 5e-9
CYCLES = 10


class SkewError(Exception):
    pass


def read_wave(path):
    """The named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SkewError(f"{path} is empty")
    names = lines[0].split()
    missing = [column for column in ("time", *COLUMNS.values()) if column not in names]
    if missing:
        raise SkewError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SkewError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise SkewError(f"{path} does not hold {len(names)} columns over a rising time")
    return {key: data[:, names.index(column)] for key, column in (("time", "time"), *COLUMNS.items())}


def supply(header):
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise SkewError(f"{header} sets vdd {len(found)} times")
    return float(found[0])


def delays(port, clock):
    """Each port rise with the first clock rise after it, when that is within REACH."""
    pairs = []
    for rise in port:
        after = clock[clock > rise]
        if len(after) and after[0] - rise <= REACH:
            pairs.append((rise, after[0] - rise))
    return pairs


def cycles(wave, level, after=-np.inf):
    """Reference edge, port lead, reference delay and divider delay of every reference edge after the given time
    that has one divider edge within half a period, each delay taken from the port to its flip-flop clock."""
    times = wave["time"]
    up = delays(crossings(times, wave["ref"], level), crossings(times, wave["ref_clock"], level))
    dn = delays(crossings(times, wave["div"], level), crossings(times, wave["div_clock"], level))
    rows = []
    for ref_edge, ref_delay in up:
        near = [(div_edge, div_delay) for div_edge, div_delay in dn if abs(div_edge - ref_edge) < HALF_PERIOD]
        if ref_edge > after and len(near) == 1:
            rows.append((ref_edge, near[0][0] - ref_edge, ref_delay, near[0][1]))
    return np.array(rows).reshape(-1, 4)


def skew_figures(rows):
    """Mean, least and largest divider delay less reference delay, in picoseconds."""
    if not len(rows):
        raise SkewError("no cycle with both flip-flop clocks")
    skew = (rows[:, 3] - rows[:, 2]) * 1e12
    return float(skew.mean()), float(skew.min()), float(skew.max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+",
                        help="loop bench corner folders, each with header.spice and ten_cycles/wave.txt")
    arguments = parser.parse_args(argv)
    try:
        for run in map(Path, arguments.runs):
            level = supply(run / "header.spice") / 2
            rows = cycles(read_wave(run / "ten_cycles" / "wave.txt"), level)[-CYCLES:]
            if len(rows) != CYCLES:
                raise SkewError(f"{run}: {len(rows)} cycles with both flip-flop clocks, not {CYCLES}")
            print(f"{run.name}:")
            for _, lead, ref_delay, div_delay in rows * 1e12:
                print(f"  lead {lead:8.1f} ps  ref to its clock {ref_delay:6.1f} ps  "
                      f"div to its clock {div_delay:6.1f} ps  skew {div_delay - ref_delay:6.2f} ps")
            mean, least, largest = skew_figures(rows)
            print(f"flop_skew_ps = {mean:.2f}")
            print(f"flop_skew_min_ps = {least:.2f}")
            print(f"flop_skew_max_ps = {largest:.2f}")
    except (SkewError, BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
