#!/usr/bin/env python3
"""Start-up of the pump's bias with the bias cell and the loop filter: a supply ramp with en high, then en low
and high again, against the pump's own operating point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from loop import KIT_CELLS, BenchError, measured, ngspice  # noqa: E402
from measure import corner_setup  # noqa: E402

RAMP = 1e-6                           # supply from 0 to vdd, en high throughout
EN_FALL = 3.5e-6
EN_RISE = 5.5e-6                      # 2 us low
STOP = 7.5e-6
EDGE = 0.1e-9                         # en edges, as the sequencer's flip-flops give them
MAX_STEP = 2e-9
SUPPLY_LEVEL = 0.95
ON_LEVEL = 0.9
# The current must stay above its level for this long before the window ends, so that a later dip would show.
HOLD = 1e-6
OFF_SPAN = 100e-9                     # the en-low current is averaged over the last stretch before en rises
COLUMNS = ("time", "vdd", "en", "icp", "vctrl")


# DECK
def supply():
    return f"pwl(0 0 {RAMP:.4e} {{vdd}})"


def enable():
    points = [(0, "0"), (RAMP, "{vdd}"), (EN_FALL, "{vdd}"), (EN_FALL + EDGE, "0"), (EN_RISE, "0"),
              (EN_RISE + EDGE, "{vdd}")]
    return "pwl(" + " ".join(f"{moment:.4e} {level}" for moment, level in points) + ")"


def deck(corner):
    return "\n".join([
        f"Pump start-up at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        "",
        "* SUPPLY AND ENABLE",
        "* Each source holds vdd for the operating point and follows its waveform in the transient. The static",
        "* controls hang on the supply net, as the logic's outputs do while the supply ramps.",
        f"vsup vdd 0 dc {{vdd}} {supply()}",
        f"ven en 0 dc {{vdd}} {enable()}",
        "vicp vdd vdd_cp 0",
        "",
        "* BIAS",
        "* The gate lines carry the consumers' input devices, as in the chargepump bench.",
        "xbias en 0 0 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd 0 bias",
        "xvco_load ibias_vco ibias_vco 0 0 npn13G2 Nx=1",
        "xdiv_load vdd ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xout_load vdd ibias_out 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xmon_load vdd ibias_mon 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "",
        "* PUMP AND FILTER IN THE BIAS STATE",
        "* The sequencer holds preset high and the PFD disabled, so both currents flow in the dummy and the",
        "* replica amplifier drives the filter to vpreset. The filter starts empty with the supply and charges",
        "* towards vpreset as the pump comes up. With en low vpreset falls with the ladder and the dying",
        "* amplifier draws the filter down to tens of millivolts, so it charges again after en.",
        "xcp 0 vdd 0 vdd vdd 0 vdd 0 vdd vdd 0 iref_cp vpreset cp_out vdd_cp 0 chargepump",
        "xlf cp_out vctrl 0 loopfilter",
        "",
        "* WIRE LOADS",
        "xw_cp_out cp_out 0 cparasitic c=20f",
        "xw_vctrl vctrl 0 cparasitic c=20f",
        "xw_vmid vmid 0 cparasitic c=10f",
        "xw_vpreset vpreset 0 cparasitic c=10f",
        "xw_iref_cp iref_cp 0 cparasitic c=10f",
        "",
        "* Trap rang on the kit's stiff internal nodes after each start, and the supply current alternated by 7% of",
        "* its on value from one step to the next at ss, 1.14 V and -40 C. xmu damps it, and moved the two start",
        "* times by 0.04 and 0.21 ns there.",
        ".option xmu=0.49",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "op",
        "let on_current = i(vicp)",
        'echo "on_current = $&on_current"',
        f"tran 1n {STOP:.4e} 0 {MAX_STEP:.1e}",
        "let icp = i(vicp)",
        "wrdata startup.txt v(vdd) v(en) icp v(vctrl)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


# FIGURES
def load_wave(path):
    """Columns of the run by name, checked for their count and for finite values."""
    wave = np.loadtxt(path, ndmin=2)
    if wave.shape[1] != len(COLUMNS):
        raise BenchError(f"{path.name} has {wave.shape[1]} columns, not {len(COLUMNS)}")
    if not np.all(np.isfinite(wave)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    if len(wave) < 2 or np.any(np.diff(wave[:, 0]) <= 0):
        raise BenchError(f"{path.name} has no rising time axis")
    return {name: wave[:, index] for index, name in enumerate(COLUMNS)}


def crossing(times, values, level, start=0.0, rising=True):
    """First time after start at which values pass level in the given direction, by linear interpolation."""
    above = values >= level if rising else values <= level
    for point in range(len(times) - 1):
        if times[point + 1] <= start or above[point] or not above[point + 1]:
            continue
        fraction = (level - values[point]) / (values[point + 1] - values[point])
        return max(times[point] + fraction * (times[point + 1] - times[point]), start)
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start * 1e9:.1f} ns")


def settle_time(times, current, level, start, stop, hold=HOLD):
    """Time from start to the moment the current rises through level for the last time before stop, so that it
    stays above level from there to stop. The current must end above level, at least hold before stop."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the run holds no window from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    moments, values = times[inside], current[inside]
    if values[-1] < level:
        raise BenchError(f"the current ends the window at {values[-1] * 1e6:.2f} uA, under the {level * 1e6:.2f} uA "
                         "level")
    below = np.nonzero(values < level)[0]
    if not len(below):
        return 0.0
    last = below[-1]
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    moment = moments[last] + fraction * (moments[last + 1] - moments[last])
    if moment > stop - hold:
        raise BenchError(f"the current reaches {level * 1e6:.2f} uA at {moment * 1e9:.1f} ns, less than "
                         f"{hold * 1e9:.0f} ns before the window ends, so it is not shown to stay")
    return moment - start


def off_current(times, current, end, span=OFF_SPAN):
    """Mean current over the span before end."""
    inside = (times >= end - span) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the run holds no points in the {span * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    return float(np.trapezoid(current[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def figures(wave, on, vdd):
    """The start-up figures of one run, from its waveforms and the pump's operating-point current."""
    if not np.isfinite(on) or on <= 0:
        raise BenchError(f"the pump's operating-point current reads {on}")
    times, current = wave["time"], wave["icp"]
    powered = crossing(times, wave["vdd"], SUPPLY_LEVEL * vdd)
    fall = crossing(times, wave["en"], vdd / 2, start=powered, rising=False)
    rise = crossing(times, wave["en"], vdd / 2, start=fall)
    level = ON_LEVEL * on
    off = off_current(times, current, rise)
    return {
        "startup_supply_ns": settle_time(times, current, level, powered, fall) * 1e9,
        "startup_enable_ns": settle_time(times, current, level, rise, times[-1]) * 1e9,
        "startup_off_current_ua": off * 1e6,
        "startup_off_current_pct": 100 * off / on,
        "startup_supply_peak_pct": 100 * np.max(current[(times >= powered) & (times <= fall)]) / on,
        "startup_enable_peak_pct": 100 * np.max(current[times >= rise]) / on,
        "startup_vctrl_fall_v": float(np.interp(fall, times, wave["vctrl"])),
        "startup_vctrl_rise_v": float(np.interp(rise, times, wave["vctrl"])),
    }


def main():
    try:
        folder, corner = corner_setup()
        text, seconds = ngspice("run", deck(corner), folder)
        on = measured(text, "on_current")
        found = figures(load_wave(folder / "startup.txt"), on, corner["vdd"])
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: startup bench: {error}")
        return 1
    print(f"startup_on_current_ua = {on * 1e6:.2f}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
