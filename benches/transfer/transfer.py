#!/usr/bin/env python3
"""Closed-loop phase transfer of the WURTX loop at one corner: transistor bias, PFD, pump and filter around clocks
fitted at the lock point, with the reference phase modulated."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent
sys.path.insert(0, str(BENCHES / "loop"))
sys.path.insert(0, str(BENCHES / "settle"))
sys.path.insert(0, str(BENCHES / "measure"))
from loop import (FREF, PHASE_ERROR, TARGET, BenchError, enable_after, fitted_start, header,  # noqa: E402
                  initial_voltages, modulator, preset, run_bench, run_deck, settle_circuit, step)
from measure import corner_setup, crossings  # noqa: E402
import settle  # noqa: E402
from loop_response import LoopError, closed_loop, response_figures  # noqa: E402

# Ratio words (integer part of N/2, fraction times 2^20) of the cases: the top of the output range and N = 31.25.
CASES = {"n32": (16, 0), "n31p25": (15, 655360)}
# Two tones at the upper limit of the bandwidth row and half as far again, two and three periods of the fit span.
# Their sum has the rms of one 100 ps tone. The loop's gain depends on the spread of the phase error, because the
# PFD's pulses exceed the phase error with its sign by about 10 ps, and at integer N about half the modulator's phase
# errors lie within 25 ps of zero.
TONES = (1.25e6, 1.875e6)
AMPLITUDE = 70e-12
RAMP = 0.3e-6                         # raised-cosine start of the tones from the PFD enable
SETTLE = 0.4e-6                       # PFD enable to the start of the fit
SPAN = 1.6e-6                         # fit span
SAMPLE = 1e-9                         # the div edge's deviation is fitted on this grid
# vctrl points of the fitted oscillator about the preset, read at the model bench's finer time step; the preset's
# own runs read Kvco to about 2% and the band about 1 MHz low. The tones swing vctrl by about 30 mV, so the loop
# stays well inside them.
TABLE_OFFSETS = tuple(np.round(np.arange(-0.1, 0.1001, 0.025), 4))
KVCO_SPAN = 0.025                     # Kvco over +/- this about the lock point
# Beyond the PFD's edges the loop needs no step finer than this: at ff_cold and N = 32, 100 ps read the same bandwidth
# within 0.05% and took as long.
MAX_STEP = 200e-12
# The linear loop with one fitted gain must reproduce the measured transfer within this share of |H| at every
# tone, or the bandwidth read from it is not the run's.
FIT_LIMIT = 0.05


# DECK
def reference_times(delay, start, stop):
    """Rising and falling edge times of the 100 MHz reference from delay to stop, each moved by the tones' phase
    deviation, which rises from zero at start through a raised-cosine ramp."""
    nominal = delay + 5e-9 * np.arange(0, int((stop - delay) / 5e-9) + 1)
    return nominal + deviation(nominal - start)


def deviation(elapsed):
    """The tones' delay of the reference at elapsed seconds after their start."""
    elapsed = np.asarray(elapsed, dtype=float)
    ramp = np.where(elapsed <= 0, 0.0, np.where(elapsed >= RAMP, 1.0, 0.5 * (1 - np.cos(np.pi * elapsed / RAMP))))
    return ramp * sum(AMPLITUDE * np.sin(2 * np.pi * tone * elapsed) for tone in TONES)


def modulated_reference(delay, start, stop):
    """The reference as the settling run drives it, 50 ps edges through 100 ohm into a kit buffer, with its edges
    moved by the tones."""
    points = ["0 0"]
    for index, edge in enumerate(reference_times(delay, start, stop)):
        low, high = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
        points += [f"{edge:.9e} {low}", f"{edge + 50e-12:.9e} {high}"]
    return "\n".join([
        "* MODULATED REFERENCE",
        f"vref ref_source 0 pwl({' '.join(points)})",
        "rref ref_source ref_in 100",
        "xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4",
    ])


def transfer_deck(corner, vctrl, delay, enable, stop, clock_models, load):
    saved = "v(vctrl) v(div) v(ref)"
    presets = initial_voltages(corner, vctrl, clock_models)
    return "\n".join([
        header(corner), settle_circuit(enable_after(enable), clock_models, load),
        modulated_reference(delay, enable, stop), modulator(False),
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()),
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
        f"tran {step():.4e} {stop:.4e} 0 {MAX_STEP:.4e}", "rusage all", f"wrdata wave.txt {saved}",
        ".endc", ".end", "",
    ])


