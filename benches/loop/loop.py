#!/usr/bin/env python3
"""Whole WURTX loop on transistors at one corner, started near lock with a phase error."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "behavioural"))
from window_frequency import window_error_ppm  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "measure"))
from measure import BenchError, corner_setup, crossings  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
from solver import klu_fallback  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import flop_skew  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREF = 100e6
# N = 2 x (15 + 655360 / 2^20) = 31.25. The modulator build reads the same variables, which are set only
# for design runs at other ratios.
INT_PART, FRAC = int(os.environ.get("DSM_INT_PART", 15)), int(os.environ.get("DSM_FRAC", 655360))
TARGET = 2 * (INT_PART + FRAC / 2**20) * FREF
STEPS_PER_CYCLE = 50
STOP = 3e-6                          # settling run, and the whole deck where WURTX_LOOP=full
TEN_CYCLES = 101e-9                  # ten reference cycles after the PFD is enabled, and a margin
WINDOWS = (2.0e-6, 2.5e-6, 3.0e-6)
PHASE_ERROR = 100e-12                # the reference leads the mean div edge by this much
PFD_DIV = flop_skew.COLUMNS["div"]   # the PFD's own div input, behind the dedicated buffer as ref is behind its own
PRESET_TOLERANCE = 1e-3              # volts, for the preset search
WINDOW_OFFSETS = (-0.2, -0.1, 0.1, 0.2)  # lock band points about vmid, beside vmid itself
PHASE_CYCLES = 200                   # reference cycles of the idle phase run
CHECKED_EDGES = 4                    # div edges of the settling run before the PFD is enabled
START_CHOICES = 16                   # reference cycles that the PFD enable may be put off by
WANDER_SPAN = 32                     # cycles of the modulator's wander that the start is chosen on
EDGE_MATCH = 10e-12                  # those edges against the phase run's
# The settling run's reference may lie this far from the long phase run's, so that the falling edge, on which
# the modulator's word changes, keeps clear of the MMD model's reload through 1.2 ns of wander.
MOVE_LIMIT = 2e-9
IDLE_DELAY = 15e-9                   # reference delay while the pump idles, before the reference is moved
SWITCH_MARGIN = 0.2e-9               # from any corner of either reference waveform when it is switched
MAX_SHIFT = 4.7e-9                   # larger moves of the reference are made in two halves
ICP = 100e-6                         # programmed pump current at trim 1
QUIET_SPAN = 1e-9                    # each quiet point's mean, against the oscillator's ripple on vctrl
GAIN_BOUNDS = (0.5, 1.5)             # slope of each cycle's pump charge on its lead, of ICP, for the sign row
LEAST_CYCLES = 8                     # cycles that the regression takes at least
LEAD_SPREAD = 100e-12                # least standard deviation of the leads that the regression takes
DECIDED = 3                          # standard errors of the slope that keep its ratio clear of either bound


# 60 fF of gate and 40 fF of wire a side, and a flip-flop clock pin on the monitor output
SERIALIZER = [
    "xgate_p out_p 0 cap_cmim w=6.3u l=6.3u",
    "xgate_n out_n 0 cap_cmim w=6.3u l=6.3u",
    "xwire_p out_p 0 cparasitic c=40f",
    "xwire_n out_n 0 cparasitic c=40f",
    "xmon_load mon_out 0 cparasitic c=20f",
]


# The tank starts from its operating point with 0.8 pC put between its two sides, so that the varactors' gate nodes
# keep their DC through the coupling capacitors. Kicked by .ic on the tank alone, the gates took the step and lost it
# through their 42 kohm bias resistors in about 100 ns, and 14 ns runs read band 18 about 1.2 MHz high and its Kvco
# 11% low at ff_cold.
KICK = "ikick tank_n tank_p pulse(0 8m 20p 20p 20p 100p 1)"


# The TSPC clocks and outputs of the MMD have no unique DC solution, so the operating point holds
# them low. The divide-by-2 outputs start apart, as noise would start the symmetric latches.
MMD_HELD = ["clk2", "out2", "out3", "out4", "clk4", "mod3", "mod4"]


# NGSPICE
def ngspice(name, body, folder):
    """Runs one deck in the bench's folder and returns its log text and CPU seconds. The seconds are the run's
    own, so that runs which a bench starts side by side each count their own."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(body)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if process.returncode or problems:
        raise BenchError(f"ngspice {name} failed (exit {process.returncode}): {problems[:2]}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def ngspice_klu(name, body, folder):
    """ngspice() for a deck with .option klu, run again under the default solver where KLU fails."""
    return klu_fallback(ngspice, name, body, folder, BenchError)


def measured(text, name):
    """The last 'name = number' of a log. A failed or missing measure raises."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


class Session:
    """ngspice in pipe mode, so that the bench can read a run part way and alter its sources before resuming."""

    def __init__(self, name, body, folder):
        self.name, self.folder, self.log = name, folder, folder / f"{name}.log"
        self.marks = 0
        (folder / f"{name}.sp").write_text(body)
        (folder / f"{name}.commands").write_text("")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=stream, stderr=subprocess.STDOUT, text=True)

    def run(self, *commands):
        """Sends the commands and returns once ngspice has carried them out."""
        self.marks += 1
        mark = self.folder / f"{self.name}.mark{self.marks}"
        mark.unlink(missing_ok=True)
        with open(self.folder / f"{self.name}.commands", "a") as record:
            record.write("\n".join([*commands, ""]))
        try:
            self.process.stdin.write("\n".join([*commands, f"shell touch {mark.name}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice {self.name} closed its input; see {self.log}") from None
        while not mark.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice {self.name} stopped (exit {self.process.returncode}); see {self.log}")
            time.sleep(0.2)
        mark.unlink()

    def close(self):
        """Ends the session and returns its log text and CPU seconds. Errors in the log raise."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = self.log.read_text(errors="replace")
        problems = [line for line in text.splitlines()
                    if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
        if code or problems:
            raise BenchError(f"ngspice {self.name} failed (exit {code}): {problems[:2]}; see {self.log}")
        return text, (after.ru_utime + after.ru_stime) - (self.before.ru_utime + self.before.ru_stime)

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


# DECK PARTS
def header(corner):
    return "\n".join([
        f"WURTX loop at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/blocks/top/coil.spice",
        f".include {ROOT}/blocks/top/mmd.spice",
        f".include {ROOT}/blocks/top/wurtx.spice",
    ])


def top(bits, pfd_enable):
    """The top level, its serializer load, the static controls, and the IP on a supply of its own."""
    lines = [
        "* SUPPLIES",
        "vsup vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* STATIC CONTROLS",
        "ven en 0 {vdd}",
        "vpsel0 psel0 0 0",
        "vpsel1 psel1 0 0",
        "vpreset preset 0 0",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        "vmon_en mon_en 0 {vdd}",
        f"vpfd_en pfd_en 0 {pfd_enable}",
        *[f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)],
        "",
        "* IP",
        "xtop ref r0 r1 r2 r3 r4 b0 b1 b2 b3 b4 en pfd_en psel0 psel1 preset trim0 trim1 mon_en",
        "+ out_p out_n div mon_out vctrl tank_p tank_n vdd_ip 0 wurtx",
        "",
        *SERIALIZER,
        KICK,
    ]
    return "\n".join(lines)


def reference(delay):
    """100 MHz reference with 50 ps edges through 100 ohm into a kit buffer on the bench supply."""
    return "\n".join([
        "* REFERENCE",
        f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p 4.95n 10n)",
        "rref ref_source ref_in 100",
        "xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4",
    ])


