#!/usr/bin/env python3
"""Charge of one up or down pulse of the pump against its width, and the shortest width from which the charge
grows by the pump current, at three held output voltages and at a second switch edge time."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
from loop import KIT_CELLS, BenchError, ngspice_klu  # noqa: E402

WIDTHS = (60e-12, 80e-12, 100e-12, 110e-12, 120e-12, 130e-12, 140e-12, 160e-12, 180e-12, 200e-12, 250e-12,
          300e-12, 400e-12)
LONG = 4                              # widest pulses, the line that the others are held against
SLOT = 8e-9                           # one pulse a slot, centred in it
OVERLAP = 40e-12                      # middle of the PFD's 30 to 50 ps make-before-break overlap
EDGES = (50e-12, 100e-12)             # 0 to 100% ramps, about 40 and 80 ps from 10 to 90%
WINDOW = 0.2
TOLERANCE = 0.2e-15                   # 2 ps of phase at 100 uA
MAX_STEP = 10e-12
SWITCHES = ("up", "up_n", "dn", "dn_n", "up_dmy", "up_dmy_n", "dn_dmy", "dn_dmy_n")     # in the pump's pin order


# STIMULUS
def ramp(value):
    return np.clip(value, 0.0, 1.0)


def pulse_level(times, start, width, edge):
    """1 while a pulse from start to start + width (both at mid-rail) is high, with linear edges; a pulse
    shorter than its edge peaks below 1."""
    return np.minimum(ramp((times - start) / edge + 0.5), ramp((start + width - times) / edge + 0.5))


def gate_waves(width, edge, side):
    """The eight gate levels (0 to 1) over one slot for a pulse of the given width on side "up" or "dn". The
    main switch is on for the width at mid-rail, and its dummy is off for the width less twice the overlap."""
    start = SLOT / 2 - width / 2
    corners = [start, start + width, start + OVERLAP, start + width - OVERLAP, SLOT / 2]
    times = np.unique(np.round(np.concatenate([[0.0, SLOT], *[[time - edge / 2, time + edge / 2]
                                                              for time in corners]]), 15))
    times = times[(times >= 0) & (times <= SLOT)]
    main = pulse_level(times, start, width, edge)
    dummy = 1 - pulse_level(times, start + OVERLAP, width - 2 * OVERLAP, edge) if width > 2 * OVERLAP \
        else np.ones_like(times)
    idle = {"": np.zeros_like(times), "_n": np.ones_like(times), "_dmy": np.ones_like(times),
            "_dmy_n": np.zeros_like(times)}
    waves = {}
    for name in ("up", "dn"):
        if name == side:
            waves |= {name: main, f"{name}_n": 1 - main, f"{name}_dmy": dummy, f"{name}_dmy_n": 1 - dummy}
        else:
            waves |= {name + suffix: level for suffix, level in idle.items()}
    return times, waves


def schedule():
    """Slots in order: a quiet one, then every width as an up pulse and as a down pulse."""
    return [None] + [(side, width) for width in WIDTHS for side in ("up", "dn")]


def sources(edge):
    """One PWL source a switch gate over the whole schedule."""
    points = {name: [] for name in SWITCHES}
    for index, slot in enumerate(schedule()):
        if slot is None:
            times, waves = np.array([0.0, SLOT]), {name: np.array([level, level]) for name, level in
                                                  zip(SWITCHES, (0, 1, 0, 1, 1, 0, 1, 0))}
        else:
            times, waves = gate_waves(slot[1], edge, slot[0])
        for name in SWITCHES:
            for time, level in zip(times, waves[name]):
                moment = index * SLOT + time + (1e-14 if time == 0 and index else 0.0)
                points[name].append(f"{moment:.10e} {{{level:.6f}*vdd}}")
    return points


# DECK
def copy(tag, edge, hold):
    points = sources(edge)
    lines = [
        f"xbias{tag} en 0 0 vmid{tag} vpreset{tag} iref_cp{tag} ibias_vco{tag} ibias_div{tag} ibias_out{tag} "
        f"ibias_mon{tag} vdd 0 bias",
        f"xcp{tag} {' '.join(name + tag for name in SWITCHES)} 0 trim0 trim1 iref_cp{tag} vpreset{tag} out{tag} "
        "vdd 0 chargepump",
        f"vhold{tag} out{tag} 0 {hold:.4f}",
        f"xw_iref_cp{tag} iref_cp{tag} 0 cparasitic c=10f",
        f"xw_vpreset{tag} vpreset{tag} 0 cparasitic c=10f",
    ]
    for name in SWITCHES:
        lines.append(f"v{name}{tag} {name}{tag} 0 pwl({' '.join(points[name])})")
        lines.append(f"xw_{name}{tag} {name}{tag} 0 cparasitic c=4f")
    return lines


def cases(vdd):
    """Tag, edge and held output of each pump copy: the shorter edge at three output voltages, the longer at
    vmid."""
    vmid = vdd / 2
    chosen = [(EDGES[0], vmid - WINDOW), (EDGES[0], vmid), (EDGES[0], vmid + WINDOW), (EDGES[1], vmid)]
    return [(f"_{index}", edge, hold) for index, (edge, hold) in enumerate(chosen)]


def deck(corner):
    stop = len(schedule()) * SLOT
    body = [
        f"Pump dead zone at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        "",
        "* SUPPLY AND CONTROLS",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vtrim0 trim0 0 {vdd}",
        "vtrim1 trim1 0 0",
        "",
        "* PUMPS, ONE A CASE, OUTPUTS HELD",
    ]
    for tag, edge, hold in cases(corner["vdd"]):
        body += copy(tag, edge, hold)
    currents = " ".join(f"i(vhold{tag})" for tag, _, _ in cases(corner["vdd"]))
    body += [
        ".option klu",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
        "rusage all",
        f"wrdata charge.txt {currents}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(body)


# FIGURES
def slot_charges(times, current):
    """Charge into the held output in each slot, less the quiet slot's. The held source's current flows
    from the output into the source, so pump charge into the output reads positive."""
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(times) * (current[1:] + current[:-1]) / 2)])
    bounds = np.arange(len(schedule()) + 1) * SLOT
    if times[-1] < bounds[-1] * (1 - 1e-9):
        raise BenchError(f"the run stopped at {times[-1]:.4e} s, before {bounds[-1]:.4e} s")
    charges = np.diff(np.interp(bounds, times, cumulative))
    return charges[1:] - charges[0]


def dead_zone(widths, charges, tolerance=TOLERANCE):
    """Slope of the widest pulses' line, and the shortest width from which every wider pulse's charge lies
    within tolerance of that line. The charge of a down pulse is negative, so its slope is too."""
    widths, charges = np.asarray(widths), np.asarray(charges)
    slope, intercept = np.polyfit(widths[-LONG:], charges[-LONG:], 1)
    error = np.abs(charges - (slope * widths + intercept))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] >= len(widths) - LONG:
        raise BenchError(f"the widest pulses do not lie on a line within {tolerance * 1e15:.2f} fC")
    first = outside[-1] + 1 if len(outside) else 0
    return slope, float(widths[first])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
              "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    try:
        _, seconds = ngspice_klu("run", deck(corner), folder)
        wave = np.loadtxt(folder / "charge.txt", ndmin=2)
        found = cases(corner["vdd"])
        if wave.shape[1] != 1 + len(found):
            raise BenchError(f"charge.txt has {wave.shape[1]} columns, not {1 + len(found)}")
        rows, zones = [], []
        for index, (tag, edge, hold) in enumerate(found):
            charges = slot_charges(wave[:, 0], wave[:, index + 1])
            for side, sign in (("up", 0), ("dn", 1)):
                own = charges[sign::2]
                slope, zone = dead_zone(WIDTHS, own)
                zones.append((edge, zone))
                label = f"{side}_edge{edge * 1e12:.0f}_v{hold:.2f}".replace(".", "p")
                print(f"{label}_slope_ua = {abs(slope) * 1e6:.2f}")
                print(f"{label}_dead_zone_ps = {zone * 1e12:.0f}")
                rows += [(edge * 1e12, hold, side, width * 1e12, charge * 1e15) for width, charge in zip(WIDTHS, own)]
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: pump_dead_zone bench: {error}")
        return 1
    print(f"dead_zone_ps = {max(zone for edge, zone in zones if edge == EDGES[0]) * 1e12:.0f}")
    print(f"dead_zone_slow_edge_ps = {max(zone for edge, zone in zones if edge == EDGES[1]) * 1e12:.0f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    with open(folder / "dead_zone.csv", "w") as stream:
        stream.write("edge_ps,vhold_v,side,width_ps,charge_fc\n")
        stream.writelines(f"{edge:.0f},{hold:.3f},{side},{width:.0f},{charge:.4f}\n"
                          for edge, hold, side, width, charge in rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
