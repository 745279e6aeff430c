#!/usr/bin/env python3
"""Draws the pump's charge against phase error at three vctrl points (make plots generates doc/plots/charge_curve_tt.png with it)."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FULL_SCALE_NS = 1.5


def read_curves(path):
    """The curve of each vctrl point in charge_curve.csv, as (phase in ns, charge in fC) sorted by phase."""
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not vctrl, phase and charge columns")
    curves = {}
    for vctrl in np.unique(np.round(data[:, 0], 4)):
        rows = data[np.round(data[:, 0], 4) == vctrl]
        order = np.argsort(rows[:, 1])
        curves[float(vctrl)] = (rows[order, 1], rows[order, 2])
    if len(curves) != 3 or any(len(phase) < 6 for phase, _ in curves.values()):
        raise ValueError(f"{path} does not hold three vctrl points of six steps or more")
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a pump_charge run folder")
    parser.add_argument("png")
    parser.add_argument("--curve", default="charge_curve.csv",
                        help="charge_curve.csv (six-cycle window sums) or, after a fine run, charge_curve_full.csv")
    parser.add_argument("--icp-ua", type=float, default=100.0, help="pump current of the ideal line")
    parser.add_argument("--title", default="pump charge against phase error", help="what the run was")
    args = parser.parse_args(argv)
    try:
        curves = read_curves(Path(args.run) / args.curve)
    except (OSError, ValueError) as error:
        print(f"plot_charge: {error}", file=sys.stderr)
        return 1

    full_scale = args.icp_ua * FULL_SCALE_NS
    figure, (upper, lower, bent) = plt.subplots(3, 1, sharex=True, figsize=(7, 8), dpi=80,
                                                gridspec_kw={"height_ratios": [3, 2, 2]})
    span = np.array([-FULL_SCALE_NS, FULL_SCALE_NS])
    upper.plot(span, args.icp_ua * span, color="0.6", linestyle="--", label=f"Icp x phase, {args.icp_ua:g} uA")
    for (vctrl, (phase, charge)), color in zip(sorted(curves.items()), ("tab:blue", "tab:green", "tab:red")):
        departure = charge - args.icp_ua * phase
        upper.plot(phase, charge, marker=".", markersize=4, linewidth=0.8, color=color, label=f"vctrl {vctrl:.3f} V")
        lower.plot(phase, departure, marker=".", markersize=4, linewidth=0.8, color=color)
        slope, intercept = np.polyfit(phase, charge, 1)
        bent.plot(phase, charge - slope * phase - intercept, marker=".", markersize=4, linewidth=0.8, color=color)
    upper.set_ylabel("charge per step (fC)")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(0, color="0.6", linestyle="--")
    lower.set_ylabel("from Icp x phase (fC)")
    bent.axhline(0, color="0.6", linestyle="--")
    bent.set_ylabel("from own fitted line (fC)")
    bent.set_xlabel("phase error, div less ref (ns)")
    for axis in (lower, bent):
        axis.grid(alpha=0.3)
        percent = axis.secondary_yaxis("right", functions=(lambda fc: 100 * fc / full_scale,
                                                           lambda pct: pct * full_scale / 100))
        percent.set_ylabel(f"% of {full_scale:g} fC")
    steps = len(next(iter(curves.values()))[0])
    upper.set_title(textwrap.fill(f"{args.title}, {steps} steps a vctrl point", 80), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
