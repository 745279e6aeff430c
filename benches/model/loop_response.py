"""Closed-loop response of the linear WURTX loop: charge pump, third-order passive filter, oscillator, divider."""

import math

import numpy as np

FILTER_KEYS = ("c1", "r2", "c2", "r3", "c3", "cvar")
LOWEST_HZ, HIGHEST_HZ, POINTS = 1e3, 1e9, 3000


class LoopError(ValueError):
    pass


def check_loop(gain_a, kvco_hz_per_v, n, filter_values):
    """Rejects a missing, non-finite or non-physical parameter."""
    missing = [key for key in FILTER_KEYS if key not in filter_values]
    if missing:
        raise LoopError(f"filter lacks {', '.join(missing)}")
    values = {"pump gain": gain_a, "Kvco": kvco_hz_per_v, "N": n, **filter_values}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"{name} = {value!r} is not a finite number")
    for name in ("pump gain", "Kvco", "N", "r2", "c2"):
        if values[name] <= 0:
            raise LoopError(f"{name} = {values[name]:g} must be positive")
    for name in ("c1", "r3", "c3", "cvar"):
        if values[name] < 0:
            raise LoopError(f"{name} = {values[name]:g} must not be negative")


def filter_impedance(s, filter_values):
    """vctrl over the pump current: C1 at the pump output, R2 in series with C2, then R3 into C3 and the
    varactor load."""
    c1, r2, c2, r3 = (filter_values[key] for key in ("c1", "r2", "c2", "r3"))
    c3 = filter_values["c3"] + filter_values["cvar"]
    zero_branch = s * c2 / (1 + s * r2 * c2)
    output_branch = s * c3 / (1 + s * r3 * c3)
    return 1 / (s * c1 + zero_branch + output_branch) / (1 + s * r3 * c3)


def closed_loop(frequencies, gain_a, kvco_hz_per_v, n, filter_values, delay_s=0.0):
    """Output phase over N times reference phase.

    The pump delivers gain_a / (2 pi) amperes per radian of reference phase and the oscillator turns
    2 pi Kvco radians per second per volt, so the two factors of 2 pi cancel. delay_s is the loop's
    delay; a pump that acts once a reference period adds about half of it.
    """
    check_loop(gain_a, kvco_hz_per_v, n, filter_values)
    if not (math.isfinite(delay_s) and delay_s >= 0):
        raise LoopError(f"delay = {delay_s!r} must be a finite, non-negative time")
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    open_loop = gain_a * kvco_hz_per_v * filter_impedance(s, filter_values) * np.exp(-s * delay_s) / (s * n)
    return open_loop / (1 + open_loop)


def response_figures(gain_a, kvco_hz_per_v, n, filter_values, delay_s=0.0):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB (0 where the response never rises)."""
    frequencies = np.geomspace(LOWEST_HZ, HIGHEST_HZ, POINTS)
    magnitude = np.abs(closed_loop(frequencies, gain_a, kvco_hz_per_v, n, filter_values, delay_s))
    if abs(magnitude[0] - 1) > 1e-3:
        raise LoopError(f"the loop gain at {LOWEST_HZ:g} Hz is too low to track ({magnitude[0]:.4f})")
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if not len(below):
        raise LoopError(f"the response does not fall by 3 dB below {HIGHEST_HZ:g} Hz")

    # Bisection on the first crossing of the grid
    low, high = math.log(frequencies[below[0] - 1]), math.log(frequencies[below[0]])
    for _ in range(60):
        middle = (low + high) / 2
        value = abs(closed_loop([math.exp(middle)], gain_a, kvco_hz_per_v, n, filter_values, delay_s)[0])
        low, high = (middle, high) if value >= 1 / math.sqrt(2) else (low, middle)
    bandwidth = math.exp((low + high) / 2)

    # Peak refined on a fine grid about the largest sample
    top = int(np.argmax(magnitude))
    fine = np.geomspace(frequencies[max(top - 1, 0)], frequencies[min(top + 1, POINTS - 1)], 401)
    peak = max(magnitude[top], float(np.max(np.abs(closed_loop(fine, gain_a, kvco_hz_per_v, n, filter_values,
                                                                  delay_s)))))
    return bandwidth, max(0.0, 20 * math.log10(peak))


def worst_cases(cases):
    """The lowest and highest bandwidth and the highest peaking over cases, each a dict holding
    bandwidth_hz and peaking_db; each worst comes back as the case that gives it."""
    if not cases:
        raise LoopError("no loop cases")
    return {"lowest": min(cases, key=lambda case: case["bandwidth_hz"]),
            "highest": max(cases, key=lambda case: case["bandwidth_hz"]),
            "peaking": max(cases, key=lambda case: case["peaking_db"])}