def modulator(word_buffers=True):
    """The modulator in Icarus through d_cosim, on the reference edge. The word reaches the transistor MMD through
    kit buffers, and without word_buffers it stays digital for the behavioural MMD."""
    buffers = [
        "aword [r4_d r3_d r2_d r1_d r0_d] [r4_dac r3_dac r2_dac r1_dac r0_dac] to_analog",
        *[f"xword{bit} r{bit} r{bit}_dac vdd_bench 0 sg13g2_buf_1" for bit in range(5)],
    ]
    return "\n".join([
        "* MODULATOR",
        "vdsm_reset dsm_rst_n 0 pwl(0 0 1n 0 1.04n {vdd})",
        "adsm_bridge [ref dsm_rst_n] [dsm_clk_d dsm_rst_n_d] to_logic",
        # One threshold: a band between two would pass through X, which Verilog takes as a second edge.
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "adsm [dsm_rst_n_d dsm_clk_d] [r4_d r3_d r2_d r1_d r0_d] dsm_word",
        '.model dsm_word d_cosim simulation="ivlng" sim_args=["dsm_cosim.vvp"]',
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        *(buffers if word_buffers else []),
    ])


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def step():
    return 1 / (TARGET * STEPS_PER_CYCLE)


# OSCILLATOR AT THE CORNER
def point_runs(corner, points, stop, first_rise, periods, time_step=None):
    """Control lines that set each (band, vctrl) point, run it for stop and print its frequency as f<index>,
    from the tank's rising zero crossings first_rise and first_rise + periods, at time_step (step() unless
    given)."""
    time_step = step() if time_step is None else time_step
    control = []
    for index, (band, vctrl) in enumerate(points):
        # Sources are altered in place, since alterparam needs a reset that parses the deck again.
        control += [f"alter vforce dc={vctrl:.6f}"]
        control += [f"alter vb{bit} dc={value * corner['vdd']:.4f}" for bit, value in enumerate(band_bits(band))]
        control += [f"tran {time_step:.4e} {stop} 0 {time_step:.4e}",
                    f"meas tran first{index} when v(tank_p)=v(tank_n) rise={first_rise}",
                    f"meas tran last{index} when v(tank_p)=v(tank_n) rise={first_rise + periods}",
                    f"let f{index} = {periods}/(last{index} - first{index})", f"print f{index}"]
    return control


def oscillator(corner, points, folder, name):
    """Frequency of each (band, vctrl) point, the tank loaded as in the top and vctrl forced.

    The MMD beyond its first cell is left out because it loads only the divide-by-2 output and its
    operating point needs ngspice's slow transient fallback.
    """
    control = ["set noaskquit", *point_runs(corner, points, "14n", 15, 20)]
    body = "\n".join([
        header(corner),
        "vsup vdd 0 {vdd}",
        *[f"vb{bit} b{bit} 0 dc 0" for bit in range(5)],
        "vforce vctrl 0 dc {vdd/2}",
        "xbias vdd 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xclock tank_p tank_n vctrl b0 b1 b2 b3 b4 vdd out_p out_n half_p half_n mon_out",
        "+ ibias_vco ibias_div ibias_out ibias_mon vdd 0 wurtx_clock",
        "xcell1 half_p half_n 0 vdd cell1_p cell1_n mod1 ibias_div vdd 0 div23_cml",
        "xconvert cell1_p cell1_n cell1 ibias_div vdd 0 cml2cmos",
        *SERIALIZER,
        KICK,
        ".option klu",
        ".control", *control, ".endc", ".end", "",
    ])
    text, _ = ngspice_klu(name, body, folder)
    return [measured(text, f"f{index}") for index in range(len(points))]


def band_frequencies(corner, folder, found):
    """Frequency of a band at vmid, run once and kept in found."""
    def frequency(band):
        if band not in found:
            found[band] = oscillator(corner, [(band, corner["vdd"] / 2)], folder, f"band{band:02d}")[0]
        return found[band]
    return frequency


def search_band(frequency):
    fast, slow = frequency(0), frequency(31)
    if not slow < TARGET < fast:
        raise BenchError(f"the bands span {slow / 1e9:.4f} to {fast / 1e9:.4f} GHz at vmid")
    band = min(31, max(0, round(31 * (TARGET**-2 - fast**-2) / (slow**-2 - fast**-2))))
    for _ in range(4):
        step = 1 if frequency(band) > TARGET else -1
        if not 0 <= band + step <= 31 or abs(frequency(band + step) - TARGET) >= abs(frequency(band) - TARGET):
            break
        band += step
    else:
        raise BenchError("the band search did not settle in four steps")
    return band


def refine(corner, folder, band, vctrl, kvco, points):
    """Newton steps on vctrl at the band's Kvco until the oscillator sits on the target; each run's point
    is appended to points."""
    for attempt in range(3):
        [now] = oscillator(corner, [(band, vctrl)], folder, f"refine{attempt}")
        points.append((vctrl, now))
        correction = (TARGET - now) / kvco
        vctrl += correction
        if abs(correction) < PRESET_TOLERANCE:
            return vctrl
    raise BenchError(f"the vctrl preset did not settle within {PRESET_TOLERANCE * 1e3:g} mV")


def preset(corner, folder, ends=None):
    """The band nearest the target at vmid, the lock band across the whole vctrl window, and the vctrl that gives
    the target in that band. The end bands' frequencies at vmid are kept in ends where it is given.

    The tank capacitance grows about linearly with the band code, so 1/f^2 of the two end bands
    predicts the band, and each further count moves the prediction by one band at most.
    """
    vmid = corner["vdd"] / 2
    found = dict(zip((0, 31), oscillator(corner, [(0, vmid), (31, vmid)], folder, "ends")))
    if ends is not None:
        ends.update(found)
    frequency = band_frequencies(corner, folder, found)
    band = search_band(frequency)

    volts = [vmid + offset for offset in WINDOW_OFFSETS]
    hertz = oscillator(corner, [(band, volt) for volt in volts], folder, "window")
    points = sorted([*zip(volts, hertz), (vmid, frequency(band))])
    return band, *window_preset(corner, folder, band, points)


def window_preset(corner, folder, band, points):
    """vctrl and Kvco where the band's points across the window reach the target, refined by oscillator runs whose
    points are added to the list."""
    volts, hertz = (np.array(column) for column in zip(*points))
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"band {band} does not rise with vctrl across the window: {points}")
    if not hertz[0] < TARGET < hertz[-1]:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz within the window: {points}")
    upper = int(np.searchsorted(hertz, TARGET))
    kvco = float((hertz[upper] - hertz[upper - 1]) / (volts[upper] - volts[upper - 1]))
    vctrl = float(np.interp(TARGET, hertz, volts))
    points = list(points)
    return refine(corner, folder, band, vctrl, kvco, points), kvco, points


