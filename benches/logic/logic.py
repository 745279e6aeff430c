import math
import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CORNERS = ("tt", "ss_hot", "ff_cold")
PARAMS = "tests/cases/model_params_{corner}.txt"
MODEL = ["model/wurtx_model_pkg.sv", "model/wurtx_bias.sv", "model/wurtx_pfd_pump.sv", "model/wurtx_loop_filter.sv",
         "model/wurtx_oscillator.sv", "model/wurtx_mmd.sv", "model/wurtx_monitor_div.sv", "model/wurtx_system.sv"]
LOGIC = ["rtl/dsm.sv", "rtl/regs.sv", "rtl/sequencer.sv", "rtl/band_search.sv", "rtl/freq_monitor.sv",
         "rtl/lock_detect.sv", "rtl/wurtx_logic.sv"]
SYSTEM_TB = "benches/logic/system_tb.sv"
RESET_TB = "tests/logic_reset_tb.sv"

FREF_HZ = 100e6
SWEEP_HZ = (3.05e9, 3.10e9, 3.15e9, 3.20e9)
END_MARGIN_HZ = 8e6                  # beyond two counts of the 512-cycle end count (6.25 MHz)
NEAR_OUTSIDE_MHZ = (1, 2, 3, 4, 5, 6)
OUTSIDE_EVERY_BAND_HZ = 3.6e9
NO_PULL_HZ = 3.125e9
NO_PULL_PPM = (3490, -3490, 2000, -2000)
SUMMARY = ("worst_lock_us", "unreachable_cases", "unreachable_reported", "assertion_errors", "failures")


class BenchError(Exception):
    pass


# CASES
def ratio_words(target_hz):
    """Integer part and 20-bit fraction of the MMD ratio M = fout / (2 fref)."""
    ratio = target_hz / (2 * FREF_HZ)
    integer = math.floor(ratio)
    fraction = round((ratio - integer) * 2**20)
    if fraction == 2**20:
        integer, fraction = integer + 1, 0
    return integer, fraction


