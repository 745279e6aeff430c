#!/usr/bin/env python3
"""Whole WURTX loop on transistors at one corner, started near lock with a phase error."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "behavioural"))
from window_frequency import rising_crossings, window_error_ppm  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREF = 100e6
INT_PART, FRAC = 15, 655360          # N = 2 x (15 + 655360 / 2^20) = 31.25
TARGET = 2 * (INT_PART + FRAC / 2**20) * FREF
STEPS_PER_CYCLE = 50
STOP = 3e-6                          # settling run, and the whole deck where WURTX_LOOP=full
TEN_CYCLES = 106e-9                  # ten reference cycles after the PFD is enabled, and a margin
WINDOWS = (2.0e-6, 2.5e-6, 3.0e-6)
PHASE_ERROR = 100e-12                # the reference leads the mean div edge by this much
PRESET_TOLERANCE = 1e-3              # volts, for the preset search


# 60 fF of gate and 40 fF of wire a side, and a flip-flop clock pin on the monitor output
SERIALIZER = [
    "xgate_p out_p 0 cap_cmim w=6.3u l=6.3u",
    "xgate_n out_n 0 cap_cmim w=6.3u l=6.3u",
    "xwire_p out_p 0 cparasitic c=40f",
    "xwire_n out_n 0 cparasitic c=40f",
    "xmon_load mon_out 0 cparasitic c=20f",
]


# The TSPC clocks and outputs of the MMD have no unique DC solution, so the operating point holds
# them low. The divide-by-2 outputs start apart, as noise would start the symmetric latches.
MMD_HELD = ["clk2", "out2", "out3", "out4", "clk4", "mod3", "mod4"]


class BenchError(Exception):
    pass


# NGSPICE
def ngspice(name, body, folder):
    """Runs one deck in the bench's folder and returns its log text and CPU seconds."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode or problems:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {problems[:2]}; see {log}")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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


def modulator():
    """The modulator in Icarus through d_cosim, on the reference edge; the word reaches the MMD through kit buffers."""
    return "\n".join([
        "* MODULATOR",
        "vdsm_reset dsm_rst_n 0 pwl(0 0 1n 0 1.04n {vdd})",
        "adsm_bridge [ref dsm_rst_n] [dsm_clk_d dsm_rst_n_d] to_logic",
        # One threshold: a band between two would pass through X, which Verilog takes as a second edge.
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "adsm [dsm_rst_n_d dsm_clk_d] [r4_d r3_d r2_d r1_d r0_d] dsm_word",
        '.model dsm_word d_cosim simulation="ivlng" sim_args=["dsm_cosim.vvp"]',
        "aword [r4_d r3_d r2_d r1_d r0_d] [r4_dac r3_dac r2_dac r1_dac r0_dac] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        *[f"xword{bit} r{bit} r{bit}_dac vdd_bench 0 sg13g2_buf_1" for bit in range(5)],
    ])


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def step():
    return 1 / (TARGET * STEPS_PER_CYCLE)


# OSCILLATOR AT THE CORNER
def oscillator(corner, points, folder, name):
    """Frequency of each (band, vctrl) point, the tank loaded as in the top and vctrl forced.

    The MMD beyond its first cell is left out because it loads only the divide-by-2 output and its
    operating point needs ngspice's slow transient fallback.
    """
    control = ["set noaskquit"]
    for index, (band, vctrl) in enumerate(points):
        control += [f"alterparam vforce={vctrl:.6f}"]
        control += [f"alterparam bit{bit}={value}" for bit, value in enumerate(band_bits(band))]
        control += ["reset", f"tran {step():.4e} 14n 0 {step():.4e}",
                    "meas tran t_first when v(tank_p)=v(tank_n) rise=15",
                    "meas tran t_last when v(tank_p)=v(tank_n) rise=35",
                    f"let f{index} = 20/(t_last - t_first)", f"print f{index}"]
    body = "\n".join([
        header(corner),
        "vsup vdd 0 {vdd}",
        ".param vforce=0.6 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0",
        *[f"vb{bit} b{bit} 0 {{bit{bit}*vdd}}" for bit in range(5)],
        "vforce vctrl 0 {vforce}",
        "xbias vdd 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xclock tank_p tank_n vctrl b0 b1 b2 b3 b4 vdd out_p out_n half_p half_n mon_out",
        "+ ibias_vco ibias_div ibias_out ibias_mon vdd 0 wurtx_clock",
        "xcell1 half_p half_n 0 vdd cell1_p cell1_n mod1 ibias_div vdd 0 div23_cml",
        "xconvert cell1_p cell1_n cell1 ibias_div vdd 0 cml2cmos",
        *SERIALIZER,
        f".ic v(tank_p)={corner['vdd'] + 0.15:.4f} v(tank_n)={corner['vdd'] - 0.15:.4f}",
        ".control", *control, ".endc", ".end", "",
    ])
    text, _ = ngspice(name, body, folder)
    return [measured(text, f"f{index}") for index in range(len(points))]


