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

FREF = 100e6
INT_PART, FRAC = 15, 655360          # N = 2 x (15 + 655360 / 2^20) = 31.25
TARGET = 2 * (INT_PART + FRAC / 2**20) * FREF
STEPS_PER_CYCLE = 50
STOP = 3e-6
WINDOWS = (2.0e-6, 2.5e-6, 3.0e-6)
PHASE_ERROR = 100e-12                # the reference leads the mean div edge by this much
PRESET_TOLERANCE = 1e-3              # volts, for the preset search
WINDOW_HALF = 0.2                    # vctrl window is vmid +/- 0.2 V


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
        "* SERIALIZER CLOCK INPUT",
        "xgate_p out_p 0 cap_cmim w=6.3u l=6.3u",
        "xgate_n out_n 0 cap_cmim w=6.3u l=6.3u",
        "xwire_p out_p 0 cparasitic c=40f",
        "xwire_n out_n 0 cparasitic c=40f",
        "",
        "* MONITOR CLOCK LOAD",
        "xmon_load mon_out 0 cparasitic c=20f",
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
        ".model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p",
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
    """Frequency of each (band, vctrl) point with the pump idle, the whole top loading the tank."""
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
        top([f"bit{bit}" for bit in range(5)], "0"),
        ".param vforce=0.6 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0",
        "vforce vctrl 0 {vforce}",
        "vref ref 0 0",
        *[f"vr{bit} r{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(band_bits(INT_PART))],
        f".ic v(tank_p)={corner['vdd'] + 0.15:.4f} v(tank_n)={corner['vdd'] - 0.15:.4f}",
        ".control", *control, ".endc", ".end", "",
    ])
    text, _ = ngspice(name, body, folder)
    return [measured(text, f"f{index}") for index in range(len(points))]


def preset(corner, folder):
    """The band nearest the target at vmid, then the vctrl that gives the target in that band."""
    vmid = corner["vdd"] / 2
    low, high = 0, 31
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = oscillator(corner, [(band, vmid)], folder, f"band{band:02d}")[0]
        return found[band]

    if frequency(low) < TARGET or frequency(high) > TARGET:
        raise BenchError(f"the bands span {frequency(high) / 1e9:.4f} to {frequency(low) / 1e9:.4f} GHz at vmid")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > TARGET:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda code: abs(frequency(code) - TARGET))

    volts = [vmid - 0.1, vmid, vmid + 0.1]
    hertz = oscillator(corner, [(band, volts[0]), (band, volts[2])], folder, "window")
    hertz.insert(1, frequency(band))
    vctrl = float(np.interp(TARGET, hertz, volts)) if hertz[0] < TARGET < hertz[2] else None
    if vctrl is None or abs(vctrl - vmid) > WINDOW_HALF:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz inside the vctrl window: {hertz}")
    kvco = (hertz[2] - hertz[0]) / (volts[2] - volts[0])
    for attempt in range(3):
        [now] = oscillator(corner, [(band, vctrl)], folder, f"refine{attempt}")
        correction = (TARGET - now) / kvco
        vctrl += correction
        if abs(correction) < PRESET_TOLERANCE:
            break
    else:
        raise BenchError(f"the vctrl preset did not settle within {PRESET_TOLERANCE * 1e3:g} mV")
    return band, vctrl, kvco


# LOOP DECKS
def loop_deck(corner, band, vctrl, delay, pfd_enable, stop, saved):
    presets = {"vctrl": vctrl, "xtop.cp_out": vctrl, "xtop.xlf.n2": vctrl,
               "tank_p": corner["vdd"] + 0.15, "tank_n": corner["vdd"] - 0.15}
    return "\n".join([
        header(corner),
        top(band_bits(band), pfd_enable),
        reference(delay),
        modulator(),
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets.items()),
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {step():.4e} {stop:.4e} 0 {step():.4e}",
        f"meas tran isup avg i(vsup) from={WINDOWS[-2]:.4e} to={WINDOWS[-1]:.4e}" if stop >= WINDOWS[-1] else "",
        f"wrdata wave.txt {' '.join(saved[:-1] if stop >= WINDOWS[-1] else saved)}",
        ".endc", ".end", "",
    ])


