#!/usr/bin/env python3
"""Charge that the PFD and pump deliver into the loop filter against the phase error, at three vctrl points."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from loop import KIT_CELLS, BenchError, ngspice_klu, pump_core  # noqa: E402
from measure import corner_setup, read_wave, window_charges  # noqa: E402

PERIOD = 10e-9
START = 20e-9                         # first reference edge with the PFD enabled
QUIET = 4                             # cycles before the first step
SPACING = 6                           # cycles from one step to the next
STEPS = (0.25e-9, -0.25e-9, 0.75e-9, -0.75e-9, 1.5e-9, -1.5e-9)
FINE_STEP = 50e-12                    # WURTX_PUMP_CHARGE=fine: every 50 ps from -1.5 to +1.5 ns
FINE_COUNT = 30
NEAR_ZERO = 0.5e-9                    # reach of the line fits on either side of zero
WINDOW = 0.2                          # vctrl points at vmid and vmid +/- this
# A 50 ps step moved the lead-lag kink by 2.8 points against 20 ps, and 10 ps by 0.2.
MAX_STEP = 20e-12
# Divider edges sit 1 ps after the reference's, so the two sources never share a breakpoint. With
# shared breakpoints the time step collapsed on quiet cycles at tt and ss_hot. The common 1 ps (0.1 fC a
# cycle) goes into the quiet charge.
DIV_SKEW = 1e-12


# STIMULUS
def fine_steps():
    """Zero, then each magnitude as a lead and a lag pair, the sign that comes first alternating.

    The magnitudes go in a stride order so that a step's neighbours differ in size and sign, which lets
    the fits of full_curve and tail_share tell a step's late charge from its neighbour's own.
    """
    steps = [0.0]
    for index in range(1, FINE_COUNT + 1):
        size = (7 * index) % (FINE_COUNT + 1) * FINE_STEP
        steps += [size, -size] if index % 2 else [-size, size]
    return tuple(steps)


def schedule(steps=STEPS):
    """The phase error of each cycle (div edge less reference edge) and the cycles that carry a step."""
    errors, starts = [0.0] * QUIET, []
    for step in steps:
        starts.append(len(errors))
        errors += [step] + [0.0] * (SPACING - 1)
    return errors, starts


def pulses(edges):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.8e} 0", f"{edge + 50e-12:.8e} {{vdd}}", f"{edge + PERIOD / 2:.8e} {{vdd}}",
                   f"{edge + PERIOD / 2 + 50e-12:.8e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, vctrl, errors, probes=()):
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
        "xw_div div 0 cparasitic c=8f",
        "",
        # The replica amplifier's output is left to its own operating point. Held at vctrl it railed the
        # amplifier in other decks.
        f".ic v(cp_out)={vctrl:.4f} v(cp_pin)={vctrl:.4f} v(xlf.n2)={vctrl:.4f} v(vctrl)={vctrl:.4f}",
        # KLU gave the same charges to four digits in seven eighths of the time of the default solver.
        ".option klu",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        f"tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        " ".join(["wrdata charge.txt i(vcharge)", *probes]),
        ".endc",
        ".end",
        "",
    ])


# MEASUREMENT
def cycle_bounds(cycles):
    """Charge windows of the reference cycles, each from 6 ns before its edge to 4 ns after it, so that a
    lagging step's pulse falls in its own cycle."""
    return START + PERIOD * np.arange(cycles + 1) - PERIOD + 4e-9


def response_fit(charges, errors, length):
    """Least-squares quiet charge per cycle and the charge of each of length cycles after a unit
    leading and a unit lagging step. The design matrix must have full rank."""
    errors = np.asarray(errors, dtype=float)
    if len(charges) != len(errors):
        raise BenchError(f"{len(charges)} cycle charges for {len(errors)} phase errors")
    lead, lag = np.maximum(errors, 0), np.minimum(errors, 0)
    columns = [np.ones(len(errors))]
    for delay in range(length):
        columns += [np.roll(lead, delay), np.roll(lag, delay)]
        columns[-1][:delay] = columns[-2][:delay] = 0
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError(f"the schedule cannot separate a response of {length} cycles")
    fit, *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    return float(fit[0]), fit[1::2], fit[2::2]


