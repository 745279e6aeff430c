"""Ripple of vctrl at the reference harmonics over whole cycles, and the reference spur it sets."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from measure import window_charges  # noqa: E402


class SpurError(Exception):
    pass


# WHOLE CYCLES
def window_points(times, values, start, cycles, period):
    """The samples inside [start, start + cycles x period], with both ends added by linear interpolation."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    stop = start + cycles * period
    if cycles < 2 or times.shape != values.shape or times[0] > start or times[-1] < stop:
        raise SpurError(f"the waveform ({times[0]:.4e} to {times[-1]:.4e} s) does not hold {cycles} cycles "
                        f"from {start:.4e} s")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return grid, np.interp(grid, times, values)


def phasor_integral(grid, values, omega, reference):
    """Integral of the waveform times exp(-j omega (t - reference)) over its samples, for omega other than zero,
    exact for a waveform that is linear between its samples.

    Integrated by parts, so the result is the end values' terms and a sum over segments of each change times an
    exactly computed phasor difference, which stays accurate for segments of a femtosecond.
    """
    width = np.diff(grid)
    phase = np.exp(-1j * omega * (grid - reference))
    step = -2j * np.sin(omega * width / 2) * np.exp(-1j * omega * width / 2) / width
    ends = 1j / omega * (values[-1] * phase[-1] - values[0] * phase[0])
    return ends + np.sum(np.diff(values) * step * phase[:-1]) / omega**2


def ripple(times, values, start, cycles, period, harmonics):
    """Amplitude of each harmonic of the reference in a waveform over whole cycles from start, and the drift
    per cycle that was taken out.

    The straight line through the cycle means is taken out first, which removes a steady drift exactly and
    leaves any staircase that a net charge per cycle would make. A Hann window over the whole cycles then
    reads each harmonic, which lies on a bin of the window, exactly, and keeps the smooth tails of earlier
    cycles out of it.
    """
    grid, wave = window_points(times, values, start, cycles, period)
    if np.any(np.diff(grid) <= 0):
        raise SpurError("the waveform's time does not rise")
    means = window_charges(grid, wave, start + period * np.arange(cycles + 1)) / period
    centres = period * (np.arange(cycles) + 0.5)
    slope, intercept = np.polyfit(centres, means, 1)
    flat = wave - intercept - slope * (grid - start)
    length = cycles * period
    amplitudes = []
    for harmonic in harmonics:
        if harmonic < 1 or int(harmonic) != harmonic:
            raise SpurError(f"harmonic {harmonic} is not a positive integer")
        omegas = 2 * np.pi * (int(harmonic) * cycles + np.array([0, -1, 1])) / length
        middle, below, above = (phasor_integral(grid, flat, omega, start) for omega in omegas)
        hann = 0.5 * middle - 0.25 * below - 0.25 * above
        amplitudes.append(4 * abs(hann) / length)
    amplitudes = np.array(amplitudes)
    if not np.all(np.isfinite(amplitudes)):
        raise SpurError("a harmonic amplitude is not finite")
    return amplitudes, slope * period


def cycle_phasors(times, current, start, cycles, period, harmonics, edge):
    """For each cycle from start and each harmonic, the integral of the current times exp(-j k w (t - t_e)) - 1,
    where t_e lies edge after the cycle's start.

    The -1 takes each cycle's net charge out as if it arrived at the reference edge, so what is left is the
    shape of the cycle's pulses about that edge, which a net charge over a short window cannot move.
    """
    grid, wave = window_points(times, current, start, cycles, period)
    if np.any(np.diff(grid) <= 0):
        raise SpurError("the waveform's time does not rise")
    bounds = start + period * np.arange(cycles + 1)
    rows = []
    for cycle in range(cycles):
        inside = (grid > bounds[cycle]) & (grid < bounds[cycle + 1])
        points = np.concatenate([[bounds[cycle]], grid[inside], [bounds[cycle + 1]]])
        values = np.interp(points, grid, wave)
        charge = window_charges(points, values, bounds[cycle:cycle + 2])[0]
        rows.append([phasor_integral(points, values, 2 * np.pi * harmonic / period, bounds[cycle] + edge) - charge
                     for harmonic in harmonics])
    return np.array(rows)