def quick_preset(corner, folder):
    """The preset of preset() from fewer oscillator runs: both end bands in one deck, and one window point, on
    the side of vmid where the target lies, in place of two."""
    vmid = corner["vdd"] / 2
    ends = oscillator(corner, [(0, vmid), (31, vmid)], folder, "ends")
    frequency = band_frequencies(corner, folder, dict(zip((0, 31), ends)))
    band = search_band(frequency)

    side = 0.1 if frequency(band) < TARGET else -0.1
    [other] = oscillator(corner, [(band, vmid + side)], folder, "window")
    points = sorted([(vmid, frequency(band)), (vmid + side, other)])
    (low_volt, low_hertz), (high_volt, high_hertz) = points
    if not low_hertz < TARGET < high_hertz:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz within vmid +/- 0.1 V: {points}")
    kvco = (high_hertz - low_hertz) / (high_volt - low_volt)
    vctrl = low_volt + (TARGET - low_hertz) / kvco
    return band, refine(corner, folder, band, vctrl, kvco, points), kvco, points


# LOOP DECKS
def closed_deck(corner, band, vctrl, delay, pfd_enable, stop, saved, clock_models=None, load=None):
    """The loop on transistors, or with the fitted behavioural oscillator and dividers where clock_models is given,
    with load on vctrl for the varactor."""
    if clock_models is None:
        circuit = top(band_bits(band), pfd_enable)
    else:
        circuit = settle_circuit(pfd_enable, clock_models, load)
    presets = initial_voltages(corner, vctrl, clock_models)
    control = [
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)} i(vsup)",
        f"tran {step():.4e} {stop:.4e} 0 {step() if clock_models is None else 200e-12:.4e}",
        "rusage all",
        f"meas tran isup avg i(vsup) from={stop - 50e-9:.4e} to={stop:.4e}",
        f"wrdata wave.txt {' '.join(saved)}",
    ]
    return "\n".join([header(corner), circuit, reference(delay), modulator(clock_models is None),
                      ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()),
                      ".control", *control, ".endc", ".end", ""])


def initial_voltages(corner, vctrl, clock_models=None):
    if clock_models is not None:
        return {"vctrl": vctrl, "cp_out": vctrl, "xlf.n2": vctrl}
    presets = {"vctrl": vctrl, "xtop.cp_out": vctrl, "xtop.xlf.n2": vctrl,
               "xtop.half_p": corner["vdd"] - 0.05, "xtop.half_n": corner["vdd"] - 0.3}
    return presets | dict.fromkeys(["div", *(f"xtop.xmmd.{node}" for node in MMD_HELD)], 0.0)


def pump_core(pfd_enable, probe=False):
    """Bias, PFD, pump and filter as transistors on the IP supply, with the static controls.

    With probe, a 0 V source between the pump output and the filter carries the pump's current.
    """
    pump_out = "cp_pin" if probe else "cp_out"
    return [
        *pump_controls(pfd_enable),
        "",
        "* TRANSISTORS",
        *pump_cells("", "ref", "div", pump_out),
        *(["vcharge cp_pin cp_out 0"] if probe else []),
        "xlf cp_out vctrl 0 loopfilter",
        "xw_cp_out cp_out 0 cparasitic c=20f",
        "xw_vctrl vctrl 0 cparasitic c=20f",
    ]


def pump_controls(pfd_enable):
    """The IP and bench supplies and the pump's static controls."""
    return [
        "* SUPPLIES AND CONTROLS",
        "vsup vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "ven en 0 {vdd}",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        f"vpfd_en pfd_en 0 {pfd_enable}",
    ]


def pump_cells(tag, ref, div, out):
    """Bias, PFD and pump from ref and div into out. A tag other than "" names a copy's instances and inner nets
    apart, beside the first."""
    controls = "up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n".replace(" ", f"{tag} ") + tag
    return [
        f"xbias{tag} en 0 0 vmid{tag} vpreset{tag} iref_cp{tag} ibias_vco{tag} ibias_div{tag} ibias_out{tag} "
        f"ibias_mon{tag} vdd_ip 0 bias",
        f"xpfd{tag} {ref} {div} pfd_en {controls} vdd_ip 0 pfd",
        f"xcp{tag} {controls} 0 trim0 trim1 iref_cp{tag} vpreset{tag} {out} vdd_ip 0 chargepump",
    ]


def settle_circuit(pfd_enable, clock_models, load):
    """PFD, pump, filter and bias as transistors; oscillator, divide-by-2 and MMD as XSPICE models."""
    return "\n".join([*pump_core(pfd_enable), "", *fitted_clocks(clock_models, load)])


def fitted_clocks(clock_models, load):
    """The fitted oscillator with its varactor load on vctrl, the divide-by-2 and MMD models, the div buffer, and
    the top level's wire on both PFD ports."""
    volts, hertz = clock_models
    if load is None or not np.isfinite(load) or not 0 < load < 5e-12:
        raise BenchError(f"no usable varactor load for the fitted oscillator ({load})")
    return [
        "* FITTED OSCILLATOR AND DIVIDERS",
        # d_osc draws no current from its control input, so the varactor load of the transistor oscillator,
        # measured by the same bench run at the lock point, sits on vctrl in its place.
        f"cvaractor vctrl 0 {load:.6e}",
        "avco vctrl vco_d vco_fit",
        f".model vco_fit d_osc cntl_array=[{' '.join(f'{volt:.6f}' for volt in volts)}]",
        f"+ freq_array=[{' '.join(f'{value:.6e}' for value in hertz)}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "adiv2 vco_d div2_d halve",
        ".model halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p",
        # The word goes from the modulator's logic straight into the MMD model, since a bridge and kit buffer
        # between two XSPICE models would add only devices and time points.
        "xmmd div2_d r4_d r3_d r2_d r1_d r0_d div_d mmd_model",
        f".include {ROOT}/benches/behavioural/mmd_model.spice",
        "adiv_out [div_d] [div_dac] to_analog",
        "xdiv_buffer div div_dac vdd_bench 0 sg13g2_buf_4",
        "xw_div div 0 cparasitic c=8f",
        "xw_ref ref 0 cparasitic c=8f",
    ]


def phase_deck(corner, vctrl, delay, stop, clock_models, load):
    """The idle settling deck with vctrl forced in place of the pump and filter. The PFD stays in, disabled, so
    that the reference and div buffers drive the same load as in the settling run."""
    saved = "v(div) v(ref)"
    return "\n".join([
        header(corner),
        "* SUPPLIES AND CONTROLS",
        "vsup vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vpfd_en pfd_en 0 0",
        f"vforce vctrl 0 {vctrl:.6f}",
        "xpfd ref div pfd_en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd_ip 0 pfd",
        "",
        *fitted_clocks(clock_models, load),
        reference(delay),
        modulator(False),
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
        f"tran {step():.4e} {stop:.4e} 0 200e-12", "rusage all", f"wrdata wave.txt {saved}",
        ".endc", ".end", "",
    ])