def charge_curve(charges, errors, starts):
    """Net charge of each step, summed over the cycles up to the next step, above the quiet charge.

    The pump and the replica amplifier leave a tail of a few cycles after each step, so the quiet charge
    per cycle is fitted by least squares together with a response of SPACING cycles to leading and to
    lagging steps, rather than read from cycles that are taken to be quiet.
    """
    if len(starts) < 2 or any(np.diff(starts) < SPACING):
        raise BenchError("the steps are fewer than two or closer than SPACING cycles")
    offset, _, _ = response_fit(charges, errors, SPACING)
    curve = []
    for start in starts:
        window = charges[start:start + SPACING]
        if len(window) < SPACING:
            raise BenchError(f"step at cycle {start} has only {len(window)} cycles after it")
        curve.append((float(errors[start]), float(np.sum(window) - SPACING * offset)))
    return offset, sorted(curve)


def full_curve(charges, errors, starts):
    """Charge of each step with its fitted response beyond SPACING cycles added, and the fitted late
    charge of the steps before it taken out of its window. The response is fitted over twice SPACING
    cycles, which only a schedule whose neighbouring steps differ in size can resolve."""
    offset, lead, lag = response_fit(charges, errors, 2 * SPACING)
    late = np.zeros(len(charges) + 2 * SPACING)
    curve = []
    for start in starts:
        error = errors[start]
        response = lead if error > 0 else lag
        window = charges[start:start + SPACING]
        if len(window) < SPACING:
            raise BenchError(f"step at cycle {start} has only {len(window)} cycles after it")
        own_late = np.sum(response[SPACING:]) * error
        curve.append((float(error), float(np.sum(window - offset - late[start:start + SPACING]) + own_late)))
        late[start + SPACING:start + 2 * SPACING] += response[SPACING:] * error
    return offset, sorted(curve)


def order_split(curve, steps):
    """How much larger a step's charge reads, beyond the straight line of its side and in the sense of its
    sign, when the step before it had the same sign than when it had the other. Charge that leaks from one
    step's window into the next shows up here."""
    charges = dict(curve)
    errors = np.array([step for step in steps if step != 0])
    if len(errors) != len(set(errors)) or any(error not in charges for error in errors):
        raise BenchError("the curve does not hold each step of the list once")
    values = np.array([charges[error] for error in errors])
    residuals = np.zeros(len(errors))
    for side in (errors > 0, errors < 0):
        slope, intercept = np.polyfit(errors[side], values[side], 1)
        residuals[side] = np.sign(errors[side]) * (values[side] - slope * errors[side] - intercept)
    same = np.sign(errors[1:]) == np.sign(errors[:-1])
    if same.all() or not same.any():
        raise BenchError("the step list has no sign change or no repeated sign")
    return float(np.mean(residuals[1:][same]) - np.mean(residuals[1:][~same]))


def tail_share(charges, errors):
    """Charge that a step leaves beyond its own SPACING cycles, in % of the charge within them, for
    the worse of a leading and a lagging step. The response is fitted over twice SPACING cycles,
    which only a schedule whose neighbouring steps differ in size can resolve."""
    _, lead, lag = response_fit(charges, errors, 2 * SPACING)
    shares = [np.sum(side[SPACING:]) / np.sum(side[:SPACING]) for side in (lead, lag)]
    return 100 * max(shares, key=abs)


