#!/usr/bin/env python3
"""Reference spur of the WURTX PFD, pump, bias and loop filter held in lock, at one corner."""

import importlib.util
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "pump_charge"))
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_charge  # noqa: E402
from loop import (FREF, KIT_CELLS, TARGET, BenchError, Session, band_bits, header, measured, ngspice,  # noqa: E402
                  ngspice_klu, pump_core, search_band)
from measure import corner_setup, read_wave, window_charges  # noqa: E402
from model import noise_budget  # noqa: E402
from model.noise_spice import NoiseError  # noqa: E402
from model.solver import klu_fallback  # noqa: E402
from spur import (SpurError, current_ripple, cycle_phasors, hann_weights, modulated_lock,  # noqa: E402
                  next_offset, ripple, spurs, worst, worst_of_points)

# The model bench is loaded from its file under another name, because the package model has the same name.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

PERIOD, START, MAX_STEP = pump_charge.PERIOD, pump_charge.START, pump_charge.MAX_STEP
WINDOW = 0.2                          # vctrl window ends about vmid
LABELS = ("mid", "low", "high")
KVCO_SPAN = 0.03                      # oscillator points either side of each vctrl point
AC_FREQUENCY = 1e6
HARMONICS = (1, 2, 3, 4, 5)
EDGE = 6e-9                           # reference edge after the start of each cycle's charge window
# The bench stops at this point of a cycle to read the charges and move the div edges. Every pump pulse,
# modulated or not, is over by then, and the reference and both div waveforms are low.
QUIET_POINT = 7.5e-9
# In lock the net charge per cycle is held under LOCK_TOLERANCE, about 0.2 ps of offset. A move of the div
# edges rings in the pump for about eight cycles with a period of about two, so each reading is the mean of
# two cycles, taken after one more.
LOCK_TOLERANCE = 0.02e-15
LOCK_STEPS = 6
SLOPE_SPAN = 1e-12                    # least move of the offset that the pump's gain is read from
SKIPPED_CYCLES, READ_CYCLES = 1, 2
OFFSET_LIMIT = 1e-9
SETTLE_CYCLES = 2                     # after the last move of the div edges, before the window
RIPPLE_CYCLES = 8
# At ff_cold a move of the div edges goes on ringing past the reading, and the window's own net charge
# came out at 0.03 fC. Such a window counts as one more reading, and the ripple is read again after it.
WINDOW_ROUNDS = 3
INTEGER_CYCLES = 1 + LOCK_STEPS * (SKIPPED_CYCLES + READ_CYCLES) + WINDOW_ROUNDS * (SETTLE_CYCLES + RIPPLE_CYCLES)
FLOOR_MARGIN = 10.0                   # dB from the bench's floor to the figure it checks
# The vctrl and current reads of an integer point must agree within this share of the current read, beyond
# the staircase that the window's net charge adds to the vctrl read alone.
AGREEMENT = 0.12

# MODULATED RUN
DSM_CYCLES = 2**16                    # sequence that sets the long-run mean square of the div phase
MODULATED_FIRST = 3
MODULATED_WINDOW = 32
MODULATED_CYCLES = MODULATED_FIRST + MODULATED_WINDOW
# The Hann-weighted mean square of the div phase over 32 cycles spreads by about 30% along the sequence,
# and the modulated figure follows it, so the segment is picked where it is within 1% of the long-run value.
MEAN_SQUARE_MATCH = 0.01
SEGMENT_SEARCH = 8192
# The modulated lock fit takes each cycle's charge against the phases of that cycle and the three before it.
# Against its own phase alone, at ff_cold, the fit left 4 to 6 fC a cycle and read a gain of 77 uA for about
# 108 uA, because a share of each cycle's charge arrives in the next ones.
MEMORY = 4


def cpu_minutes():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage) / 60


