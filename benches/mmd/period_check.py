import math

# A word applied after output edge n sets the period from edge n + LATENCY to edge n + LATENCY + 1.
LATENCY = 2

# A period is wrong when it is off by more than this share of one input period.
TOLERANCE = 0.25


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


def period_errors(measured, anchor, period_in, ratios):
    """Count periods after the anchor whose length is not ratio x period_in.

    Returns (errors, checked, worst) where worst is the largest deviation in input periods.
    Raises ValueError when the input cannot be checked.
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
    errors = 0
    checked = 0
    worst = 0.0
    for k, ratio in enumerate(ratios):
        if start + k + 1 >= len(measured):
            break
        length = (measured[start + k + 1] - measured[start + k]) / period_in
        deviation = abs(length - ratio)
        worst = max(worst, deviation)
        if deviation > TOLERANCE:
            errors += 1
        checked += 1
    return errors, checked, worst