def hann_weights(cycles):
    weights = np.sin(np.pi * (np.arange(cycles) + 0.5) / cycles) ** 2
    return weights / np.sum(weights)


def current_ripple(phasors, transfers, period):
    """Amplitude on vctrl of each harmonic from the Hann-weighted mean of the cycles' phasors and the filter's
    transfer impedance (volts per amp) from its input to vctrl at each harmonic."""
    phasors = np.asarray(phasors)
    transfers = np.asarray(transfers)
    if phasors.ndim != 2 or phasors.shape[1] != len(transfers) or phasors.shape[0] < 2:
        raise SpurError(f"{phasors.shape} phasors for {len(transfers)} transfers")
    if not (np.all(np.isfinite(phasors)) and np.all(np.isfinite(transfers))):
        raise SpurError("a phasor or transfer is not finite")
    mean = hann_weights(phasors.shape[0]) @ phasors
    return 2 / period * np.abs(mean * transfers)


# SPUR
def sideband_dbc(kvco, amplitude, harmonic, fref):
    """Narrow-band FM sideband of a ripple of amplitude volts at harmonic x fref on a control of kvco Hz/V."""
    if not (np.isfinite(kvco) and kvco > 0):
        raise SpurError(f"Kvco of {kvco!r} Hz/V")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise SpurError(f"ripple amplitude of {amplitude!r} V at harmonic {harmonic}")
    return float(20 * np.log10(kvco * amplitude / (2 * harmonic * fref)))


def spurs(kvco, amplitudes, harmonics, fref):
    return [sideband_dbc(kvco, amplitude, harmonic, fref) for amplitude, harmonic in zip(amplitudes, harmonics)]


def worst(figures):
    """(label, harmonic, dBc) of the highest sideband in {label: [dBc of each harmonic, from the first]}."""
    rows = [(label, index + 1, value) for label, values in figures.items() for index, value in enumerate(values)]
    if not rows:
        raise SpurError("no sidebands to compare")
    for label, harmonic, value in rows:
        if not np.isfinite(value):
            raise SpurError(f"the sideband at {label}, harmonic {harmonic}, is {value!r} dBc")
    return max(rows, key=lambda row: row[2])


def worst_of_points(integer, modulated, labels):
    """Each point's worst integer and worst modulated sideband and the worse of the two, and the highest of all as
    (label, run, harmonic, dBc).

    integer and modulated map each point's label to its sidebands in dBc, one a harmonic from the first. Every
    point of labels must be in both, so that a point whose run is missing never reads as a quiet one.
    """
    if not labels:
        raise SpurError("no vctrl points to compare")
    table, rows = {}, []
    for label in labels:
        table[label] = {}
        for run, figures in (("integer", integer), ("modulated", modulated)):
            if label not in figures:
                raise SpurError(f"no {run} sidebands at vctrl {label}")
            _, harmonic, value = worst({label: figures[label]})
            table[label][run] = (harmonic, value)
            rows.append((label, run, harmonic, value))
        table[label]["worse"] = max(("integer", "modulated"), key=lambda run: table[label][run][1])
    return table, max(rows, key=lambda row: row[3])