# OSCILLATOR AND FILTER
def lock_band(corner, folder):
    """The band nearest the target at vmid, as the loop bench's search takes it, from the model bench's short runs."""
    vmid = corner["vdd"] / 2
    ends, _ = model.oscillator(corner, [(0, vmid), (31, vmid)], folder, "ends")
    found = {0: ends[0], 31: ends[1]}

    def frequency(band):
        if band not in found:
            found[band] = model.oscillator(corner, [(band, vmid)], folder, f"band{band:02d}")[0][0]
        return found[band]
    return search_band(frequency)


def kvco_at(corner, band, volts, folder, name):
    """Kvco at each vctrl of volts from two oscillator points KVCO_SPAN either side, and the points."""
    points = [(band, vctrl + side) for vctrl in volts for side in (-KVCO_SPAN, KVCO_SPAN)]
    hertz, _ = model.oscillator(corner, points, folder, name)
    gains = [(high - low) / (2 * KVCO_SPAN) for low, high in zip(hertz[::2], hertz[1::2])]
    if not all(gain > 0 for gain in gains):
        raise BenchError(f"band {band} does not rise with vctrl at every point: {list(zip(points, hertz))}")
    return gains, [(vctrl, value) for (_, vctrl), value in zip(points, hertz)]


def lock_vctrl(band, points):
    volts, hertz = (np.array(column) for column in zip(*sorted(points)))
    if np.any(np.diff(hertz) <= 0) or not hertz[0] < TARGET < hertz[-1]:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz monotonically across the window: "
                         f"{sorted(points)}")
    return float(np.interp(TARGET, hertz, volts))


def varactor_loads(corner, band, volts, folder):
    """Capacitance into vctrl of the oscillator in the band at each vctrl, the tank at rest, from 1 MHz runs."""
    control = ["set noaskquit"]
    control += [f"alter vb{bit} dc={value * corner['vdd']:.4f}" for bit, value in enumerate(band_bits(band))]
    for index, vctrl in enumerate(volts):
        control += [f"alter vforce dc={vctrl:.6f}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let cvar{index} = abs(imag(i(vforce)))/(2*pi*{AC_FREQUENCY:g})", f"print cvar{index}"]
    body = "\n".join([header(corner), *model.clock_circuit(volts[0]), ".control", *control, ".endc", ".end", ""])
    text, _ = ngspice("varactor", body, folder)
    loads = [measured(text, f"cvar{index}") for index in range(len(volts))]
    if not all(0 < load < 5e-12 for load in loads):
        raise BenchError(f"varactor loads of {loads} F")
    return loads


def filter_transfers(corner, volts, loads, folder):
    """Transfer impedance of the loop filter with its wire loads and the varactor load, from a current into
    cp_out to vctrl, at each harmonic and each (vctrl, load)."""
    network = [line for line in pump_core("0") if line.startswith(("xlf ", "xw_cp_out ", "xw_vctrl "))]
    control = ["set noaskquit"]
    for index, (vctrl, load) in enumerate(zip(volts, loads)):
        control += [f"alter vbias dc={vctrl:.6f}", f"alter cvaractor = {load:.6e}",
                    f"ac lin {len(HARMONICS)} {HARMONICS[0] * FREF:g} {HARMONICS[-1] * FREF:g}"]
        for position in range(len(HARMONICS)):
            control += [f"let zr{index}_{position} = real(v(vctrl)[{position}])",
                        f"let zi{index}_{position} = imag(v(vctrl)[{position}])",
                        f"print zr{index}_{position} zi{index}_{position}"]
    body = "\n".join([
        f"Loop filter transfer at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *network,
        f"cvaractor vctrl 0 {loads[0]:.6e}",
        "iinject 0 cp_out dc 0 ac 1",
        # Only the operating point needs this path, which is a teraohm against 0.9 kohm of C1 at fref.
        "rbias cp_out bias 1e12",
        f"vbias bias 0 {volts[0]:.6f}",
        ".control", *control, ".endc", ".end", ""])
    text, _ = ngspice("transfer", body, folder)
    return [np.array([measured(text, f"zr{index}_{position}") + 1j * measured(text, f"zi{index}_{position}")
                      for position in range(len(HARMONICS))]) for index in range(len(volts))]


