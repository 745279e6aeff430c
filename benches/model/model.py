#!/usr/bin/env python3
"""Block measurements at one corner, the linear loop's bandwidth and peaking, and the real-number model's scenarios."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = str(Path(__file__).resolve().parent)
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "pump_charge"))
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import pump_charge  # noqa: E402
from loop import (FREF, KICK, SERIALIZER, BenchError, header, measured, ngspice, ngspice_klu,  # noqa: E402
                  point_runs, pump_core)
from measure import corner_setup, read_wave  # noqa: E402
from solver import without_klu  # noqa: E402

# This folder holds model.py, which hides the package model from any later import while the folder is on
# the path, so it is there only while its own modules load.
sys.path.insert(0, HERE)
from loop_response import LoopError, response_figures, worst_cases  # noqa: E402
from parameters import (TABLE_POINTS, ParameterError, band_tables, corrected_tables, end_slopes,  # noqa: E402
                        fit_bands, fit_error_hz, lock_point, measured_end_slopes, model_curve, nearest_band,
                        parameter_text, pump_slopes, slope_difference, slope_differences)
sys.path.remove(HERE)

WINDOW = 0.2                          # vctrl window about vmid
OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)
MIDDLE_BAND, END_BANDS, CHECK_BANDS = 16, (0, 31), (8, 24)
# Counting starts at the sixth rise, about 1.7 ns after the kick, once the swing has settled. The frequency
# then drifts by under 100 ppm over 100 ns. At 2.7 GHz the last rise comes by 5.1 ns.
FIRST_RISE, PERIODS, OSCILLATOR_STOP = 6, 8, 5.4e-9
# Time steps a cycle of the oscillator's frequency runs. At 50, Kvco over 50 mV at the window's low end read 2 to 3%
# high and scattered by 2% with the window read; at 100 it held within 0.3% from 2 ns to 37 ns after the kick (band
# 18 and 20 at ff_cold).
OSCILLATOR_STEPS = 100
NOMINAL_N, N_RANGE = 31.25, (30.5, 32.0)
N_CASES = tuple(np.linspace(*N_RANGE, 7).tolist())
# The model interpolates a band table linearly, so its Kvco at a window end is the slope of the table's
# end segment. Every band that the loop's cases take is measured over that same 50 mV segment at both
# ends and corrects the tables. With a band's own points left out, its table's end slope may differ from
# the measured one by END_SLOPE_LIMIT of it.
END_SPAN = 2 * WINDOW / (TABLE_POINTS - 1)
END_SLOPE_LIMIT = 0.02
END_ROUNDS = 3                        # end-slope decks before every case band has been measured
# The leading step comes first at the window ends, and its late charge falls in the lagging step's
# cycles as it does in the vmid curve's order.
END_STEPS = (0.25e-9, -0.25e-9)
# Kvco at each case's lock point, over +/- this about it on the transistor oscillator. The tables' 50 mV segments
# and their interpolation miss the slope's peak near vmid.
LOCK_SPAN = 0.025
# The pump acts once a reference period, which the linear loop takes as half a period of delay.
SAMPLING_DELAY = 0.5 / FREF
AC_FREQUENCY = 1e6
SCENARIOS = {"lock_time": ("lock_time_us",), "monitor": ("monitor_missed", "monitor_false_flags"),
             "frac_spur": ("frac_spur_dbc",)}
PARAMETER_FILE = "model_params.txt"
RESET_PROBES = ("v(up)", "v(dn)")
# The oscillator's sources make about a tenth of the jitter estimate's variance at tt, so the budget
# here takes the fewest kicks and bias points that it accepts. Against 20 kicks and 16 bias points the
# estimate moved by 1.2%.
NOISE_KICKS, NOISE_PHASES = 8, 8


# OSCILLATOR
def clock_circuit(vforce):
    """The oscillator loaded as in the top, with vctrl and the band bits forced, as the loop bench measures it."""
    return [
        "vsup vdd 0 {vdd}",
        f".param vforce={vforce:.6f} bit0=0 bit1=0 bit2=0 bit3=0 bit4=0",
        *[f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in range(5)],
        "vforce vctrl 0 dc {vforce} ac 1",
        "xbias vdd 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xclock tank_p tank_n vctrl b0 b1 b2 b3 b4 vdd out_p out_n half_p half_n mon_out",
        "+ ibias_vco ibias_div ibias_out ibias_mon vdd 0 wurtx_clock",
        "xcell1 half_p half_n 0 vdd cell1_p cell1_n mod1 ibias_div vdd 0 div23_cml",
        "xconvert cell1_p cell1_n cell1 ibias_div vdd 0 cml2cmos",
        *SERIALIZER,
    ]


def oscillator(corner, points, folder, name="oscillator"):
    """Frequency of each (band, vctrl) point from a short kicked run. Once a deck has failed under KLU in folder,
    the later ones go straight to the default solver: at ss_hot every oscillator deck failed under KLU, and each
    failed run took 80 to 204 s before it stopped."""
    time_step = 1 / (NOMINAL_N * FREF * OSCILLATOR_STEPS)
    control = ["set noaskquit", *point_runs(corner, points, f"{OSCILLATOR_STOP:.4e}", FIRST_RISE, PERIODS, time_step)]
    body = "\n".join([
        header(corner), *clock_circuit(corner["vdd"] / 2), KICK,
        ".option klu",
        ".control", *control, ".endc", ".end", "",
    ])
    if any(folder.glob("*_sparse.sp")):
        text, seconds = ngspice(f"{name}_sparse", without_klu(body), folder)
    else:
        text, seconds = ngspice_klu(name, body, folder)
    hertz = [measured(text, f"f{index}") for index in range(len(points))]
    for (band, vctrl), value in zip(points, hertz):
        if not 2e9 < value < 5e9:
            raise BenchError(f"band {band} at {vctrl:.3f} V reads {value:g} Hz")
    return hertz, seconds


def oscillator_plan(vmid):
    """The middle band across the window, the end bands at the window ends, and two check bands at vmid."""
    points = [(MIDDLE_BAND, vmid + offset) for offset in OFFSETS]
    points += [(band, vmid + offset) for band in END_BANDS for offset in (-WINDOW, WINDOW)]
    points += [(band, vmid) for band in CHECK_BANDS]
    return points


def band_fit(points, hertz, vmid):
    """Fit from the middle and end bands checked against the check bands, then the fit of every point."""
    rows = [(band, vctrl, value) for (band, vctrl), value in zip(points, hertz)]
    fitted = [row for row in rows if row[0] not in CHECK_BANDS]
    checked = [row for row in rows if row[0] in CHECK_BANDS]
    held_out = fit_error_hz(fit_bands(fitted, vmid, WINDOW), checked, vmid, WINDOW)
    coefficients = fit_bands(rows, vmid, WINDOW)
    return coefficients, held_out, fit_error_hz(coefficients, rows, vmid, WINDOW)


# END SLOPES
def case_bands(tables, vmid):
    """The band that each N of the loop's cases takes at vmid."""
    return {n: nearest_band(tables, n * FREF, vmid) for n in N_CASES}


