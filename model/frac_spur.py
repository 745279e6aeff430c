#!/usr/bin/env python3
"""Fractional spur at the oscillator output from the model's frequency record, by narrow-band FM."""

import math
import sys

import numpy as np

MIN_PERIODS = 2          # whole periods of the spur offset that the record must span
MIN_SAMPLES = 100


class SpurError(Exception):
    pass


def read_series(path):
    """Times in seconds and output frequencies in hertz from a `time_s,freq_hz` file."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise SpurError(f"cannot read {path}: {error}")
    if not lines or lines[0] != "time_s,freq_hz":
        raise SpurError(f"{path}: the header must be time_s,freq_hz")
    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2:
            raise SpurError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise SpurError(f"{path}:{number}: not a number")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise SpurError(f"{path}:{number}: value is not finite")
        if times and time <= times[-1]:
            raise SpurError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    return np.array(times), np.array(values)


def tone_amplitude(times, values, frequency):
    """Peak amplitude of the component at one frequency, from a Hann-weighted transform taken exactly
    there, so an offset that falls between bins loses nothing."""
    span = times[-1] - times[0]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (times - times[0]) / span)
    deviation = values - np.sum(window * values) / np.sum(window)
    phasor = np.sum(window * deviation * np.exp(-2j * np.pi * frequency * times))
    return 2 * abs(phasor) / np.sum(window)


def spur_dbc(times, values, offset_hz, harmonics=3):
    """Worst sideband over the first harmonics of the offset, in dBc, and that harmonic.

    A frequency deviation of peak A at f gives a modulation index A / f, and each sideband sits at
    20 log10(index / 2) against the carrier."""
    if offset_hz <= 0:
        raise SpurError("the spur offset must be positive")
    if len(times) < MIN_SAMPLES:
        raise SpurError(f"{len(times)} samples, at least {MIN_SAMPLES} needed")
    if (times[-1] - times[0]) * offset_hz < MIN_PERIODS:
        raise SpurError(f"the record spans under {MIN_PERIODS} periods of {offset_hz:.1f} Hz")
    step = np.diff(times)
    if 0.5 / np.max(step) <= harmonics * offset_hz:
        raise SpurError("the samples are too sparse for the harmonics asked for")
    worst, worst_harmonic = None, None
    for harmonic in range(1, harmonics + 1):
        frequency = harmonic * offset_hz
        index = tone_amplitude(times, values, frequency) / frequency
        level = 20 * math.log10(max(index / 2, 1e-30))
        if worst is None or level > worst:
            worst, worst_harmonic = level, harmonic
    return worst, worst_harmonic


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: frac_spur.py SERIES.csv OFFSET_HZ", file=sys.stderr)
        return 2
    try:
        level, harmonic = spur_dbc(*read_series(argv[0]), float(argv[1]))
    except (SpurError, ValueError) as error:
        print(f"frac_spur: {error}", file=sys.stderr)
        return 1
    print(f"frac_spur_dbc = {level:.2f}")
    print(f"frac_spur_harmonic = {harmonic}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
