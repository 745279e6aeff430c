#!/usr/bin/env python3
"""Settling run of the WURTX loop at one corner: transistor PFD, pump, filter and bias around fitted clocks."""

import importlib.util
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES / "loop"))
sys.path.insert(0, str(BENCHES / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from agreement import AgreementError, agreement_pct, phase_step_s, read_response  # noqa: E402
from loop import (EDGE_MATCH, FRAC, INT_PART, PHASE_ERROR, STOP, TARGET, WINDOWS, BenchError,  # noqa: E402
                  band_bits, closed_deck, enable_after, fitted_clocks, fitted_start, header, measured, ngspice,
                  phase_estimate, preset, pump_cells, pump_controls, reference, modulator, run_bench, run_deck)
from loop import step as tran_step  # noqa: E402
from measure import crossings, window_charges  # noqa: E402

# The model bench is loaded from its file under another name, because the package model has the same
# name. Loading it also loads its module parameters.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
from parameters import ParameterError, parameter_text  # noqa: E402

FREF = 100e6
STEP_TOLERANCE = 15e-12               # on the start's lead, and the row on the step answered
# Steps to 1.5 ns span the modulator's phase excursions of up to 1.2 ns.
PUMP_STEPS = (0.25e-9, -0.25e-9, 1.5e-9, -1.5e-9)
# Lock offset run: two pumps whose references sit this far either side of the start's reference moved back by
# PHASE_ERROR, enabled in the first cycle after OFFSET_ENABLE, and read over OFFSET_CYCLES cycles once their
# tails have died away. At ss_hot, 20 to 64 cycles read the same zero to within 1.5 ps.
OFFSET_SPAN = 50e-12
OFFSET_ENABLE = 50e-9
OFFSET_SKIP = 8
OFFSET_CYCLES = 24


def settle(corner, band, vctrl, points, folder, ends):
    """3 us from the phase error with the oscillator and dividers fitted to the preset runs at this corner.

    The fitted oscillator runs at the frequency that its table gives for vctrl, so the mean frequency of a
    window is the mean of that table over vctrl in the window.
    """
    print(f"ratio_n = {2 * (INT_PART + FRAC / 2**20):.6f}")
    unique = dict(sorted((round(volt, 4), value) for volt, value in points))
    models = (list(unique), list(unique.values()))
    load = varactor_load(corner, band, vctrl, folder)
    print(f"varactor_load_pf = {load * 1e12:.4f}")

    start = fitted_start(corner, vctrl, folder, "settle", models, load)
    lock = lock_offset(corner, vctrl, start["delay"] + PHASE_ERROR, start["enable"], models, load, folder)
    print(f"lock_offset_estimate_ps = {-lock['offset'] * 1e12:.1f}")
    print(f"lock_offset_slope_fc_per_ps = {lock['slope'] * 1e3:.4f}")
    print(f"lock_offset_cpu_minutes = {lock['seconds'] / 60:.2f}")
    # The reference is put PHASE_ERROR ahead of where the loop will lock, so the step answered is PHASE_ERROR
    # whatever the static phase error of the PFD and pump.
    delay, enable = start["delay"] + lock["offset"], start["enable"] + lock["offset"]
    print(f"start_phase_cycles = {start['cycles']}")
    print(f"start_drift_ps_per_us = {start['drift'] * 1e6:.2f}")
    print(f"start_drift_removed_ps = {(start['mean'] - start['phase']) * 1e12:.2f}")
    print(f"start_three_cycle_error_ps = {(start['near'] - delay) * 1e12:.1f}")
    print(f"start_put_off_cycles = {start['put_off']}")
    print(f"start_wander_sum_ps = {start['wander_sum'] * 1e12:.1f}")
    print(f"reference_delay_ns = {delay * 1e9:.4f}")
    print(f"pfd_enable_ns = {enable * 1e9:.3f}")
    print(f"phase_run_cpu_minutes = {start['seconds'] / 60:.2f}")

    _, seconds, wave = run_deck("settle", closed_deck(corner, band, vctrl, delay, enable_after(enable), STOP,
                                                       ["v(vctrl)", "v(div)", "v(ref)"], models, load), folder)
    times, control = wave[:, 0], wave[:, 1]
    div, ref = (crossings(times, wave[:, column], corner["vdd"] / 2) for column in (2, 3))
    idle_edges_match(div, start["div"], enable)
    held = control[times >= enable]
    if held.min() < models[0][0] or held.max() > models[0][-1]:
        raise BenchError(f"vctrl left the fitted points ({held.min():.4f} to {held.max():.4f} V)")
    frequency = np.interp(control, *models)
    for start_time, stop_time in zip(WINDOWS, WINDOWS[1:]):
        print(f"freq_error_ppm = {table_window_ppm(times, frequency, start_time, stop_time):.3f}")
    print(f"vctrl_final_v = {float(np.mean(control[times >= WINDOWS[-2]])):.5f}")
    # The loop settles where the transistor PFD and pump deliver no net charge, so the step that it answers is
    # the start's lead less this offset.
    locked = ref[(ref > WINDOWS[0]) & (ref < STOP - 10e-9)]
    settled = phase_estimate(div, locked, float(np.mean(locked)), len(locked))
    print(f"lock_div_offset_ps = {settled['phase'] * 1e12:.1f}")
    print(f"lock_offset_estimate_error_ps = {(settled['phase'] + lock['offset']) * 1e12:.1f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    rows = [(time, float(np.interp(time, times, control)), table_window_ppm(times, frequency, time - 5e-9, time + 5e-9))
            for time in np.arange(enable + 10e-9, STOP - 10e-9, 10e-9)]
    np.savetxt(folder / "lock_trace.csv", rows, delimiter=",", header="time_s,vctrl_v,freq_error_ppm", comments="")

    response = (times - enable, (frequency / TARGET - 1) * 1e6)
    try:
        step = model_agreement(corner, band, vctrl, models, load, ends, enable, response, folder)
    except (AgreementError, ParameterError) as error:
        raise BenchError(f"agreement: {error}") from None
    print(f"answered_step_ps = {step * 1e12:.1f}")
    print(f"start_lead_ps = {start_lead(step, settled['phase'], PHASE_ERROR - lock['offset']) * 1e12:.1f}")
    print(f"bench_cpu_minutes = {cpu_seconds() / 60:.2f}")


def start_lead(step, lock_offset, intended):
    """The start's lead on the mean div edge as the run itself shows it: the step answered, from the area of the
    frequency error, plus the div edge's offset in lock. More than STEP_TOLERANCE from the intended lead, the
    start estimate failed.

    The step answered is judged by its own row, since an error of the lock offset estimate moves it as well.
    """
    lead = step + lock_offset
    if not np.isfinite(lead):
        raise BenchError(f"no start lead from a step of {step!r} s and a lock offset of {lock_offset!r} s")
    if abs(lead - intended) > STEP_TOLERANCE:
        raise BenchError(f"the settling run started {lead * 1e12:.1f} ps ahead of the mean div edge (step answered "
                         f"{step * 1e12:.1f} ps, lock offset {lock_offset * 1e12:.1f} ps), not "
                         f"{intended * 1e12:.1f} +/- {STEP_TOLERANCE * 1e12:.0f} ps")
    return lead


# LOCK OFFSET
def offset_deck(corner, vctrl, delays, enable, clock_models, load):
    """Two PFDs and pumps with the settling run's buffers and loads, each from its own reference at delays and
    from the one fitted div, into sources that hold vctrl. The first reference also clocks the modulator.

    With a filter of its own on each pump the zero read 1.4 ps from the held pumps' over 64 cycles at ss_hot, but
    scattered by +/-10 ps between windows of 8 cycles, since each cycle's charge then depends on the ripple that
    the cycles before it left. The held pumps read the same zero to within 1.5 ps over 20 to 64 cycles.
    """
    stop = enable + 10e-9 * (OFFSET_SKIP + OFFSET_CYCLES + 1)
    saved = "v(ref) v(div) i(vhold) v(ref_b) v(div_b) i(vhold_b)"
    return "\n".join([
        header(corner),
        *pump_controls(enable_after(enable)),
        f"vforce vctrl 0 {vctrl:.6f}",
        "",
        "* PUMPS",
        *pump_cells("", "ref", "div", "cp_out"),
        f"vhold cp_out 0 {vctrl:.6f}",
        *pump_cells("_b", "ref_b", "div_b", "cp_out_b"),
        f"vhold_b cp_out_b 0 {vctrl:.6f}",
        "",
        *fitted_clocks(clock_models, load),
        "xdiv_buffer_b div_b div_dac vdd_bench 0 sg13g2_buf_4",
        "xw_div_b div_b 0 cparasitic c=8f",
        "xw_ref_b ref_b 0 cparasitic c=8f",
        reference(delays[0]),
        f"vref_b ref_source_b 0 pulse(0 {{vdd}} {delays[1]:.6e} 50p 50p 4.95n 10n)",
        "rref_b ref_source_b ref_in_b 100",
        "xref_buffer_b ref_b ref_in_b vdd_bench 0 sg13g2_buf_4",
        modulator(False),
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
        f"tran {tran_step():.4e} {stop:.4e} 0 200e-12", "rusage all", f"wrdata wave.txt {saved}",
        ".endc", ".end", "",
    ])


def lock_offset(corner, vctrl, centre, enable, clock_models, load, folder):
    """Reference delay less centre at which the PFD and pump deliver no net charge with the modulator running,
    from two pumps OFFSET_SPAN either side of centre, the delay at which the reference meets the mean div edge.

    The loop locks there, since the modulator's wander lies far above the loop's bandwidth. Each pump's phase is
    the mean of its own cycles, so the wander's mean over the cycles read is in both and drops out of the line.
    """
    delays = (centre - OFFSET_SPAN, centre + OFFSET_SPAN)
    early = enable - 10e-9 * np.floor((enable - OFFSET_ENABLE) / 10e-9)
    _, seconds, wave = run_deck("settle_offset", offset_deck(corner, vctrl, delays, early, clock_models, load),
                                folder)
    return {**lock_point(wave, corner["vdd"] / 2, early), "seconds": seconds}


def lock_point(wave, level, enable):
    """Zero of the line through the two pumps' mean phase and charge, from the offset run's columns: time, then
    ref, div and the held source's current of each pump."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 2 or wave.shape[1] != 7 or not np.all(np.isfinite(wave)):
        raise BenchError(f"the lock offset run's waveform has shape {wave.shape}, not 7 finite columns")
    points = []
    for column in (1, 4):
        ref, div = (crossings(wave[:, 0], wave[:, column + shift], level) for shift in (0, 1))
        points.append(pump_balance(wave[:, 0], wave[:, column + 2], ref, div, enable))
    (phase_a, charge_a), (phase_b, charge_b) = points
    slope = (charge_b - charge_a) / (phase_b - phase_a)
    if not np.isfinite(slope) or slope >= 0:
        raise BenchError(f"the pumps' charge does not fall as the reference moves later ({charge_a:g} C at "
                         f"{phase_a:g} s, {charge_b:g} C at {phase_b:g} s)")
    offset = phase_a - charge_a / slope
    if abs(offset) > 4 * OFFSET_SPAN:
        raise BenchError(f"the lock offset {offset * 1e12:.1f} ps lies far outside the pumps' +/- "
                         f"{OFFSET_SPAN * 1e12:.0f} ps")
    return {"offset": float(offset), "slope": float(slope)}


def pump_balance(times, current, ref, div, enable):
    """Mean reference-to-div phase and mean charge per cycle over OFFSET_CYCLES cycles, each from 5 ns before
    its reference edge to 5 ns after it, once OFFSET_SKIP cycles have passed since the PFD was enabled."""
    ref = ref[ref > enable][OFFSET_SKIP:OFFSET_SKIP + OFFSET_CYCLES]
    if len(ref) < OFFSET_CYCLES:
        raise BenchError(f"the lock offset run holds {len(ref)} of {OFFSET_CYCLES} reference cycles")
    phases = []
    for edge in ref:
        near = div[np.abs(div - edge) < 5e-9]
        if len(near) != 1:
            raise BenchError(f"{len(near)} div edges within half a period of the reference edge at {edge:g} s")
        phases.append(edge - near[0])
    charges = window_charges(times, current, np.concatenate([ref - 5e-9, [ref[-1] + 5e-9]]))
    return float(np.mean(phases)), float(np.mean(charges))


def varactor_load(corner, band, vctrl, folder):
    """Capacitance into vctrl of the transistor oscillator in the lock band at vctrl, the tank at rest, from a
    1 MHz small-signal run of the model bench's oscillator circuit."""
    control = ["set noaskquit"]
    control += [f"alter vb{bit} dc={value * corner['vdd']:.4f}" for bit, value in enumerate(band_bits(band))]
    control += [f"ac lin 1 {model.AC_FREQUENCY:g} {model.AC_FREQUENCY:g}",
                f"let cvar = abs(imag(i(vforce)))/(2*pi*{model.AC_FREQUENCY:g})", "print cvar"]
    body = "\n".join([header(corner), *model.clock_circuit(vctrl), ".control", *control, ".endc", ".end", ""])
    run = folder / "varactor"
    run.mkdir(exist_ok=True)
    text, _ = ngspice("varactor", body, run)
    return measured(text, "cvar")


def idle_edges_match(settled, phase, enable):
    """The settling run's div edges before the PFD is enabled must be the phase run's, or the two runs did not
    load the same modulator words."""
    settled = np.asarray(settled, dtype=float)
    settled = settled[settled < enable]
    if len(settled) < 2:
        raise BenchError(f"only {len(settled)} div edges before the PFD is enabled")
    phase = np.asarray(phase, dtype=float)
    if not len(phase):
        raise BenchError("no div edges in the phase run")
    apart = max(float(np.min(np.abs(phase - edge))) for edge in settled)
    print(f"idle_edge_difference_ps = {apart * 1e12:.2f}")
    if apart > EDGE_MATCH:
        raise BenchError(f"the settling run's idle div edges lie up to {apart * 1e12:.1f} ps from the phase run's")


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


def band_tables(band, models, ends):
    """The lock band from the fitted points, and every other band scaled from it by the end bands' frequencies at
    vmid, which the preset search measured. Only the lock band is used, since the model holds the band."""
    if set(ends) != {0, 31} or not all(np.isfinite(value) and value > 0 for value in ends.values()):
        raise BenchError(f"the end bands' frequencies are {ends}")
    inverse = [ends[code] ** -2 for code in (0, 31)]
    law = [inverse[0] + (inverse[1] - inverse[0]) * code / 31 for code in range(32)]
    tables = {code: [(volt, value * (law[band] / law[code]) ** 0.5) for volt, value in zip(*models)]
              for code in range(32)}
    tables[band] = list(zip(*models))
    return tables


def model_agreement(corner, band, vctrl, models, load, ends, enable, response, folder):
    """The model's response to the phase step that the settling run answers, with the run's fitted oscillator
    points and varactor load, and a pump curve and passives measured here at the corner. Returns the step."""
    before = cpu_seconds()
    curve, _ = model.pump_curve(corner, vctrl, PUMP_STEPS, folder)
    filter_found, _ = model.passives(corner, folder)
    filter_found["cvar"] = load
    parameter_file = folder / model.PARAMETER_FILE
    vmid = corner["vdd"] / 2
    parameter_file.write_text(parameter_text(corner["vdd"], vmid, model.WINDOW, FREF, filter_found, curve,
                                             band_tables(band, models, ends)))

    # The model is given the step that the settling run answers, read from the area of its frequency error,
    # so that the comparison holds whatever static phase offset the transistor PFD and pump settle at.
    stop = STOP - enable
    step = phase_step_s(*response, stop)
    print(f"agreement_step_ps = {step * 1e12:.1f}")
    if step < PHASE_ERROR / 5:
        raise BenchError(f"the settling run answers a phase step of {step * 1e12:.1f} ps, too little to compare")
    options = ["--band", str(band), "--vctrl", f"{vctrl:.5f}", "--step-ps", f"{step * 1e12:.2f}",
               "--stop-us", f"{stop * 1e6:.4f}", "--int", str(INT_PART), "--frac", str(FRAC)]
    model.run_model("step", parameter_file, folder, options)
    modelled = read_response(folder / "model_step" / "step.csv")
    print(f"agreement_pct = {agreement_pct(response, modelled, stop - 10e-9):.2f}")
    print(f"agreement_cpu_minutes = {(cpu_seconds() - before) / 60:.2f}")
    return step


# MAIN
def main():
    ends = {}
    return run_bench("settle", lambda corner, band, vctrl, points, folder: settle(corner, band, vctrl, points, folder,
                                                                                   ends),
                     lambda corner, folder: preset(corner, folder, ends))


if __name__ == "__main__":
    sys.exit(main())