def edges(times, values, level):
    return np.array(rising_crossings(list(times), list(values), level))


def first_div_edge(corner, band, vctrl, folder):
    """Time of the first div edge with the pump idle and no reference edge yet."""
    run = folder / "first_edge"
    run.mkdir(exist_ok=True)
    link_cosim(run)
    ngspice("first_edge", loop_deck(corner, band, vctrl, 40e-9, "0", 30e-9, ["v(div)"]), run)
    wave = np.loadtxt(run / "wave.txt", skiprows=1)
    found = edges(wave[:, 0], wave[:, 1], corner["vdd"] / 2)
    if not len(found):
        raise BenchError("no div edge in the first 30 ns")
    return found[0]


def mean_phase(corner, band, vctrl, delay, folder):
    """Mean time of the div edges after the reference edges, with the pump idle and the modulator running."""
    run = folder / "phase"
    run.mkdir(exist_ok=True)
    link_cosim(run)
    ngspice("phase", loop_deck(corner, band, vctrl, delay, "0", 200e-9, ["v(div)", "v(ref)"]), run)
    wave = np.loadtxt(run / "wave.txt", skiprows=1)
    div = edges(wave[:, 0], wave[:, 1], corner["vdd"] / 2)
    ref = edges(wave[:, 0], wave[:, 2], corner["vdd"] / 2)
    ref = ref[ref > delay + 15e-9]
    if len(ref) < 12:
        raise BenchError(f"only {len(ref)} reference edges in the phase run")
    offsets = [div[np.argmin(abs(div - edge))] - edge for edge in ref]
    return float(np.mean(offsets))


def link_cosim(folder):
    """d_cosim takes the compiled modulator from the run folder, where the path has no capitals."""
    target = folder / "dsm_cosim.vvp"
    if not target.exists():
        target.symlink_to(folder.parent / "cosim" / "dsm_cosim.vvp")


def build_cosim(folder):
    subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh"), str(folder / "cosim")], check=True,
                   stdout=subprocess.DEVNULL)


# MAIN
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    try:
        build_cosim(folder)
        band, vctrl, kvco = preset(corner, folder)
        print(f"lock_band = {band}")
        print(f"vctrl_preset_v = {vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")

        start = first_div_edge(corner, band, vctrl, folder)
        delay = start + 10e-9
        phase = mean_phase(corner, band, vctrl, delay, folder)
        delay += phase - PHASE_ERROR
        print(f"first_div_edge_ns = {start * 1e9:.4f}")
        print(f"reference_delay_ns = {delay * 1e9:.4f}")

        run = folder / "closed"
        run.mkdir(exist_ok=True)
        link_cosim(run)
        enable = f"pwl(0 0 {start + 2e-9:.6e} 0 {start + 2.04e-9:.6e} {{vdd}})"
        saved = ["v(tank_p)", "v(tank_n)", "v(vctrl)", "v(div)", "i(vsup)"]
        text, seconds = ngspice("closed", loop_deck(corner, band, vctrl, delay, enable, STOP, saved), run)
        (folder / "cpu_time.log").write_text(f"closed loop run at {corner['name']}: {seconds:.1f} s CPU\n")
        print(f"cpu_minutes = {seconds / 60:.2f}")

        wave = np.loadtxt(run / "wave.txt", skiprows=1)
        times = wave[:, 0]
        crossings = np.array(rising_crossings(list(times), list(wave[:, 1] - wave[:, 2]), 0.0))
        for start_time, stop_time in zip(WINDOWS, WINDOWS[1:]):
            print(f"freq_error_ppm = {window_error_ppm(list(crossings), start_time, stop_time, TARGET):.3f}")

        last = times >= WINDOWS[-2]
        final = float(np.mean(wave[last, 3]))
        print(f"vctrl_final_v = {final:.5f}")
        print(f"preset_error_mv = {(vctrl - final) * 1e3:.2f}")
        print(f"power_mw = {-measured(text, 'isup') * corner['vdd'] * 1e3:.3f}")
        trace(times, wave[:, 3], crossings, folder / "lock_trace.csv")
    except (BenchError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"Error: loop bench: {error}")
        return 1
    return 0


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


if __name__ == "__main__":
    sys.exit(main())