# PUMP DECK
def reference_edges(cycles):
    return START + PERIOD * np.arange(cycles)


def levels(edges, vdd):
    """The PWL points of pump_charge's edges with vdd written out, since an alter vector takes no expression."""
    return pump_charge.pulses(edges)[len("pwl("):-1].replace("{vdd}", f"{vdd:g}")


def pump_deck(corner, vctrl, load, divs, enable, control=()):
    vdd = corner["vdd"]
    return "\n".join([
        f"PFD, pump and filter ripple at {corner['name']}, vctrl {vctrl:.4f} V",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        "",
        *pump_core(enable, probe=True),
        "",
        "* OSCILLATOR LOAD",
        # The oscillator is not in this deck, so its varactor load, measured in this bench at the same band and
        # vctrl, sits on vctrl in its place.
        f"cvaractor vctrl 0 {load:.6e}",
        "",
        "* REFERENCE AND DIVIDER EDGES",
        f"vref ref_source 0 pwl({levels(reference_edges(len(divs)), vdd)})",
        "rref ref_source ref_in 100",
        "xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4",
        f"vdiv div_source 0 pwl({levels(divs, vdd)})",
        "rdiv div_source div_in 100",
        "xdiv_buffer div div_in vdd_bench 0 sg13g2_buf_4",
        "xw_ref ref 0 cparasitic c=8f",
        "xw_div div 0 cparasitic c=8f",
        "",
        # The replica amplifier finds its own dmy in the operating point. With dmy forced to vctrl as well, the
        # amplifier rang for about ten cycles and moved up to 0.5 fC a cycle into the filter with the pump idle.
        f".ic v(cp_out)={vctrl:.6f} v(cp_pin)={vctrl:.6f} v(xlf.n2)={vctrl:.6f} v(vctrl)={vctrl:.6f}",
        ".option klu",
        # At the default reltol the net charge per cycle moved by up to 0.07 fC, and not monotonically, as the
        # div offset moved by 0.2 ps about lock. At 1e-4 it follows the offset to about 0.01 fC.
        ".option reltol=1e-4",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "save v(vctrl) i(vcharge)",
        *control,
        ".endc",
        ".end",
        "",
    ])


def enable_pfd():
    return f"pwl(0 0 {START - 8e-9:.4e} 0 {START - 7.95e-9:.4e} {{vdd}})"


def cycle_start(cycle):
    return START + PERIOD * cycle - EDGE


def batch(corner, vctrl, load, folder, name, divs, enable, stop):
    """Runs one pump deck past stop and returns its waveform (time, vctrl, current into the filter) and CPU
    seconds."""
    control = [f"tran {MAX_STEP:.3e} {stop + QUIET_POINT - EDGE:.6e} 0 {MAX_STEP:.3e}",
               "wrdata wave.txt v(vctrl) i(vcharge)"]
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    _, seconds = ngspice_klu(name, pump_deck(corner, vctrl, load, divs, enable, control), run_folder)
    return read_wave(run_folder / "wave.txt", 3, stop), seconds


class Run:
    """One pump deck in a Session, stopped in the quiet part of chosen cycles to read its charges and move its
    div edges."""

    def __init__(self, name, body, folder, divs, vdd):
        self.name, self.folder, self.divs, self.vdd = name, folder, np.array(divs, dtype=float), vdd
        self.session = Session(name, body, folder)
        self.started, self.pending = False, []

    def reach(self, time):
        """Runs to time and returns the waveform so far: time, vctrl and the pump current into the filter."""
        stop = START + PERIOD * len(self.divs)
        command = "resume" if self.started else f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"
        self.session.run(*self.pending, "delete all", f"stop when time > {time:.6e}", command,
                         f"wrdata {self.name}.txt v(vctrl) i(vcharge)")
        self.started, self.pending = True, []
        return read_wave(self.folder / f"{self.name}.txt", 3, time)

    def move(self, first, divs):
        """New div edges from cycle first on, sent with the next reach()."""
        self.divs[first:] = divs[first:]
        self.pending = [f"alter @vdiv[pwl] = [ {levels(self.divs, self.vdd)} ]"]

    def close(self):
        try:
            _, seconds = self.session.close()
        finally:
            self.session.kill()
        return seconds


