import os
import random
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import period_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# TANK ENDS
# Band 31 at the bottom of the vctrl window gives the corner's lowest tank frequency, band 0 at
# the top its highest. A short run of the clock path finds each, and a stand-in with the same
# frequency, swing and level then drives div2 and the MMD.
ENDS = {"low": (31, -0.2), "high": (0, 0.2)}
TANK_STEP = 5e-12                 # 57 steps a cycle at 3.5 GHz, for the frequency
TANK_TIME = 8e-9
TANK_SETTLED = 3e-9
SWING_CYCLES = 4

# CHAIN TIME STEP
# 30 ps is under 10 steps a tank cycle at 3.5 GHz. A period check needs the edges only, and against
# 20 ps these move by up to 15 ps, a tenth of the check's tolerance. MMD_TSTEP sets another step.
TSTEP = float(os.environ.get("MMD_TSTEP", "30e-12"))

# WARM-UP
# The chain run stops after each expected warm-up edge until two periods in a row are right, by
# WARMUP_TIME at the latest, and its last edge becomes the anchor. The first MMD edge comes at 8 to
# 10 ns, and the periods are right from there.
WARMUP_RATIO = 16
WARMUP_FIRST_STOP = 20e-9
WARMUP_TIME = 36e-9
RUN_LIMIT = 4e-6                  # final time given to tran; the run is stopped at its own end

# STATIC RATIOS
STATIC_RATIOS = list(range(8, 32))
STATIC_HOLD = 3                   # periods at each ratio; the first follows the step

# RANDOM SEQUENCE
SEED = 20
WORDS = 16                        # random words at each end, one per MMD cycle
RATIO_LOW, RATIO_HIGH = 12, 20
DSM_DELAY = 5e-9                  # reference falling edge after the MMD output edge
WANDER = 1.9                      # DSM wander either way, in MMD input periods

# RANGE STEPS
# Steps across the extension boundary, each held two periods, run at the low end where
# MMD_RANGE_STEPS=1. They are reported apart from period_errors because the modulator never asks
# for them. A wrong period shifts the later edges by 8 input periods, and the word schedule then
# slips by one period, so the step expected to fail comes last.
RANGE_STEPS = [8, 8, 31, 31, 9, 9, 24, 24, 8, 8, 16, 16]

EDGE = 50e-12                     # word bit edges, through 100 ohm
MONITOR_RATIO = 16                # monitor period in div2 output periods
MONITOR_START = 20e-9             # the first monitor edge after this is the anchor


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"ERROR: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


class BenchError(Exception):
    pass


# DECK
def word_points(schedule, bit, vdd):
    """PWL points of bit r<bit>; schedule is a list of (time, word), the first at time 0."""
    level = (schedule[0][1] >> bit) & 1
    points = ["0", f"{level * vdd:g}"]
    for moment, word in schedule[1:]:
        new = (word >> bit) & 1
        if new != level:
            points += [f"{moment:.6e}", f"{level * vdd:g}", f"{moment + EDGE:.6e}", f"{new * vdd:g}"]
            level = new
    return points


def word_sources(schedule, vdd):
    lines = []
    for bit in range(5):
        lines.append(f"vr{bit} src{bit} 0 pwl({' '.join(word_points(schedule, bit, vdd))})")
        lines.append(f"rr{bit} src{bit} r{bit} 100")
    return "\n".join(lines)