def run_deck(name, body, folder):
    run = folder / name
    run.mkdir(exist_ok=True)
    target = run / "dsm_cosim.vvp"
    if not target.exists():
        target.symlink_to(folder / "cosim" / "dsm_cosim.vvp")
    text, seconds = ngspice(name, body, run)
    return text, seconds, np.loadtxt(run / "wave.txt", skiprows=1, ndmin=2)


def start_phase(corner, band, vctrl, folder, prefix):
    """First div edge and mean div phase against the reference, with the pump idle, for the whole transistor deck.

    Returns the reference delay that makes the reference lead the mean div edge by PHASE_ERROR, and
    the time at which the PFD is enabled: the middle of the first reference cycle after a div edge.
    """
    level, delay = corner["vdd"] / 2, 15e-9
    _, _, wave = run_deck(f"{prefix}_phase", closed_deck(corner, band, vctrl, delay, "0", delay + 47e-9,
                                                         [PFD_DIV, "v(ref)"]), folder)
    div = crossings(wave[:, 0], wave[:, 1], level)
    ref = crossings(wave[:, 0], wave[:, 2], level)
    if not len(div):
        raise BenchError(f"{prefix}: no div edge in the phase run")
    # The first modulator word takes effect one cycle after the first falling reference edge.
    ref = ref[ref > delay + 15e-9]
    if len(ref) < 3:
        raise BenchError(f"{prefix}: only {len(ref)} reference edges in the phase run")
    delay += mean_offset(div, ref) - PHASE_ERROR
    first_ref = delay + 10e-9 * np.ceil((div[0] - delay) / 10e-9)
    return delay, first_ref + 5e-9


def fitted_start(corner, vctrl, folder, prefix, clock_models, load):
    """Reference delay and PFD enable time of the settling run, from idle runs of the fitted clocks with vctrl
    forced, and the figures of the estimate.

    A short run first takes the mean div phase of three cycles, and the long run has its reference there, within
    MOVE_LIMIT of the settling run's. The modulator's word, which changes on the falling reference edge, then
    meets the MMD model's reload in the same order in both runs. A reference several nanoseconds away can shift
    the sequence by a word, which moves every later div edge by up to about 2 ns. The PFD is enabled 5 ns before
    the first compared reference edge, which quiet_start picks after the first CHECKED_EDGES div edges.
    """
    level = corner["vdd"] / 2

    def idle(name, delay, stop):
        _, seconds, wave = run_deck(name, phase_deck(corner, vctrl, delay, stop, clock_models, load), folder)
        return crossings(wave[:, 0], wave[:, 1], level), crossings(wave[:, 0], wave[:, 2], level), seconds

    div, ref, seconds = idle(f"{prefix}_phase_short", IDLE_DELAY, IDLE_DELAY + 47e-9)
    ref = ref[ref > IDLE_DELAY + 15e-9]
    if not len(div) or len(ref) < 3:
        raise BenchError(f"{prefix}: {len(div)} div and {len(ref)} reference edges in the short phase run")
    short = IDLE_DELAY + circular_offset(div, ref[:3]) - PHASE_ERROR

    # A long run is repeated once with its reference moved, when the short run's estimate was too far out.
    near = short
    for name in ("phase", "phase_again"):
        div, ref, more = idle(f"{prefix}_{name}", near, near + 15e-9 + 10e-9 * (PHASE_CYCLES + 1))
        seconds += more
        # The first modulator word takes effect one cycle after the first falling reference edge.
        ref = ref[ref > near + 15e-9]
        estimate = phase_estimate(div, ref, ref[0])
        if len(div) < CHECKED_EDGES:
            raise BenchError(f"only {len(div)} div edges in the phase run")
        earliest = int(np.searchsorted(estimate["edges"], div[CHECKED_EDGES - 1] + 7e-9))
        first = quiet_start(estimate["wander"], earliest)

        # The line is read at the first compared edge of the moved reference.
        delay = near
        for _ in range(2):
            compared = estimate["edges"][first] + delay - near
            found = phase_estimate(div, ref, compared)
            delay = near + found["phase"] - PHASE_ERROR
        if abs(delay - near) < MOVE_LIMIT:
            break
        near = delay
    else:
        raise BenchError(f"the reference still moves by {(delay - near) * 1e9:.3f} ns after a second long phase run")
    wander = np.cumsum(estimate["wander"][first:first + WANDER_SPAN])
    return {**found, "delay": delay, "enable": float(estimate["edges"][first] + delay - near - 5e-9), "near": short,
            "div": div, "seconds": seconds, "put_off": first - earliest, "wander_sum": float(np.mean(wander))}


def circular_offset(div, ref, period=10e-9):
    """Mean offset from each reference edge to its nearest div edge, taken as a mean phase on the circle of the
    reference period, so that offsets either side of half a period do not cancel."""
    offsets = np.array([div[np.argmin(abs(div - edge))] - edge for edge in ref])
    return float(np.angle(np.mean(np.exp(2j * np.pi * offsets / period))) * period / (2 * np.pi))


def quiet_start(wander, earliest, choices=START_CHOICES, span=WANDER_SPAN):
    """Index of the first compared reference edge, from earliest to choices - 1 edges later.

    The loop integrates the phase error from the moment it is closed, so the modulator's wander adds the running
    sum of its own values from that edge to the step. That sum settles about a level set by the modulator's
    state at the edge, which acts as a further step, so the edge whose running sum averages nearest zero over
    span cycles is taken.
    """
    wander = np.asarray(wander, dtype=float)
    if earliest < 0 or len(wander) < earliest + choices + span or not np.all(np.isfinite(wander)):
        raise BenchError(f"{len(wander)} cycles of wander do not hold {choices} starts from cycle {earliest}")
    levels = [abs(np.mean(np.cumsum(wander[index:index + span]))) for index in range(earliest, earliest + choices)]
    return earliest + int(np.argmin(levels))


