"""ngspice decks and runs for the WURTX noise budget: oscillator kicks, frozen bias points and pump on states."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from model.solver import klu_fallback

ROOT = Path(__file__).resolve().parents[1]

STEPS_PER_CYCLE = 100
WARM_UP = 8.0e-9                 # the swing is within 0.1% of its final value by then
KICK_SPACING = 12                # cycles from one kick to the next
KICK_RAMP = 2e-12
KICK_FLAT = 2e-12
KICK_CHARGE = 20e-15             # about 1.6% of the tank charge at tt
HOLD_HENRY = 1e12                # opens a bias hold above a millihertz
NOISE_SWEEP = "dec 8 1e3 1e11"
KELVIN = 273.15

# The serializer clock input of the plan, and the first MMD cell and the monitor on the divide-by-2
# output as 25 fF of gate a side.
LOADS = [
    "xgate_p out_p 0 cap_cmim w=6.3u l=6.3u",
    "xgate_n out_n 0 cap_cmim w=6.3u l=6.3u",
    "xwire_p out_p 0 cparasitic c=40f",
    "xwire_n out_n 0 cparasitic c=40f",
    "xhalf_gate_p half_p 0 cparasitic c=25f",
    "xhalf_gate_n half_n 0 cparasitic c=25f",
]

# Supplies, sources and the coil's inner nodes are never held.
NOT_HELD = re.compile(r"^(time|vdd|vctrl|b[0-4]|tank_p|tank_n|xcoil\..*)$")


class NoiseError(RuntimeError):
    pass


# NGSPICE
def ngspice(name, body, folder):
    """Runs one deck in folder and returns its log text and CPU seconds, a deck with KLU again under the
    default solver where KLU fails."""
    return klu_fallback(run_once, name, body, folder, NoiseError)


def run_once(name, body, folder):
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace")
    with open(log, "a") as stream:
        stream.write(f"CPU seconds of the run: {seconds:.1f}\n")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted"
                            r"|.*interrupted due to error", line)]
    if done.returncode or problems:
        raise NoiseError(f"ngspice {name} failed (exit {done.returncode}): {problems[:2]}; see {log}")
    return text, seconds


def read_raw(path):
    """Vectors of an ASCII raw file as a dict of name to array, for its single plot."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1].split(",")[0]))
        except ValueError:
            raise NoiseError(f"{path}: unparsed value line {line!r}") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def corner_temperature(header):
    """The .temp of a corner header, in kelvin."""
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise NoiseError(f"{header} sets no .temp")
    return float(found[-1]) + KELVIN


# OSCILLATOR DECKS
def includes(corner):
    return [f".include {corner['header']}", f".include {corner['netlist']}", f".include {ROOT}/blocks/top/coil.spice"]


