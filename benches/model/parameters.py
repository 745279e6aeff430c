"""Oscillator band fit, pump charge curve and the model parameter file built from block measurements."""

import math

import numpy as np

BANDS = 32
TABLE_POINTS = 9                     # vctrl points a band over the window, 50 mV apart
FILTER_ORDER = ("c1", "r2", "c2", "r3", "c3", "cvar")


class ParameterError(ValueError):
    pass


# OSCILLATOR BANDS
def fit_terms(bands, volts, vmid, window):
    """Terms of the fit of 1/f^2: the tank capacitance grows with the band code, with a small curvature
    for the switch parasitics, and the varactor adds a smooth function of vctrl whose slope may depend on
    the band through the swing."""
    code = np.asarray(bands, dtype=float) / (BANDS - 1)
    offset = (np.asarray(volts, dtype=float) - vmid) / window
    return np.column_stack([np.ones_like(code), code, code**2, offset, offset**2, offset**3, offset * code])


def fit_bands(points, vmid, window):
    """Least-squares fit of 1/f^2 over (band, vctrl, frequency) points; returns its coefficients."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ParameterError("oscillator points must be finite (band, vctrl, frequency) rows")
    if np.any(rows[:, 2] <= 0):
        raise ParameterError("an oscillator frequency is not positive")
    terms = fit_terms(rows[:, 0], rows[:, 1], vmid, window)
    if len(rows) <= terms.shape[1] or np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise ParameterError(f"{len(rows)} oscillator points do not determine the {terms.shape[1]} terms of the fit")
    coefficients, *_ = np.linalg.lstsq(terms, 1e18 / rows[:, 2] ** 2, rcond=None)
    return coefficients


def fitted_frequency(coefficients, bands, volts, vmid, window):
    inverse_square = fit_terms(np.atleast_1d(bands), np.atleast_1d(volts), vmid, window) @ coefficients
    if np.any(inverse_square <= 0):
        raise ParameterError("the band fit gives no frequency at some point")
    return 1e9 / np.sqrt(inverse_square)


def fit_error_hz(coefficients, points, vmid, window):
    """Largest difference between the fit and the measured points."""
    rows = np.asarray(points, dtype=float)
    return float(np.max(np.abs(fitted_frequency(coefficients, rows[:, 0], rows[:, 1], vmid, window) - rows[:, 2])))


def band_tables(coefficients, vmid, window):
    """Frequency against vctrl for every band, TABLE_POINTS points across the window."""
    volts = np.linspace(vmid - window, vmid + window, TABLE_POINTS)
    tables = {}
    for band in range(BANDS):
        hertz = fitted_frequency(coefficients, np.full(TABLE_POINTS, band), volts, vmid, window)
        if np.any(np.diff(hertz) <= 0):
            raise ParameterError(f"the fitted band {band} does not rise with vctrl")
        tables[band] = list(zip(volts.tolist(), hertz.tolist()))
    return tables


def corrected_tables(coefficients, vmid, window, measured):
    """Band tables from the fit, each moved by the measured bands' residuals at the same vctrl offsets.

    measured maps a band to {vctrl offset from vmid: frequency}, every band at the same offsets, which
    must include both window ends. A band between two measured bands takes their residuals interpolated
    in the band code, and a band beyond the last measured one takes that band's. Between the offsets
    the residual is interpolated in vctrl, so a measured band's table passes through its own points.
    """
    tables = band_tables(coefficients, vmid, window)
    if not measured:
        return tables
    offsets = sorted(next(iter(measured.values())))
    if any(sorted(points) != offsets for points in measured.values()):
        raise ParameterError("the measured bands were not all measured at the same vctrl offsets")
    if offsets[0] > -window + 1e-9 or offsets[-1] < window - 1e-9:
        raise ParameterError("the measured offsets do not reach both window ends")
    codes = sorted(measured)
    residuals = np.array([[measured[band][offset] - fitted_frequency(coefficients, band, vmid + offset, vmid, window)[0]
                           for offset in offsets] for band in codes])
    if not np.all(np.isfinite(residuals)):
        raise ParameterError("a measured band point is not finite")
    for band, table in tables.items():
        at_offsets = [float(np.interp(band, codes, residuals[:, index])) for index in range(len(offsets))]
        volts = np.array([volt for volt, _ in table])
        hertz = np.array([value for _, value in table]) + np.interp(volts - vmid, offsets, at_offsets)
        if np.any(np.diff(hertz) <= 0):
            raise ParameterError(f"the corrected band {band} does not rise with vctrl")
        tables[band] = list(zip(volts.tolist(), hertz.tolist()))
    return tables


def end_slopes(table):
    """Kvco in Hz/V over the first and the last segment of a band table, as the model interpolates it."""
    (v0, f0), (v1, f1) = table[0], table[1]
    (v2, f2), (v3, f3) = table[-2], table[-1]
    return (f1 - f0) / (v1 - v0), (f3 - f2) / (v3 - v2)


def measured_end_slopes(points, vmid, window, span):
    """Kvco in Hz/V over the last span of vctrl at each end of the window, from one band's measured
    (vctrl, frequency) points, which must hold both ends and the points span inside them."""
    wanted = (vmid - window, vmid - window + span, vmid + window - span, vmid + window)
    found = []
    for volts in wanted:
        hertz = [value for vctrl, value in points if abs(vctrl - volts) < 1e-6]
        if len(hertz) != 1:
            raise ParameterError(f"{len(hertz)} measured points at {volts:.3f} V, not one")
        if not (math.isfinite(hertz[0]) and hertz[0] > 0):
            raise ParameterError(f"the point at {volts:.3f} V reads {hertz[0]!r} Hz")
        found.append(hertz[0])
    slopes = ((found[1] - found[0]) / span, (found[3] - found[2]) / span)
    if min(slopes) <= 0:
        raise ParameterError("the measured band does not rise with vctrl at a window end")
    return slopes


def slope_differences(fitted, measured):
    """Difference of each fitted end slope from the measured one, as a fraction of the measured."""
    if len(fitted) != len(measured):
        raise ParameterError(f"{len(fitted)} fitted end slopes against {len(measured)} measured")
    differences = []
    for fit, found in zip(fitted, measured):
        if not (math.isfinite(fit) and math.isfinite(found) and found > 0):
            raise ParameterError(f"end slopes {fit!r} and {found!r} Hz/V cannot be compared")
        differences.append((fit - found) / found)
    return differences


def nearest_band(tables, target_hz, vmid):
    """The band whose frequency at vmid is nearest the target."""
    return min(tables, key=lambda band: abs(np.interp(vmid, *zip(*tables[band])) - target_hz))


def lock_point(table, target_hz):
    """vctrl and Kvco where a band table reaches the target; the target must lie inside the table."""
    volts, hertz = (np.array(column) for column in zip(*table))
    if not hertz[0] <= target_hz <= hertz[-1]:
        raise ParameterError(f"{target_hz / 1e9:.4f} GHz is outside the band's {hertz[0] / 1e9:.4f} to "
                             f"{hertz[-1] / 1e9:.4f} GHz")
    vctrl = float(np.interp(target_hz, hertz, volts))
    segment = min(max(int(np.searchsorted(volts, vctrl)) - 1, 0), len(volts) - 2)
    return vctrl, float((hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment]))


# PUMP
def model_curve(offset, curve, skew):
    """Charge against phase error as the model takes it, one cycle's charge for one cycle's error.

    The measured curve holds each step's net charge above the quiet charge per cycle (offset), and the
    divider edges of the measurement sit skew after the reference edges. The quiet cycles therefore
    give the point (skew, offset), and each step adds its net charge to it.
    """
    if not curve or any(not (math.isfinite(error) and math.isfinite(charge)) for error, charge in curve):
        raise ParameterError("the pump curve is empty or not finite")
    points = sorted([(skew, offset)] + [(error + skew, charge + offset) for error, charge in curve])
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ParameterError("the pump curve has two charges for one phase error")
    return points


def pump_slopes(points, quiet_error):
    """Charge per second of phase error on each side of the quiet point, and across it, in amperes.

    The modulator swings the phase error across zero by up to 1.2 ns every cycle, so the loop takes the
    slope across the quiet point, from the nearest lagging to the nearest leading step. The slope from
    one step to the quiet point alone also counts the quiet charge's error once for every cycle of a
    step's window.
    """
    quiet = [point for point in points if point[0] == quiet_error]
    if len(quiet) != 1:
        raise ParameterError(f"the pump curve has {len(quiet)} quiet points at {quiet_error:g} s")
    lag = [point for point in points if point[0] < quiet_error]
    lead = [point for point in points if point[0] > quiet_error]
    if not lag or not lead:
        raise ParameterError("the pump curve needs a lagging and a leading point")
    (e0, q0), (em, qm), (e1, q1) = max(lag), quiet[0], min(lead)
    slopes = {"lag": (qm - q0) / (em - e0), "lead": (q1 - qm) / (e1 - em), "across": (q1 - q0) / (e1 - e0)}
    for side, slope in slopes.items():
        if slope <= 0:
            raise ParameterError(f"the pump charge falls with the phase error on the {side} side ({slope:g} A)")
    return slopes



def slope_difference(slopes):
    """Lead slope less lag slope, in percent of the slope across the quiet point."""
    return 100 * (slopes["lead"] - slopes["lag"]) / slopes["across"]

# PARAMETER FILE
def parameter_text(vdd, vmid, window, fref, filter_values, pump_points, tables):
    """The model parameter file: one item a line, SI units."""
    values = [vdd, vmid, window, fref, *(filter_values[key] for key in FILTER_ORDER)]
    values += [number for point in pump_points for number in point]
    values += [number for table in tables.values() for point in table for number in point]
    if not all(math.isfinite(value) for value in values):
        raise ParameterError("a model parameter is not finite")
    if sorted(tables) != list(range(BANDS)):
        raise ParameterError(f"the band tables cover {sorted(tables)}, not 0 to {BANDS - 1}")
    for band, table in tables.items():
        if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
            raise ParameterError(f"band {band}: vctrl does not ascend")
    lines = [f"vdd {vdd:.6g}", f"vmid {vmid:.6g}", f"window {window:.6g}", f"fref {fref:.6g}",
             "filter " + " ".join(f"{filter_values[key]:.6e}" for key in FILTER_ORDER),
             f"pump {len(pump_points)}", *(f"{error:.6e} {charge:.6e}" for error, charge in pump_points)]
    for band, table in sorted(tables.items()):
        lines.append(f"band {band} {len(table)} " + " ".join(f"{volt:.6f} {hertz:.6e}" for volt, hertz in table))
    return "\n".join(lines) + "\n"