# OSCILLATOR AT THE LOCK POINT
def lock_table(corner, band, vctrl, folder):
    """The fitted oscillator's points, the lock band at TABLE_OFFSETS about vctrl, the vctrl where they reach the
    target, and the Kvco over +/- KVCO_SPAN about it."""
    volts = [vctrl + offset for offset in TABLE_OFFSETS]
    hertz, _ = settle.model.oscillator(corner, [(band, volt) for volt in volts], folder, "lock_points")
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"band {band} does not rise with vctrl over the fitted points: {list(zip(volts, hertz))}")
    if not hertz[0] < TARGET < hertz[-1]:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz within {TABLE_OFFSETS[-1]} V of the preset")
    lock = float(np.interp(TARGET, hertz, volts))
    if not volts[0] + 2 * KVCO_SPAN < lock < volts[-1] - 2 * KVCO_SPAN:
        raise BenchError(f"the lock point {lock:.4f} V lies near the end of the fitted points")
    kvco = float(np.diff(np.interp([lock - KVCO_SPAN, lock + KVCO_SPAN], volts, hertz))[0] / (2 * KVCO_SPAN))
    return (volts, list(hertz)), lock, kvco


# TRANSFER
def div_deviation(times, control, clock_models, start, stop):
    """Delay of the div edge against its mean, on a SAMPLE grid from start to stop, from the fitted oscillator's
    frequency at the vctrl of every time point: a faster oscillator brings the edge earlier by its frequency error
    integrated over time."""
    volts, hertz = clock_models
    if control.min() < volts[0] or control.max() > volts[-1]:
        raise BenchError(f"vctrl left the fitted points ({control.min():.4f} to {control.max():.4f} V)")
    error = np.interp(control, volts, hertz) / TARGET - 1
    advance = np.concatenate([[0.0], np.cumsum(np.diff(times) * (error[1:] + error[:-1]) / 2)])
    if times[0] > start or times[-1] < stop:
        raise BenchError(f"the run covers {times[0]:g} to {times[-1]:g} s, not {start:g} to {stop:g} s")
    grid = np.arange(start, stop, SAMPLE)
    return grid, -np.interp(grid, times, advance)