def oscillator_circuit(band, vctrl):
    """Bias, oscillator, coil, divide-by-2 and output buffer as in the top level's clock path, vctrl forced."""
    return [
        "* SUPPLY, BAND AND CONTROL",
        "vsup vdd 0 {vdd}",
        *[f"vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(5)],
        f"vforce vctrl 0 {vctrl:.6f}",
        "",
        "* BIAS, OSCILLATOR AND ITS LOADS",
        "xbias vdd 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xvco tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias_vco vdd 0 vco",
        "xcoil tank_p tank_n vdd 0 coil",
        "xdiv2 tank_p tank_n half_p half_n ibias_div vdd 0 div2",
        "xout tank_p tank_n out_p out_n ibias_out vdd 0 outbuf",
        "xw_tank_p tank_p 0 cparasitic c=10f",
        "xw_tank_n tank_n 0 cparasitic c=10f",
        "xw_half_p half_p 0 cparasitic c=8f",
        "xw_half_n half_n 0 cparasitic c=8f",
        *LOADS,
    ]


def kick_times(frequency, kicks):
    """Kick starts: KICK_SPACING cycles apart after the warm-up, a pair of opposite signs at each of
    kicks / 2 phases spread over the cycle."""
    period = 1 / frequency
    pairs = kicks // 2
    first = WARM_UP + 2 * period
    return [first + index * KICK_SPACING * period + (index // 2) / pairs * period for index in range(kicks)]


def kick_source(times):
    current = KICK_CHARGE / (KICK_RAMP + KICK_FLAT)
    points = ["0 0"]
    for index, start in enumerate(times):
        level = current if index % 2 == 0 else -current
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {level:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {level:.6e}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    # The source drives current into tank_p and out of tank_n.
    return "ikick tank_n tank_p pwl(" + " ".join(points) + ")"


def kick_deck(corner, band, vctrl, frequency, kicks):
    """One transient: the free-running cycle after the warm-up with every node saved, then the whole run
    with the kicks and the tank nodes saved."""
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    times = kick_times(frequency, kicks)
    stop = times[-1] + (KICK_SPACING + 2) * period
    return "\n".join([
        f"WURTX oscillator kicks at {corner['name']}",
        *includes(corner),
        *oscillator_circuit(band, vctrl),
        "",
        "* KICKS",
        kick_source(times),
        "",
        f".ic v(tank_p)={corner['vdd'] + 0.15:.4f} v(tank_n)={corner['vdd'] - 0.15:.4f}",
        ".option klu",
        ".control",
        "set noaskquit",
        "set filetype=ascii",
        "save all",
        f"tran {step:.4e} {WARM_UP + 2.2 * period:.4e} {WARM_UP:.4e} {step:.4e}",
        "write cycle.raw all",
        "destroy all",
        "save v(tank_p) v(tank_n)",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "set wr_singlescale",
        "wrdata kicks.txt v(tank_p) v(tank_n)",
        ".endc",
        ".end",
        "",
    ]), times


def held_nodes(cycle):
    """Circuit nodes of the free-running cycle that the frozen bias points hold."""
    nodes = []
    for name in cycle:
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if found and not found.group(1).startswith("n.") and not NOT_HELD.match(found.group(1)):
            nodes.append(found.group(1))
    if not nodes:
        raise NoiseError("the free-running cycle holds no circuit node")
    return nodes


def frozen_deck(corner, band, vctrl, points, nodes):
    """The oscillator at each frozen bias point: every node held at its value at that phase through a
    source and a huge inductor, so the hold acts at DC only, and the tank nodes forced by sources whose
    half-difference current is the differential noise current into the tank.

    points is a list of dicts of node name to volts, with tank_p and tank_n.
    """
    circuit = oscillator_circuit(band, vctrl)
    first = points[0]
    holds = []
    for index, node in enumerate(nodes):
        holds += [f"vhold{index} {node} hold{index} dc {first[node]:.6f}", f"lhold{index} hold{index} 0 {HOLD_HENRY:g}"]
    control = ["set noaskquit", "set filetype=ascii"]
    for phase, point in enumerate(points):
        control += [f"alter vtank_p dc = {point['tank_p']:.6f}", f"alter vtank_n dc = {point['tank_n']:.6f}"]
        control += [f"alter vhold{index} dc = {point[node]:.6f}" for index, node in enumerate(nodes)]
        control += ["op", f"noise v(sense) vnoise_in {NOISE_SWEEP} 1", "setplot previous",
                    f"write frozen{phase}.raw all", "destroy all"]
    return "\n".join([
        f"WURTX oscillator frozen bias points at {corner['name']}",
        *includes(corner),
        *circuit,
        "",
        "* TANK FORCED, DIFFERENTIAL CURRENT SENSED",
        f"vtank_p tank_p 0 dc {first['tank_p']:.6f}",
        f"vtank_n tank_n 0 dc {first['tank_n']:.6f}",
        "hsense_p sense_p 0 vtank_p 0.5",
        "hsense sense sense_p vtank_n -0.5",
        "vnoise_in noise_in 0 dc 0 ac 1",
        "",
        "* BIAS HOLDS",
        *holds,
        ".control", *control, ".endc", ".end", "",
    ])


# PUMP DECK
PUMP_STATES = {
    "both": {"up": 1, "dn": 1},
    "up": {"up": 1, "dn": 0},
    "dn": {"up": 0, "dn": 1},
}


def pump_deck(corner, vctrl):
    """Bias and pump with static switch controls and the output held at vctrl; the current through the
    hold is the pump's output noise. One .noise a state."""
    control = ["set noaskquit", "set filetype=ascii"]
    for name, state in PUMP_STATES.items():
        for side in ("up", "dn"):
            high, low = state[side] * corner["vdd"], (1 - state[side]) * corner["vdd"]
            control += [f"alter v{side} dc = {high:.4f}", f"alter v{side}_n dc = {low:.4f}",
                        f"alter v{side}_dmy dc = {low:.4f}", f"alter v{side}_dmy_n dc = {high:.4f}"]
        control += ["op", f"noise v(sense) vnoise_in {NOISE_SWEEP} 1", "setplot previous",
                    f"write pump_{name}.raw all", "destroy all"]
    controls = []
    for side in ("up", "dn"):
        controls += [f"v{name} {name} 0 0" for name in (side, f"{side}_n", f"{side}_dmy", f"{side}_dmy_n")]
    return "\n".join([
        f"WURTX pump on states at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        "vpreset preset 0 0",
        *controls,
        "xbias en 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xcp up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref_cp vpreset cp_out vdd 0 chargepump",
        "xw_cp_out cp_out 0 cparasitic c=20f",
        # The oscillator's bias line would load ibias_vco; a diode-connected replica stands for it.
        "xvco_replica ibias_vco ibias_vco 0 0 npn13G2 Nx=1",
        f"vhold cp_out 0 dc {vctrl:.6f}",
        "hsense sense 0 vhold 1",
        "vnoise_in noise_in 0 dc 0 ac 1",
        ".control", *control, ".endc", ".end", "",
    ])


# PFD RESET DECK
def reset_deck(corner, vctrl, cycles=2, period=10e-9, start=6e-9):
    """PFD and pump from reference and divider edges 1 ps apart, so the time that both switches conduct
    is the PFD's reset pulse; the pump output is held at vctrl."""
    def pulses(delay):
        points = ["0 0"]
        for cycle in range(cycles):
            edge = start + cycle * period + delay
            points += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}", f"{edge + period / 2:.6e} {{vdd}}",
                       f"{edge + period / 2 + 50e-12:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"
    stop = start + cycles * period
    return "\n".join([
        f"WURTX PFD reset pulse at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {corner['kit_cells']}",
        "vsup vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "ven en 0 {vdd}",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        "vpreset preset 0 0",
        f"vpfd_en pfd_en 0 pwl(0 0 {start - 4e-9:.4e} 0 {start - 3.95e-9:.4e} {{vdd}})",
        "xbias en 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xpfd ref div pfd_en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd 0 pfd",
        "xcp up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref_cp vpreset cp_out vdd 0 chargepump",
        "xw_cp_out cp_out 0 cparasitic c=20f",
        f"vhold cp_out 0 dc {vctrl:.6f}",
        f"vref ref_source 0 {pulses(0.0)}",
        "rref ref_source ref_in 100",
        "xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4",
        f"vdiv div_source 0 {pulses(1e-12)}",
        "rdiv div_source div_in 100",
        "xdiv_buffer div div_in vdd_bench 0 sg13g2_buf_4",
        "xw_ref ref 0 cparasitic c=8f",
        "xw_div div 0 cparasitic c=10f",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        f"tran 10p {stop:.4e} 0 10p",
        "wrdata reset.txt v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]), start, period


# NOISE VECTORS
def device_spectra(vectors):
    """Output noise density of each device (its total, not its parts) and the frequency grid."""
    if "frequency" not in vectors:
        raise NoiseError("a noise plot without a frequency vector")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        if any(name[:index] in known for index, letter in enumerate(name) if letter in "_ "):
            continue
        totals[name[len("onoise_"):]] = np.abs(np.real(vectors[name]))
    if not totals:
        raise NoiseError("a noise plot without device contributions")
    return np.real(vectors["frequency"]), totals
