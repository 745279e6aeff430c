"""Net pump charge per reference cycle at a held phase offset, and the offset at which it is zero."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from measure import BenchError, crossings, window_charges  # noqa: E402

# The flip-flop clocks, at the outputs of the PFD's two input buffers
REFERENCE_CLOCK = "v(xpfd.ref_clock)"
DIV_CLOCK = "v(xpfd.div_clock)"
EDGES = {"reference": "v(ref)", "div": "v(div)", "reference_clock": REFERENCE_CLOCK, "div_clock": DIV_CLOCK}
COLUMNS = ("time", "i(vcharge)", *EDGES.values())
HELD_SPREAD = 5e-12                   # port offsets of a held segment must agree within this


# CYCLES
def cycle_table(wave, level, bounds):
    """Charge into the filter in each window between consecutive bounds, and the one rising edge that each
    window must hold of ref, div and the two flip-flop clocks. The charge is the trapezoidal integral of the
    probe current over the simulator's own time points."""
    bounds = np.asarray(bounds, dtype=float)
    table = {"charge": window_charges(wave["time"], wave["i(vcharge)"], bounds)}
    for key, name in EDGES.items():
        found = crossings(wave["time"], wave[name], level)
        window = np.searchsorted(bounds, found, side="right") - 1
        inside = (window >= 0) & (window < len(bounds) - 1)
        counts = np.bincount(window[inside], minlength=len(bounds) - 1)
        if np.any(counts != 1):
            cycle = int(np.nonzero(counts != 1)[0][0])
            raise BenchError(f"cycle {cycle} holds {counts[cycle]} rising edges of {name}, not one")
        table[key] = found[inside]
    return table


def held(table, cycles):
    """Mean port offset (ref edge less div edge), mean charge per cycle and mean input skew over the given
    cycles, which must all hold the same offset. The skew is the ref edge at its flip-flop's clock less the div
    edge at its own, for the same port timing."""
    cycles = list(cycles)
    if not cycles:
        raise BenchError("no cycles to hold the offset over")
    offsets = table["reference"][cycles] - table["div"][cycles]
    if np.ptp(offsets) > HELD_SPREAD:
        raise BenchError(f"the port offset moves by {np.ptp(offsets) * 1e12:.2f} ps over cycles {cycles}")
    skews = (table["reference_clock"][cycles] - table["reference"][cycles]) \
        - (table["div_clock"][cycles] - table["div"][cycles])
    return float(np.mean(offsets)), float(np.mean(table["charge"][cycles])), float(np.mean(skews))


# ZERO CROSSING
def zero_offset(offset, charge, gain):
    """The offset at which the net charge per cycle reaches zero, from a held offset, its charge and the charge
    per unit offset. The charge falls as the offset grows, because a later ref edge narrows the up pulse."""
    if not np.isfinite(gain) or gain <= 0:
        raise BenchError(f"the pump gain {gain} is not a positive current")
    return offset + charge / gain


def secant_gain(first, second, span):
    """Charge per unit offset between two held (offset, charge, ...) results, or None where their offsets lie
    closer than span."""
    (offset_first, charge_first, *_), (offset_second, charge_second, *_) = first, second
    if abs(offset_second - offset_first) < span:
        return None
    return (charge_first - charge_second) / (offset_second - offset_first)


def falling(segments, span):
    """Fails unless the charge of the held results falls as their offset grows, by a least-squares line, where
    their offsets spread over span or more."""
    offsets = np.array([segment[0] for segment in segments])
    charges = np.array([segment[1] for segment in segments])
    if np.ptp(offsets) < span:
        return
    slope = np.polyfit(offsets, charges, 1)[0]
    if not slope < 0:
        raise BenchError(f"the charge does not fall as the offset grows from {offsets.min() * 1e12:.2f} to "
                         f"{offsets.max() * 1e12:.2f} ps ({slope * 1e6:.2f} uA)")


def flank_slopes(centre, lead, lag):
    """Charge per unit phase from the held result near the crossing to a held result on each side of it, lead
    (ref edge earlier) and lag. Each is (offset, charge, ...) and each slope is positive for a working pump."""
    (offset_centre, charge_centre, *_), (offset_lead, charge_lead, *_), (offset_lag, charge_lag, *_) = \
        centre, lead, lag
    if not offset_lead < offset_centre < offset_lag:
        raise BenchError(f"the flank offsets {offset_lead * 1e12:.2f} and {offset_lag * 1e12:.2f} ps do not lie "
                         f"either side of {offset_centre * 1e12:.2f} ps")
    return ((charge_lead - charge_centre) / (offset_centre - offset_lead),
            (charge_centre - charge_lag) / (offset_lag - offset_centre))


def check_slopes(name, lead, lag, current, limits):
    """Fails unless both flank slopes lie within limits of the programmed current, so that a dead or leaking
    pump, whose steered crossing can look right, cannot pass."""
    low, high = limits
    if not (low <= lead / current <= high and low <= lag / current <= high):
        raise BenchError(f"{name}: the lead slope {lead * 1e6:.2f} uA and the lag slope {lag * 1e6:.2f} uA must "
                         f"both lie within {low:g} to {high:g} of the programmed {current * 1e6:g} uA")


def mean_absolute_phase(phases):
    phases = np.asarray(phases, dtype=float)
    if len(phases) == 0 or not np.all(np.isfinite(phases)):
        raise BenchError("the modulator's phase sequence is empty or not finite")
    return float(np.mean(np.abs(phases)))


def modulation_shift(lead, lag, mean_phase):
    """Move of the zero crossing when the phase swings about it with the given mean magnitude.

    Over a swing much wider than the shift, the mean charge is lead x (M - d) / 2 less lag x (M + d) / 2 for
    a move d of the mean offset, so d = (lead - lag) / (lead + lag) x M. The offset is the ref edge less the
    div edge, so a lead slope above the lag slope moves the zero to a later ref edge, the div edge further
    ahead, and the shift is positive.
    """
    if not lead + lag > 0:
        raise BenchError(f"the flank slopes {lead} and {lag} A do not sum to a positive current")
    return (lead - lag) / (lead + lag) * mean_phase


def settling(charges, held, tolerance, tail):
    """First cycle from which the mean of every held consecutive cycles lies within tolerance of the mean of the
    last tail cycles, and the rms of those last cycles about their mean. A run that never settles returns the
    number of its means."""
    charges = np.asarray(charges, dtype=float)
    if len(charges) < tail + held:
        raise BenchError(f"{len(charges)} cycles cannot show settling over {held} and {tail} cycles")
    final = np.mean(charges[-tail:])
    means = np.convolve(charges, np.ones(held) / held, mode="valid")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return first, float(np.sqrt(np.mean((charges[-tail:] - final) ** 2)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise BenchError("no points")
    return max(values, key=abs)


def slopes(curve):
    """Charge per unit phase of the leading and of the lagging steps, each a least-squares line through zero."""
    errors = np.array([error for error, _ in curve])
    charges = np.array([charge for _, charge in curve])
    found = []
    for side in (errors > 0, errors < 0):
        if side.sum() < 2:
            raise BenchError("the sweep needs two leading and two lagging steps")
        found.append(float(np.sum(errors[side] * charges[side]) / np.sum(errors[side] ** 2)))
    if min(found) <= 0:
        raise BenchError(f"the charge does not rise with the reference lead (slopes {found} A)")
    return tuple(found)
