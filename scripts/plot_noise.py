#!/usr/bin/env python3
"""Draws the output phase noise by source of a noise bench run (generates doc/plots/phase_noise_by_source_CORNER.png)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "osc_pair": "oscillator npn pair",
    "osc_clamp": "oscillator amplitude clamp",
    "osc_bias": "oscillator bias",
    "osc_tank_loss": "tank loss (coil, varactors, MIM)",
    "osc_switches": "band switches",
    "osc_loads": "tank loads (div2, outbuf)",
    "pump": "pump, on states by duty",
    "loop_filter": "loop filter resistors",
    "dsm": "modulator through the pump curve",
    "reference": "reference profile (not the IP's)",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="noise_budget.json of a noise bench run")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        result = json.loads(Path(args.data).read_text())
        offsets = result["offsets_hz"]
        spectra = result["spectra_dbc"]
        corner, jitter, run = result["corner"], result["jitter_rms_ps"], result["run"]
        kicks, phases = result["kicks"], result["phases"]
        resolution = result.get("dsm_resolution_hz", 0.0)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_noise: {args.data}: {error}", file=sys.stderr)
        return 1
    unknown = set(spectra) - set(LABELS)
    if unknown or not spectra:
        print(f"plot_noise: unknown or no sources: {sorted(unknown)}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colours = plt.get_cmap("tab10")
    for index, name in enumerate(LABELS):
        if name in spectra:
            style = "--" if name == "reference" else "-"
            # The modulator's spectrum is not resolved below its lowest periodogram bin.
            shown = [(offset, level) for offset, level in zip(offsets, spectra[name])
                     if name != "dsm" or offset >= resolution]
            axes.semilogx(*zip(*shown), style, linewidth=1.2, color=colours(index), label=LABELS[name])
    axes.axvspan(1e4, 5e7, color="grey", alpha=0.08)
    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(-180, -80)
    axes.set_xlabel("offset from 3.125 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, an estimate: noise bench ({run} run, {kicks} kicks, "
                   f"{phases} bias points), schematic\n"
                   f"IP's own noise {jitter:.2f} ps rms from 10 kHz to 50 MHz (shaded)", fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot_noise: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