def end_plan(bands, vmid):
    """Each band at both window ends and one end segment inside them."""
    offsets = (-WINDOW, -WINDOW + END_SPAN, WINDOW - END_SPAN, WINDOW)
    return [(band, vmid + offset) for band in sorted(set(bands)) for offset in offsets]


def end_check(tables, points, hertz, vmid):
    """Measured end slopes, low end then high end, of each band in points, the end slopes of the same
    band in tables, and the latter's differences from the measured as fractions."""
    if len(points) != len(hertz):
        raise BenchError(f"{len(hertz)} frequencies for {len(points)} oscillator points")
    checked = {}
    for band in sorted({band for band, _ in points}):
        if band not in tables:
            raise BenchError(f"band {band} has no table")
        rows = [(vctrl, value) for (each, vctrl), value in zip(points, hertz) if each == band]
        measured = measured_end_slopes(rows, vmid, WINDOW, END_SPAN)
        fitted = end_slopes(tables[band])
        checked[band] = {"measured": measured, "fitted": fitted, "differences": slope_differences(fitted, measured)}
    return checked


def end_points(points, hertz, vmid):
    """{band: {vctrl offset: frequency}} of the end-slope decks' points."""
    if len(points) != len(hertz):
        raise BenchError(f"{len(hertz)} frequencies for {len(points)} oscillator points")
    found = {}
    for (band, vctrl), value in zip(points, hertz):
        offset = round(vctrl - vmid, 6)
        if offset in found.setdefault(band, {}):
            raise BenchError(f"band {band} was measured twice at {vctrl:.3f} V")
        found[band][offset] = value
    return found