def tank_deck(env, end, name):
    """The clock path as in the top, at one end of the tuning range, for the tank's frequency and swing."""
    vdd = float(env["SIGNOFF_VDD"])
    band, offset = ENDS[end]
    bits = "\n".join(f"vb{bit} b{bit} 0 {((band >> bit) & 1) * vdd:g}" for bit in range(5))
    return f"""mmd bench {name} at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['PDK_ROOT']}/{STDCELLS}
.include {ROOT}/blocks/top/coil.spice
.include {ROOT}/blocks/top/wurtx.spice

* SUPPLY, BIAS AND CONTROLS
vsup vdd 0 {{vdd}}
xbias vdd 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias
xcp_diode iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vctrl vctrl 0 {vdd / 2 + offset:.4f}
{bits}

* CLOCK PATH
* The first MMD cell and its converter load the divide-by-2 as in the top.
xclock tank_p tank_n vctrl b0 b1 b2 b3 b4 vdd out_p out_n half_p half_n mon_out
+ ibias_vco ibias_div ibias_out ibias_mon vdd 0 wurtx_clock
xcell1 half_p half_n 0 vdd cell1_p cell1_n mod1 ibias_div vdd 0 div23_cml
xconvert cell1_p cell1_n cell1 ibias_div vdd 0 cml2cmos

* LOADS
xgate_p out_p 0 cap_cmim w=6.3u l=6.3u
xgate_n out_n 0 cap_cmim w=6.3u l=6.3u
xwire_p out_p 0 cparasitic c=40f
xwire_n out_n 0 cparasitic c=40f
xmon_load mon_out 0 cparasitic c=20f

.ic v(tank_p)={vdd + 0.15:.4f} v(tank_n)={vdd - 0.15:.4f} v(half_p)={vdd - 0.05:.4f} v(half_n)={vdd - 0.3:.4f}

.control
set wr_singlescale
save v(tank_p) v(tank_n)
tran {TANK_STEP:g} {TANK_TIME:.6e} 0 {TANK_STEP:g}
wrdata {name}_wave.txt v(tank_p) v(tank_n)
quit 0
.endc
.end
"""


def chain_deck(env, tank, name):
    """div2, the MMD and the monitor on a tank stand-in with the oscillator's frequency, swing and level.

    The words start at the warm-up ratio, and the bench drives the analysis through a Session.
    """
    vdd = float(env["SIGNOFF_VDD"])
    level, swing, frequency = tank["level"], tank["swing"], tank["frequency"]
    return f"""mmd bench {name} at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['PDK_ROOT']}/{STDCELLS}
.include {ROOT}/blocks/top/mmd.spice

* SUPPLIES
vdiv2 vdd_div2 0 {{vdd}}
vmmd vdd_mmd 0 {{vdd}}
vaux vdd_aux 0 {{vdd}}

* BIAS
rbias_en bias_en vdd_aux 1k
rbias_p0 bias_p0 0 1k
rbias_p1 bias_p1 0 1k
xbias bias_en bias_p0 bias_p1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd_aux 0 bias
* Stand-ins for the pump diode and the oscillator replica, which take the two current outputs.
xcp_diode iref_cp iref_cp 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xvco_diode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TANK STAND-IN
vtank_p src_p 0 dc {level:.4f} sin({level:.4f} {swing:.4f} {frequency:.6e} 0 0 0)
vtank_n src_n 0 dc {level:.4f} sin({level:.4f} {swing:.4f} {frequency:.6e} 0 0 180)
rsrc_p src_p tank_p 150
rsrc_n src_n tank_n 150

* DIVIDERS
xdiv2 tank_p tank_n div2_p div2_n ibias_div vdd_div2 0 div2
xmmd div2_p div2_n r0 r1 r2 r3 r4 div ibias_div vdd_mmd 0 mmd

* The symmetric CML latches of div2 are started by a short kick, as noise would do.
ikick div2_p 0 pulse(0 300u 0.2n 20p 20p 200p 1)

* The TSPC clocks and outputs are held low for the operating point only. Left free,
* the flip-flop loops have no unique DC solution and the operating point fails at ss_hot.
.ic v(xmmd.clk2)=0 v(xmmd.out2)=0 v(xmmd.out3)=0 v(xmmd.out4)=0 v(xmmd.clk4)=0
+ v(div)=0 v(xmmd.mod3)=0 v(xmmd.mod4)=0

* LOADS
rmon_en mon_en vdd_aux 1k
xmon div2_p div2_n mon_en mon_out ibias_mon vdd_aux 0 monitor_div
xw_mon mon_out 0 cparasitic c=5f
xpfd_clk div 0 cparasitic c=10f

* RATIO WORD
{word_sources([(0.0, WARMUP_RATIO)], vdd)}

.control
set noaskquit
set wr_singlescale
save v(div) v(mon_out) i(vmmd) i(vdiv2)
.endc
.end
"""