# LOCK
def next_offset(offsets, charges, slope, span):
    """Next div offset towards zero net charge per cycle, and the slope (charge per second of offset) taken.

    Once readings of both signs are in, the offset is interpolated between the latest of each, which holds
    however the slope bends about lock. Before that it is a Newton step on the slope given, or on the secant
    through the last two readings where they lie at least span apart, since the pump's late charge and the
    solver leave about 0.01 fC on each reading, which a secant over a fraction of a picosecond would take
    for the pump's gain. A later reading at an offset replaces the earlier ones there, as it has settled longer.
    """
    if not offsets or len(offsets) != len(charges):
        raise SpurError("no offsets and charges to step from")
    if not all(np.isfinite(value) for value in (*offsets, *charges)):
        raise SpurError("an offset or charge is not finite")
    latest = {}
    for offset, charge in zip(offsets, charges):
        latest.pop(offset, None)
        latest[offset] = charge
    offsets, charges = list(latest), list(latest.values())
    above = [index for index, charge in enumerate(charges) if charge > 0]
    below = [index for index, charge in enumerate(charges) if charge < 0]
    if above and below:
        high, low = above[-1], below[-1]
        slope = (charges[high] - charges[low]) / (offsets[high] - offsets[low])
        if not slope > 0:
            raise SpurError(f"the net charge does not rise with the div offset (readings at "
                            f"{offsets[low] * 1e12:.3f} and {offsets[high] * 1e12:.3f} ps)")
        return offsets[low] - charges[low] / slope, slope
    if len(offsets) > 1 and abs(offsets[-1] - offsets[-2]) >= span:
        slope = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    if not (np.isfinite(slope) and slope > 0):
        raise SpurError(f"the net charge does not rise with the div offset (slope {slope:.4g} C/s)")
    return offsets[-1] - charges[-1] / slope, slope


# MODULATED LOCK
def modulated_lock(phases, charges, first, memory, spread):
    """Charge per unit phase, lock shift and the shift's standard error of a run whose div edges follow phases
    about a fixed offset, from the net charge of each cycle from first on.

    Each cycle's charge is fitted to a constant and to the lead and lag parts of the div phase of that cycle and
    of the memory - 1 cycles before it, since the pump's late charge falls partly in the next cycles. The sums of
    the lead and of the lag terms are the pump's slopes, and their mean is the gain. Over a long sequence of mean
    absolute phase spread about zero the mean charge is the constant plus (lead - lag) x spread / 2, and the shift
    is the move of the offset that brings it to zero.
    """
    phases, charges = (np.asarray(values, dtype=float) for values in (phases, charges))
    if phases.ndim != 1 or phases.shape != charges.shape:
        raise SpurError(f"{phases.shape} phases for {charges.shape} charges")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges)) and np.isfinite(spread) and spread > 0):
        raise SpurError("a phase, charge or the mean absolute phase is not finite")
    if memory < 1 or first < memory - 1:
        raise SpurError(f"cycle {first} has fewer than {memory - 1} cycles before it")
    cycles = np.arange(first, len(phases))
    columns = [np.ones(len(cycles))]
    for back in range(memory):
        columns += [np.maximum(phases[cycles - back], 0), np.minimum(phases[cycles - back], 0)]
    design = np.column_stack(columns)
    freedom = len(cycles) - design.shape[1]
    if freedom < 2 or np.linalg.matrix_rank(design) < design.shape[1]:
        raise SpurError(f"{len(cycles)} cycles do not fix {design.shape[1]} terms")
    terms, *_ = np.linalg.lstsq(design, charges[cycles], rcond=None)
    lead, lag = float(np.sum(terms[1::2])), float(np.sum(terms[2::2]))
    if not (lead > 0 and lag > 0):
        raise SpurError(f"the net charge does not rise with the div phase on both sides (lead {lead:.4g} A, "
                        f"lag {lag:.4g} A)")
    gain = (lead + lag) / 2
    shift = -(terms[0] + (lead - lag) * spread / 2) / gain
    residual = charges[cycles] - design @ terms
    covariance = np.linalg.inv(design.T @ design) * (residual @ residual) / freedom
    gradient = np.concatenate([[1.0], np.tile([spread / 2, -spread / 2], memory)]) / -gain
    return gain, float(shift), float(np.sqrt(gradient @ covariance @ gradient))