def charges(wave, cycles):
    return window_charges(wave[:, 0], wave[:, 2], pump_charge.cycle_bounds(cycles))


def window_figures(wave, first, cycles, transfers):
    """Ripple read from vctrl and from the pump current over the window, the drift taken out of vctrl, and the
    mean net charge per cycle."""
    start = cycle_start(first)
    amplitudes, drift = ripple(wave[:, 0], wave[:, 1], start, cycles, PERIOD, HARMONICS)
    phasors = cycle_phasors(wave[:, 0], wave[:, 2], start, cycles, PERIOD, HARMONICS, EDGE)
    return {"first": first, "cycles": cycles, "amplitudes": amplitudes, "drift": drift,
            "from_current": current_ripple(phasors, transfers, PERIOD),
            "window_charge": float(np.mean(charges(wave, first + cycles)[first:]))}


# INTEGER LOCK
def integer_lock(corner, vctrl, load, folder, name, offset, slope, transfers):
    """The div offset at which the filter does not drift, found from the mean net charge of READ_CYCLES cycles,
    and the ripple over the first window of RIPPLE_CYCLES whole cycles whose own net charge is as small."""
    refs = reference_edges(INTEGER_CYCLES)

    def run(deck_name, body, run_folder):
        steps = Run(deck_name, body, run_folder, refs + offset, corner["vdd"])
        try:
            offsets, readings, cycle, now, gain = [], [], 1, offset, slope
            while True:
                last = cycle + READ_CYCLES - 1
                wave = steps.reach(refs[last] + QUIET_POINT)
                offsets.append(now)
                readings.append(float(np.mean(charges(wave, last + 1)[cycle:])))
                if abs(readings[-1]) < LOCK_TOLERANCE:
                    break
                if len(offsets) == LOCK_STEPS:
                    raise SpurError(f"{deck_name}: the net charge per cycle is still {readings[-1] * 1e15:.4f} fC "
                                    f"after {LOCK_STEPS} readings (div offset {offsets[-1] * 1e12:.3f} ps)")
                now, gain = step(offsets, readings, gain, deck_name)
                steps.move(last + 1, refs + now)
                cycle = last + 1 + SKIPPED_CYCLES
            for _ in range(WINDOW_ROUNDS):
                first = last + 1 + SETTLE_CYCLES
                last = first + RIPPLE_CYCLES - 1
                wave = steps.reach(refs[last] + QUIET_POINT)
                found = window_figures(wave, first, RIPPLE_CYCLES, transfers)
                offsets.append(now)
                readings.append(found["window_charge"])
                if abs(found["window_charge"]) < LOCK_TOLERANCE:
                    break
                now, gain = step(offsets, readings, gain, deck_name)
                steps.move(last + 1, refs + now)
            else:
                raise SpurError(f"{deck_name}: the net charge over the window is still "
                                f"{found['window_charge'] * 1e15:.4f} fC a cycle after {WINDOW_ROUNDS} windows")
        finally:
            seconds = steps.close()
        return dict(found, offset=offsets[-1], slope=gain, offsets=offsets, readings=readings, divs=steps.divs,
                    seconds=seconds)

    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    return klu_fallback(run, name, pump_deck(corner, vctrl, load, refs + offset, enable_pfd()), run_folder,
                        BenchError)


def step(offsets, readings, slope, name):
    offset, slope = next_offset(offsets, readings, slope, SLOPE_SPAN)
    if abs(offset) > OFFSET_LIMIT:
        raise SpurError(f"{name}: the lock asks for a div offset of {offset * 1e12:.1f} ps")
    return offset, slope