def phase_estimate(div, ref, moment, cycles=PHASE_CYCLES):
    """Div phase against the reference at moment, from the first cycles reference edges of an idle run.

    Each reference edge is paired with the one div edge within half a period of it. The offsets wander with the
    modulator and drift with the fitted oscillator's frequency error at the preset, so a straight line is fitted
    with raised-cosine weights and read at moment. The weights and their slope fall to zero at both ends, so the
    (1 - z^-1)^2-shaped wander, which a plain mean over N cycles leaves at up to 1.3 ns / N, leaves under a
    picosecond in 200 cycles.
    """
    div, ref = np.asarray(div, dtype=float), np.asarray(ref, dtype=float)
    if div.ndim != 1 or ref.ndim != 1 or not (np.all(np.isfinite(div)) and np.all(np.isfinite(ref))):
        raise BenchError("the phase run's edges are not finite lists")
    if np.any(np.diff(div) <= 0) or np.any(np.diff(ref) <= 0):
        raise BenchError("the phase run's edges do not rise")
    if len(ref) < cycles:
        raise BenchError(f"only {len(ref)} reference edges in the phase run, not {cycles}")
    ref = ref[:cycles]
    period = float(np.median(np.diff(ref)))
    if np.any(np.abs(np.diff(ref) - period) > 0.01 * period):
        raise BenchError("the phase run's reference edges are not evenly spaced")
    offsets = []
    for edge in ref:
        near = div[np.abs(div - edge) < period / 2]
        if len(near) != 1:
            raise BenchError(f"{len(near)} div edges within half a period of the reference edge at {edge:g} s")
        offsets.append(near[0] - edge)
    offsets = np.array(offsets)
    weights = np.sin(np.pi * (np.arange(cycles) + 0.5) / cycles) ** 2
    drift, phase = np.polyfit(ref - moment, offsets, 1, w=np.sqrt(weights))
    return {"phase": float(phase), "drift": float(drift), "cycles": cycles, "mean": float(np.mean(offsets)),
            "edges": ref, "wander": offsets - phase - drift * (ref - moment)}


def mean_offset(div, ref):
    """Mean time from each reference edge to its nearest div edge, taken modulo the reference period."""
    offsets = np.array([div[np.argmin(abs(div - edge))] - edge for edge in ref])
    return float(np.mean((offsets + 5e-9) % 10e-9 - 5e-9))


def enable_after(time):
    return f"pwl(0 0 {time:.6e} 0 {time + 40e-12:.6e} {{vdd}})"


def ten_cycle_figures(times, div, ref, charge, level, enable):
    """Count of div edges over the first ten compared reference cycles, the mean phase by which the
    reference leads, and the change of the charge on C2 over those cycles."""
    ref_edges = crossings(times, ref, level)
    ref_edges = ref_edges[ref_edges > enable][:10]
    if len(ref_edges) < 10:
        raise BenchError(f"ten cycles: only {len(ref_edges)} reference edges after the PFD is enabled")
    div_edges = crossings(times, div, level)
    window = (div_edges > ref_edges[0] - 5e-9) & (div_edges <= ref_edges[-1] + 5e-9)
    lead = np.array([div_edges[np.argmin(abs(div_edges - edge))] - edge for edge in ref_edges])
    start = float(np.interp(ref_edges[0] - 5e-9, times, charge))
    end = float(np.interp(ref_edges[-1] + 5e-9, times, charge))
    return {"count_error": int(np.sum(window)) - len(ref_edges), "lead_ps": float(np.mean(lead)) * 1e12,
            "step_mv": (end - start) * 1e3, "ref_edges": ref_edges, "div_edges": ref_edges + lead,
            "window": (float(ref_edges[0] - 5e-9), float(ref_edges[-1] + 5e-9))}


def idle_estimate(div, ref, delay, reached):
    """Mean div phase against the first three reference edges after delay + 15 ns, as start_phase takes it.

    Returns the offset, or None and the time that the run must reach before every nearest div edge is known.
    """
    if not len(div):
        raise BenchError("no div edge in the idle stretch")
    ref = ref[ref > delay + 15e-9][:3]
    if len(ref) < 3:
        if reached > delay + 55e-9:
            raise BenchError(f"only {len(ref)} reference edges in the idle stretch")
        return None, reached + 1e-9
    needed = reached
    for edge in ref:
        before = div[div <= edge]
        if not np.any(div > edge):
            if not len(before):
                raise BenchError(f"no div edge before the reference edge at {edge:g} s")
            needed = max(needed, 2 * edge - before[-1] + 20e-12)
    if needed > reached:
        return None, needed
    return mean_offset(div, ref), reached


def pulse_level(time, delay):
    """1 or 0 where the reference source pulse(0 vdd delay 50p 50p 4.95n 10n) is steady, None near its corners."""
    phase = (time - delay) % 10e-9
    if time >= delay and 50e-12 + SWITCH_MARGIN <= phase <= 5.0e-9 - SWITCH_MARGIN:
        return 1
    if time < delay - SWITCH_MARGIN or 5.05e-9 + SWITCH_MARGIN <= phase <= 10e-9 - SWITCH_MARGIN:
        return 0
    return None


def switch_plan(now, old, new):
    """Times at which the reference source moves from delay old to delay new, and the time to enable the PFD.

    The source is switched only where both waveforms hold the same level, so the reference and the modulator
    clock see one rising and one falling edge in every cycle. When the two never share a level, the move is
    made in two halves.
    """
    shift = (new - old + 5e-9) % 10e-9 - 5e-9
    parts = [shift] if abs(shift) <= MAX_SHIFT else [shift / 2, shift / 2]
    steps, delay = [], old
    for part in parts:
        for candidate in now + 10e-12 * np.arange(1, 2001):
            level = pulse_level(candidate, delay)
            if level is not None and level == pulse_level(candidate, delay + part):
                break
        else:
            raise BenchError(f"no common level to move the reference from {delay:g} to {delay + part:g} s")
        now, delay = float(candidate), delay + part
        steps.append((now, delay))
    enable = delay + 5e-9 + 10e-9 * np.ceil((now + SWITCH_MARGIN - delay - 5e-9) / 10e-9)
    return steps, float(enable)


def stepped_deck(corner, band, vctrl, saved):
    """The whole deck with the PFD held off and no analysis; the bench drives it through a Session."""
    presets = initial_voltages(corner, vctrl)
    return "\n".join([header(corner), top(band_bits(band), "pulse(0 {vdd} 1 40p 40p 1 2)"), reference(IDLE_DELAY),
                      modulator(), ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()),
                      ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      f"save {' '.join(saved)} i(vsup)", ".endc", ".end", ""])


def ten_cycle_run(corner, band, vctrl, folder, saved):
    """One run: the idle stretch, the reference moved to lead the mean div edge by PHASE_ERROR, the PFD enabled,
    then ten reference cycles. The phase is taken as start_phase takes it, from the same idle stretch."""
    run = folder / "ten_cycles"
    run.mkdir(exist_ok=True)
    target = run / "dsm_cosim.vvp"
    if not target.exists():
        target.symlink_to(folder / "cosim" / "dsm_cosim.vvp")
    level = corner["vdd"] / 2
    session = Session("ten_cycles", stepped_deck(corner, band, vctrl, saved), run)
    try:
        reached, command = IDLE_DELAY + 40.5e-9, f"tran {step():.4e} 1e-6 0 {step():.4e}"
        for _ in range(20):
            session.run("delete all", f"stop when time > {reached:.6e}", command, f"wrdata idle.txt {PFD_DIV} v(ref)")
            idle = np.loadtxt(run / "idle.txt", skiprows=1, ndmin=2)
            offset, needed = idle_estimate(crossings(idle[:, 0], idle[:, 1], level),
                                           crossings(idle[:, 0], idle[:, 2], level), IDLE_DELAY, float(idle[-1, 0]))
            if offset is not None:
                break
            reached, command = needed, "resume"
        else:
            raise BenchError("the idle stretch did not give the div phase")
        delay = IDLE_DELAY + offset - PHASE_ERROR
        steps, enable = switch_plan(float(idle[-1, 0]), IDLE_DELAY, delay)
        for index, (moment, moved) in enumerate(steps):
            session.run("delete all", f"stop when time > {moment:.6e}", "resume")
            commands = [f"alter @vref[pulse] = [ 0 {corner['vdd']:g} {moved:.6e} 50p 50p 4.95n 10n ]"]
            if index == len(steps) - 1:
                commands.append(f"alter @vpfd_en[pulse] = [ 0 {corner['vdd']:g} {enable:.6e} 40p 40p 1 2 ]")
            session.run(*commands)
        stop = enable + TEN_CYCLES
        session.run("delete all", f"stop when time > {stop:.6e}", "resume", "rusage all",
                    f"meas tran isup avg i(vsup) from={stop - 50e-9:.4e} to={stop:.4e}",
                    f"wrdata wave.txt {' '.join(saved)}")
        text, seconds = session.close()
    finally:
        session.kill()
    return delay, enable, text, seconds, np.loadtxt(run / "wave.txt", skiprows=1, ndmin=2)