def ngspice(env, name, text):
    """Runs one deck in the bench folder; returns the log text and the CPU seconds."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {process.returncode}), see {name}.log")
    check_log(name, log)
    return log, usage.ru_utime + usage.ru_stime


class Session:
    """ngspice in pipe mode, so that a run can be read part way and its word sources set before it goes on."""

    def __init__(self, env, name, text):
        self.folder, self.name, self.marks = Path(env["SIGNOFF_DIR"]), name, 0
        (self.folder / f"{name}.sp").write_text(text)
        self.log = self.folder / f"{name}.log"
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=stream, stderr=subprocess.STDOUT, text=True)

    def run(self, *commands):
        """Sends the commands and returns once ngspice has carried them out."""
        self.marks += 1
        mark = self.folder / f"{self.name}.mark{self.marks}"
        mark.unlink(missing_ok=True)
        try:
            self.process.stdin.write("\n".join([*commands, f"shell touch {mark.name}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice closed its input in {self.name}, see {self.name}.log") from None
        while not mark.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice stopped in {self.name} (exit {self.process.returncode}), see {self.name}.log")
            time.sleep(0.2)
        mark.unlink()

    def close(self):
        """Ends ngspice; returns the log text and the CPU seconds. A failure in the log raises."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        log = self.log.read_text(errors="replace")
        if self.process.returncode != 0:
            raise BenchError(f"ngspice failed on {self.name}.sp (exit {self.process.returncode}), see {self.name}.log")
        check_log(self.name, log, paused=True)
        return log, usage.ru_utime + usage.ru_stime

    def kill(self):
        if self.process.returncode is None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def check_log(name, log, paused=False):
    # Each stop of a paused run prints "simulation interrupted", and the first also repeats the "Too many
    # iterations" of an operating point that needed gmin stepping. alter refuses a long vector with
    # "too many args" and no error.
    signs = ["Error", "ERROR", "Timestep too small", "aborted", "too many", "alter:"]
    signs.append("interrupted due to" if paused else "interrupted")
    for line in log.splitlines():
        if any(sign in line for sign in signs):
            raise BenchError(f"{name}.log: {line.strip()}")


def read_waves(path, count):
    """Columns of a single-scale wrdata file: the time and count vectors.

    The tiny steps after a source corner print with the same time, and only the last of such
    points is kept.
    """
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != count + 1:
            raise ValueError(f"{path.name}: bad line {line!r}")
        row = [float(field) for field in fields]
        if rows and row[0] == rows[-1][0]:
            rows[-1] = row
        else:
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path.name}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def read_edges(path, threshold):
    """Rising edges of a two-column wrdata file."""
    times, values = read_waves(path, 1)
    return period_check.rising_edges(times, values, threshold)


# TANK
def tank_of(times, tank_p, tank_n, settled):
    """Frequency of the differential tank after settled, and the swing and level of tank_p over its last cycles.

    At ss_hot the swing at the low end still falls by nearly 2% a nanosecond at the end of the run,
    so the peaks of the early cycles would overstate what div2 gets.
    """
    difference = [p - n for p, n in zip(tank_p, tank_n)]
    edges = [t for t in period_check.rising_edges(times, difference, 0.0) if t >= settled]
    if len(edges) < 10:
        raise ValueError(f"only {len(edges)} tank cycles after {settled:.3e} s")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    window = [v for t, v in zip(times, tank_p) if edges[-1 - SWING_CYCLES] <= t <= edges[-1]]
    swing = (max(window) - min(window)) / 2
    if swing <= 0:
        raise ValueError("the tank does not swing")
    return {"frequency": frequency, "swing": swing, "level": (max(window) + min(window)) / 2}


def find_tank(env, end):
    name = f"{end}_tank"
    _, cpu = ngspice(env, name, tank_deck(env, end, name))
    times, tank_p, tank_n = read_waves(Path(env["SIGNOFF_DIR"]) / f"{name}_wave.txt", 2)
    if times[-1] < TANK_TIME * 0.999:
        raise BenchError(f"{name}.sp ended at {times[-1]:.4e} s")
    return tank_of(times, tank_p, tank_n, TANK_SETTLED), cpu


# CHAIN
def warm_periods(edges):
    return [b - a for a, b in zip(edges, edges[1:])][-2:]


def warmed_up(edges, period_in):
    """Whether the last two periods of the edges are both at the warm-up ratio."""
    periods = warm_periods(edges)
    return len(periods) == 2 and all(abs(p / period_in - WARMUP_RATIO) <= period_check.TOLERANCE for p in periods)


