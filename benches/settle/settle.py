#!/usr/bin/env python3
"""Settling run of the WURTX loop at one corner: transistor PFD, pump, filter and bias around fitted clocks."""

import importlib.util
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from agreement import AgreementError, agreement_pct, phase_step_s, read_response  # noqa: E402
from loop import (STOP, TARGET, WINDOWS, BenchError, closed_deck, enable_after, run_bench,  # noqa: E402
                  run_deck, start_phase)

# The model bench is loaded from its file under another name, because the package model has the same
# name. Loading it also loads its module parameters.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
from parameters import ParameterError, parameter_text  # noqa: E402

FREF = 100e6
SMALLEST_STEP = 20e-12                # a fifth of the intended 100 ps
# Steps to 1.5 ns span the modulator's phase excursions of up to 1.2 ns.
PUMP_STEPS = (0.25e-9, -0.25e-9, 1.5e-9, -1.5e-9)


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

    response = (times - enable, (frequency / TARGET - 1) * 1e6)
    try:
        model_agreement(corner, band, vctrl, models, enable, response, folder)
    except (AgreementError, ParameterError) as error:
        raise BenchError(f"agreement: {error}") from None


def table_window_ppm(times, frequency, start, stop):
    """Time average of a frequency waveform over [start, stop], in ppm of the target."""
    inside = (times >= start) & (times <= stop)
    if np.sum(inside) < 2 or times[inside][-1] - times[inside][0] < 0.9 * (stop - start):
        raise BenchError(f"the waveform does not cover {start:g} to {stop:g} s")
    mean = np.trapezoid(frequency[inside], times[inside]) / (times[inside][-1] - times[inside][0])
    return (mean / TARGET - 1) * 1e6


# AGREEMENT WITH THE MODEL
def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def band_tables(band, models, folder):
    """The lock band from the fitted points, and every other band scaled from it by the end bands' frequencies at
    vmid, which the preset search measured. Only the lock band is used, since the model holds the band."""
    ends = [model.measured((folder / f"band{code:02d}.log").read_text(), "f0") for code in (0, 31)]
    inverse = [value**-2 for value in ends]
    law = [inverse[0] + (inverse[1] - inverse[0]) * code / 31 for code in range(32)]
    tables = {code: [(volt, value * (law[band] / law[code]) ** 0.5) for volt, value in zip(*models)]
              for code in range(32)}
    tables[band] = list(zip(*models))
    return tables


def model_agreement(corner, band, vctrl, models, enable, response, folder):
    """The model's response to the phase step that the settling run answers, with the run's fitted oscillator
    points and a pump curve and passives measured here at the corner."""
    before = cpu_seconds()
    curve, _ = model.pump_curve(corner, vctrl, PUMP_STEPS, folder)
    filter_found, _ = model.passives(corner, folder)
    parameter_file = folder / model.PARAMETER_FILE
    vmid = corner["vdd"] / 2
    parameter_file.write_text(parameter_text(corner["vdd"], vmid, model.WINDOW, FREF, filter_found, curve,
                                             band_tables(band, models, folder)))

    # The phase run finds the mean div edge from three cycles of modulator wander, so the settling run's
    # step is taken from the area of its own response, and the model is given that step.
    stop = STOP - enable
    step = phase_step_s(*response, stop)
    if step < SMALLEST_STEP:
        raise BenchError(f"the settling run answers a phase step of {step * 1e12:.1f} ps, too little to compare")
    print(f"agreement_step_ps = {step * 1e12:.1f}")
    options = ["--band", str(band), "--vctrl", f"{vctrl:.5f}", "--step-ps", f"{step * 1e12:.2f}",
               "--stop-us", f"{stop * 1e6:.4f}"]
    model.run_model("step", parameter_file, folder, options)
    modelled = read_response(folder / "model_step" / "step.csv")
    print(f"agreement_pct = {agreement_pct(response, modelled, stop - 10e-9):.2f}")
    print(f"agreement_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")


# MAIN
if __name__ == "__main__":
    sys.exit(run_bench("settle", settle))