def ten_cycles(corner, band, vctrl, folder):
    """Ten reference cycles of the whole transistor deck from the phase error: the count, the C2 step against the
    filter's response to Icp x lead, and each cycle's pump charge against its lead for the sign."""
    saved = [PFD_DIV, "v(ref)", "v(xtop.xlf.n2)", "v(xtop.cp_out)", "v(vctrl)"]
    saved += [name for name in flop_skew.COLUMNS.values() if name not in saved]
    network = filter_network(corner, folder)
    delay, enable, text, seconds, wave = ten_cycle_run(corner, band, vctrl, folder, saved)
    times = wave[:, 0]
    found = ten_cycle_figures(times, wave[:, 1], wave[:, 2], wave[:, 3], corner["vdd"] / 2, enable)
    print(f"ten_cycle_reference_delay_ns = {delay * 1e9:.4f}")
    print(f"ten_cycle_count_error = {found['count_error']}")
    print(f"ten_cycle_lead_ps = {found['lead_ps']:.1f}")
    print(f"ten_cycle_c2_step_mv = {found['step_mv']:.3f}")
    columns = dict(zip(["time", *saved], wave.T))
    skew = ten_cycle_skew({key: columns[name] for key, name in flop_skew.COLUMNS.items()} | {"time": times},
                          corner["vdd"] / 2, enable)
    print(f"ten_cycle_flop_skew_ps = {skew[0]:.2f}")
    print(f"ten_cycle_flop_skew_min_ps = {skew[1]:.2f}")
    print(f"ten_cycle_flop_skew_max_ps = {skew[2]:.2f}")
    print(f"power_mw = {-measured(text, 'isup') * corner['vdd'] * 1e3:.3f}")
    print(f"ten_cycle_cpu_minutes = {seconds / 60:.2f}")

    pumped = pump_figures(times, wave[:, 4], wave[:, 5], wave[:, 3], network, found)
    print(f"ten_cycle_vctrl_load_pf = {pumped['load_pf']:.3f}")
    print(f"ten_cycle_expected_mv = {pumped['expected_mv']:.3f}")
    print(f"ten_cycle_gain_ratio = {pumped['gain_ratio']:.4f}")
    print(f"ten_cycle_pump_slope_ua = {pumped['slope_ua']:.2f}")
    print(f"ten_cycle_pump_slope_error_ua = {pumped['slope_error_ua']:.2f}")
    print(f"ten_cycle_pump_slope_ratio = {pumped['slope_ratio']:.4f}")
    print(f"ten_cycle_pump_intercept_ps = {pumped['intercept_ps']:.1f}")
    print(f"ten_cycle_pump_cycles = {pumped['cycles']}")
    print(f"ten_cycle_right_sign = {pumped['right_sign']}")


def ten_cycle_skew(wave, level, enable):
    """Mean, least and largest skew at the PFD's flip-flop clocks over the ten reference cycles after the enable:
    the div port to its clock less the reference port to its own. The wave holds time and the keys of
    flop_skew.COLUMNS."""
    rows = flop_skew.cycles(wave, level, after=enable)[:10]
    if len(rows) < 10:
        raise BenchError(f"ten cycles: only {len(rows)} cycles with both flip-flop clocks after the PFD is enabled")
    try:
        return flop_skew.skew_figures(rows)
    except flop_skew.SkewError as error:
        raise BenchError(f"ten cycles: {error}") from None


def pump_figures(times, cp_out, vctrl, n2, network, found):
    """The filter's side of the ten cycles from the waveforms and ten_cycle_figures(): the load on vctrl, the
    expected C2 step from the state that the idle stretch left and the gain ratio, and each cycle's pump charge
    regressed on its lead, with the sign."""
    start, stop = found["window"]
    load = vctrl_load(times, cp_out, vctrl, network, start, stop)
    pulses = cycle_pulses(found["ref_edges"], found["div_edges"], ICP)
    initial = idle_state(times, {"in": cp_out, "out": vctrl, "n2": n2}, start)
    loaded = network + [("c", "out", "0", load)]
    expected = network_step(loaded, pulses, start, stop, "n2", initial) * 1e3
    if expected == 0:
        raise BenchError("the expected C2 step is zero")
    held = network_charge(times, {"in": cp_out, "out": vctrl, "n2": n2}, loaded, quiet_points(found["ref_edges"]))
    leads = np.asarray(found["div_edges"]) - np.asarray(found["ref_edges"])
    return {"load_pf": load * 1e12, "expected_mv": expected, "gain_ratio": found["step_mv"] / expected,
            **pump_regression(leads, np.diff(held))}


def quiet_points(ref_edges, period=1 / FREF):
    """Instants half a period before the first reference edge and after each, where no pump pulse runs."""
    ref_edges = np.asarray(ref_edges, float)
    return np.concatenate([ref_edges[:1] - period / 2, ref_edges + period / 2])


def network_charge(times, voltages, network, moments, span=QUIET_SPAN):
    """Charge on the network's capacitors to ground at each moment, from the node voltages averaged over span about
    it. A capacitor between two nodes holds its charge inside the network, so the change between two moments is the
    charge that entered from outside."""
    grounded = {}
    for kind, a, b, value in network:
        if kind == "c" and "0" in (a, b):
            if a == b or not np.isfinite(value) or value <= 0:
                raise BenchError(f"bad capacitor {a} {b} {value}")
            node = b if a == "0" else a
            grounded[node] = grounded.get(node, 0.0) + value
    missing = sorted(set(grounded) - set(voltages))
    if missing:
        raise BenchError(f"no voltage of node {', '.join(missing)}")
    if times[0] > min(moments) - span / 2 or times[-1] < max(moments) + span / 2:
        raise BenchError("the waveform does not cover the quiet points")
    held = np.array([sum(capacitance * smoothed(times, voltages[node], moment, span)
                         for node, capacitance in grounded.items()) for moment in moments])
    if not np.all(np.isfinite(held)):
        raise BenchError("the charge held by the filter is not finite")
    return held


