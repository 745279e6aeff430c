#!/usr/bin/env python3
"""Draws the lock transient of a settling run (generates doc/plots/lock_transient_tt.png)."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a run folder holding lock_trace.csv (settle bench, or the loop bench's whole-deck run)")
    parser.add_argument("png")
    parser.add_argument("--title", default="settling run", help="what the run was, for the plot's title")
    args = parser.parse_args(argv)
    path = Path(args.run) / "lock_trace.csv"
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    if data.shape[0] < 10 or data.shape[1] != 3:
        print(f"plot_lock: {path} holds too little", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    upper.plot(data[:, 0] * 1e6, data[:, 1] * 1e3, color="tab:blue")
    upper.set_ylabel("vctrl (mV)")
    lower.plot(data[:, 0] * 1e6, data[:, 2], color="tab:red", linewidth=0.8)
    lower.axhspan(-20, 20, color="tab:green", alpha=0.15, label="+/-20 ppm")
    lower.set_ylim(-500, 500)
    lower.set_ylabel("frequency error (ppm, 10 ns bins)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right")
    upper.set_title(textwrap.fill(args.title, 90), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
