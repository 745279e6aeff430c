#!/usr/bin/env python3
"""Builds the real-number model around the real logic in Icarus and runs one scenario.

Figures go to stdout as `name = number`; details and failures go to stderr, and any failure
(build, assertion, missing lock, unparsed output) exits non-zero.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from frac_spur import SpurError, read_series, spur_dbc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["wurtx_model_pkg.sv", "wurtx_bias.sv", "wurtx_pfd_pump.sv", "wurtx_loop_filter.sv",
                 "wurtx_oscillator.sv", "wurtx_mmd.sv", "wurtx_monitor_div.sv", "wurtx_system.sv"]
BENCH = "wurtx_model_tb.sv"
COSIM_WRAPPER = "dsm_cosim.sv"       # the modulator's ngspice wrapper, a top of its own
FREF = 100e6
FRAC_ONE = 1 << 20

# Lock time targets, 5 MHz inside each end of the output range and at its centre
LOCK_TARGETS_HZ = {"low": 3.055e9, "centre": 3.125e9, "high": 3.195e9}

# Near-integer case: M just under 16, so the output sits 99.95 kHz under 3.2 GHz with dither on
SPUR_INT = 15
SPUR_FRAC = FRAC_ONE - 524


class ModelError(Exception):
    pass


def target_words(frequency_hz):
    ratio = frequency_hz / (2 * FREF)
    integer = int(ratio)
    return integer, round((ratio - integer) * FRAC_ONE)


# BUILD AND RUN
def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != COSIM_WRAPPER)
    if not any(path.name == "wurtx_logic.sv" for path in rtl):
        raise ModelError("rtl/wurtx_logic.sv is missing")
    sources = [ROOT / "model" / name for name in MODEL_SOURCES] + rtl + [ROOT / "model" / BENCH]
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"iverilog did not run: {error}")
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, params, folder, name, **settings):
    """Runs one simulation and returns its `result` lines as a dict of floats."""
    command = ["vvp", "-n", str(image), f"+params={params}"]
    command += [f"+{key}={value}" for key, value in settings.items()]
    log = folder / f"{name}.log"
    # The scenario bench ends every run on a limit of simulated time.
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{name}: vvp did not run: {error}")
    log.write_text(result.stdout + result.stderr)

    figures = {}
    problems = []
    for line in (result.stdout + result.stderr).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "result":
            if len(fields) != 3:
                raise ModelError(f"{name}: unparsed line '{line}' (log {log})")
            try:
                figures[fields[1]] = float(fields[2])
            except ValueError:
                raise ModelError(f"{name}: unparsed line '{line}' (log {log})")
        elif fields[0] in ("ERROR:", "FATAL:", "failure"):
            problems.append(line)
    if result.returncode != 0 and not problems:
        problems.append(f"vvp exit status {result.returncode}")
    if problems:
        raise ModelError(f"{name}: " + "; ".join(problems) + f" (log {log})")
    for required in ("assertion_errors", "late_edges"):
        if required not in figures:
            raise ModelError(f"{name}: the run printed no {required} (log {log})")
    if figures["assertion_errors"] or figures["late_edges"]:
        raise ModelError(f"{name}: {figures['assertion_errors']:.0f} assertion errors, "
                         f"{figures['late_edges']:.0f} late MMD edges (log {log})")
    if figures.get("extrapolation_warnings"):
        print(f"{name}: vctrl left a band table {figures['extrapolation_warnings']:.0f} times with the loop "
              f"closed (log {log})", file=sys.stderr)
    return figures


def need(figures, name, run):
    if name not in figures:
        raise ModelError(f"{run}: the run printed no {name}")
    return figures[name]


# SCENARIOS
def lock_time(image, params, folder, options):
    worst = None
    for label, frequency in LOCK_TARGETS_HZ.items():
        integer, fraction = target_words(frequency)
        figures = simulate(image, params, folder, f"lock_{label}", scenario="lock", int=integer, frac=fraction)
        value = need(figures, "lock_time_us", f"lock_{label}")
        print(f"lock at {frequency / 1e9:.3f} GHz (int {integer}, frac {fraction}): {value:.2f} us, band "
              f"{need(figures, 'band', label):.0f}, vctrl {need(figures, 'vctrl_v', label):.4f} V", file=sys.stderr)
        worst = value if worst is None else max(worst, value)
    return {"lock_time_us": worst}


def monitor(image, params, folder, options):
    figures = simulate(image, params, folder, "monitor", scenario="monitor", quiet_windows=options.windows)
    return {"monitor_missed": need(figures, "monitor_missed", "monitor"),
            "monitor_false_flags": need(figures, "monitor_false_flags", "monitor")}


def frac_spur(image, params, folder, options):
    series = folder / "frac_spur.csv"
    simulate(image, params, folder, "frac_spur", scenario="spur", int=SPUR_INT, frac=SPUR_FRAC,
             record_us=options.record_us, out=series)
    offset = 2 * FREF * (FRAC_ONE - SPUR_FRAC) / FRAC_ONE
    try:
        level, harmonic = spur_dbc(*read_series(series), offset)
    except SpurError as error:
        raise ModelError(f"frac_spur: {error}")
    print(f"fractional spur: int {SPUR_INT}, frac {SPUR_FRAC}, offset {offset / 1e3:.2f} kHz, worst at "
          f"harmonic {harmonic}", file=sys.stderr)
    return {"frac_spur_dbc": level}


def read_response(path):
    """Rows of time and frequency error from the bench's `time_s,freq_error_ppm` record."""
    lines = path.read_text().splitlines() if path.exists() else []
    if not lines or lines[0].strip() != "time_s,freq_error_ppm":
        raise ModelError(f"{path}: missing, or its header is not time_s,freq_error_ppm")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append(tuple(float(field) for field in line.split(",")))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number")
        if len(rows[-1]) != 2:
            raise ModelError(f"{path}:{number}: {len(rows[-1])} fields, expected 2")
    if len(rows) < 2:
        raise ModelError(f"{path} holds no response")
    return rows


