import math
from collections import namedtuple

# A word applied after output edge n sets the period from edge n + LATENCY to edge n + LATENCY + 1.
LATENCY = 2

# A period is wrong when it is off by more than this share of one input period.
TOLERANCE = 0.25

# Periods of one case: errors counts a missing period as wrong, and worst is in input periods.
Count = namedtuple("Count", "errors checked wanted worst")


def expected_ratios(first_ratio, words):
    """Ratio of every period from the anchor edge on, for words applied after edges 0, 1, 2, ..."""
    return [first_ratio] * LATENCY + list(words)


def expected_edges(anchor, period_in, ratios):
    edges = [anchor]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * period_in)
    return edges


def rising_edges(times, values, threshold):
    """Times where values cross threshold upwards, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform has fewer than two points or unequal columns")
    edges = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if not (math.isfinite(v0) and math.isfinite(v1) and math.isfinite(times[i])):
            raise ValueError(f"waveform holds a non-finite value near t = {times[i]}")
        if times[i] <= times[i - 1]:
            raise ValueError(f"time does not increase at t = {times[i]}")
        if v0 < threshold <= v1:
            edges.append(times[i - 1] + (threshold - v0) / (v1 - v0) * (times[i] - times[i - 1]))
    return edges


def align(measured, anchor, period_in):
    """Index of the measured edge at the anchor; the anchor must be matched within the tolerance."""
    if not measured:
        raise ValueError("no measured edges")
    index = min(range(len(measured)), key=lambda i: abs(measured[i] - anchor))
    if abs(measured[index] - anchor) > TOLERANCE * period_in:
        raise ValueError(f"no measured edge within {TOLERANCE} input periods of the anchor at {anchor}")
    return index


def period_deviations(measured, anchor, period_in, ratios):
    """Deviation in input periods of every period after the anchor from ratio x period_in.

    A period whose closing edge is missing gives None. Raises ValueError when the input cannot
    be checked.
    """
    if period_in <= 0 or not math.isfinite(period_in):
        raise ValueError("input period must be positive")
    if not ratios:
        raise ValueError("no ratios to check")
    for ratio in ratios:
        if ratio != int(ratio) or ratio < 1:
            raise ValueError(f"ratio {ratio} is not a positive integer")
    if any(not math.isfinite(t) for t in measured):
        raise ValueError("measured edges hold a non-finite time")
    if any(b <= a for a, b in zip(measured, measured[1:])):
        raise ValueError("measured edges are not in increasing order")

    start = align(measured, anchor, period_in)
    deviations = []
    for k, ratio in enumerate(ratios):
        if start + k + 1 >= len(measured):
            deviations.append(None)
            continue
        length = (measured[start + k + 1] - measured[start + k]) / period_in
        deviations.append(abs(length - ratio))
    return deviations


def count_by_case(deviations, cases):
    """A Count for each case name, from the deviations and the case of every period."""
    if len(deviations) != len(cases):
        raise ValueError(f"{len(deviations)} deviations for {len(cases)} cases")
    counts = {}
    for case in dict.fromkeys(cases):
        picked = [d for d, name in zip(deviations, cases) if name == case]
        found = [d for d in picked if d is not None]
        errors = sum(1 for d in found if d > TOLERANCE) + len(picked) - len(found)
        counts[case] = Count(errors, len(found), len(picked), max(found, default=0.0))
    return counts


def count_periodic(measured, start, period_in, ratio, wanted):
    """A Count for a free-running divider: wanted periods of ratio x period_in from its first edge after start."""
    if wanted < 1:
        raise ValueError("no periods wanted")
    later = [t for t in measured if t >= start]
    if not later:
        return Count(wanted, 0, wanted, 0.0)
    deviations = period_deviations(later, later[0], period_in, [ratio] * wanted)
    return count_by_case(deviations, ["periodic"] * wanted)["periodic"]
