#!/usr/bin/env python3
"""Noise budget of the WURTX loop at one corner: the oscillator preset, the pump's charge curve, then the estimate."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "pump_charge"))
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import pump_charge  # noqa: E402
from loop import FREF, TARGET, BenchError, preset  # noqa: E402
from measure import corner_setup  # noqa: E402
from model.noise_budget import NoiseError, estimate  # noqa: E402

# The loop filter's values at nominal passives, and the kit's corner factors for rppd (260 ohm/sq
# typical) and cap_cmim.
FILTER = {"c1": 1.744e-12, "r2": 19.5e3, "c2": 104.6e-12, "r3": 6.88e3, "c3": 2.615e-12}
RESISTOR_FACTOR = {"res_typ": 1.0, "res_bcs": 234 / 260, "res_wcs": 286 / 260}
CAPACITOR_FACTOR = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}

# WURTX_NOISE=plot: more kicks and bias points, and the PNG in doc/plots; run outside CI.
PLOT_RUN = {"kicks": 40, "phases": 32}
CI_RUN = {"kicks": 20, "phases": 16}


def corner_filter(header):
    """The plan's filter values moved by the corner's passive factors, read from its header."""
    text = Path(header).read_text()
    resistor = re.search(r"cornerRES\.lib\s+(\w+)", text)
    capacitor = re.search(r"cornerCAP\.lib\s+(\w+)", text)
    if not resistor or not capacitor or resistor.group(1) not in RESISTOR_FACTOR or capacitor.group(1) not in CAPACITOR_FACTOR:
        raise BenchError(f"{header} names no known resistor and capacitor corner")
    scale = {"r": RESISTOR_FACTOR[resistor.group(1)], "c": CAPACITOR_FACTOR[capacitor.group(1)]}
    return {key: value * scale[key[0]] for key, value in FILTER.items()}


def measured_curve(corner, vctrl, folder):
    """The pump_charge deck at the lock vctrl: charge against phase error as (seconds, coulombs) pairs."""
    charges, errors, starts, seconds = pump_charge.run(corner, vctrl, folder, pump_charge.STEPS)
    _, curve = pump_charge.charge_curve(charges, errors, starts)
    return [(float(error), float(charge)) for error, charge in curve], seconds


def report(result):
    print(f"jitter_rms_ps = {result['jitter_rms_ps']:.4f}")
    print(f"jitter_with_reference_ps = {result['jitter_with_reference_ps']:.4f}")
    print(f"reference_jitter_ps = {result['reference_jitter_ps']:.4f}")
    print(f"dsm_linear_jitter_ps = {result['dsm_linear_jitter_ps']:.4f}")
    print(f"dsm_kink_jitter_ps = {result['dsm_kink_jitter_ps']:.4f}")
    for name, values in result["sources"].items():
        print(f"{name}_jitter_ps = {values['jitter_ps']:.4f}")
        print(f"{name}_share_pct = {100 * values['share']:.2f}")
        print(f"{name}_dbc_1mhz = {values['dbc_1mhz']:.2f}")
        print(f"{name}_dbc_10mhz = {values['dbc_10mhz']:.2f}")
    for name in result["free_running_dbc_1mhz"]:
        print(f"free_{name}_dbc_1mhz = {result['free_running_dbc_1mhz'][name]:.2f}")
        print(f"free_{name}_dbc_10mhz = {result['free_running_dbc_10mhz'][name]:.2f}")
    print(f"clamp_share_1mhz_pct = {100 * result['clamp_share_1mhz']:.2f}")
    print(f"clamp_share_10mhz_pct = {100 * result['clamp_share_10mhz']:.2f}")
    print(f"pfd_reset_ps = {result['pfd_reset_ps']:.1f}")
    print(f"kick_asymmetry_pct = {100 * result['kick_asymmetry']:.2f}")
    print(f"isf_mean_pct = {100 * result['isf_mean_ratio']:.2f}")
    print(f"tank_amplitude_v = {result['amplitude_v']:.4f}")
    print(f"estimate_cpu_minutes = {result['cpu_minutes']:.2f}")


def saved(result, extra):
    """The result as JSON, arrays as lists."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, np.generic):
            return value.item()
        return value
    return json.dumps(plain({**result, **extra}), indent=1)


def main():
    plot = os.environ.get("WURTX_NOISE") == "plot"
    try:
        folder, corner = corner_setup()
        band, vctrl, kvco, _ = preset(corner, folder)
        print(f"lock_band = {band}")
        print(f"vctrl_preset_v = {vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        curve, curve_seconds = measured_curve(corner, vctrl, folder)
        loop = {"n": TARGET / FREF, "fref_hz": FREF, "kvco_hz_per_v": kvco, "charge_curve": curve,
                "filter": corner_filter(corner["header"]), "band": band, "vctrl_v": vctrl}
        loop["gain_a"] = float(np.polyfit(*zip(*curve), 1)[0])
        print(f"pump_gain_ua = {loop['gain_a'] * 1e6:.2f}")
        result = estimate(os.environ, folder, loop, **(PLOT_RUN if plot else CI_RUN))
    except (BenchError, NoiseError, OSError, ValueError, IndexError, np.linalg.LinAlgError) as error:
        print(f"Error: noise bench: {error}")
        return 1
    report(result)
    print(f"curve_cpu_minutes = {curve_seconds / 60:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    data = folder / "noise_budget.json"
    data.write_text(saved(result, {"loop": loop, "run": "plot" if plot else "ci"}))
    target = ROOT / "doc" / "plots" if plot else folder
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(data),
                           str(target / f"phase_noise_by_source_{corner['name']}.png")])
    if done.returncode:
        print("Error: noise bench: the plot failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
