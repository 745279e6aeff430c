#!/usr/bin/env python3
"""Draws the oscillator tuning curves of a vco bench run (generates doc/plots/vco_tuning_tt.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import tuning  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the vco bench's run folder, holding vco_table.txt")
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "plots" / "vco_tuning_tt.png"))
    args = parser.parse_args(argv)
    try:
        rows = tuning.read_table(Path(args.run) / tuning.TABLE_NAME)
    except tuning.TableError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    bands = tuning.group_by_band(rows)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.axhspan(*tuning.RANGE_GHZ, color="tab:green", alpha=0.15, label="3.05 to 3.20 GHz")
    colours = plt.get_cmap("viridis")
    for band, points in sorted(bands.items()):
        axes.plot([row["vctrl_v"] for row in points], [row["freq_ghz"] for row in points],
                  marker=".", linewidth=0.8, color=colours(band / (tuning.BAND_COUNT - 1)))
        if band % 4 == 0 or band == tuning.BAND_COUNT - 1:
            axes.annotate(str(band), (points[-1]["vctrl_v"], points[-1]["freq_ghz"]),
                          xytext=(3, 0), textcoords="offset points", fontsize=7, va="center")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco tuning curves, band code at the right end of each curve")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot_tuning: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