def pump_regression(leads, charges, gain=ICP):
    """Straight line through each cycle's charge into the filter against that cycle's lead at the PFD: its slope,
    the slope over the pump's gain, the intercept as a lead (intercept over slope), the slope's standard error
    and the number of cycles, and the sign, 1 when the slope lies within GAIN_BOUNDS of the gain.

    A pump stuck on or off gives a charge that does not follow the lead, so its slope reads near zero whatever
    its intercept. A regression that the cycles cannot decide raises: too few cycles, leads that barely spread,
    or a slope within DECIDED standard errors of either bound.
    """
    leads, charges = np.asarray(leads, float), np.asarray(charges, float)
    if leads.ndim != 1 or leads.shape != charges.shape:
        raise BenchError(f"{leads.size} leads against {charges.size} cycle charges")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges)) and np.isfinite(gain) and gain > 0):
        raise BenchError("the regression of charge on lead takes a figure that is not finite")
    if len(leads) < LEAST_CYCLES:
        raise BenchError(f"only {len(leads)} cycles for the regression of charge on lead")
    spread = float(np.std(leads))
    if spread < LEAD_SPREAD:
        raise BenchError(f"the leads spread by only {spread * 1e12:.1f} ps, so the slope is not decided")
    slope, intercept = np.polyfit(leads, charges, 1)
    residual = charges - slope * leads - intercept
    error = float(np.sqrt(np.sum(residual**2) / (len(leads) - 2)) / (spread * np.sqrt(len(leads))))
    ratio = slope / gain
    clearance = min(abs(ratio - bound) for bound in GAIN_BOUNDS) * gain
    if clearance < DECIDED * error:
        raise BenchError(f"the slope of {slope * 1e6:.1f} +/- {error * 1e6:.1f} uA is not decided against "
                         f"{GAIN_BOUNDS[0]:g} to {GAIN_BOUNDS[1]:g} of {gain * 1e6:g} uA")
    return {"slope_ua": slope * 1e6, "slope_error_ua": error * 1e6, "slope_ratio": ratio,
            "intercept_ps": intercept / slope * 1e12 if slope else float("nan"), "cycles": len(leads),
            "right_sign": int(GAIN_BOUNDS[0] <= ratio <= GAIN_BOUNDS[1])}


# FILTER RESPONSE
KIT_PASSIVES = {"cap_cmim": 2, "cparasitic": 2, "rppd": 3}


def subcircuit(text, name):
    """Instance lines of one .subckt, continuations joined, with its port names."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return words[2:], body
                body.append(inner)
    raise BenchError(f"no subcircuit {name}")


def passive(line):
    """Name, nodes, model and parameters of a kit capacitor or resistor instance line."""
    words = line.split()
    model = next((word for word in words[1:] if word in KIT_PASSIVES), None)
    if not words[0].lower().startswith("x") or model is None:
        raise BenchError(f"not a kit capacitor or resistor: {line}")
    nodes = words[1:words.index(model)]
    if len(nodes) != KIT_PASSIVES[model]:
        raise BenchError(f"{words[0]} has {len(nodes)} nodes: {line}")
    return words[0], nodes, model, " ".join(words[words.index(model) + 1:])


def filter_elements(netlist_text, top_text):
    """Capacitors and resistors of the loop filter and the top's wire loads on its ports, as (kind, node, node,
    instance line) with nodes named in, out, n2 ... and 0 for ground."""
    ports, body = subcircuit(netlist_text, "loopfilter")
    if len(ports) != 3:
        raise BenchError(f"loopfilter has ports {ports}")
    rename = {ports[0]: "in", ports[1]: "out", ports[2]: "0"}
    elements = []
    for line in body:
        name, nodes, model, parameters = passive(line)
        a, b = (rename.get(node, node) for node in nodes[:2])
        bulk = "0 " if model == "rppd" else ""
        elements.append(("r" if model == "rppd" else "c", a, b, f"{name} {{a}} {{b}} {bulk}{model} {parameters}"))
    _, top_body = subcircuit(top_text, "wurtx")
    instance = next((line.split() for line in top_body if line.split()[-1] == "loopfilter"), None)
    if instance is None or len(instance) != 5:
        raise BenchError("the top has no loop filter instance")
    nets = {instance[1]: "in", instance[2]: "out"}
    for line in top_body:
        words = line.split()
        if "cparasitic" in words and words[1] in nets:
            name, nodes, model, parameters = passive(line)
            elements.append(("c", nets[nodes[0]], "0" if nodes[1] == instance[3] else nodes[1],
                             f"{name} {{a}} {{b}} {model} {parameters}"))
    return elements


def filter_network(corner, folder):
    """Values of the filter's elements at the corner, one at a time, from a 1 MHz small-signal run."""
    elements = filter_elements(Path(corner["netlist"]).read_text(), (ROOT / "blocks/top/wurtx.spice").read_text())
    lines = [f"Loop filter elements at {corner['name']}", f".include {corner['header']}",
             f".include {corner['netlist']}"]
    for index, (_, _, _, line) in enumerate(elements):
        lines += [f"v{index} t{index} 0 dc 0 ac 1", line.format(a=f"t{index}", b="0").replace(" ", f"_{index} ", 1)]
    lines += [".control", "set noaskquit", "ac lin 1 1e6 1e6"]
    for index in range(len(elements)):
        lines += [f"let g{index} = -real(i(v{index}))", f"let b{index} = -imag(i(v{index}))",
                  f"print g{index} b{index}"]
    lines += [".endc", ".end", ""]
    run = folder / "filter"
    run.mkdir(exist_ok=True)
    text, _ = ngspice("filter", "\n".join(lines), run)
    network = []
    for index, (kind, a, b, _) in enumerate(elements):
        if kind == "r":
            network.append(("r", a, b, 1 / measured(text, f"g{index}")))
        else:
            network.append(("c", a, b, measured(text, f"b{index}") / (2 * np.pi * 1e6)))
    return network