def floor_run(corner, vctrl, load, folder, name, locked, transfers):
    """The locked run's deck and div edges with the PFD held off, read over the same window."""
    first, cycles = locked["first"], locked["cycles"]
    wave, seconds = batch(corner, vctrl, load, folder, name, locked["divs"], "0", cycle_start(first + cycles))
    return dict(window_figures(wave, first, cycles, transfers), seconds=seconds)


# MODULATED RUN
def modulator_phases(folder):
    """Div edge phase of every cycle of the modulator's sequence at N, and its long-run mean square."""
    ratios, mean_ratio = noise_budget.dsm_ratios(TARGET / FREF, folder, cycles=noise_budget.DSM_SKIP + DSM_CYCLES)
    phases = noise_budget.divider_phase_errors(ratios, mean_ratio, TARGET)
    return phases, float(np.mean(phases**2))


def segment(phases, mean_square, first=MODULATED_FIRST, window=MODULATED_WINDOW, cycles=MODULATED_CYCLES):
    """The first stretch of cycles whose window, from cycle first on, has a Hann-weighted mean square phase within
    MEAN_SQUARE_MATCH of the long-run value."""
    weights = hann_weights(window)
    for start in range(min(SEGMENT_SEARCH, len(phases) - cycles)):
        share = np.sum(weights * phases[start + first:start + first + window] ** 2) / mean_square
        if abs(share - 1) <= MEAN_SQUARE_MATCH:
            return start, share
    raise BenchError(f"no window of {window} cycles in the first {SEGMENT_SEARCH} has the long-run mean square phase")


def modulated(corner, vctrl, load, folder, name, offset, phases, spread, transfers):
    """The div edges of the modulator's sequence about the integer lock offset, read over the window.

    The figure is read from the pump current, each cycle's net charge taken out. Over 32 cycles the modulator
    leaves a net charge of a few tenths of a fC a cycle or more whatever the offset, and on vctrl its staircase
    would read as a ripple at fref that the loop, which sees the long-run mean, never makes.
    """
    refs = reference_edges(MODULATED_CYCLES)
    wave, seconds = batch(corner, vctrl, load, folder, name, refs + offset + phases, enable_pfd(),
                          cycle_start(MODULATED_CYCLES))
    found = window_figures(wave, MODULATED_FIRST, MODULATED_WINDOW, transfers)
    try:
        gain, shift, error = modulated_lock(phases, charges(wave, MODULATED_CYCLES), MODULATED_FIRST, MEMORY, spread)
    except SpurError as failure:
        raise SpurError(f"{name}: {failure}") from None
    return dict(found, seconds=seconds, gain=gain, shift=shift, shift_error=error, lock_offset=offset + shift)


# BENCH
def print_window(label, found, kvco):
    values = spurs(kvco, found["amplitudes"], HARMONICS, FREF)
    from_current = spurs(kvco, found["from_current"], HARMONICS, FREF)
    for harmonic, amplitude, value, other in zip(HARMONICS, found["amplitudes"], values, from_current):
        print(f"ripple_{label}_h{harmonic}_uv = {amplitude * 1e6:.5g}")
        print(f"sideband_{label}_h{harmonic}_dbc = {value:.2f}")
        print(f"sideband_{label}_h{harmonic}_from_current_dbc = {other:.2f}")
    print(f"drift_{label}_uv_per_cycle = {found['drift'] * 1e6:.4f}")
    print(f"window_charge_{label}_fc = {found['window_charge'] * 1e15:.4f}")
    return values, from_current


