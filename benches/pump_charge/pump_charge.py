#!/usr/bin/env python3
"""Charge that the PFD and pump deliver into the loop filter against the phase error, at three vctrl points."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
from loop import KIT_CELLS, BenchError, ngspice, pump_core  # noqa: E402

PERIOD = 10e-9
START = 20e-9                         # first reference edge with the PFD enabled
QUIET = 4                             # cycles before the first step
SPACING = 6                           # cycles from one step to the next
STEPS = (0.25e-9, -0.25e-9, 0.75e-9, -0.75e-9, 1.5e-9, -1.5e-9)
WINDOW = 0.2                          # vctrl points at vmid and vmid +/- this
# A 50 ps step moved the lead-lag kink by 2.8 points against 20 ps, and 10 ps by 0.2.
MAX_STEP = 20e-12
# Divider edges sit 1 ps after the reference's, so the two sources never share a breakpoint. With
# shared breakpoints the time step collapsed on quiet cycles at tt and ss_hot. The common 1 ps (0.1 fC a
# cycle) goes into the quiet charge.
DIV_SKEW = 1e-12


# STIMULUS
def schedule():
    """The phase error of each cycle: div edge less reference edge."""
    errors = [0.0] * QUIET
    for step in STEPS:
        errors += [step] + [0.0] * (SPACING - 1)
    return errors


def pulses(edges):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.5e} 0", f"{edge + 50e-12:.5e} {{vdd}}", f"{edge + PERIOD / 2:.5e} {{vdd}}",
                   f"{edge + PERIOD / 2 + 50e-12:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, vctrl, errors):
    references = [START + PERIOD * cycle for cycle in range(len(errors))]
    divs = [edge + error + DIV_SKEW for edge, error in zip(references, errors)]
    stop = references[-1] + PERIOD
    return "\n".join([
        f"PFD and pump charge against phase error at {corner['name']}, vctrl {vctrl:.3f} V",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        "",
        *pump_core(f"pwl(0 0 {START - 8e-9:.4e} 0 {START - 7.95e-9:.4e} {{vdd}})", probe=True),
        "",
        "* REFERENCE AND DIVIDER EDGES",
        f"vref ref_source 0 {pulses(references)}",
        "rref ref_source ref_in 100",
        "xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4",
        f"vdiv div_source 0 {pulses(divs)}",
        "rdiv div_source div_in 100",
        "xdiv_buffer div div_in vdd_bench 0 sg13g2_buf_4",
        "xw_ref ref 0 cparasitic c=8f",
        "xw_div div 0 cparasitic c=10f",
        "",
        f".ic v(cp_out)={vctrl:.4f} v(cp_pin)={vctrl:.4f} v(xlf.n2)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xcp.dmy)={vctrl:.4f}",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        f"tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        "wrdata charge.txt i(vcharge)",
        ".endc",
        ".end",
        "",
    ])


# MEASUREMENT
def cycle_charges(times, current, cycles):
    """Charge of each reference cycle, from 6 ns before its edge to 4 ns after it, so that a lagging step's
    pulse falls in its own cycle."""
    if len(times) < 2 or np.any(np.diff(times) < 0):
        raise BenchError("the current waveform is empty or its time runs backwards")
    bounds = START + PERIOD * np.arange(cycles + 1) - PERIOD + 4e-9
    if times[0] > bounds[0] or times[-1] < bounds[-1]:
        raise BenchError(f"the waveform covers {times[0]:g} to {times[-1]:g} s, not {bounds[0]:g} to {bounds[-1]:g} s")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(bounds, times, cumulative))


def charge_curve(charges, errors):
    """Net charge of each step, summed over the cycles up to the next step, above the quiet charge.

    The pump and the replica amplifier leave a tail of a few cycles after each step, so the quiet charge
    per cycle is fitted by least squares together with a response of SPACING cycles to leading and to
    lagging steps, rather than read from cycles that are taken to be quiet.
    """
    errors = np.asarray(errors, dtype=float)
    steps = np.flatnonzero(errors)
    if len(charges) != len(errors) or len(steps) < 2:
        raise BenchError("charges and phase errors do not match")
    lead, lag = np.maximum(errors, 0), np.minimum(errors, 0)
    columns = [np.ones(len(errors))]
    for delay in range(SPACING):
        columns += [np.roll(lead, delay), np.roll(lag, delay)]
        columns[-1][:delay] = columns[-2][:delay] = 0
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), charges, rcond=None)
    offset = float(fit[0])
    curve = []
    for step in steps:
        window = charges[step:step + SPACING]
        if len(window) < SPACING:
            raise BenchError(f"step at cycle {step} has only {len(window)} cycles after it")
        curve.append((float(errors[step]), float(np.sum(window) - SPACING * offset)))
    return offset, sorted(curve)


def curve_figures(curve):
    """Effective current, kink between the lead and lag slopes, and largest departure from the line."""
    errors = np.array([error for error, _ in curve])
    charges = np.array([charge for _, charge in curve])
    lead, lag = errors > 0, errors < 0
    if lead.sum() < 2 or lag.sum() < 2:
        raise BenchError("the curve needs two leading and two lagging steps")
    slope, intercept = np.polyfit(errors, charges, 1)
    slope_lead = np.sum(errors[lead] * charges[lead]) / np.sum(errors[lead] ** 2)
    slope_lag = np.sum(errors[lag] * charges[lag]) / np.sum(errors[lag] ** 2)
    if slope <= 0:
        raise BenchError(f"the charge falls with the phase error (slope {slope:g} C/s)")
    departure = np.max(np.abs(charges - (slope * errors + intercept)))
    return {"gain_ua": slope * 1e6, "kink_pct": 100 * (slope_lead - slope_lag) / slope,
            "nonlinearity_pct": 100 * departure / (slope * np.max(np.abs(errors)))}


# RUN
def run(corner, vctrl, folder):
    """Charge curve at one vctrl point, and the CPU seconds of its run."""
    errors = schedule()
    run_folder = folder / f"vctrl_{vctrl:.3f}"
    run_folder.mkdir(exist_ok=True)
    _, seconds = ngspice("run", deck(corner, vctrl, errors), run_folder)
    wave = np.loadtxt(run_folder / "charge.txt", ndmin=2)
    if wave.shape[1] != 2:
        raise BenchError(f"charge.txt has {wave.shape[1]} columns, not 2")
    # The probe current flows from the pump into the filter.
    charges = cycle_charges(wave[:, 0], wave[:, 1], len(errors))
    return charge_curve(charges, errors), seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    vmid = corner["vdd"] / 2
    rows, seconds = [], 0.0
    try:
        for vctrl in (vmid - WINDOW, vmid, vmid + WINDOW):
            (offset, curve), used = run(corner, vctrl, folder)
            seconds += used
            found = curve_figures(curve)
            print(f"charge_gain_ua = {found['gain_ua']:.2f}")
            print(f"charge_kink_pct = {found['kink_pct']:.3f}")
            print(f"charge_nonlinearity_pct = {found['nonlinearity_pct']:.3f}")
            print(f"charge_offset_fc = {offset * 1e15:.3f}")
            rows += [(vctrl, error * 1e9, charge * 1e15) for error, charge in curve]
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: pump_charge bench: {error}")
        return 1
    print(f"cpu_minutes = {seconds / 60:.2f}")
    np.savetxt(folder / "charge_curve.csv", rows, delimiter=",", header="vctrl_v,phase_error_ns,charge_fc", comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