def measure_case_bands(corner, coefficients, tables, folder):
    """Measures the window ends of every band that the loop's cases take, and corrects the tables by them.

    The corrected tables can move a case to a band not measured yet, which the next deck measures.
    Returns the case bands, the corrected tables, the end points, their frequencies and the CPU seconds.
    """
    vmid = corner["vdd"] / 2
    ends, end_hertz, end_seconds = [], [], 0.0
    for round_index in range(END_ROUNDS + 1):
        bands = case_bands(tables, vmid)
        wanted = sorted(set(bands.values()) - {band for band, _ in ends})
        if not wanted:
            return bands, tables, ends, end_hertz, end_seconds
        if round_index == END_ROUNDS:
            break
        plan = end_plan(wanted, vmid)
        hertz, seconds = oscillator(corner, plan, folder, f"end_slopes{round_index or ''}")
        ends, end_hertz, end_seconds = ends + plan, end_hertz + hertz, end_seconds + seconds
        try:
            tables = corrected_tables(coefficients, vmid, WINDOW, end_points(ends, end_hertz, vmid))
        except ParameterError as error:
            raise BenchError(f"band tables: {error}") from None
    raise BenchError(f"the loop's cases still take unmeasured bands {wanted} after {END_ROUNDS} end-slope decks")


def lock_plan(tables, vmid):
    """(N, band, vctrl) of each case whose band, the one nearest its target at vmid, reaches the target."""
    plan = []
    for n in N_CASES:
        band = nearest_band(tables, n * FREF, vmid)
        try:
            vctrl, _ = lock_point(tables[band], n * FREF)
        except ParameterError:
            continue
        plan.append((n, band, vctrl))
    return plan


def lock_slopes(corner, tables, folder):
    """Kvco at each case's lock point from oscillator points LOCK_SPAN either side of it. Returns {N: Kvco} and the
    CPU seconds."""
    plan = lock_plan(tables, corner["vdd"] / 2)
    if not plan:
        raise BenchError("no case's band reaches its target")
    points = [(band, vctrl + side * LOCK_SPAN) for _, band, vctrl in plan for side in (-1, 1)]
    hertz, seconds = oscillator(corner, points, folder, "lock_slopes")
    slopes = {n: (hertz[2 * index + 1] - hertz[2 * index]) / (2 * LOCK_SPAN) for index, (n, _, _) in enumerate(plan)}
    for n, slope in slopes.items():
        if slope <= 0:
            raise BenchError(f"the oscillator does not rise with vctrl at the lock point of N {n:g}")
    return slopes, seconds


def held_out_tables(coefficients, vmid, measured):
    """Each measured band's table from the fit corrected by the other measured bands alone."""
    if len(measured) < 2:
        raise BenchError("a band can be held out only with at least two measured bands")
    try:
        return {band: corrected_tables(coefficients, vmid, WINDOW,
                                       {other: points for other, points in measured.items() if other != band})[band]
                for band in measured}
    except ParameterError as error:
        raise BenchError(f"band tables: {error}") from None


def largest_difference(checked):
    """(band, end, difference) of the table end slope furthest from its measured one."""
    rows = [(band, end, item["differences"][index]) for band, item in checked.items()
            for index, end in enumerate(("low", "high"))]
    if not rows:
        raise BenchError("no measured end slopes")
    return max(rows, key=lambda row: abs(row[2]))