def oscillator_figures(corner, folder):
    """The lock band, the vctrl points, and Kvco, varactor load and filter transfer at each."""
    vmid = corner["vdd"] / 2
    band = lock_band(corner, folder)
    points = {"low": vmid - WINDOW, "mid": vmid, "high": vmid + WINDOW}
    gains, tuning = kvco_at(corner, band, list(points.values()), folder, "kvco")
    kvco = dict(zip(points, gains))
    loads = dict(zip(points, varactor_loads(corner, band, list(points.values()), folder)))
    transfers = dict(zip(points, filter_transfers(corner, list(points.values()), list(loads.values()), folder)))
    print(f"lock_band = {band}")
    print(f"vctrl_lock_v = {lock_vctrl(band, tuning):.4f}")
    for label in points:
        print(f"kvco_{label}_mhz_per_v = {kvco[label] / 1e6:.2f}")
        print(f"varactor_load_{label}_pf = {loads[label] * 1e12:.4f}")
        print(f"filter_transfer_{label}_ohm = {abs(transfers[label][0]):.3f}")
    return points, kvco, loads, transfers


def integer_figures(corner, folder, points, kvco, loads, transfers, parts):
    """Each window point locked and read, with its floor. Returns the sidebands, floors, locks and failures."""
    figures, floors, current_floors, locked, failures = {}, {}, {}, {}, []
    offset, slope = pump_charge.DIV_SKEW, 100e-6
    for label in LABELS:
        used = cpu_minutes()
        found = integer_lock(corner, points[label], loads[label], folder, f"lock_{label}", offset, slope,
                             transfers[label])
        print(f"lock_offset_{label}_ps = {found['offset'] * 1e12:.3f}")
        print(f"Lock readings at {label}: " + ", ".join(f"{moved * 1e12:.3f} ps {reading * 1e15:+.4f} fC"
                                                        for moved, reading in zip(found["offsets"], found["readings"])))
        print(f"lock_slope_{label}_ua = {found['slope'] * 1e6:.2f}")
        figures[label], from_current = print_window(label, found, kvco[label])
        print(f"ref_spur_integer_{label}_dbc = {max(figures[label]):.2f}")
        print(f"ref_spur_integer_{label}_from_current_dbc = {max(from_current):.2f}")
        failures += agreement(label, found, figures[label], transfers[label])
        parts[f"lock {label}"] = cpu_minutes() - used

        used = cpu_minutes()
        floor = floor_run(corner, points[label], loads[label], folder, f"floor_{label}", found, transfers[label])
        floors[label], current_floors[label] = (spurs(kvco[label], floor[key], HARMONICS, FREF)
                                                for key in ("amplitudes", "from_current"))
        print(f"ref_spur_floor_{label}_dbc = {max(floors[label]):.2f}")
        print(f"ref_spur_floor_{label}_from_current_dbc = {max(current_floors[label]):.2f}")
        parts[f"floor {label}"] = cpu_minutes() - used
        locked[label] = found
        if label == "mid":
            offset, slope = found["offset"], found["slope"]
    return figures, floors, current_floors, locked, failures


def agreement(label, found, values, transfers):
    """A failure where the vctrl and current reads of the worst harmonic differ by more than AGREEMENT of the
    current read and the staircase of the window's net charge."""
    index = int(np.argmax(values))
    staircase = 2 / PERIOD * abs(found["window_charge"] * transfers[index])
    print(f"staircase_{label}_h{HARMONICS[index]}_uv = {staircase * 1e6:.5g}")
    read, other = found["amplitudes"][index], found["from_current"][index]
    if abs(read - other) <= AGREEMENT * other + staircase:
        return []
    return [f"at vctrl {label}, harmonic {HARMONICS[index]}, the ripple read from vctrl ({read * 1e6:.4g} uV) and "
            f"from the pump current ({other * 1e6:.4g} uV) differ by more than {AGREEMENT * 100:g}% and the "
            f"window's staircase of {staircase * 1e6:.3g} uV"]


