#!/usr/bin/env python3
"""Settling run of the WURTX loop at one corner: transistor PFD, pump, filter and bias around fitted clocks."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
from loop import (STOP, TARGET, WINDOWS, BenchError, closed_deck, enable_after, run_bench,  # noqa: E402
                  run_deck, start_phase)


def settle(corner, band, vctrl, points, folder):
    """3 us from the phase error with the oscillator and dividers fitted to the preset runs at this corner.

    The fitted oscillator runs at the frequency that its table gives for vctrl, so the mean frequency of a
    window is the mean of that table over vctrl in the window.
    """
    unique = dict(sorted((round(volt, 4), value) for volt, value in points))
    models = (list(unique), list(unique.values()))
    delay, enable = start_phase(corner, band, vctrl, folder, "settle", models)
    _, seconds, wave = run_deck("settle", closed_deck(corner, band, vctrl, delay, enable_after(enable), STOP,
                                                       ["v(vctrl)"], models), folder)
    times, control = wave[:, 0], wave[:, 1]
    held = control[times >= enable]
    if held.min() < models[0][0] or held.max() > models[0][-1]:
        raise BenchError(f"vctrl left the fitted points ({held.min():.4f} to {held.max():.4f} V)")
    frequency = np.interp(control, *models)
    for start, stop in zip(WINDOWS, WINDOWS[1:]):
        print(f"freq_error_ppm = {table_window_ppm(times, frequency, start, stop):.3f}")
    print(f"vctrl_final_v = {float(np.mean(control[times >= WINDOWS[-2]])):.5f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    rows = [(time, float(np.interp(time, times, control)), table_window_ppm(times, frequency, time - 5e-9, time + 5e-9))
            for time in np.arange(enable + 10e-9, STOP - 10e-9, 10e-9)]
    np.savetxt(folder / "lock_trace.csv", rows, delimiter=",", header="time_s,vctrl_v,freq_error_ppm", comments="")


def table_window_ppm(times, frequency, start, stop):
    """Time average of a frequency waveform over [start, stop], in ppm of the target."""
    inside = (times >= start) & (times <= stop)
    if np.sum(inside) < 2 or times[inside][-1] - times[inside][0] < 0.9 * (stop - start):
        raise BenchError(f"the waveform does not cover {start:g} to {stop:g} s")
    mean = np.trapezoid(frequency[inside], times[inside]) / (times[inside][-1] - times[inside][0])
    return (mean / TARGET - 1) * 1e6


# MAIN
if __name__ == "__main__":
    sys.exit(run_bench("settle", settle))