def step_response(stepped, unstepped, step_s):
    """The stepped run's frequency error less the unstepped twin's, cycle by cycle.

    Both runs see the same modulator sequence, since the modulator runs on the reference alone, so the
    difference holds the loop's answer to the step without the modulator's wander. The step moves the
    edges earlier, so the stepped record may hold one cycle more at its end.
    """
    slack = abs(step_s) + 1e-12
    if abs(len(stepped) - len(unstepped)) > 1 or any(abs(a[0] - b[0]) > slack for a, b in zip(stepped, unstepped)):
        raise ModelError("the stepped and unstepped runs record different cycles")
    return [(time, error - twin) for (time, error), (_, twin) in zip(stepped, unstepped)]


def step(image, params, folder, options):
    settings = dict(scenario="step", int=options.int, frac=options.frac, record_us=options.stop_us)
    if options.band is not None:
        settings["band"] = options.band
    if options.vctrl is not None:
        settings["vctrl_start"] = options.vctrl
    figures = simulate(image, params, folder, "step", step_ps=options.step_ps, out=folder / "step_raw.csv",
                       **settings)
    twin = simulate(image, params, folder, "step_twin", step_ps=0.0, out=folder / "step_twin.csv", **settings)
    if twin.get("lock_time_us") != figures.get("lock_time_us"):
        raise ModelError("the unstepped twin locked at another time than the stepped run")
    rows = step_response(read_response(folder / "step_raw.csv"), read_response(folder / "step_twin.csv"),
                         options.step_ps * 1e-12)
    (folder / "step.csv").write_text("time_s,freq_error_ppm\n" + "".join(f"{time:.6e},{error:.6f}\n"
                                                                          for time, error in rows))
    return {"step_lock_time_us": need(figures, "lock_time_us", "step")}


SCENARIOS = {"lock_time": lock_time, "monitor": monitor, "frac_spur": frac_spur, "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("scenario", choices=sorted(SCENARIOS))
    parser.add_argument("--params", required=True, type=Path, help="model parameter file")
    parser.add_argument("--folder", required=True, type=Path, help="build and output folder")
    parser.add_argument("--windows", type=int, default=2, help="monitor: quiet windows of the locked loop")
    parser.add_argument("--record-us", type=float, default=80.0, help="frac_spur: recorded span after settling")
    parser.add_argument("--band", type=int, help="step: band override")
    parser.add_argument("--vctrl", type=float, help="step: starting voltage of the filter nodes")
    parser.add_argument("--int", type=int, default=15, help="step: integer part")
    parser.add_argument("--frac", type=int, default=655360, help="step: fraction x 2^20")
    parser.add_argument("--step-ps", type=float, default=100.0, help="step: reference lead")
    parser.add_argument("--stop-us", type=float, default=3.0, help="step: time recorded after the step")
    options = parser.parse_args(argv)

    if not options.params.is_file():
        print(f"run_model: no parameter file {options.params}", file=sys.stderr)
        return 1
    params = options.params.resolve()
    folder = options.folder.resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        image = build(folder)
        figures = SCENARIOS[options.scenario](image, params, folder, options)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