def range_ends(params_path):
    """Lowest and highest frequency of the band set in a model parameter file."""
    bands = {}
    try:
        with open(params_path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split("#")[0].split()
                if not fields or fields[0] != "band":
                    continue
                try:
                    code, points = int(fields[1]), int(fields[2])
                    values = [float(text) for text in fields[3:]]
                except (ValueError, IndexError):
                    raise BenchError(f"{params_path}:{number}: garbled band line")
                if len(values) != 2 * points or points < 2:
                    raise BenchError(f"{params_path}:{number}: band {code} has {len(values)} values for {points} points")
                bands[code] = values[1::2]
    except OSError as error:
        raise BenchError(f"cannot read {params_path}: {error}")
    if sorted(bands) != list(range(32)):
        raise BenchError(f"{params_path}: bands 0 to 31 expected, found {sorted(bands)}")
    return min(bands[31]), max(bands[0])


def case_lines(params_path, with_outside):
    low, high = range_ends(params_path)
    cases = [(f"sweep_{hz / 1e9:.4f}GHz", hz, "lock", -1) for hz in SWEEP_HZ]
    cases += [
        ("top_inside", high - END_MARGIN_HZ, "lock", -1),
        ("top_outside", high + END_MARGIN_HZ, "fail", 0),
        ("bottom_inside", low + END_MARGIN_HZ, "lock", -1),
        ("bottom_outside", low - END_MARGIN_HZ, "fail", 31),
    ]
    if with_outside:
        for offset in NEAR_OUTSIDE_MHZ:
            cases.append((f"top_outside_{offset}MHz", high + offset * 1e6, "fail", 0))
            cases.append((f"bottom_outside_{offset}MHz", low - offset * 1e6, "fail", 31))
        cases.append(("outside_every_band", OUTSIDE_EVERY_BAND_HZ, "fail", 0))
    return format_cases(cases)


def no_pull_lines():
    """Cases for a run with the pump at zero: the oscillator is set off the target at each closure."""
    cases = [(f"no_pull_{'plus' if ppm > 0 else 'minus'}_{abs(ppm)}ppm", NO_PULL_HZ, "nolock", ppm)
             for ppm in NO_PULL_PPM]
    return format_cases(cases)


def format_cases(cases):
    lines = []
    for name, hz, outcome, number in cases:
        integer, fraction = ratio_words(hz)
        lines.append(f"{name} {integer} {fraction} {outcome} {number}")
    return "\n".join(lines) + "\n"


# RESULTS
def parse_system(text):
    """Checks and summary of one closed-loop run; a run without its whole summary is an error."""
    checks = []
    summary = {}
    for line in text.splitlines():
        match = re.match(r"check (\S+) (pass|FAIL) (.*)$", line)
        if match:
            checks.append((match.group(1), match.group(2) == "pass", match.group(3)))
            continue
        match = re.match(r"(\w+) = (-?[0-9.]+)$", line)
        if match and match.group(1) in SUMMARY:
            summary[match.group(1)] = float(match.group(2))
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise BenchError(f"run ended without {', '.join(missing)}")
    if not checks:
        raise BenchError("run made no checks")
    failed = sum(1 for _, passed, _ in checks if not passed)
    if failed != summary["failures"]:
        raise BenchError(f"{failed} failed check lines, but the run counted {summary['failures']:.0f}")
    return checks, summary


def parse_reset(text):
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError("reset test printed no single unknown_outputs line")
    return int(counts[0])


def combine(runs):
    """Bench figures from the parsed closed-loop runs, as (checks, summary) pairs."""
    failures = 0
    worst_lock = 0.0
    unreachable_cases = 0
    unreachable_reported = 0
    for checks, summary in runs:
        failures += int(summary["failures"]) + int(summary["assertion_errors"])
        worst_lock = max(worst_lock, summary["worst_lock_us"])
        unreachable_cases += int(summary["unreachable_cases"])
        unreachable_reported += int(summary["unreachable_reported"])
    reported = int(unreachable_cases > 0 and unreachable_reported == unreachable_cases)
    return {"failures": failures, "unreachable_target_reported": reported, "lock_time_worst_us": worst_lock}


# SIMULATION
def compile_program(work, top, sources):
    program = os.path.join(work, f"{top}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", program, *[os.path.join(ROOT, s) for s in sources]],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{done.stderr}")
    return program


def simulate(program, arguments, log_path):
    # Every case of the testbenches ends on a limit of simulated time, so no wall-clock limit is set here.
    done = subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(done.stdout)
        handle.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}, see {log_path}")
    return done.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    os.makedirs(work, exist_ok=True)
    start = time.process_time()
    try:
        system = compile_program(work, "system_tb", MODEL + LOGIC + [SYSTEM_TB])
        reset = compile_program(work, "logic_reset_tb", LOGIC + [RESET_TB])

        plans = [(corner, corner, case_lines(os.path.join(ROOT, PARAMS.format(corner=corner)), corner == "tt"),
                  ["+locked"] if corner == "tt" else []) for corner in CORNERS]
        plans.append(("tt_no_pump", "tt", no_pull_lines(), ["+pump_scale=0"]))

        runs = []
        for label, corner, lines, extra in plans:
            params = os.path.join(ROOT, PARAMS.format(corner=corner))
            cases = os.path.join(work, f"cases_{label}.txt")
            with open(cases, "w") as handle:
                handle.write(lines)
            arguments = [f"+params={params}", f"+cases={cases}", *extra]
            text = simulate(system, arguments, os.path.join(work, f"system_{label}.log"))
            checks, summary = parse_system(text)
            for name, passed, detail in checks:
                print(f"{label:10s} {name:24s} {'pass' if passed else 'FAIL'}  {detail}")
            runs.append((checks, summary))

        unknown = parse_reset(simulate(reset, [], os.path.join(work, "reset.log")))
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    figures = combine(runs)
    children = os.times()
    print(f"failures = {figures['failures']}")
    print(f"unreachable_target_reported = {figures['unreachable_target_reported']}")
    print(f"unknown_outputs = {unknown}")
    print(f"lock_time_worst_us = {figures['lock_time_worst_us']:.3f}")
    print(f"cpu_seconds = {time.process_time() - start + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
