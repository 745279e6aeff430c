#!/usr/bin/env python3
"""Charge of one up or down pulse of the pump against the width for which its main switch is on, with the
switches driven by the PFD's own control generators, and the shortest width from which the charge grows by the
pump current, at three held output voltages."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "loop"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from loop import KIT_CELLS, BenchError, ngspice_klu  # noqa: E402
from measure import corner_setup, crossings, read_wave, window_charges  # noqa: E402

# Pulse widths of qb at the flop's output inverter. The generator adds its overlap to each, and swallows the
# shortest.
WIDTHS = (20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 120e-12, 140e-12, 160e-12, 180e-12, 200e-12, 250e-12,
          300e-12, 360e-12)
LONG = 4                              # widest pulses, the line that the others are held against
SLOT = 8e-9                           # one pulse a slot, centred in it
EDGE = 40e-12                         # 0 to 100% ramp of the source that stands for qb
WINDOW = 0.2
TOLERANCE = 0.2e-15                   # 2 ps of phase at 100 uA
MAX_STEP = 10e-12
SWITCHES = ("up", "up_n", "dn", "dn_n", "up_dmy", "up_dmy_n", "dn_dmy", "dn_dmy_n")     # in the pump's pin order


# STIMULUS
def schedule():
    """Slots in order: a quiet one, then every width as an up pulse and as a down pulse."""
    return [None] + [(side, width) for width in WIDTHS for side in ("up", "dn")]


def source(side, inverted=False):
    """PWL points of one side's pulses over the whole schedule, mid-rail crossings at the pulse's ends. Inverted,
    the waveform rests at the rail and each pulse goes low, as qb does."""
    rest, pulse = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [f"0 {rest}"]
    for index, slot in enumerate(schedule()):
        if slot is None or slot[0] != side:
            continue
        start, width = index * SLOT + SLOT / 2 - slot[1] / 2, slot[1]
        if width > EDGE:
            points += [f"{start - EDGE / 2:.10e} {rest}", f"{start + EDGE / 2:.10e} {pulse}",
                       f"{start + width - EDGE / 2:.10e} {pulse}", f"{start + width + EDGE / 2:.10e} {rest}"]
        else:
            # A pulse shorter than its edge stops short of the rail, with the same mid-rail crossings.
            peak = 0.5 - width / EDGE / 2 if inverted else 0.5 + width / EDGE / 2
            points += [f"{start - EDGE / 2:.10e} {rest}", f"{start + width / 2:.10e} {{{peak:.4f}*vdd}}",
                       f"{start + width + EDGE / 2:.10e} {rest}"]
    return "pwl(" + " ".join(points) + ")"


def driver(side, tag):
    """The generator input as the PFD drives it: the flop's output inverter with the wire of its net, fed
    through 100 ohm from a source that stands for qb.

    Inside the PFD, out_up and out_dn are driven by xn_out and xp_out of pfd_flop and carry 3 fF of wire,
    so the generator sees that inverter's output resistance and edges rather than an ideal source's.
    """
    device = "l=0.13u ng=1"
    return [
        f"vqb_{side}{tag} qb_source_{side}{tag} 0 {source(side, inverted=True)}",
        f"rqb_{side}{tag} qb_source_{side}{tag} qb_{side}{tag} 100",
        f"xn_out_{side}{tag} q_{side}{tag} qb_{side}{tag} 0 0 sg13_lv_nmos w=5u {device} as=1.7p ad=1.7p "
        "ps=10.68u pd=10.68u  $ xn_out of pfd_flop",
        f"xp_out_{side}{tag} q_{side}{tag} qb_{side}{tag} vdd vdd sg13_lv_pmos w=10u {device} as=3.4p ad=3.4p "
        "ps=20.68u pd=20.68u  $ xp_out of pfd_flop",
        f"xw_q_{side}{tag} q_{side}{tag} 0 cparasitic c=3f  $ xc_out_up and xc_out_dn of pfd",
    ]


# DECK
def copy(tag, hold):
    lines = [
        f"xbias{tag} en 0 0 vmid{tag} vpreset{tag} iref_cp{tag} ibias_vco{tag} ibias_div{tag} ibias_out{tag} "
        f"ibias_mon{tag} vdd 0 bias",
        f"xcp{tag} {' '.join(name + tag for name in SWITCHES)} 0 trim0 trim1 iref_cp{tag} vpreset{tag} out{tag} "
        "vdd 0 chargepump",
        f"vhold{tag} out{tag} 0 {hold:.4f}",
        f"xw_iref_cp{tag} iref_cp{tag} 0 cparasitic c=10f",
        f"xw_vpreset{tag} vpreset{tag} 0 cparasitic c=10f",
    ]
    for side in ("up", "dn"):
        outputs = " ".join(f"{side}{suffix}{tag}" for suffix in ("", "_n", "_dmy", "_dmy_n"))
        lines += [*driver(side, tag), f"xgen_{side}{tag} q_{side}{tag} {outputs} vdd 0 pfd_phase"]
    lines += [f"xw_{name}{tag} {name}{tag} 0 cparasitic c=4f" for name in SWITCHES]
    return lines


def cases(vdd):
    """Tag and held output voltage of each pump copy."""
    vmid = vdd / 2
    return [(f"_{index}", hold) for index, hold in enumerate((vmid - WINDOW, vmid, vmid + WINDOW))]


def saved(vdd):
    return [f"{kind}{tag}" for tag, _ in cases(vdd) for kind in ("i(vhold", "v(up", "v(dn")]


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
        "* PUMPS AND GENERATORS, ONE COPY A HELD OUTPUT",
    ]
    for tag, hold in cases(corner["vdd"]):
        body += copy(tag, hold)
    vectors = " ".join(name + ")" for name in saved(corner["vdd"]))
    body += [
        ".option klu",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
        "rusage all",
        f"wrdata charge.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(body)


# FIGURES
def slot_charges(times, current):
    """Charge into the held output in each slot, less the quiet slot's. The held source's current flows
    from the output into the source, so pump charge into the output reads positive."""
    charges = window_charges(times, current, np.arange(len(schedule()) + 1) * SLOT)
    return charges[1:] - charges[0]


def slot_widths(times, gate, level):
    """Time for which the gate stays above level in each slot after the quiet one, 0 where it never gets there."""
    widths = []
    for index in range(1, len(schedule())):
        inside = (times >= index * SLOT) & (times <= (index + 1) * SLOT)
        if not np.any(gate[inside] >= level):
            widths.append(0.0)
            continue
        found = crossings(times[inside], gate[inside], level, "both")
        if len(found) != 2:
            raise BenchError(f"slot {index}: the gate crosses mid-rail {len(found)} times, not twice")
        widths.append(found[1] - found[0])
    return np.array(widths)


def dead_zone(widths, charges, tolerance=TOLERANCE):
    """Slope of the widest pulses' line, and the shortest width from which every wider pulse's charge lies
    within tolerance of that line. The charge of a down pulse is negative, so its slope is too."""
    order = np.argsort(widths)
    widths, charges = np.asarray(widths)[order], np.asarray(charges)[order]
    slope, intercept = np.polyfit(widths[-LONG:], charges[-LONG:], 1)
    error = np.abs(charges - (slope * widths + intercept))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] >= len(widths) - LONG:
        raise BenchError(f"the widest pulses do not lie on a line within {tolerance * 1e15:.2f} fC")
    first = outside[-1] + 1 if len(outside) else 0
    return slope, float(widths[first])


def main():
    try:
        folder, corner = corner_setup()
        _, seconds = ngspice_klu("run", deck(corner), folder)
        found = cases(corner["vdd"])
        wave = read_wave(folder / "charge.txt", 1 + 3 * len(found))
        rows, zones, unresolved = [], [], 0
        for index, (_, hold) in enumerate(found):
            charges = slot_charges(wave[:, 0], wave[:, 3 * index + 1])
            for side, column in (("up", 3 * index + 2), ("dn", 3 * index + 3)):
                first = 0 if side == "up" else 1
                widths = slot_widths(wave[:, 0], wave[:, column], corner["vdd"] / 2)[first::2]
                own = charges[first::2]
                rows += [(hold, side, width * 1e12, charge * 1e15) for width, charge in zip(widths, own)]
                label = f"{side}_v{hold:.2f}".replace(".", "p")
                # A point whose widest pulses ring off the line is counted and named, not judged.
                try:
                    slope, zone = dead_zone(widths, own)
                except BenchError as error:
                    print(f"{label}: {error}")
                    unresolved += 1
                    continue
                zones.append(zone)
                print(f"{label}_slope_ua = {abs(slope) * 1e6:.2f}")
                print(f"{label}_dead_zone_ps = {zone * 1e12:.1f}")
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: pump_dead_zone bench: {error}")
        return 1
    print(f"dead_zone_unresolved_points = {unresolved}")
    if not zones:
        print("Error: pump_dead_zone bench: no point gave a dead zone")
        return 1
    print(f"dead_zone_ps = {max(zones) * 1e12:.1f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    with open(folder / "dead_zone.csv", "w") as stream:
        stream.write("vhold_v,side,width_ps,charge_fc\n")
        stream.writelines(f"{hold:.3f},{side},{width:.1f},{charge:.4f}\n" for hold, side, width, charge in rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
