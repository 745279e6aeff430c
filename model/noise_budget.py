"""Phase noise and random jitter estimate of the WURTX loop from simulated sensitivities and device noise."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import noise_spice  # noqa: E402
from model.noise_spice import NoiseError  # noqa: E402

BOLTZMANN = 1.380649e-23
FREF = 100e6
FRAC_BITS = 20
LOW, HIGH = 10e3, 50e6                  # integration band
OFFSETS = np.geomspace(1e3, 100e6, 201)
SETTLE_CYCLES = 5                       # after a kick, cycles left out of the phase fits
DSM_CYCLES = 2**17
DSM_SKIP = 256                          # cycles after reset left out
WELCH_SEGMENT = 2**14
REFERENCE_FLOOR_DBC = -150.0            # reference profile: white floor
REFERENCE_CLOSE_DBC = -120.0            # and -30 dB a decade from this level at 1 kHz
REFERENCE_CLOSE_HZ = 1e3

OSCILLATOR_SOURCES = ("osc_pair", "osc_clamp", "osc_bias", "osc_tank_loss", "osc_switches", "osc_loads")

# Device name patterns (after the type letter) of each oscillator source, first match wins.
GROUPS = [
    ("osc_clamp", r"^xvco\.xd_"),
    ("osc_pair", r"^xvco\.(xq_p|xq_n|xr_ep|xr_en)\."),
    ("osc_switches", r"^xvco\.xm_(sw|dn|up)\d|^xvco\.xm_(dn|up)_[pn]\d"),
    ("osc_tank_loss", r"^xcoil\.|^xvco\.xv_|^xvco\.xc_(fix|[pn]\d)\."),
    ("osc_bias", r"^xvco\.|^xbias\."),
    ("osc_loads", r"^(xdiv2|xout|xgate_[pn]|xwire_[pn]|xhalf_gate_[pn]|xw_)"),
]

# The coil's loss is in series with its inductance, so its noise near DC circulates through the
# coil and the centre tap instead of charging the tank; only its sidebands at the harmonics count.
SERIES_LOSS = re.compile(r"^xcoil\.")


# SMALL HELPERS
def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise NoiseError(f"{name} is not finite")
    return number


def positive(value, name):
    number = finite(value, name)
    if number <= 0:
        raise NoiseError(f"{name} = {number:g} must be positive")
    return number


def group_of(device):
    """The oscillator source that a device of the frozen decks belongs to."""
    path = device.split(".", 1)[1] if "." in device else device
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise NoiseError(f"device {device} belongs to no oscillator source")


def log_interp(frequency, grid, density):
    """Density at frequency, interpolated on log axes and held at the grid's ends."""
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(density, 1e-300))))


def integrate(frequencies, density, low=LOW, high=HIGH):
    """Integral of a one-sided density over [low, high], trapezoids on a log grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies[0] > low or frequencies[-1] < high:
        raise NoiseError(f"the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter_ps(frequencies, phase_density, carrier):
    """rms jitter in ps of a one-sided phase density (rad^2/Hz) over the integration band."""
    return math.sqrt(integrate(frequencies, phase_density)) / (2 * math.pi * carrier) * 1e12


def dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float) / 2, 1e-300))


def largest(values):
    """Name of the largest entry of a dict of numbers."""
    if not values:
        raise NoiseError("no sources to compare")
    for name, value in values.items():
        finite(value, name)
    return max(values, key=lambda name: values[name])


# IMPULSE SENSITIVITY
def rising_crossings(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    return times[index] - values[index] * (times[index + 1] - times[index]) / (values[index + 1] - values[index])


def kick_response(crossings, kicks, period):
    """Phase jump in seconds of delay at each kick and the kick's phase in cycles after the last rising
    crossing. The crossings on either side, away from the kick's settling, are fitted with one
    quadratic in the cycle count and a step at the kick."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(crossings) < 8 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("too few crossings, or crossings out of order")
    if np.any(np.diff(kicks) <= (SETTLE_CYCLES + 3) * period):
        raise NoiseError("kicks closer than the settling time")
    bounds = np.concatenate([[kicks[0] - 8 * period], kicks, [kicks[-1] + 12 * period]])
    jumps, phases = [], []
    for index, kick in enumerate(kicks):
        before = (crossings > bounds[index] + SETTLE_CYCLES * period * (index > 0)) & (crossings < kick)
        after = (crossings > kick + SETTLE_CYCLES * period) & (crossings < bounds[index + 2])
        if before.sum() < 3 or after.sum() < 3:
            raise NoiseError(f"kick {index} at {kick:g} s has too few clean crossings around it")
        count = np.arange(len(crossings), dtype=float)
        chosen = before | after
        centre = count[chosen].mean()
        design = np.column_stack([np.ones(chosen.sum()), count[chosen] - centre, (count[chosen] - centre) ** 2,
                                  after[chosen].astype(float)])
        fit, *_ = np.linalg.lstsq(design, crossings[chosen], rcond=None)
        last = crossings[before][-1]
        jumps.append(float(fit[3]))
        phases.append(float(((kick - last) / period) % 1.0))
    return np.array(jumps), np.array(phases)