def preset(corner, folder):
    """The band nearest the target at vmid, then the vctrl that gives the target in that band.

    The tank capacitance grows about linearly with the band code, so 1/f^2 of the two end bands
    predicts the band, and each further count moves the prediction by one band at most.
    """
    vmid = corner["vdd"] / 2
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = oscillator(corner, [(band, vmid)], folder, f"band{band:02d}")[0]
        return found[band]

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

    volts = [vmid - 0.1, vmid, vmid + 0.1]
    hertz = oscillator(corner, [(band, volts[0]), (band, volts[2])], folder, "window")
    hertz.insert(1, frequency(band))
    if not hertz[0] < TARGET < hertz[2]:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz within vmid +/- 0.1 V: {hertz}")
    vctrl = float(np.interp(TARGET, hertz, volts))
    kvco = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
    points = list(zip(volts, hertz))
    for attempt in range(3):
        [now] = oscillator(corner, [(band, vctrl)], folder, f"refine{attempt}")
        points.append((vctrl, now))
        correction = (TARGET - now) / kvco
        vctrl += correction
        if abs(correction) < PRESET_TOLERANCE:
            break
    else:
        raise BenchError(f"the vctrl preset did not settle within {PRESET_TOLERANCE * 1e3:g} mV")
    return band, vctrl, kvco, points


# LOOP DECKS
def closed_deck(corner, band, vctrl, delay, pfd_enable, stop, saved, clock_models=None):
    """The loop on transistors, or with the fitted behavioural oscillator and dividers where clock_models is given."""
    if clock_models is None:
        circuit = top(band_bits(band), pfd_enable)
        presets = {"vctrl": vctrl, "xtop.cp_out": vctrl, "xtop.xlf.n2": vctrl,
                   "tank_p": corner["vdd"] + 0.15, "tank_n": corner["vdd"] - 0.15,
                   "xtop.half_p": corner["vdd"] - 0.05, "xtop.half_n": corner["vdd"] - 0.3}
        presets |= dict.fromkeys(["div", *(f"xtop.xmmd.{node}" for node in MMD_HELD)], 0.0)
    else:
        circuit = settle_circuit(pfd_enable, clock_models)
        presets = {"vctrl": vctrl, "cp_out": vctrl, "xlf.n2": vctrl}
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
    return "\n".join([header(corner), circuit, reference(delay), modulator(),
                      ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()),
                      ".control", *control, ".endc", ".end", ""])


def pump_core(pfd_enable, probe=False):
    """Bias, PFD, pump and filter as transistors on the IP supply, with the static controls.

    With probe, a 0 V source between the pump output and the filter carries the pump's current.
    """
    pump_out = "cp_pin" if probe else "cp_out"
    return [
        "* SUPPLIES AND CONTROLS",
        "vsup vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "ven en 0 {vdd}",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        f"vpfd_en pfd_en 0 {pfd_enable}",
        "",
        "* TRANSISTORS",
        "xbias en 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd_ip 0 bias",
        "xpfd ref div pfd_en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd_ip 0 pfd",
        f"xcp up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n 0 trim0 trim1 iref_cp vpreset {pump_out} vdd_ip 0 chargepump",
        *(["vcharge cp_pin cp_out 0"] if probe else []),
        "xlf cp_out vctrl 0 loopfilter",
        "xw_cp_out cp_out 0 cparasitic c=20f",
        "xw_vctrl vctrl 0 cparasitic c=20f",
    ]