def next_stop(edges, reached, period_in):
    """Where the warm-up stops next: half an input period after the next expected edge, 1 ns on at least."""
    wanted = edges[-1] + (WARMUP_RATIO + 0.5) * period_in if edges else reached + 2e-9
    return min(max(wanted, reached + 1e-9), WARMUP_TIME)


def warm_up(session, period_in, vdd):
    """Runs the chain at the warm-up ratio until two periods in a row are right, or until WARMUP_TIME.

    Returns the div edges so far and the time that the run has reached.
    """
    wave = session.folder / f"{session.name}_warmup_wave.txt"
    reached, command = WARMUP_FIRST_STOP, f"tran {TSTEP:g} {RUN_LIMIT:.6e} 0 {TSTEP:g}"
    while True:
        session.run(f"stop when time > {reached:.6e}", command, "delete all", f"wrdata {wave.name} v(div)")
        times, div = read_waves(wave, 1)
        if times[-1] < reached:
            raise BenchError(f"{session.name} stopped at {times[-1]:.4e} s, before {reached:.4e} s")
        edges = period_check.rising_edges(times, div, vdd / 2)
        if warmed_up(edges, period_in) or reached >= WARMUP_TIME:
            return edges, times[-1]
        reached, command = next_stop(edges, reached, period_in), "resume"


def run_words(session, schedule, tstop, vdd):
    """Sets the word sources to the schedule and runs on to tstop; returns the div and monitor rising edges."""
    alters = [f"alter @vr{bit}[pwl] = [ {' '.join(word_points(schedule, bit, vdd))} ]" for bit in range(5)]
    wave = session.folder / f"{session.name}_wave.txt"
    window = f"from={WARMUP_TIME * 0.5:.6e} to={tstop:.6e}"
    session.run(*alters, f"stop when time > {tstop:.6e}", "resume", "delete all",
                "let idd_div2 = 1", "let idd_mmd = 1",
                f"meas tran idd_div2 avg i(vdiv2) {window}", f"meas tran idd_mmd avg i(vmmd) {window}",
                'echo "currents = $&idd_div2 $&idd_mmd"', f"wrdata {wave.name} v(div) v(mon_out)", "rusage all")
    times, div, monitor = read_waves(wave, 2)
    if times[-1] < tstop:
        raise BenchError(f"{session.name} ended at {times[-1]:.4e} s, before {tstop:.4e} s")
    edges = {"div": period_check.rising_edges(times, div, vdd / 2),
             "monitor": period_check.rising_edges(times, monitor, vdd / 2)}
    return edges


def currents_of(name, log):
    """The div2 and MMD supply currents in mA from the log; a failed measure leaves the preset 1 and raises."""
    found = None
    for line in log.splitlines():
        if line.startswith("currents = "):
            found = [float(value) for value in line.split()[2:4]]
    if found is None or len(found) != 2:
        raise BenchError(f"{name}.log holds no supply currents")
    if any(value >= 0 for value in found):
        raise BenchError(f"{name}.log: a supply current was not measured: {found}")
    return [-value * 1e3 for value in found]


def plan(end, rng):
    """The words after the warm-up, each with its case."""
    words = []
    if end == "high":
        for ratio in STATIC_RATIOS:
            words += [(ratio, "static_step")] + [(ratio, "static")] * (STATIC_HOLD - 1)
    words += [(rng.randint(RATIO_LOW, RATIO_HIGH), "random") for _ in range(WORDS)]
    if end == "low" and os.environ.get("MMD_RANGE_STEPS") == "1":
        words += [(ratio, "range_step") for ratio in RANGE_STEPS]
    return words


def schedule_of(words, anchor, period_in, rng):
    """The word schedule, and the expected ratio and edge of every period from the anchor on.

    A random word goes out on the reference falling edge, DSM_DELAY after its expected output edge
    with the DSM wander. Other words change half a period after their edge, which is past the fall
    of div (two input periods after the edge) at every ratio.
    """
    ratios = period_check.expected_ratios(WARMUP_RATIO, [word for word, _ in words])
    expected = period_check.expected_edges(anchor, period_in, ratios)
    schedule = [(0.0, WARMUP_RATIO)]
    for j, (word, case) in enumerate(words):
        if case == "random":
            delay = DSM_DELAY + rng.uniform(-WANDER, WANDER) * period_in
        else:
            delay = 0.5 * ratios[j] * period_in
        schedule.append((expected[j] + delay, word))
    return schedule, ratios, expected