def isf_points(jumps, phases, kick_phase_offset, charge, period):
    """Phase shift per unit charge (rad/C) at each pair of opposite kicks, and the pairs' asymmetry.

    A delay of the crossings is a phase loss. Kicks alternate in sign, so the even ones are positive.
    kick_phase_offset moves the phase from the kick's start to its centre, in cycles.
    """
    if len(jumps) % 2 or len(jumps) < 4:
        raise NoiseError("the kicks must come in pairs, at least two")
    shift = -2 * math.pi * np.asarray(jumps) / period
    plus, minus = shift[0::2] / charge, shift[1::2] / -charge
    theta = (np.angle(np.exp(2j * np.pi * phases[0::2]) + np.exp(2j * np.pi * phases[1::2])) / (2 * np.pi)
             + kick_phase_offset) % 1.0
    sensitivity = (plus + minus) / 2
    asymmetry = float(np.max(np.abs(plus - minus)) / (2 * np.max(np.abs(sensitivity))))
    return theta, sensitivity, asymmetry


def fourier_fit(theta, values, harmonics):
    """Coefficients (a0, a1, b1, ...) of a Fourier series fitted to values at phases theta (cycles)."""
    theta = np.asarray(theta, dtype=float)
    if len(theta) < 2 * harmonics + 1:
        raise NoiseError(f"{len(theta)} points cannot fit {harmonics} harmonics")
    columns = [np.ones_like(theta)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * theta), np.sin(2 * np.pi * order * theta)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(values, dtype=float), rcond=None)
    return fit