def settle_circuit(pfd_enable, clock_models):
    """PFD, pump, filter and bias as transistors; oscillator, divide-by-2 and MMD as XSPICE models."""
    volts, hertz = clock_models
    return "\n".join([
        *pump_core(pfd_enable),
        "",
        "* FITTED OSCILLATOR AND DIVIDERS",
        "avco vctrl vco_d vco_fit",
        f".model vco_fit d_osc cntl_array=[{' '.join(f'{volt:.6f}' for volt in volts)}]",
        f"+ freq_array=[{' '.join(f'{value:.6e}' for value in hertz)}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
        "adiv2 vco_d div2_d halve",
        ".model halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p",
        "aword_in [r4 r3 r2 r1 r0] [r4_m r3_m r2_m r1_m r0_m] to_logic",
        "xmmd div2_d r4_m r3_m r2_m r1_m r0_m div_d mmd_model",
        f".include {ROOT}/benches/behavioural/mmd_model.spice",
        "adiv_out [div_d] [div_dac] to_analog",
        "xdiv_buffer div div_dac vdd_bench 0 sg13g2_buf_2",
        "xw_div div 0 cparasitic c=10f",
        "xw_word r0 0 cparasitic c=5f",
        "xw_word1 r1 0 cparasitic c=5f",
        "xw_word2 r2 0 cparasitic c=5f",
        "xw_word3 r3 0 cparasitic c=5f",
        "xw_word4 r4 0 cparasitic c=5f",
    ])


def run_deck(name, body, folder):
    run = folder / name
    run.mkdir(exist_ok=True)
    target = run / "dsm_cosim.vvp"
    if not target.exists():
        target.symlink_to(folder / "cosim" / "dsm_cosim.vvp")
    text, seconds = ngspice(name, body, run)
    return text, seconds, np.loadtxt(run / "wave.txt", skiprows=1, ndmin=2)


def edges(times, values, level):
    return np.array(rising_crossings(list(times), list(values), level))


def start_phase(corner, band, vctrl, folder, prefix, clock_models=None):
    """First div edge and mean div phase against the reference, with the pump idle.

    Returns the reference delay that makes the reference lead the mean div edge by PHASE_ERROR, and
    the time at which the PFD is enabled: the middle of the first reference cycle after a div edge.
    """
    level, delay = corner["vdd"] / 2, 15e-9
    _, _, wave = run_deck(f"{prefix}_phase", closed_deck(corner, band, vctrl, delay, "0", delay + 47e-9,
                                                         ["v(div)", "v(ref)"], clock_models), folder)
    div = edges(wave[:, 0], wave[:, 1], level)
    ref = edges(wave[:, 0], wave[:, 2], level)
    if not len(div):
        raise BenchError(f"{prefix}: no div edge in the phase run")
    # The first modulator word takes effect one cycle after the first falling reference edge.
    ref = ref[ref > delay + 15e-9]
    if len(ref) < 3:
        raise BenchError(f"{prefix}: only {len(ref)} reference edges in the phase run")
    offsets = np.array([div[np.argmin(abs(div - edge))] - edge for edge in ref])
    offset = float(np.mean((offsets + 5e-9) % 10e-9 - 5e-9))
    delay += offset - PHASE_ERROR
    first_ref = delay + 10e-9 * np.ceil((div[0] - delay) / 10e-9)
    return delay, first_ref + 5e-9


def enable_after(time):
    return f"pwl(0 0 {time:.6e} 0 {time + 40e-12:.6e} {{vdd}})"