def modulated_figures(corner, folder, points, kvco, loads, transfers, locked, parts):
    """The modulated run at each window point from that point's integer lock offset, and its sidebands read from
    the pump current."""
    phases, mean_square = modulator_phases(folder)
    start, share = segment(phases, mean_square)
    print(f"modulated_segment_start = {start}")
    print(f"modulated_mean_square_share = {share:.4f}")
    print(f"modulated_phase_rms_ps = {np.sqrt(mean_square) * 1e12:.1f}")
    spread = float(np.mean(np.abs(phases - np.mean(phases))))
    print(f"modulated_phase_mean_abs_ps = {spread * 1e12:.1f}")
    figures = {}
    for label in LABELS:
        used = cpu_minutes()
        offset = locked[label]["offset"]
        found = modulated(corner, points[label], loads[label], folder, f"modulated_{label}", offset,
                          phases[start:start + MODULATED_CYCLES], spread, transfers[label])
        print(f"modulated_lock_offset_{label}_ps = {found['lock_offset'] * 1e12:.2f}")
        print(f"modulated_shift_{label}_ps = {found['shift'] * 1e12:.2f}")
        print(f"modulated_shift_error_{label}_ps = {found['shift_error'] * 1e12:.2f}")
        print(f"modulated_pump_gain_{label}_ua = {found['gain'] * 1e6:.2f}")
        _, figures[label] = print_window(f"modulated_{label}", found, kvco[label])
        print(f"ref_spur_modulated_{label}_dbc = {max(figures[label]):.2f}")
        parts[f"modulated {label}"] = cpu_minutes() - used
    return figures


def floor_failures(label, floor, current_floor, table):
    """A failure where a point's floor is not FLOOR_MARGIN under the figure that it guards: the vctrl read's floor
    under the integer figure, and the current read's under the modulated one."""
    failures = []
    for run, read, value in (("integer", "read from vctrl", floor), ("modulated", "read from the pump current",
                                                                        current_floor)):
        figure = table[label][run][1]
        if value > figure - FLOOR_MARGIN:
            failures.append(f"at vctrl {label} the bench's floor {read}, {value:.2f} dBc, is not {FLOOR_MARGIN:g} dB "
                            f"under the {run} figure of {figure:.2f} dBc, so the figure says nothing")
    return failures


def measure(corner, folder):
    used = cpu_minutes()
    points, kvco, loads, transfers = oscillator_figures(corner, folder)
    parts = {"oscillator and filter": cpu_minutes() - used}

    integer, floors, current_floors, locked, failures = integer_figures(corner, folder, points, kvco, loads,
                                                                        transfers, parts)
    modulated_values = modulated_figures(corner, folder, points, kvco, loads, transfers, locked, parts)

    table, (where, run, harmonic, value) = worst_of_points(integer, modulated_values, LABELS)
    for label in LABELS:
        row = table[label]
        print(f"Reference sideband at vctrl {label} ({points[label]:.4f} V): integer lock {row['integer'][1]:.2f} dBc "
              f"(harmonic {row['integer'][0]}), modulated {row['modulated'][1]:.2f} dBc (harmonic "
              f"{row['modulated'][0]}), worse {row['worse']}")
        print(f"ref_spur_{label}_dbc = {row[row['worse']][1]:.2f}")
        failures += floor_failures(label, max(floors[label]), max(current_floors[label]), table)
    print(f"Worst reference sideband: vctrl {where} ({points[where]:.4f} V), {run}, harmonic {harmonic}, "
          f"schematic PFD, pump, bias and filter")
    print(f"ref_spur_integer_dbc = {worst(integer)[2]:.2f}")
    print(f"ref_spur_modulated_dbc = {worst(modulated_values)[2]:.2f}")
    print(f"ref_spur_dbc = {value:.2f}")
    print(f"ref_spur_floor_dbc = {worst(floors)[2]:.2f}")
    print(f"ref_spur_floor_from_current_dbc = {worst(current_floors)[2]:.2f}")

    print("CPU by part: " + ", ".join(f"{part} {minutes:.2f} min" for part, minutes in parts.items()))
    return failures


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        folder, corner = corner_setup()
        failures = measure(corner, folder)
    except (BenchError, SpurError, NoiseError, OSError, ValueError, IndexError) as error:
        print(f"Error: pump_spur bench: {error}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    for failure in failures:
        print(f"Error: pump_spur bench: {failure}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
