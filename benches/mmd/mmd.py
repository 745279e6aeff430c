import os
import random
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import period_check  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# STIMULUS
F_TANK = 3.125e9
PERIOD_IN = 2 / F_TANK            # MMD input period, 640 ps
TSTEP = 8e-12                     # 40 steps a tank cycle
SEED = 20
WORDS = 50                        # random words, one per MMD cycle
RATIO_LOW, RATIO_HIGH = 12, 20
WARMUP_RATIO = 16
WARMUP_TIME = 45e-9               # the divider chain settles in about 25 ns
DSM_DELAY = 5e-9                  # reference falling edge after the MMD output edge
WANDER = 1.9 * PERIOD_IN          # DSM wander either way
EDGE = 50e-12                     # word bit edges, through 100 ohm


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"ERROR: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def word_sources(schedule, vdd):
    """PWL sources for r0..r4; schedule is a list of (time, word), the first at time 0."""
    lines = []
    for bit in range(5):
        points = []
        level = (schedule[0][1] >> bit) & 1
        points.append(f"0 {level * vdd:g}")
        for time, word in schedule[1:]:
            new = (word >> bit) & 1
            if new != level:
                points.append(f"{time:.6e} {level * vdd:g} {time + EDGE:.6e} {new * vdd:g}")
                level = new
        lines.append(f"vr{bit} src{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rr{bit} src{bit} r{bit} 100")
    return "\n".join(lines)


def deck(env, schedule, tstop, name):
    vdd = float(env["SIGNOFF_VDD"])
    return f"""mmd bench {name} at {env['SIGNOFF_CORNER']}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['PDK_ROOT']}/{STDCELLS}
.include {ROOT}/blocks/bias.spice
.include {ROOT}/blocks/monitor_div.spice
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
vtank_p src_p 0 dc {{vdd}} sin({{vdd}} 0.3 {F_TANK:g} 0 0 0)
vtank_n src_n 0 dc {{vdd}} sin({{vdd}} 0.3 {F_TANK:g} 0 0 180)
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
{word_sources(schedule, vdd)}

.tran {TSTEP:g} {tstop:.6e}

.control
run
let idd_div2 = 1
let idd_mmd = 1
meas tran idd_div2 avg i(vdiv2) from={WARMUP_TIME * 0.5:.6e} to={tstop:.6e}
meas tran idd_mmd avg i(vmmd) from={WARMUP_TIME * 0.5:.6e} to={tstop:.6e}
if idd_div2 >= 0
  echo "ERROR: div2 supply current not measured"
  quit 1
end
if idd_mmd >= 0
  echo "ERROR: mmd supply current not measured"
  quit 1
end
echo "currents = $&idd_div2 $&idd_mmd"
wrdata {name}_div.txt v(div)
quit 0
.endc
.end
"""


def simulate(env, schedule, tstop, name):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(deck(env, schedule, tstop, name))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ERROR: ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    currents = None
    for line in result.stdout.splitlines():
        if line.startswith("currents = "):
            currents = [-float(value) * 1e3 for value in line.split()[2:4]]
    if currents is None:
        sys.exit(f"ERROR: {name}.sp printed no supply currents")
    return read_edges(folder / f"{name}_div.txt", float(env["SIGNOFF_VDD"]) / 2), currents


def read_edges(path, threshold):
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path.name}: bad line {line!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    return period_check.rising_edges(times, values, threshold)


def main():
    env = environment()

    # WARM-UP RUN
    # A constant ratio shows where the output edges fall once the chain has settled.
    edges, _ = simulate(env, [(0.0, WARMUP_RATIO)], WARMUP_TIME, "warmup")
    settled = [b - a for a, b in zip(edges, edges[1:])][-3:]
    if len(settled) < 3 or any(abs(p / PERIOD_IN - WARMUP_RATIO) > period_check.TOLERANCE for p in settled):
        sys.exit(f"ERROR: warm-up did not settle to ratio {WARMUP_RATIO}: periods {settled}")
    anchor = edges[-1]

    # RANDOM SEQUENCE
    # Word j goes out on a reference falling edge DSM_DELAY after expected edge j, with wander.
    rng = random.Random(SEED)
    words = [rng.randint(RATIO_LOW, RATIO_HIGH) for _ in range(WORDS)]
    ratios = period_check.expected_ratios(WARMUP_RATIO, words)
    expected = period_check.expected_edges(anchor, PERIOD_IN, ratios)
    schedule = [(0.0, WARMUP_RATIO)]
    for j, word in enumerate(words):
        schedule.append((expected[j] + DSM_DELAY + rng.uniform(-WANDER, WANDER), word))
    tstop = expected[-1] + 2e-9

    edges, (idd_div2, idd_mmd) = simulate(env, schedule, tstop, "sequence")
    errors, checked, worst = period_check.period_errors(edges, anchor, PERIOD_IN, ratios)

    print(f"period_errors = {errors}")
    print(f"periods_checked = {checked}")
    print(f"worst_period_deviation = {worst:.4f}")
    print(f"div2_idd_ma = {idd_div2:.4f}")
    print(f"mmd_idd_ma = {idd_mmd:.4f}")
    if checked < len(ratios):
        sys.exit(f"ERROR: only {checked} of {len(ratios)} periods were checked")


if __name__ == "__main__":
    main()