def fourier_eval(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    total = np.full_like(theta, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * np.cos(2 * np.pi * order * theta)
        total += coefficients[2 * order] * np.sin(2 * np.pi * order * theta)
    return total


# CYCLOSTATIONARY CONVERSION
def ltv_phase_density(sensitivity, densities, grid, carrier, offsets, baseband=True):
    """One-sided phase density (rad^2/Hz) of one noise source in a free-running oscillator.

    sensitivity holds the phase shift per unit charge at P equally spaced phases, densities the
    source's current density (A/sqrt(Hz)) at those phases over the frequency grid. The product of the
    two is expanded in harmonics: the mean converts noise near DC (flicker included), the n-th
    harmonic converts noise near n times the carrier.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    densities = np.asarray(densities, dtype=float)
    phases = len(sensitivity)
    if densities.shape != (phases, len(grid)):
        raise NoiseError(f"densities of shape {densities.shape} do not match {phases} phases and {len(grid)} frequencies")
    offsets = np.asarray(offsets, dtype=float)
    rate = np.zeros_like(offsets)
    for order in range(1, phases // 2 + 1):
        at_harmonic = np.array([log_interp(order * carrier, grid, row) for row in densities])
        coefficient = np.mean(sensitivity * at_harmonic * np.exp(-2j * np.pi * order * np.arange(phases) / phases))
        rate += (1 if 2 * order == phases else 2) * abs(coefficient) ** 2
    if baseband:
        near_dc = np.array([log_interp(offsets, grid, row) for row in densities])
        rate = rate + np.abs(np.mean(sensitivity[:, None] * near_dc, axis=0)) ** 2
    return rate / (2 * np.pi * offsets) ** 2


# LOOP
def filter_matrix(s, values):
    """Nodal admittance of the filter (nodes: pump output, R2-C2 middle, vctrl) at complex frequency s."""
    c1, r2, c2, r3 = (values[key] for key in ("c1", "r2", "c2", "r3"))
    c3 = values["c3"] + values.get("cvar", 0.0)
    g2, g3 = 1 / r2, 1 / r3
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = s * c1 + g2 + g3
    matrix[:, 0, 1] = matrix[:, 1, 0] = -g2
    matrix[:, 0, 2] = matrix[:, 2, 0] = -g3
    matrix[:, 1, 1] = g2 + s * c2
    matrix[:, 2, 2] = g3 + s * c3
    return matrix


def check_loop(loop):
    """Validated loop values: n, kvco, gain (A per second of phase error), filter and carrier."""
    if not isinstance(loop, dict):
        raise NoiseError("the loop description must be a dict")
    fref = positive(loop.get("fref_hz", FREF), "fref_hz")
    n = positive(loop.get("n"), "n")
    kvco = positive(loop.get("kvco_hz_per_v"), "kvco_hz_per_v")
    values = loop.get("filter")
    if not isinstance(values, dict):
        raise NoiseError("the loop has no filter values")
    checked = {}
    for key in ("c1", "r2", "c2", "r3", "c3"):
        checked[key] = positive(values.get(key), f"filter {key}")
    checked["cvar"] = finite(values.get("cvar", 0.0), "filter cvar")
    if checked["cvar"] < 0:
        raise NoiseError(f"filter cvar = {checked['cvar']:g} is negative")
    if "gain_a" in loop:
        gain = positive(loop["gain_a"], "gain_a")
    elif "pump_a_per_rad" in loop:
        gain = 2 * math.pi * positive(loop["pump_a_per_rad"], "pump_a_per_rad")
    elif loop.get("charge_curve") is not None:
        gain = curve_slope(check_curve(loop["charge_curve"]))
    else:
        raise NoiseError("the loop has neither a pump gain nor a charge curve")
    return {"fref": fref, "n": n, "kvco": kvco, "gain": gain, "filter": checked, "carrier": n * fref}


def loop_transfers(frequencies, loop):
    """Transfers to the output phase: from the oscillator's own phase, from pump current (rad/A), from
    the R2 and R3 noise voltages (rad/V) and from reference or divider phase (rad/rad)."""
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * frequencies
    matrix = filter_matrix(s, loop["filter"])
    r2, r3 = loop["filter"]["r2"], loop["filter"]["r3"]
    # Unit pump current into the first node; a series noise voltage e in R is a current e/R between its ends.
    injections = np.array([[1, 0, 0], [1 / r2, -1 / r2, 0], [1 / r3, 0, -1 / r3]], dtype=complex).T
    solved = np.linalg.solve(matrix, np.broadcast_to(injections, (len(s), 3, 3)))
    impedance, from_r2, from_r3 = solved[:, 2, 0], solved[:, 2, 1], solved[:, 2, 2]
    oscillator = 2 * np.pi * loop["kvco"] / s
    open_loop = loop["gain"] / (2 * np.pi) * impedance * oscillator / loop["n"]
    error = 1 / (1 + open_loop)
    return {"oscillator": error, "pump": impedance * oscillator * error, "r2": from_r2 * oscillator * error,
            "r3": from_r3 * oscillator * error, "reference": loop["n"] * open_loop * error}


# MODULATOR AND PUMP CURVE
def check_curve(curve):
    """The charge curve as sorted arrays (seconds, coulombs); it must rise through zero."""
    try:
        points = np.array(curve, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("the charge curve is not a list of number pairs") from None
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 4 or not np.all(np.isfinite(points)):
        raise NoiseError("the charge curve needs at least four finite (phase error, charge) pairs")
    points = points[np.argsort(points[:, 0])]
    if np.any(np.diff(points[:, 0]) <= 0) or not points[0, 0] < 0 < points[-1, 0]:
        raise NoiseError("the charge curve must span both signs of phase error without repeats")
    if np.any(np.diff(points[:, 1]) <= 0):
        raise NoiseError("the charge curve does not rise with the phase error")
    return points[:, 0], points[:, 1]


def curve_slope(curve):
    errors, charges = curve
    return float(np.polyfit(errors, charges, 1)[0])


def kink_curve(curve):
    """The curve reduced to two lines through zero, one fitted to the leading and one to the lagging
    points, on the same phase errors; it keeps the lead-lag kink and drops the rest of the shape."""
    errors, charges = curve
    lead, lag = errors > 0, errors < 0
    slopes = [np.sum(errors[side] * charges[side]) / np.sum(errors[side] ** 2) for side in (lead, lag)]
    return errors, np.where(lead, slopes[0], slopes[1]) * errors


def curve_charge(curve, errors):
    """Charge at each phase error, linear between the measured points and beyond the ends."""
    known_errors, known_charges = curve
    errors = np.asarray(errors, dtype=float)
    inside = np.interp(errors, known_errors, known_charges)
    low_slope = (known_charges[1] - known_charges[0]) / (known_errors[1] - known_errors[0])
    high_slope = (known_charges[-1] - known_charges[-2]) / (known_errors[-1] - known_errors[-2])
    inside = np.where(errors < known_errors[0], known_charges[0] + low_slope * (errors - known_errors[0]), inside)
    return np.where(errors > known_errors[-1], known_charges[-1] + high_slope * (errors - known_errors[-1]), inside)


def dsm_ratios(n, folder, cycles=DSM_CYCLES):
    """MMD ratio of each reference cycle from rtl/dsm.sv in Icarus at M = n / 2 with dither."""
    half = n / 2
    integer = int(math.floor(half))
    fraction = int(round((half - integer) * 2**FRAC_BITS))
    if fraction == 2**FRAC_BITS:
        integer, fraction = integer + 1, 0
    folder = Path(folder)
    bench = folder / "noise_dsm_tb.sv"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module noise_dsm_tb;",
        "    logic clk = 1'b1;",
        "    logic rst_n = 1'b0;",
        "    logic [4:0] r;",
        "    logic range_error;",
        "    always #5 clk = ~clk;",
        f"    dsm dut (.clk(clk), .rst_n(rst_n), .enable(1'b1), .int_part(5'd{integer}), .frac(20'd{fraction}),",
        "             .dither_en(1'b1), .r(r), .range_error(range_error));",
        "    initial begin",
        "        #12 rst_n = 1'b1;",
        f"        repeat ({cycles}) begin",
        "            @(negedge clk);",
        "            #1 $display(\"%0d %0d\", r, range_error);",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ]))
    program = folder / "noise_dsm_tb.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "noise_dsm_tb", "-o", str(program), str(ROOT / "rtl" / "dsm.sv"),
                        str(bench)], check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        raise NoiseError(f"the modulator run failed: {error}") from None
    rows = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"\d+ [01]", line.strip())]
    if len(rows) != cycles:
        raise NoiseError(f"the modulator printed {len(rows)} ratios, not {cycles}")
    ratios = np.array([int(row[0]) for row in rows], dtype=float)
    if any(row[1] == "1" for row in rows[DSM_SKIP:]):
        raise NoiseError("the modulator left its range")
    return ratios[DSM_SKIP:], integer + fraction / 2**FRAC_BITS


def divider_phase_errors(ratios, mean_ratio, carrier):
    """Divider edge less its ideal time, in seconds, from the ratio sequence; the MMD counts periods of
    the divide-by-2 output.

    The dither adds half an LSB to the mean ratio, a frequency offset that the loop takes up, so the
    straight line through the errors is removed rather than their mean alone.
    """
    errors = np.cumsum(np.asarray(ratios, dtype=float) - mean_ratio) * 2 / carrier
    cycles = np.arange(len(errors))
    return errors - np.polyval(np.polyfit(cycles, errors, 1), cycles)


def folded_errors(errors, curve):
    """Phase errors as the loop sees them through the pump curve: the charge of each cycle over the
    curve's mean slope, after the static offset that brings the mean charge to zero."""
    errors = np.asarray(errors, dtype=float)
    low, high = -np.max(np.abs(errors)) - 1e-9, np.max(np.abs(errors)) + 1e-9
    for _ in range(100):
        middle = (low + high) / 2
        if np.mean(curve_charge(curve, errors + middle)) > 0:
            high = middle
        else:
            low = middle
    offset = (low + high) / 2
    return curve_charge(curve, errors + offset) / curve_slope(curve), offset


def sequence_density(values, rate, segment=WELCH_SEGMENT):
    """One-sided density of a sequence sampled at rate (Welch, Hann, half overlap) and its frequencies."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * segment:
        raise NoiseError(f"{len(values)} samples are too few for segments of {segment}")
    window = np.hanning(segment)
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power /= len(starts)
    density = 2 * power / (rate * np.sum(window**2))
    frequencies = np.fft.rfftfreq(segment, 1 / rate)
    return frequencies[1:-1], density[1:-1]


def smooth_on(offsets, frequencies, density):
    """A periodogram averaged into the bins of a log grid, for plotting and integration."""
    edges = np.sqrt(offsets[:-1] * offsets[1:])
    edges = np.concatenate([[offsets[0] ** 2 / edges[0]], edges, [offsets[-1] ** 2 / edges[-1]]])
    result = np.empty(len(offsets))
    for index in range(len(offsets)):
        inside = (frequencies >= edges[index]) & (frequencies < edges[index + 1])
        result[index] = density[inside].mean() if inside.any() else np.interp(offsets[index], frequencies, density)
    return result


def reference_density(offsets):
    """One-sided phase density of the reference profile (rad^2/Hz at the reference)."""
    single = 10 ** (REFERENCE_FLOOR_DBC / 10) + 10 ** (REFERENCE_CLOSE_DBC / 10) * (REFERENCE_CLOSE_HZ / offsets) ** 3
    return 2 * single


# PUMP
def pump_density(spectra, duties, grid, offsets, white_above=50e6):
    """Output current density (A^2/Hz) of the pump over its on states, weighted by their duties.

    White noise is sampled for a share of each cycle and counts with the duty; noise that is slow against
    the reference stays correlated through the on time and counts with the duty squared.
    """
    total = np.zeros(len(offsets))
    for state, duty in duties.items():
        density = np.asarray(spectra[state], dtype=float) ** 2
        white = float(np.interp(np.log(white_above), np.log(grid), density))
        at_offsets = np.exp(np.interp(np.log(offsets), np.log(grid), np.log(np.maximum(density, 1e-300))))
        total += duty * white + duty**2 * np.maximum(at_offsets - white, 0)
    return total


def pump_duties(errors, reset, fref):
    """Share of each reference cycle with both switches on, only up and only down."""
    errors = np.asarray(errors, dtype=float)
    return {"both": reset * fref, "up": float(np.mean(np.maximum(errors, 0))) * fref,
            "dn": float(np.mean(np.maximum(-errors, 0))) * fref}


# BUDGET
def combine(spectra, carrier, offsets):
    """Shares of integrated variance, jitter and levels at 1 and 10 MHz of each output phase density."""
    variance = {name: integrate(offsets, density) for name, density in spectra.items()}
    total = sum(variance.values())
    if not total > 0:
        raise NoiseError("the sources integrate to no noise")
    sources = {}
    for name, density in spectra.items():
        sources[name] = {"jitter_ps": math.sqrt(variance[name]) / (2 * math.pi * carrier) * 1e12,
                         "share": variance[name] / total,
                         "dbc_1mhz": float(dbc(np.interp(np.log(1e6), np.log(offsets), density))),
                         "dbc_10mhz": float(dbc(np.interp(np.log(10e6), np.log(offsets), density)))}
    return sources, math.sqrt(total) / (2 * math.pi * carrier) * 1e12


def clamp_shares(free_running, offsets):
    """Share of the clamp in the free-running oscillator's phase noise at 1 and 10 MHz offset."""
    shares = {}
    for label, frequency in (("1mhz", 1e6), ("10mhz", 10e6)):
        at = {name: float(np.interp(np.log(frequency), np.log(offsets), density)) for name, density in free_running.items()}
        shares[label] = at["osc_clamp"] / sum(at.values())
        shares[f"largest_{label}"] = largest(at)
    return shares


def corner_from(corner_env):
    try:
        corner = {"name": corner_env["SIGNOFF_CORNER"], "vdd": positive(corner_env["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                  "header": corner_env["SIGNOFF_HEADER"], "netlist": corner_env["SIGNOFF_NETLIST"]}
    except KeyError as missing:
        raise NoiseError(f"the corner environment lacks {missing}") from None
    for key in ("header", "netlist"):
        if not Path(corner[key]).is_file():
            raise NoiseError(f"{corner[key]} does not exist")
    kit = Path(corner_env.get("PDK_ROOT", "/opt/pdk"))
    corner["kit_cells"] = str(kit / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    corner["kelvin"] = noise_spice.corner_temperature(corner["header"])
    return corner


def oscillator_noise(corner, loop, folder, kicks, phases, offsets):
    """Free-running phase density of each oscillator source, and what the kicks showed."""
    band = int(loop.get("band", -1))
    if not 0 <= band <= 31:
        raise NoiseError(f"band {loop.get('band')!r} is not 0 to 31")
    vctrl = finite(loop.get("vctrl_v"), "vctrl_v")
    if not 0 < vctrl < corner["vdd"]:
        raise NoiseError(f"vctrl {vctrl:g} V lies outside the supply")
    if kicks < 8 or kicks > 60 or kicks % 2:
        raise NoiseError(f"{kicks} kicks: use an even count from 8 to 60")
    if phases < 4 or phases % 2:
        raise NoiseError(f"{phases} bias points: use an even count of at least 4")
    carrier = loop["carrier"]
    body, starts = noise_spice.kick_deck(corner, band, vctrl, carrier, kicks)
    _, seconds = noise_spice.ngspice("kicks", body, folder)
    wave = np.loadtxt(folder / "kicks.txt", skiprows=0, ndmin=2)
    if wave.shape[1] < 3:
        raise NoiseError("kicks.txt lacks the tank voltages")
    crossings = rising_crossings(wave[:, 0], wave[:, 1] - wave[:, 2])
    settled = crossings[(crossings > noise_spice.WARM_UP - 2e-9) & (crossings < starts[0])]
    if len(settled) < 4:
        raise NoiseError("the oscillator did not run before the first kick")
    period = float(np.mean(np.diff(settled)))
    if abs(period * carrier - 1) > 0.01:
        raise NoiseError(f"the oscillator runs at {1 / period / 1e9:.4f} GHz, not near {carrier / 1e9:.4f} GHz")
    jumps, kick_phases = kick_response(crossings, starts, period)
    centre = (noise_spice.KICK_RAMP + noise_spice.KICK_FLAT / 2) / period
    theta, sensitivity, asymmetry = isf_points(jumps, kick_phases, centre, noise_spice.KICK_CHARGE, period)
    harmonics = min(5, (len(theta) - 1) // 2)
    coefficients = fourier_fit(theta, sensitivity, harmonics)

    # FROZEN BIAS POINTS
    cycle = noise_spice.read_raw(folder / "cycle.raw")
    nodes = noise_spice.held_nodes(cycle)
    times = cycle["time"]
    difference = cycle["v(tank_p)"] - cycle["v(tank_n)"]
    first = rising_crossings(times, difference)
    if not len(first) or first[0] + period * (phases - 1) / phases > times[-1]:
        raise NoiseError("the saved cycle does not hold a whole period after a rising crossing")
    points = []
    for phase in range(phases):
        moment = first[0] + phase / phases * period
        points.append({node: float(np.interp(moment, times, cycle[f"v({node})"])) for node in [*nodes, "tank_p", "tank_n"]})
    _, frozen_seconds = noise_spice.ngspice("frozen", noise_spice.frozen_deck(corner, band, vctrl, points, nodes), folder)
    grid, by_device = None, {}
    for phase in range(phases):
        frequencies, totals = noise_spice.device_spectra(noise_spice.read_raw(folder / f"frozen{phase}.raw"))
        if grid is None:
            grid = frequencies
        elif len(frequencies) != len(grid) or np.any(frequencies != grid):
            raise NoiseError("the frozen bias points used different frequency grids")
        for device, density in totals.items():
            by_device.setdefault(device, [None] * phases)[phase] = density
    at_phases = fourier_eval(coefficients, np.arange(phases) / phases)
    free_running = {name: np.zeros(len(offsets)) for name in OSCILLATOR_SOURCES}
    for device, rows in by_device.items():
        if any(row is None for row in rows):
            raise NoiseError(f"device {device} is missing from some bias points")
        path = device.split(".", 1)[1]
        free_running[group_of(device)] += ltv_phase_density(at_phases, np.array(rows), grid, carrier, offsets,
                                                             baseband=not SERIES_LOSS.search(path))
    amplitude = float(np.max(np.abs(difference)))
    fine = fourier_eval(coefficients, np.linspace(0, 1, 64, endpoint=False))
    return free_running, {
        "isf_mean_ratio": float(abs(coefficients[0]) / np.sqrt(np.mean(fine**2))),
        "isf_theta": theta, "isf_rad_per_c": sensitivity, "isf_coefficients": coefficients,
        "kick_asymmetry": asymmetry, "period_s": period, "amplitude_v": amplitude,
        "held_nodes": len(nodes), "cpu_seconds": seconds + frozen_seconds,
    }


def pump_spectra(corner, vctrl, folder, reset=None):
    """The pump's output current density in each on state, and its reset pulse width from a PFD run
    unless the caller measured it already."""
    _, seconds = noise_spice.ngspice("pump", noise_spice.pump_deck(corner, vctrl), folder)
    spectra, grid = {}, None
    for state in noise_spice.PUMP_STATES:
        vectors = noise_spice.read_raw(folder / f"pump_{state}.raw")
        grid = np.real(vectors["frequency"])
        spectra[state] = np.abs(np.real(vectors["onoise_spectrum"]))
    if reset is not None:
        return spectra, grid, positive(reset, "pfd_reset_s"), seconds
    body, start, period = noise_spice.reset_deck(corner, vctrl)
    _, reset_seconds = noise_spice.ngspice("reset", body, folder)
    wave = np.loadtxt(folder / "reset.txt", ndmin=2)
    reset = both_on_time(wave[:, 0], wave[:, 1], wave[:, 2], corner["vdd"] / 2, start + period - 2e-9, wave[-1, 0], period)
    return spectra, grid, reset, seconds + reset_seconds


def both_on_time(times, up, down, level, start, stop, period):
    """Mean time per reference cycle that both switch controls are high, from start to stop."""
    times = np.asarray(times, dtype=float)
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 10:
        raise NoiseError("the PFD run does not cover its measuring window")
    both = ((np.asarray(up) > level) & (np.asarray(down) > level))[inside].astype(float)
    span = times[inside]
    on = float(np.sum(np.diff(span) * (both[1:] + both[:-1]) / 2))
    cycles = round((stop - start) / period)
    if cycles < 1 or on <= 0:
        raise NoiseError("the PFD never turned both switches on")
    return on / cycles


def estimate(corner_env, folder, loop, kicks=20, phases=16):
    """Phase noise by source at the output and the rms jitter from 10 kHz to 50 MHz, an estimate.

    corner_env holds the sign-off environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
    SIGNOFF_CORNER, optionally PDK_ROOT). loop holds n, kvco_hz_per_v, gain_a (A per second of phase
    error) or pump_a_per_rad, charge_curve as (seconds, coulombs) pairs, filter (c1, r2, c2, r3, c3 and
    optionally cvar), band, vctrl_v and optionally pfd_reset_s, the time per cycle that both pump switches
    conduct with the loop locked, which saves the PFD run. Raises NoiseError on a failed simulation or a
    garbled input.
    """
    corner = corner_from(corner_env)
    checked = check_loop(loop)
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    carrier, offsets = checked["carrier"], OFFSETS
    vctrl = finite(loop.get("vctrl_v"), "vctrl_v")

    # OSCILLATOR
    free_running, oscillator = oscillator_noise(corner, {**loop, **checked}, folder, kicks, phases, offsets)

    # MODULATOR THROUGH THE PUMP CURVE
    if loop.get("charge_curve") is None:
        raise NoiseError("the loop has no charge curve; the modulator's fold needs it")
    curve = check_curve(loop["charge_curve"])
    ratios, mean_ratio = dsm_ratios(checked["n"], folder)
    errors = divider_phase_errors(ratios, mean_ratio, carrier)
    folded, offset = folded_errors(errors, curve)
    frequencies, density = sequence_density(folded, checked["fref"])
    divider_phase = (2 * np.pi * checked["fref"]) ** 2 * smooth_on(offsets, frequencies, density)
    frequencies, density = sequence_density(errors, checked["fref"])
    linear_phase = (2 * np.pi * checked["fref"]) ** 2 * smooth_on(offsets, frequencies, density)
    frequencies, density = sequence_density(folded_errors(errors, kink_curve(curve))[0], checked["fref"])
    kink_phase = (2 * np.pi * checked["fref"]) ** 2 * smooth_on(offsets, frequencies, density)

    # PUMP AND FILTER
    spectra, grid, reset, pump_seconds = pump_spectra(corner, vctrl, folder, loop.get("pfd_reset_s"))
    duties = pump_duties(errors + offset, reset, checked["fref"])
    pump_current = pump_density(spectra, duties, grid, offsets)
    thermal = 4 * BOLTZMANN * corner["kelvin"]

    # THROUGH THE LOOP
    transfer = loop_transfers(offsets, checked)
    output = {name: density * np.abs(transfer["oscillator"]) ** 2 for name, density in free_running.items()}
    output["pump"] = pump_current * np.abs(transfer["pump"]) ** 2
    output["loop_filter"] = thermal * (checked["filter"]["r2"] * np.abs(transfer["r2"]) ** 2
                                       + checked["filter"]["r3"] * np.abs(transfer["r3"]) ** 2)
    output["dsm"] = divider_phase * np.abs(transfer["reference"]) ** 2
    reference = reference_density(offsets) * np.abs(transfer["reference"]) ** 2

    sources, jitter = combine(output, carrier, offsets)
    with_reference, jitter_all = combine({**output, "reference": reference}, carrier, offsets)
    clamp = clamp_shares(free_running, offsets)
    linear = jitter_ps(offsets, linear_phase * np.abs(transfer["reference"]) ** 2, carrier)
    kink = jitter_ps(offsets, kink_phase * np.abs(transfer["reference"]) ** 2, carrier)
    return {
        "corner": corner["name"],
        "jitter_rms_ps": jitter,
        "jitter_with_reference_ps": jitter_all,
        "reference_jitter_ps": with_reference["reference"]["jitter_ps"],
        "reference_dbc_1mhz": with_reference["reference"]["dbc_1mhz"],
        "shares": {name: values["share"] for name, values in sources.items()},
        "sources": sources,
        "largest_source": largest({name: values["share"] for name, values in sources.items()}),
        "clamp_share_1mhz": clamp["1mhz"],
        "clamp_share_10mhz": clamp["10mhz"],
        "largest_oscillator_source_1mhz": clamp["largest_1mhz"],
        "largest_oscillator_source_10mhz": clamp["largest_10mhz"],
        "free_running_dbc_1mhz": {name: float(dbc(np.interp(np.log(1e6), np.log(offsets), density)))
                                  for name, density in free_running.items()},
        "free_running_dbc_10mhz": {name: float(dbc(np.interp(np.log(10e6), np.log(offsets), density)))
                                   for name, density in free_running.items()},
        "pump_duties": duties,
        "pfd_reset_ps": reset * 1e12,
        "dsm_resolution_hz": float(frequencies[0]),
        "dsm_linear_jitter_ps": linear,
        "dsm_kink_jitter_ps": kink,
        "dsm_offset_ps": offset * 1e12,
        "dsm_peak_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "gain_a": checked["gain"],
        "kicks": kicks,
        "phases": phases,
        "kick_asymmetry": oscillator["kick_asymmetry"],
        "isf_mean_ratio": oscillator["isf_mean_ratio"],
        "amplitude_v": oscillator["amplitude_v"],
        "held_nodes": oscillator["held_nodes"],
        "cpu_minutes": (oscillator["cpu_seconds"] + pump_seconds) / 60,
        "offsets_hz": offsets,
        "spectra_dbc": {name: dbc(density) for name, density in {**output, "reference": reference}.items()},
        "free_running_dbc": {name: dbc(density) for name, density in free_running.items()},
    }