def tone_amplitudes(times, values, tone_start):
    """Complex amplitude of each tone in values sampled at times, from one least-squares fit of the tones' sines
    and cosines beside a quadratic, which takes the start's slow tail and any frequency offset; and the rms of
    what the fit leaves."""
    elapsed = times - tone_start
    centred = (times - times.mean()) / (times[-1] - times[0])
    columns = [np.ones_like(times), centred, centred**2]
    for tone in TONES:
        columns += [np.sin(2 * np.pi * tone * elapsed), np.cos(2 * np.pi * tone * elapsed)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    amplitudes = [complex(solution[3 + 2 * index], solution[4 + 2 * index]) for index in range(len(TONES))]
    return amplitudes, float(np.std(values - matrix @ solution))


def fitted_gain(responses, kvco, n, filter_values, delay):
    """The pump gain with which the linear loop best reproduces the measured complex transfer at the tones, and the
    largest difference left, as a share of the measured magnitude."""
    measured = np.array(responses)
    low, high = math.log(10e-6), math.log(1e-3)

    def misfit(log_gain):
        modelled = closed_loop(TONES, math.exp(log_gain), kvco, n, filter_values, delay)
        return float(np.sum(np.abs(modelled - measured) ** 2))

    # Golden-section search on the log of the gain; the misfit has one minimum over this range.
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(80):
        if misfit(c) < misfit(d):
            b, d = d, c
            c = b - ratio * (b - a)
        else:
            a, c = c, d
            d = a + ratio * (b - a)
    gain = math.exp((a + b) / 2)
    if not 1.05 * math.exp(low) < gain < math.exp(high) / 1.05:
        raise BenchError(f"the fitted pump gain {gain * 1e6:.1f} uA lies at the end of its search range")
    modelled = closed_loop(TONES, gain, kvco, n, filter_values, delay)
    return gain, float(np.max(np.abs(modelled - measured) / np.abs(measured)))


def transfer(corner, band, vctrl, _, folder):
    n = TARGET / FREF
    print(f"ratio_n = {n:.6f}")
    clock_models, vctrl, kvco = lock_table(corner, band, vctrl, folder)
    print(f"vctrl_lock_v = {vctrl:.5f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.2f}")
    load = settle.varactor_load(corner, band, vctrl, folder)
    print(f"varactor_load_pf = {load * 1e12:.4f}")
    filter_values, _ = settle.model.passives(corner, folder)
    filter_values["cvar"] = load

    # The reference sits on the mean div edge, so the loop starts at most its static phase error from lock.
    start = fitted_start(corner, vctrl, folder, "transfer", clock_models, load)
    delay, enable = start["delay"] + PHASE_ERROR, start["enable"] + PHASE_ERROR
    print(f"reference_delay_ns = {delay * 1e9:.4f}")
    print(f"phase_run_cpu_minutes = {start['seconds'] / 60:.2f}")
    fit_start, fit_stop = enable + SETTLE, enable + SETTLE + SPAN
    _, seconds, wave = run_deck("transfer", transfer_deck(corner, vctrl, delay, enable, fit_stop + 20e-9,
                                                           clock_models, load), folder)
    print(f"transfer_cpu_minutes = {seconds / 60:.2f}")
    times, control = wave[:, 0], wave[:, 1]
    # The reference's deviation is read at the PFD's own input, behind its buffer.
    edges = crossings(times, wave[:, 3], corner["vdd"] / 2)
    edges = edges[(edges > fit_start) & (edges < fit_stop)]
    nominal = delay + 10e-9 * np.round((edges - delay) / 10e-9)
    if len(edges) < 0.9 * SPAN * FREF or np.any(np.abs(edges - nominal - deviation(nominal - enable)) > 0.2e-9):
        raise BenchError(f"{len(edges)} reference edges in the fit span, or edges away from the source's")
    references, _ = tone_amplitudes(edges, edges - nominal, enable)
    grid, edge_delay = div_deviation(times, control, clock_models, fit_start, fit_stop)
    divs, residual = tone_amplitudes(grid, edge_delay, enable)
    responses = [div / reference for div, reference in zip(divs, references)]
    for tone, reference, response in zip(TONES, references, responses):
        name = f"{tone / 1e6:g}".replace(".", "p")
        print(f"reference_{name}mhz_ps = {abs(reference) * 1e12:.2f}")
        print(f"transfer_{name}mhz_db = {20 * math.log10(abs(response)):.3f}")
        print(f"transfer_{name}mhz_degrees = {math.degrees(math.atan2(response.imag, response.real)):.2f}")
    print(f"fit_residual_ps = {residual * 1e12:.2f}")

    try:
        gain, misfit = fitted_gain(responses, kvco, n, filter_values, settle.model.SAMPLING_DELAY)
        bandwidth, peaking = response_figures(gain, kvco, n, filter_values, settle.model.SAMPLING_DELAY)
    except LoopError as error:
        raise BenchError(f"linear loop: {error}") from None
    print(f"loop_gain_ua = {gain * 1e6:.2f}")
    print(f"loop_fit_error_pct = {misfit * 100:.2f}")
    if misfit > FIT_LIMIT:
        raise BenchError(f"the linear loop with the fitted gain misses the measured transfer by {misfit * 100:.1f}% "
                         f"(limit {FIT_LIMIT * 100:g}%)")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"peaking_db = {peaking:.3f}")


# CASES
JUDGED = ("bandwidth_mhz", "peaking_db")   # printed under their own names for every case


def relabel(output, label):
    """A case's log with each figure but the judged ones named for the case, and other lines marked with it."""
    lines = []
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            lines.append(line if name in JUDGED else f"{name}_{label} = {value}")
        else:
            lines.append(f"{label}: {line}")
    return lines


def case_main():
    return run_bench("transfer", transfer, preset)


def main():
    """Each case in a process of its own, since the ratio word is read when the loop bench loads and the modulator
    is built for it. The cases run side by side; each prints its figures under its own name."""
    try:
        folder, _ = corner_setup()
    except BenchError as error:
        print(f"Error: transfer bench: {error}")
        return 1
    runs = {}
    for label, (integer, fraction) in CASES.items():
        case_folder = folder / label
        case_folder.mkdir(exist_ok=True)
        environment = dict(os.environ, DSM_INT_PART=str(integer), DSM_FRAC=str(fraction),
                           SIGNOFF_DIR=str(case_folder))
        runs[label] = subprocess.Popen([sys.executable, __file__, "--case"], env=environment, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    failed = 0
    for label, process in runs.items():
        output, _ = process.communicate()
        (folder / label / "case.log").write_text(output)
        print("\n".join(relabel(output, label)))
        if process.returncode:
            print(f"Error: transfer bench: case {label} failed (exit {process.returncode})")
            failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(case_main() if sys.argv[1:] == ["--case"] else main())