def run_end(env, end):
    result = {"end": end}
    vdd = float(env["SIGNOFF_VDD"])

    # TANK
    tank, result["tank_cpu"] = find_tank(env, end)
    result["tank"] = tank
    period_in = 2 / tank["frequency"]
    rng = random.Random(f"{SEED}-{end}")
    words = plan(end, rng)

    # CHAIN RUN
    name = f"{end}_chain"
    session = Session(env, name, chain_deck(env, tank, name))
    try:
        edges, reached = warm_up(session, period_in, vdd)
        settled = warmed_up(edges, period_in)
        if settled:
            anchor = edges[-1]
            schedule, ratios, expected = schedule_of(words, anchor, period_in, rng)
            if schedule[1][0] <= reached:
                raise BenchError(f"{name}: the first word is due at {schedule[1][0]:.4e} s, before the warm-up "
                                 f"stopped at {reached:.4e} s")
            tstop = expected[-1] + 2e-9
            edges = run_words(session, schedule, tstop, vdd)
        log, result["chain_cpu"] = session.close()
    finally:
        session.kill()
    if not settled:
        # Every period of the end then counts as wrong.
        periods = [f"{p / period_in:.3f}" for p in warm_periods(edges)]
        result["failure"] = f"warm-up did not settle to ratio {WARMUP_RATIO} by {WARMUP_TIME:.3g} s: periods {periods}"
        result["failed_periods"] = len(words) + period_check.LATENCY
        return result
    result["div2_idd_ma"], result["mmd_idd_ma"] = currents_of(name, log)

    # MMD PERIODS BY CASE
    deviations = period_check.period_deviations(edges["div"], anchor, period_in, ratios)
    cases = ["warmup"] * period_check.LATENCY + [case for _, case in words]
    result["cases"] = period_check.count_by_case(deviations, cases)
    result["static_ratios"] = sorted({ratios[k] for k, case in enumerate(cases)
                                      if case == "static" and deviations[k] is not None})

    # MONITOR PERIODS
    wanted = int((tstop - MONITOR_START) / (MONITOR_RATIO * period_in)) - 1
    result["cases"]["monitor"] = period_check.count_periodic(edges["monitor"], MONITOR_START, period_in,
                                                             MONITOR_RATIO, wanted)
    return result


def main():
    env = environment()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {end: pool.submit(run_end, env, end) for end in ENDS}
        try:
            results = {end: jobs[end].result() for end in ENDS}
        except (BenchError, ValueError, OSError) as error:
            sys.exit(f"ERROR: {error}")

    # FIGURES
    errors = 0
    for end, result in results.items():
        tank = result["tank"]
        print(f"{end}_tank_ghz = {tank['frequency'] / 1e9:.4f}")
        print(f"{end}_tank_swing_v = {tank['swing']:.4f}")
        print(f"{end}_tank_cpu_minutes = {result['tank_cpu'] / 60:.2f}")
        print(f"{end}_chain_cpu_minutes = {result['chain_cpu'] / 60:.2f}")
        if "failure" in result:
            print(f"FAIL: {end} end: {result['failure']}")
            errors += result["failed_periods"]
            continue
        print(f"{end}_div2_idd_ma = {result['div2_idd_ma']:.4f}")
        print(f"{end}_mmd_idd_ma = {result['mmd_idd_ma']:.4f}")
        for case, count in result["cases"].items():
            print(f"{end}_{case}_errors = {count.errors}")
            print(f"{end}_{case}_checked = {count.checked}")
            print(f"{end}_{case}_worst = {count.worst:.4f}")
            if count.checked < count.wanted:
                print(f"FAIL: {end} {case}: {count.checked} of {count.wanted} periods seen, the rest count as errors")
            if case != "range_step":
                errors += count.errors

    # STATIC COVERAGE
    if "failure" not in results["high"]:
        covered = results["high"]["static_ratios"]
        print(f"static_ratios_checked = {len(covered)}")
        missing = sorted(set(STATIC_RATIOS) - set(covered))
        if missing:
            print(f"FAIL: static ratios without a settled period: {missing}")
            errors += len(missing)

    print(f"period_errors = {errors}")
    print(f"cpu_minutes = {sum(r['tank_cpu'] + r['chain_cpu'] for r in results.values()) / 60:.2f}")


if __name__ == "__main__":
    main()