def curve_figures(curve):
    """Effective current, kink between the lead and lag slopes, largest departure from the line, and
    the step across zero between straight lines fitted to each side near zero."""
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
            "nonlinearity_pct": 100 * departure / (slope * np.max(np.abs(errors))),
            "zero_step_fc": 1e15 * (zero_intercept(errors[lead], charges[lead])
                                    - zero_intercept(errors[lag], charges[lag]))}


def zero_intercept(errors, charges):
    """Charge at zero phase of a line through one side's points within NEAR_ZERO, or its two innermost."""
    order = np.argsort(np.abs(errors))
    count = max(2, int(np.sum(np.abs(errors) <= NEAR_ZERO)))
    _, intercept = np.polyfit(errors[order[:count]], charges[order[:count]], 1)
    return intercept


# RUN
def run(corner, vctrl, folder, steps, probes=()):
    """Charge of each reference cycle at one vctrl point for a step list, its schedule, and the CPU
    seconds of its run. The probes are saved after the current in vctrl_*/charge.txt."""
    errors, starts = schedule(steps)
    run_folder = folder / f"vctrl_{vctrl:.3f}"
    run_folder.mkdir(exist_ok=True)
    _, seconds = ngspice_klu("run", deck(corner, vctrl, errors, probes), run_folder)
    # The time step falls below the file's 1e-17 s resolution at some pump edges, so a time may repeat. The
    # nominal list at tt (schematic) repeated 19 times at each of the three vctrl points.
    wave = read_wave(run_folder / "charge.txt", 2 + len(probes), repeats=True)
    # The probe current flows from the pump into the filter.
    return window_charges(wave[:, 0], wave[:, 1], cycle_bounds(len(errors))), errors, starts, seconds


def main():
    # The fine list takes about 30 CPU-minutes a vctrl point at tt, past the bench's time limit.
    fine = os.environ.get("WURTX_PUMP_CHARGE") == "fine"
    rows, full_rows, seconds = [], [], 0.0
    try:
        folder, corner = corner_setup()
        vmid = corner["vdd"] / 2
        for vctrl in (vmid - WINDOW, vmid, vmid + WINDOW):
            charges, errors, starts, used = run(corner, vctrl, folder, fine_steps() if fine else STEPS)
            seconds += used
            offset, curve = charge_curve(charges, errors, starts)
            found = curve_figures(curve)
            print(f"charge_gain_ua = {found['gain_ua']:.2f}")
            print(f"charge_kink_pct = {found['kink_pct']:.3f}")
            print(f"charge_nonlinearity_pct = {found['nonlinearity_pct']:.3f}")
            print(f"charge_zero_step_fc = {found['zero_step_fc']:.3f}")
            print(f"charge_offset_fc = {offset * 1e15:.3f}")
            rows += [(vctrl, error * 1e9, charge * 1e15) for error, charge in curve]
            if fine:
                print(f"charge_tail_pct = {tail_share(charges, errors):.3f}")
                print(f"charge_order_split_fc = {order_split(curve, fine_steps()) * 1e15:.3f}")
                offset, curve = full_curve(charges, errors, starts)
                found = curve_figures(curve)
                print(f"charge_full_gain_ua = {found['gain_ua']:.2f}")
                print(f"charge_full_kink_pct = {found['kink_pct']:.3f}")
                print(f"charge_full_nonlinearity_pct = {found['nonlinearity_pct']:.3f}")
                print(f"charge_full_zero_step_fc = {found['zero_step_fc']:.3f}")
                print(f"charge_full_order_split_fc = {order_split(curve, fine_steps()) * 1e15:.3f}")
                full_rows += [(vctrl, error * 1e9, charge * 1e15) for error, charge in curve]
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: pump_charge bench: {error}")
        return 1
    print(f"cpu_minutes = {seconds / 60:.2f}")
    for name, table in (("charge_curve.csv", rows), ("charge_curve_full.csv", full_rows)):
        if table:
            np.savetxt(folder / name, table, delimiter=",", header="vctrl_v,phase_error_ns,charge_fc", comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