def cycle_pulses(ref_edges, div_edges, current):
    """Ideal pump pulses: +current from the reference edge to a later div edge, -current from a div edge to a
    later reference edge."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.shape != div_edges.shape or not np.all(np.isfinite(ref_edges)) or not np.all(np.isfinite(div_edges)):
        raise BenchError("reference and div edges do not pair up")
    return [(min(ref, div), max(ref, div), current * np.sign(div - ref)) for ref, div in zip(ref_edges, div_edges)]


def network_step(network, pulses, start, stop, node, initial=None):
    """Change of a node voltage from start to stop for current pulses (begin, end, amps) into node in of a
    network of ("c" or "r", node, node, value) elements, from rest or from the node voltages initial at start.
    Exact for piecewise-constant currents."""
    nodes = sorted({name for _, a, b, _ in network for name in (a, b)} - {"0"})
    if "in" not in nodes or node not in nodes:
        raise BenchError(f"the network has no node in or {node}")
    index = {name: position for position, name in enumerate(nodes)}
    capacitance, conductance = np.zeros((len(nodes),) * 2), np.zeros((len(nodes),) * 2)
    for kind, a, b, value in network:
        if kind not in ("c", "r") or not np.isfinite(value) or value <= 0:
            raise BenchError(f"bad element {kind} {a} {b} {value}")
        matrix, admittance = (capacitance, value) if kind == "c" else (conductance, 1 / value)
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x != "0" and y != "0":
                matrix[index[x], index[y]] += sign * admittance
    try:
        lower = np.linalg.cholesky(capacitance)
    except np.linalg.LinAlgError:
        raise BenchError("a node of the network has no capacitance") from None
    inverse = np.linalg.inv(lower)
    rates, modes = np.linalg.eigh(inverse @ conductance @ inverse.T)
    rates = np.maximum(rates, 0.0)
    drive = modes.T @ inverse[:, index["in"]]
    readout = (inverse.T @ modes)[index[node]]
    total = 0.0
    if initial:
        if set(initial) - set(nodes) or not all(np.isfinite(value) for value in initial.values()):
            raise BenchError(f"bad initial voltages {initial}")
        voltages = np.array([initial.get(name, 0.0) for name in nodes])
        state = modes.T @ lower.T @ voltages
        total += float(readout @ ((np.exp(-rates * (stop - start)) - 1) * state))
    for begin, end, current in pulses:
        if not (np.isfinite(begin) and np.isfinite(end) and np.isfinite(current)) or end < begin or begin < start:
            raise BenchError(f"pulse {begin:g} to {end:g} s is not inside the window from {start:g} s")
        last = min(end, stop)
        if last <= begin:
            continue
        # integral of exp(-rate (stop - s)) ds from begin to last
        width = last - begin
        scaled = rates * width
        growth = np.where(scaled > 1e-12, -np.expm1(-scaled) / np.where(rates > 0, rates, 1), width)
        total += current * np.sum(readout * drive * np.exp(-rates * (stop - last)) * growth)
    return float(total)


def idle_state(times, voltages, start, span=4e-9):
    """Node voltages at the window start against n2, each averaged over the idle span before it.

    The oscillator's start leaves cp_out and vctrl about a millivolt above n2 when the PFD is enabled, and
    that charge is still moving onto C2 during the ten cycles, so the expected step starts from it.
    """
    if times[0] > start - span or times[-1] < start:
        raise BenchError("the waveform does not cover the idle span before the ten cycles")
    means = {node: smoothed(times, values, start - span / 2, span) for node, values in voltages.items()}
    return {node: value - means["n2"] for node, value in means.items()}


def smoothed(times, values, centre, span):
    """Mean over span about centre, weighted by a raised cosine so that a part cycle of ripple hardly counts."""
    grid = np.linspace(centre - span / 2, centre + span / 2, 801)
    weights = np.sin(np.pi * np.linspace(0, 1, len(grid))) ** 2
    return float(np.sum(weights * np.interp(grid, times, values)) / np.sum(weights))


def vctrl_load(times, cp_out, vctrl, network, start, stop, span=1e-9):
    """Capacitance on vctrl beyond the filter's own: the charge through the resistor between in and out over
    the window, over the change of vctrl, each end averaged over span against the oscillator's ripple."""
    resistors = [value for kind, a, b, value in network if kind == "r" and {a, b} == {"in", "out"}]
    own = sum(value for kind, a, b, value in network if kind == "c" and "out" in (a, b))
    if len(resistors) != 1:
        raise BenchError("the network has no single resistor from in to out")
    if times[0] > start - span / 2 or times[-1] < stop + span / 2:
        raise BenchError("the waveform does not cover the ten cycles")
    inside = (times >= start) & (times <= stop)
    current = (cp_out[inside] - vctrl[inside]) / resistors[0]
    charge = float(np.sum(np.diff(times[inside]) * (current[1:] + current[:-1]) / 2))

    change = smoothed(times, vctrl, stop, span) - smoothed(times, vctrl, start, span)
    if abs(change) < 50e-6:
        raise BenchError(f"vctrl moved only {change * 1e6:.1f} uV over the ten cycles")
    load = charge / change - own
    if load < 0:
        raise BenchError(f"the load on vctrl reads {load * 1e12:.3f} pF")
    return load


def full(corner, band, vctrl, folder):
    """The whole transistor deck for 3 us from the phase error, a long run recorded outside CI."""
    delay, enable = start_phase(corner, band, vctrl, folder, "transistors")
    saved = ["v(tank_p)", "v(tank_n)", "v(vctrl)", "v(div)"]
    text, seconds, wave = run_deck("full", closed_deck(corner, band, vctrl, delay, enable_after(enable), STOP,
                                                        saved), folder)
    times = wave[:, 0]
    rises = crossings(times, wave[:, 1] - wave[:, 2], 0.0)
    for start, stop in zip(WINDOWS, WINDOWS[1:]):
        print(f"freq_error_ppm = {window_error_ppm(rises, start, stop, TARGET):.3f}")
    final = float(np.mean(wave[times >= WINDOWS[-2], 3]))
    print(f"vctrl_final_v = {final:.5f}")
    print(f"preset_error_mv = {(vctrl - final) * 1e3:.2f}")
    print(f"power_mw = {-measured(text, 'isup') * corner['vdd'] * 1e3:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    trace(times, wave[:, 3], rises, folder / "lock_trace.csv")


def trace(times, vctrl, rises, path):
    """vctrl and the frequency error of each 10 ns interval, for the lock transient plot."""
    grid = np.arange(0, times[-1], 1 / FREF)
    counts = np.searchsorted(rises, grid)
    rows = []
    for index in range(1, len(grid) - 1):
        inside = rises[counts[index]:counts[index + 1]]
        if len(inside) > 2:
            frequency = (len(inside) - 1) / (inside[-1] - inside[0])
            rows.append((grid[index], float(np.interp(grid[index], times, vctrl)), (frequency / TARGET - 1) * 1e6))
    np.savetxt(path, rows, delimiter=",", header="time_s,vctrl_v,freq_error_ppm", comments="")


# BENCH
def run_bench(bench, measure, find_preset=preset):
    """Builds the modulator, finds the oscillator preset at the corner and runs measure from it."""
    try:
        folder, corner = corner_setup()
        subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh"), str(folder / "cosim")], check=True,
                       stdout=subprocess.DEVNULL)
        band, vctrl, kvco, points = find_preset(corner, folder)
        print(f"lock_band = {band}")
        print(f"vctrl_preset_v = {vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        measure(corner, band, vctrl, points, folder)
    except (BenchError, OSError, ValueError, IndexError, subprocess.CalledProcessError) as error:
        print(f"Error: {bench} bench: {error}")
        return 1
    return 0


# MAIN
def main():
    run = full if os.environ.get("WURTX_LOOP") == "full" else ten_cycles
    return run_bench("loop", lambda corner, band, vctrl, points, folder: run(corner, band, vctrl, folder),
                     quick_preset)


if __name__ == "__main__":
    sys.exit(main())