def ten_cycle_figures(times, div, ref, charge, level, enable):
    """Count of div edges over the first ten compared reference cycles, the mean phase by which the
    reference leads, and the change of the charge on C2 over those cycles."""
    ref_edges = edges(times, ref, level)
    ref_edges = ref_edges[ref_edges > enable][:10]
    if len(ref_edges) < 10:
        raise BenchError(f"ten cycles: only {len(ref_edges)} reference edges after the PFD is enabled")
    div_edges = edges(times, div, level)
    window = (div_edges > ref_edges[0] - 5e-9) & (div_edges <= ref_edges[-1] + 5e-9)
    lead = np.array([div_edges[np.argmin(abs(div_edges - edge))] - edge for edge in ref_edges])
    start = float(np.interp(ref_edges[0] - 5e-9, times, charge))
    end = float(np.interp(ref_edges[-1] + 5e-9, times, charge))
    return {"count_error": int(np.sum(window)) - len(ref_edges), "lead_ps": float(np.mean(lead)) * 1e12,
            "step_mv": (end - start) * 1e3}


def ten_cycles(corner, band, vctrl, folder):
    """Ten reference cycles of the whole transistor deck from the phase error: count and sign of the correction."""
    delay, enable = start_phase(corner, band, vctrl, folder, "transistors")
    saved = ["v(div)", "v(ref)", "v(xtop.xlf.n2)"]
    stop = enable + TEN_CYCLES
    text, seconds, wave = run_deck("ten_cycles", closed_deck(corner, band, vctrl, delay, enable_after(enable),
                                                              stop, saved), folder)
    found = ten_cycle_figures(wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3], corner["vdd"] / 2, enable)
    print(f"ten_cycle_count_error = {found['count_error']}")
    print(f"ten_cycle_lead_ps = {found['lead_ps']:.1f}")
    print(f"ten_cycle_c2_step_mv = {found['step_mv']:.3f}")
    # A leading reference must charge C2 up, and a lagging one down.
    print(f"ten_cycle_right_sign = {int(found['step_mv'] * found['lead_ps'] > 0)}")
    print(f"power_mw = {-measured(text, 'isup') * corner['vdd'] * 1e3:.3f}")
    print(f"ten_cycle_cpu_minutes = {seconds / 60:.2f}")


def full(corner, band, vctrl, folder):
    """The whole transistor deck for 3 us from the phase error, a long run recorded outside CI."""
    delay, enable = start_phase(corner, band, vctrl, folder, "transistors")
    saved = ["v(tank_p)", "v(tank_n)", "v(vctrl)", "v(div)"]
    text, seconds, wave = run_deck("full", closed_deck(corner, band, vctrl, delay, enable_after(enable), STOP,
                                                        saved), folder)
    times = wave[:, 0]
    crossings = rising_crossings(list(times), list(wave[:, 1] - wave[:, 2]), 0.0)
    for start, stop in zip(WINDOWS, WINDOWS[1:]):
        print(f"freq_error_ppm = {window_error_ppm(crossings, start, stop, TARGET):.3f}")
    final = float(np.mean(wave[times >= WINDOWS[-2], 3]))
    print(f"vctrl_final_v = {final:.5f}")
    print(f"preset_error_mv = {(vctrl - final) * 1e3:.2f}")
    print(f"power_mw = {-measured(text, 'isup') * corner['vdd'] * 1e3:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    trace(times, wave[:, 3], np.array(crossings), folder / "lock_trace.csv")


def trace(times, vctrl, crossings, path):
    """vctrl and the frequency error of each 10 ns interval, for the lock transient plot."""
    grid = np.arange(0, times[-1], 1 / FREF)
    counts = np.searchsorted(crossings, grid)
    rows = []
    for index in range(1, len(grid) - 1):
        inside = crossings[counts[index]:counts[index + 1]]
        if len(inside) > 2:
            frequency = (len(inside) - 1) / (inside[-1] - inside[0])
            rows.append((grid[index], float(np.interp(grid[index], times, vctrl)), (frequency / TARGET - 1) * 1e6))
    np.savetxt(path, rows, delimiter=",", header="time_s,vctrl_v,freq_error_ppm", comments="")


# BENCH
def run_bench(bench, measure):
    """Builds the modulator, finds the oscillator preset at the corner and runs measure from it."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    try:
        subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh"), str(folder / "cosim")], check=True,
                       stdout=subprocess.DEVNULL)
        band, vctrl, kvco, points = preset(corner, folder)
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
    return run_bench("loop", lambda corner, band, vctrl, points, folder: run(corner, band, vctrl, folder))


if __name__ == "__main__":
    sys.exit(main())