def end_failures(checked, limit=END_SLOPE_LIMIT):
    """A message for each table end slope that differs from the measured one by more than limit."""
    failures = []
    for band, item in checked.items():
        for index, end in enumerate(("low", "high")):
            difference = item["differences"][index]
            if abs(difference) > limit:
                failures.append(f"band {band}: its table without its own points gives a Kvco at the window {end} "
                                f"end of {item['fitted'][index] / 1e6:.2f} MHz/V, which differs by {difference * 100:.2f}% from "
                                f"the measured {item['measured'][index] / 1e6:.2f} MHz/V (limit {limit * 100:g}%)")
    return failures


def label(n):
    return f"n{n:g}".replace(".", "p")


# PASSIVES
def subcircuit_lines(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in {netlist}")
    lines = [line.split("$")[0].strip() for line in found.group(1).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def filter_elements(netlist):
    """Instances of the loop filter and the wire loads on its two ports, as (name, kind, terminals other than
    vss, model and parameters)."""
    lines = subcircuit_lines(netlist, "loopfilter")
    wires = {"cp_out": "in", "vctrl": "out", "0": "vss"}
    for line in pump_core("0"):
        words = line.split()
        if words and words[0] in ("xw_cp_out", "xw_vctrl"):
            lines.append(" ".join([words[0], *(wires[word] for word in words[1:3]), *words[3:]]))
    elements = []
    for line in lines:
        words = line.split()
        settings = [index for index, word in enumerate(words) if "=" in word]
        model_index = (settings[0] if settings else len(words)) - 1
        model, nodes = words[model_index], words[1:model_index]
        kind = {"cap_cmim": "c", "cparasitic": "c", "rppd": "r"}.get(model)
        if kind is None or not words[0].lower().startswith("x"):
            raise BenchError(f"loop filter element {words[0]} ({model}) is neither rppd nor a capacitor")
        terminals = [node for node in nodes[:2] if node != "vss"]
        elements.append((words[0], kind, terminals, " ".join(words[model_index:])))
    return elements


def filter_values(elements, values):
    """C1, R2, C2, R3 and C3 from the elements' measured values, by where each element sits."""
    found = dict.fromkeys(("c1", "r2", "c2", "r3", "c3"), 0.0)
    inner = {node for _, _, terminals, _ in elements for node in terminals} - {"in", "out"}
    if len(inner) != 1:
        raise BenchError(f"the loop filter has internal nodes {sorted(inner)}, not one")
    for name, kind, terminals, _ in elements:
        where = tuple(sorted(terminals))
        key = {("c", ("in",)): "c1", ("c", ("out",)): "c3", ("c", tuple(inner)): "c2",
               ("r", ("in", "out")): "r3", ("r", tuple(sorted(("in", *inner)))): "r2"}.get((kind, where))
        if key is None:
            raise BenchError(f"loop filter element {name} sits between {terminals}, outside the plan's topology")
        if key in ("r2", "r3") and found[key]:
            raise BenchError(f"the loop filter has a second {key.upper()}")
        found[key] += values[name]
    missing = [key for key, value in found.items() if value <= 0]
    if missing:
        raise BenchError(f"the loop filter lacks {', '.join(missing)}")
    return found


def passives(corner, folder):
    """Each loop filter element alone at the corner, and the varactor load on vctrl with the tank at rest,
    at vmid (cvar) and at the window ends (cvar_low, cvar_high)."""
    elements = filter_elements(corner["netlist"])
    circuit = []
    for name, kind, terminals, rest in elements:
        pins = [f"{name}_a", "0", "0"] if kind == "r" else [f"{name}_a", "0"]
        circuit += [f"v_{name} {name}_a 0 dc {1 if kind == 'r' else 0} ac 1", f"{name} {' '.join(pins)} {rest}"]
    control = ["set noaskquit", "op"]
    control += [f"let value_{name} = 1/abs(i(v_{name}))" for name, kind, _, _ in elements if kind == "r"]
    control += [f"print value_{name}" for name, kind, _, _ in elements if kind == "r"]
    control += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    control += [f"let value_{name} = abs(imag(i(v_{name})))/(2*pi*{AC_FREQUENCY:g})"
                for name, kind, _, _ in elements if kind == "c"]
    control += [f"print value_{name}" for name, kind, _, _ in elements if kind == "c"]
    control += [f"let cvar = abs(imag(i(vforce)))/(2*pi*{AC_FREQUENCY:g})", "print cvar"]
    vmid = corner["vdd"] / 2
    for end, vctrl in (("low", vmid - WINDOW), ("high", vmid + WINDOW)):
        control += [f"alter vforce dc={vctrl:.6f}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let cvar_{end} = abs(imag(i(vforce)))/(2*pi*{AC_FREQUENCY:g})", f"print cvar_{end}"]
    body = "\n".join([header(corner), *clock_circuit(corner["vdd"] / 2), *circuit,
                      ".control", *control, ".endc", ".end", ""])
    text, seconds = ngspice("passives", body, folder)
    values = {name: measured(text, f"value_{name}") for name, _, _, _ in elements}
    found = filter_values(elements, values)
    for key in ("cvar", "cvar_low", "cvar_high"):
        found[key] = measured(text, key)
        if found[key] <= 0:
            raise BenchError(f"the varactor load {key} reads {found[key]:g} F")
    return found, seconds


# PUMP
def pump_curve(corner, vctrl, steps, folder, probes=()):
    """Charge against phase error at one vctrl point from the pump_charge deck, as the model takes it."""
    charges, errors, starts, seconds = pump_charge.run(corner, vctrl, folder, steps, probes)
    offset, curve = pump_charge.charge_curve(charges, errors, starts)
    return model_curve(offset, curve, pump_charge.DIV_SKEW), seconds


def reset_time(corner, vctrl, folder):
    """Time per cycle that both pump switch controls are high over the quiet cycles of the curve's run
    at vctrl, after the first, where the divider edges trail the reference edges by the 1 ps skew."""
    noise_budget = noise_module()
    wave = read_wave(folder / f"vctrl_{vctrl:.3f}" / "charge.txt", 2 + len(RESET_PROBES), repeats=True)
    start = pump_charge.START + pump_charge.PERIOD - 2e-9
    stop = pump_charge.START + pump_charge.QUIET * pump_charge.PERIOD - 2e-9
    try:
        return noise_budget.both_on_time(wave[:, 0], wave[:, 2], wave[:, 3], corner["vdd"] / 2, start, stop,
                                         pump_charge.PERIOD)
    except noise_budget.NoiseError as error:
        raise BenchError(f"PFD reset time: {error}") from None


# LINEAR LOOP
def loop_cases(tables, gains, filter_found, vmid, loads, end_kvco, lock_kvco):
    """Bandwidth and peaking over N across the range, at the lock point and at both window ends.

    Each N takes the band nearest its target at vmid. The window ends take their own pump gain and
    varactor load, and the Kvco measured at that end (end_kvco, low and high by band). The lock point
    takes the Kvco measured there (lock_kvco by N), and the pump gain and varactor load interpolated in
    vctrl between the three points.
    """
    missing = [where for where in ("low", "mid", "high") if where not in gains or where not in loads]
    if missing:
        raise LoopError(f"no pump gain or varactor load at {', '.join(missing)}")
    volts = [vmid - WINDOW, vmid, vmid + WINDOW]
    cases = []
    for n in N_CASES:
        band = nearest_band(tables, n * FREF, vmid)
        if band not in end_kvco:
            raise LoopError(f"band {band}, which N {n:.2f} takes, has no measured end slopes")
        low_kvco, high_kvco = end_kvco[band]
        points = [("low", low_kvco, gains["low"], loads["low"]), ("high", high_kvco, gains["high"], loads["high"])]
        try:
            vctrl, _ = lock_point(tables[band], n * FREF)
        except ParameterError:
            vctrl = None
        if vctrl is not None:
            if n not in lock_kvco:
                raise LoopError(f"the lock point of N {n:.2f} has no measured Kvco")
            kvco = lock_kvco[n]
            gain = float(np.interp(vctrl, volts, [gains["low"], gains["mid"], gains["high"]]))
            load = float(np.interp(vctrl, volts, [loads["low"], loads["mid"], loads["high"]]))
            points.append(("lock", kvco, gain, load))
        for where, kvco, gain, load in points:
            bandwidth, peaking = response_figures(gain, kvco, float(n), dict(filter_found, cvar=load),
                                                  SAMPLING_DELAY)
            cases.append({"n": float(n), "band": band, "end": where, "kvco": kvco, "gain": gain, "cvar": load,
                          "bandwidth_hz": bandwidth, "peaking_db": peaking})
    return cases


def describe(case):
    where = "lock point" if case["end"] == "lock" else f"window {case['end']} end"
    return (f"N {case['n']:.2f}, band {case['band']}, {where}, Kvco {case['kvco'] / 1e6:.2f} MHz/V, "
            f"pump {case['gain'] * 1e6:.2f} uA, Cvar {case['cvar'] * 1e12:.3f} pF: "
            f"{case['bandwidth_hz'] / 1e6:.4f} MHz, {case['peaking_db']:.3f} dB")


# MODEL AND NOISE BUDGET
def run_model(scenario, parameter_file, folder, options=()):
    """One scenario of the real-number model; returns its log text."""
    script = ROOT / "model" / "run_model.py"
    if not script.exists():
        raise BenchError(f"{script.relative_to(ROOT)} is missing, so the model's {scenario} scenario cannot run")
    run_folder = folder / f"model_{scenario}"
    run_folder.mkdir(exist_ok=True)
    with open(run_folder / "run_model.log", "w") as stream:
        done = subprocess.run([sys.executable, str(script), scenario, "--params", str(parameter_file),
                               "--folder", str(run_folder), *options], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=stream, stdin=subprocess.DEVNULL, text=True)
        stream.write(done.stdout)
    if done.returncode:
        raise BenchError(f"the model's {scenario} scenario failed (exit {done.returncode}); "
                         f"see {run_folder}/run_model.log")
    return done.stdout


def noise_module():
    if not (ROOT / "model" / "noise_budget.py").exists():
        raise BenchError("model/noise_budget.py is missing, so there is no jitter estimate")
    # Run as a script, this folder is first on the path and hides the package model.
    sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if str(Path(entry or ".").resolve()) != HERE]
    from model import noise_budget
    return noise_budget


def jitter(folder, loop):
    """Integrated jitter from the noise budget, an estimate from simulated sensitivities and device noise."""
    result = noise_module().estimate(dict(os.environ), folder, loop, NOISE_KICKS, NOISE_PHASES)
    return float(result["jitter_rms_ps"]), result


# BENCH
def oscillator_runs(corner, vmid, folder):
    """Band fit, the case bands' end slopes checked with each band held out, and the lock points' Kvco, all from
    the transistor oscillator. Returns the tables, the check, its failures, the Kvco by N and the CPU seconds of
    the three stages."""
    points = oscillator_plan(vmid)
    hertz, oscillator_seconds = oscillator(corner, points, folder)
    coefficients, held_out, residual = band_fit(points, hertz, vmid)
    tables = band_tables(coefficients, vmid, WINDOW)
    print(f"band_fit_error_mhz = {held_out / 1e6:.3f}")
    print(f"band_fit_residual_mhz = {residual / 1e6:.3f}")
    print(f"band0_vmid_ghz = {tables[0][len(tables[0]) // 2][1] / 1e9:.4f}")
    print(f"band31_vmid_ghz = {tables[31][len(tables[31]) // 2][1] / 1e9:.4f}")

    bands, tables, ends, end_hertz, end_seconds = measure_case_bands(corner, coefficients, tables, folder)
    checked = end_check(held_out_tables(coefficients, vmid, end_points(ends, end_hertz, vmid)), ends, end_hertz, vmid)
    for n, band in bands.items():
        print(f"end_band_{label(n)} = {band}")
        for index, end in enumerate(("low", "high")):
            print(f"kvco_end_{label(n)}_{end}_mhz_per_v = {checked[band]['measured'][index] / 1e6:.2f}")
            print(f"kvco_held_out_{label(n)}_{end}_mhz_per_v = {checked[band]['fitted'][index] / 1e6:.2f}")
            print(f"end_slope_fit_error_{label(n)}_{end}_pct = {checked[band]['differences'][index] * 100:.2f}")
    band, end, difference = largest_difference(checked)
    print(f"Largest difference of a held-out band's table end slope from the measured one: band {band}, "
          f"window {end} end")
    print(f"end_slope_fit_error_pct = {difference * 100:.2f}")
    failures = end_failures(checked)

    lock_kvco, lock_seconds = lock_slopes(corner, tables, folder)
    for n, value in lock_kvco.items():
        print(f"kvco_lock_{label(n)}_mhz_per_v = {value / 1e6:.2f}")
    return tables, checked, failures, lock_kvco, (oscillator_seconds, end_seconds, lock_seconds)


def pump_runs(corner, vmid, folder):
    """The filter and varactor load, the pump's charge curves at vmid and the window ends, and the PFD's reset
    time. Returns them and the CPU seconds of the filter and pump runs. Its figures print once it has ended, since
    it runs beside the oscillator's stages."""
    filter_found, passive_seconds = passives(corner, folder)
    runs = {"mid": pump_curve(corner, vmid, pump_charge.STEPS, folder, RESET_PROBES),
            "low": pump_curve(corner, vmid - WINDOW, END_STEPS, folder),
            "high": pump_curve(corner, vmid + WINDOW, END_STEPS, folder)}
    curves = {where: curve for where, (curve, _) in runs.items()}
    pump_seconds = sum(seconds for _, seconds in runs.values())
    reset = reset_time(corner, vmid, folder)
    return filter_found, curves, reset, (passive_seconds, pump_seconds)


def measure(corner, folder):
    """Block figures, parameter file and the linear loop's figures; returns what the model steps need and
    the failures that leave the figures readable."""
    vmid = corner["vdd"] / 2

    # The filter, pump and reset runs need nothing from the oscillator's, so they run beside them.
    with ThreadPoolExecutor(max_workers=1) as pool:
        pump_part = pool.submit(pump_runs, corner, vmid, folder)
        tables, checked, failures, lock_kvco, oscillator_cpu = oscillator_runs(corner, vmid, folder)
        filter_found, curves, reset, pump_cpu = pump_part.result()
    oscillator_seconds, end_seconds, lock_seconds = oscillator_cpu
    passive_seconds, pump_seconds = pump_cpu
    for key in ("c1", "c2", "c3", "cvar", "cvar_low", "cvar_high"):
        print(f"{key}_pf = {filter_found[key] * 1e12:.4f}")
    for key in ("r2", "r3"):
        print(f"{key}_kohm = {filter_found[key] / 1e3:.4f}")
    print(f"Simulation CPU: oscillator {oscillator_seconds / 60:.2f} min, end slopes {end_seconds / 60:.2f} min, "
          f"lock slopes {lock_seconds / 60:.2f} min, passives {passive_seconds / 60:.2f} min, "
          f"pump {pump_seconds / 60:.2f} min")
    slopes = {where: pump_slopes(curve, pump_charge.DIV_SKEW) for where, curve in curves.items()}
    gains = {where: slope["across"] for where, slope in slopes.items()}
    for where in ("low", "mid", "high"):
        print(f"pump_gain_{where}_ua = {gains[where] * 1e6:.2f}")
        print(f"pump_lag_slope_{where}_ua = {slopes[where]['lag'] * 1e6:.2f}")
        print(f"pump_lead_slope_{where}_ua = {slopes[where]['lead'] * 1e6:.2f}")
        print(f"pump_slope_difference_pct = {slope_difference(slopes[where]):.2f}")
    print(f"pfd_reset_ps = {reset * 1e12:.1f}")

    lock_band = nearest_band(tables, NOMINAL_N * FREF, vmid)
    vctrl, _ = lock_point(tables[lock_band], NOMINAL_N * FREF)
    if NOMINAL_N not in lock_kvco:
        raise BenchError(f"the lock point of N {NOMINAL_N:g} has no measured Kvco")
    kvco = lock_kvco[NOMINAL_N]
    low_kvco, high_kvco = end_slopes(tables[lock_band])
    print(f"lock_band = {lock_band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_window_low_mhz_per_v = {low_kvco / 1e6:.2f}")
    print(f"kvco_window_high_mhz_per_v = {high_kvco / 1e6:.2f}")

    parameter_file = folder / PARAMETER_FILE
    parameter_file.write_text(parameter_text(corner["vdd"], vmid, WINDOW, FREF, filter_found, curves["mid"], tables))

    loads = {where: filter_found[key] for where, key in (("low", "cvar_low"), ("mid", "cvar"), ("high", "cvar_high"))}
    end_kvco = {band: item["measured"] for band, item in checked.items()}
    worst = worst_cases(loop_cases(tables, gains, filter_found, vmid, loads, end_kvco, lock_kvco))
    print(f"Lowest bandwidth (linear loop from the measured parameters): {describe(worst['lowest'])}")
    print(f"Highest bandwidth (linear loop from the measured parameters): {describe(worst['highest'])}")
    print(f"Highest peaking (linear loop from the measured parameters): {describe(worst['peaking'])}")
    print(f"bandwidth_mhz = {worst['lowest']['bandwidth_hz'] / 1e6:.4f}")
    print(f"bandwidth_mhz = {worst['highest']['bandwidth_hz'] / 1e6:.4f}")
    print(f"peaking_db = {worst['peaking']['peaking_db']:.3f}")

    # The noise budget takes the curve measured at vmid, the nearest to the lock point.
    curve = [(error - pump_charge.DIV_SKEW, charge) for error, charge in curves["mid"]]
    load = float(np.interp(vctrl, [vmid - WINDOW, vmid, vmid + WINDOW], [loads["low"], loads["mid"], loads["high"]]))
    loop = {"n": NOMINAL_N, "fref_hz": FREF, "kvco_hz_per_v": kvco, "charge_curve": curve, "gain_a": gains["mid"],
            "filter": dict(filter_found, cvar=load), "band": lock_band, "vctrl_v": vctrl, "pfd_reset_s": reset}
    return parameter_file, loop, failures


def cpu_minutes():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        folder, corner = corner_setup()
        parameter_file, loop, failures = measure(corner, folder)
    except (BenchError, ParameterError, LoopError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: model bench: {error}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    for failure in failures:
        print(f"Error: model bench: {failure}")
    failed = 1 if failures else 0
    parts = {"blocks": cpu_minutes()}
    for scenario, names in SCENARIOS.items():
        used = cpu_minutes()
        try:
            text = run_model(scenario, parameter_file, folder)
            for name in names:
                print(f"{name} = {measured(text, name):g}")
        except (BenchError, OSError) as error:
            print(f"Error: model bench: {error}")
            failed = 1
        parts[scenario] = cpu_minutes() - used

    used = cpu_minutes()
    try:
        value, result = jitter(folder, loop)
        parts["noise"] = cpu_minutes() - used
        parts["noise simulation"] = result["cpu_minutes"]
        print("Integrated jitter 10 kHz to 50 MHz below is an estimate from simulated sensitivities and device "
              "noise (noise budget), not a measured random jitter")
        print(f"jitter_rms_ps = {value:.3f}")
        print(f"jitter_with_reference_ps = {float(result['jitter_with_reference_ps']):.3f}")
        print(f"reference_jitter_ps = {float(result['reference_jitter_ps']):.3f}")
        print(f"dsm_linear_jitter_ps = {float(result['dsm_linear_jitter_ps']):.3f}")
        print(f"dsm_kink_jitter_ps = {float(result['dsm_kink_jitter_ps']):.3f}")
        for name, source in sorted(result["sources"].items(), key=lambda item: -item[1]["share"]):
            print(f"jitter_{name}_ps = {float(source['jitter_ps']):.3f}")
            print(f"jitter_share_{name}_pct = {float(source['share']) * 100:.1f}")
    except (BenchError, RuntimeError, OSError, ValueError, KeyError, ImportError) as error:
        print(f"Error: model bench: noise budget: {error}")
        failed = 1

    print("CPU by part: " + ", ".join(f"{name} {minutes:.2f} min" for name, minutes in parts.items()))
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
