#!/usr/bin/env python3
"""Static phase error of the PFD and pump: the offset of the ref edge against the div edge at the PFD's ports
at which the net pump charge per reference cycle is zero, at vmid and at both ends of the vctrl window.

The offset is the ref edge less the div edge, so it is positive when the loop locks with the reference edge
after the div edge. The modulator's phase swing moves the zero where the lead and lag slopes differ, and the
figure is the worse of the two zeros.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE.parent / "loop"))
sys.path.insert(0, str(HERE.parent / "pump_charge"))
sys.path.insert(0, str(HERE.parent / "measure"))
sys.path.insert(0, str(HERE))
import offset  # noqa: E402
from loop import (FREF, ICP, KIT_CELLS, TARGET, BenchError, Session, klu_fallback, ngspice,  # noqa: E402
                  pump_core, reference)
from measure import corner_setup, read_wave  # noqa: E402
from model import noise_budget  # noqa: E402
from model.noise_spice import NoiseError  # noqa: E402
from pump_charge import charge_curve, schedule  # noqa: E402

PERIOD = 10e-9
START = 8e-9                          # nominal ref edge of cycle 0
ENABLE = 2e-9
BEFORE = 3e-9                         # a cycle's window opens this long before its nominal ref edge
# The ref source is moved this long after a nominal edge, where its old and new waveforms are both low, so
# the move takes effect from the next cycle.
SWITCH = 7.5e-9
MAX_STEP = 200e-12
STOP = START + 200 * PERIOD           # never reached, each point ends paused
WINDOW = 0.2
POINTS = (("mid", 0.0), ("low", -WINDOW), ("high", WINDOW))
GUESS = 25e-12                        # first held offset at vmid; the later points start at the crossing before
FIRST = (2, 3)                        # cycles measured at the first held offset
SETTLE = 1                            # cycles after each move before the next held cycles
HELD = 3                              # cycles measured at each later held offset
MIN_SPAN = 5e-12                      # held offsets closer than this keep the slope they had
# Of the programmed pump current: a secant slope outside it does not steer, and a flank slope outside it
# fails the run.
GAIN_RANGE = (0.5, 1.5)
# After the crossing the offset alternates cycle by cycle between the modulator's mean phase before and after
# the last held offset, and the cycles from SWING_SETTLE on give the lead and lag slopes. Flanks held one after
# the other read short by the pump's slow tail, the second by about twice as much. In a design run at ff_cold
# (schematic, one mismatch sample) the split from the fourth and fifth held cycles fell by 1.6 to 1.8 points by
# the ninth and tenth, and was still falling. Alternating drives that tail with the sum of the two charges.
SWING_SETTLE = 4
SWING_CYCLES = 6
CHECKED_SPAN = 10e-12                 # held offsets spread this far must show a falling charge
REFINE_AT = 3e-12                     # a larger correction is held again
REFINE_LIMIT = 1
SWEEP = (0.325e-9, -0.325e-9, 0.65e-9, -0.65e-9, 1.3e-9, -1.3e-9)
# WURTX_PUMP_OFFSET=settle holds each point's crossing from the enable for SETTLING_RUN cycles, and reports
# the cycle from which every mean of HELD cycles lies within SETTLED of the last SETTLED_TAIL cycles' mean.
SETTLING_RUN = 24
SETTLED = 0.1e-15
SETTLED_TAIL = 12
DSM_CYCLES = 2**16                    # modulator sequence for the mean phase swing, as in pump_spur
SAVED = " ".join(offset.COLUMNS[1:])
# The replica amplifier's output is left free at the operating point. Held at the filter's voltage, it railed
# the amplifier in mismatch samples, and dmy fell by 0.54 V in the first cycle and took eight to recover.
INITIAL = ("cp_out", "cp_pin", "xlf.n2", "vctrl")


# DECK
def divider():
    """div as the IP drives it: the mod output of a CMOS 2/3 cell (the second cell of the chain), clocked at
    200 MHz so that it divides by 2, with its wire and the gates that it drives in the first cell and in the
    retiming register, and the top level's dedicated buffer and wire from there to the PFD."""
    device = "l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
    return [
        "* DIV",
        f"vclock clock_source 0 pulse(0 {{vdd}} {START - PERIOD / 2:.4e} 50p 50p 2.45n 5n)",
        "rclock clock_source clock_in 100",
        "xclock_buffer clock clock_in vdd_bench 0 sg13g2_buf_2      $ output stage near that of cml2cmos",
        "xw_clock clock 0 cparasitic c=5f",
        "xcell2 clock vdd_ip 0 cell_out mmd_div vdd_ip 0 div23",
        "xw_cell_out cell_out 0 cparasitic c=4f",
        "xw_mmd_div mmd_div 0 cparasitic c=6f",
        "xdiv_buffer div mmd_div vdd_ip 0 sg13g2_buf_4",
        "xw_div div 0 cparasitic c=8f",
        "",
        "* LOADS ON THE MMD OUTPUT",
        # Only the devices whose gates sit on the MMD output are placed, with the nets that they drive loaded by gates of
        # the sizes in their cells. Against the whole first cell and register this moved the port offset by
        # under 0.1 ps and the skew by 0.7 ps at ss_hot, for half of the CPU time.
        f"xfirst_nand_n first_nand mmd_div 0 0 sg13_lv_nmos w=1u {device}                 $ xnd_m of div23_cml",
        f"xfirst_nand_p first_swallow mmd_div vdd_ip vdd_ip sg13_lv_pmos w=1u {device}    $ xpd_m of div23_cml",
        f"xfirst_p_n first_swallow vdd_ip first_nand 0 sg13_lv_nmos w=1u {device}     $ xnd_p, with p0 high",
        f"xfirst_p_p first_swallow vdd_ip vdd_ip vdd_ip sg13_lv_pmos w=1u {device}    $ xpd_p, off with p0 high",
        "xfirst_inv_n first_mod mmd_div 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
        "  $ xni of div23_cml",
        f"xfirst_inv_p first_mod mmd_div vdd_ip vdd_ip sg13_lv_pmos w=1u {device}         $ xpi of div23_cml",
        "xfirst_swallow_gate 0 first_swallow 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u"
        "  $ NOR input that swallow_n drives",
        "xfirst_mod_gate 0 first_mod 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u"
        "  $ NOR input that mod_n drives",
        "xw_first_swallow first_swallow 0 cparasitic c=3f",
        "xw_first_mod first_mod 0 cparasitic c=3f",
        f"xretime_n retime_clock mmd_div 0 0 sg13_lv_nmos w=1u {device}                   $ xck_n of mmd_ext",
        "xretime_p retime_clock mmd_div vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        "  $ xck_p of mmd_ext",
        f"xretime_gate_n 0 retime_clock 0 0 sg13_lv_nmos w=1u {device} m=10"
        "  $ xn_c and xn_z of the five register flip-flops",
        f"xretime_gate_p vdd_ip retime_clock vdd_ip vdd_ip sg13_lv_pmos w=1u {device} m=10"
        "  $ xp_c and xp_y of the five register flip-flops",
        "xw_retime_clock retime_clock 0 cparasitic c=5f",
    ]


def deck(corner, vstart, nodes=None):
    """Bias, PFD, pump and filter on transistors with the IP's wire loads, ref and div as the IP drives them, the
    filter preset to vstart, and where nodes is given, those node voltages as the operating point's first guess."""
    nodeset = []
    if nodes:
        items = [f"v({name})={value:.6g}" for name, value in nodes.items() if name not in INITIAL]
        nodeset = [".nodeset " + " ".join(items[index:index + 12]) for index in range(0, len(items), 12)]
    return "\n".join([
        f"PFD and pump offset at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        "",
        *pump_core(f"pulse(0 {{vdd}} {ENABLE:.4e} 50p 50p 1 2)", probe=True),
        *[f"xw_{net} {net} 0 cparasitic c=4f" for net in ("up", "up_n", "dn", "dn_n", "up_dmy", "up_dmy_n",
                                                          "dn_dmy", "dn_dmy_n")],
        *[f"xw_{net} {net} 0 cparasitic c=10f" for net in ("vmid", "vpreset", "iref_cp")],
        "",
        reference(START),
        "xw_ref ref 0 cparasitic c=8f",
        "",
        *divider(),
        "",
        f".param vstart={vstart:.4f}",
        ".ic " + " ".join(f"v({node})={{vstart}}" for node in INITIAL) + " v(mmd_div)=0 v(div)=0 v(cell_out)=0 v(xcell2.q2)=0",
        *nodeset,
        ".option klu",
        # Under the default trtol of 7 the charge per cycle read up to 1.2 fC from a 10 ps step run at ss_hot;
        # at 1 it came within 0.02 fC.
        ".option trtol=1",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
        "",
    ])


# FIRST RUN
def first_run(corner, folder, body):
    """Node voltages of the operating point with the filter preset, and the port offset that the nominal source
    timing gives, from a batch run of the first cycle with the PFD held off.

    The dividers and the PFD leave Newton without a start, so an operating point costs about a thousand
    iterations of gmin stepping. The session takes these voltages as its first guess at every point.
    """
    control = [f"alter @vpfd_en[pulse] = [ 0 {corner['vdd']:g} 1 50p 50p 1 2 ]",
               f"tran {MAX_STEP:.3e} {nominal(0) + SWITCH:.4e} 0 {MAX_STEP:.3e}", "wrdata nodes.txt all"]
    ngspice("first_run", body.replace(".endc\n", "\n".join([*control, ".endc", ""]), 1), folder)
    lines = (folder / "nodes.txt").read_text().splitlines()
    names = lines[0].split() if lines else []
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError("the first run wrote a value that is not a number") from None
    if rows.ndim != 2 or len(rows) < 2 or rows.shape[1] != len(names):
        raise BenchError("the first run's waveform does not match its header")
    columns = dict(zip(names, rows.T))
    nodes = {name: float(values[0]) for name, values in columns.items() if name != "time" and "#" not in name}
    if abs(nodes.get("vctrl", np.nan) - corner["vdd"] / 2) > 1e-3:
        raise BenchError("the first run's operating point does not hold vctrl at vmid")
    wave = {"time": columns["time"], "i(vcharge)": columns["vcharge#branch"],
            **{name: columns[name[2:-1]] for name in offset.COLUMNS[2:]}}
    table = offset.cycle_table(wave, corner["vdd"] / 2, [nominal(0) - BEFORE, nominal(1) - BEFORE])
    aligned, _, _ = offset.held(table, [0])
    return nodes, aligned


# HELD OFFSETS
def nominal(cycle):
    return START + cycle * PERIOD


class Point:
    """One vctrl point in a running session: the transient runs from cycle to cycle and the ref source is
    moved between them."""

    def __init__(self, session, corner, name, vstart, shift, first):
        self.session, self.corner, self.name = session, corner, name
        self.folder, self.wave, self.level = session.folder, f"{name}.txt", corner["vdd"] / 2
        self.restart = [] if first else [f"alterparam vstart={vstart:.4f}", "reset"]
        self.reached = None
        self.hold(shift)

    def advance(self, cycle):
        """Runs on to the end of cycle and returns the table of every cycle so far."""
        if self.reached is None or cycle > self.reached:
            self.run_to(cycle)
            self.reached = cycle
        wave = read_wave(self.folder / self.wave, offset.COLUMNS)
        return offset.cycle_table(wave, self.level, [nominal(index) - BEFORE for index in range(cycle + 2)])

    def run_to(self, cycle):
        stop = f"stop when time > {nominal(cycle) + SWITCH:.6e}"
        if self.reached is None:
            commands = ["delete all", f"save {SAVED}", stop, f"tran {MAX_STEP:.3e} {STOP:.4e} 0 {MAX_STEP:.3e}"]
        else:
            commands = ["delete all", stop, "resume"]
        self.session.run(*commands, f"wrdata {self.wave} {SAVED}")

    def hold(self, shift):
        """Moves the ref source so that its edges from the next cycle on come shift after the nominal ones."""
        if abs(shift) > 2e-9:
            raise BenchError(f"{self.name}: the ref source would move {shift * 1e9:.3f} ns off its nominal edge")
        self.move(shift)
        self.shift = shift

    def move(self, shift):
        alter = f"alter @vref[pulse] = [ 0 {self.corner['vdd']:g} {START + shift:.6e} 50p 50p 4.95n 10n ]"
        if self.reached is None:
            self.session.run(*self.restart, alter)
            self.restart = []
        else:
            self.session.run(alter)

    def hold_offset(self, target, held_offset):
        """Moves the ref source so that the port offset becomes target, from the offset held until now."""
        self.hold(self.shift + target - held_offset)


def measure(point, flank, gain=None):
    """Held offsets stepped towards the zero crossing, and the crossing from the last of them.

    The first offset is held from the start, the next at the crossing that its charge gives with gain (the
    slope that the point before found, or else the programmed pump current). The first offset's cycles follow
    the enable closely, so they only steer. A correction over REFINE_AT is held and measured once more,
    and the slope between the last two offsets then takes over where they lie MIN_SPAN apart and it lies
    within GAIN_RANGE of the programmed current.

    The offset then swings by flank either side of the last held offset, and the slopes from that offset to
    each side must lie within GAIN_RANGE of the programmed current. With flank the modulator's mean phase, the
    held offset's charge drops out of the modulated zero (the crossing plus the shift of the two slopes).
    """
    gain = ICP if gain is None else gain
    table = point.advance(FIRST[-1])
    segments, cycle = [offset.held(table, FIRST)], FIRST[-1]
    while True:
        held, charge, skew = segments[-1]
        if len(segments) > 2:
            slope = offset.secant_gain(segments[-2], segments[-1], MIN_SPAN)
            if slope is not None and GAIN_RANGE[0] <= slope / ICP <= GAIN_RANGE[1]:
                gain = slope
        crossing = offset.zero_offset(held, charge, gain)
        if len(segments) > 1 and abs(crossing - held) <= REFINE_AT or len(segments) > 1 + REFINE_LIMIT:
            break
        point.hold_offset(crossing, held)
        cycles = list(range(cycle + 1 + SETTLE, cycle + 1 + SETTLE + HELD))
        table = point.advance(cycles[-1])
        segments.append(offset.held(table, cycles))
        cycle = cycles[-1]
    offset.falling(segments, CHECKED_SPAN)
    shift = point.shift + crossing - held

    # Flank swing. It opens with half a lead, which leaves the sum of a lead and a lag cycle short by the
    # change of the slow tail from one cycle to the next rather than by the tail itself.
    centre = point.shift
    for index in range(SWING_CYCLES):
        point.advance(cycle + index)
        point.hold(centre + flank * (-0.5 if index == 0 else -1 if index % 2 == 0 else 1))
    table = point.advance(cycle + SWING_CYCLES)
    measured = range(cycle + 1 + SWING_SETTLE, cycle + 1 + SWING_CYCLES)
    flanks = [offset.held(table, [index for index in measured if (index - cycle) % 2 == side]) for side in (1, 0)]
    lead, lag = offset.flank_slopes(segments[-1], *flanks)
    offset.check_slopes(point.name, lead, lag, ICP, GAIN_RANGE)
    cycle += SWING_CYCLES
    return {"held": held, "charge": charge, "crossing": crossing, "skew": skew, "gain": gain, "cycle": cycle,
            "segments": len(segments), "shift": shift, "flank_lead": lead, "flank_lag": lag}


def sweep(point, found):
    """Single-cycle phase steps about the crossing, each followed by quiet cycles, and the charge per unit phase
    of the leading and the lagging steps. A leading step moves the ref edge earlier."""
    errors, starts = schedule(SWEEP)
    first, base = found["cycle"] + 1, found["shift"]
    for index, error in enumerate(errors):
        if index == 0 or error != errors[index - 1]:
            point.advance(first + index - 1)
            point.hold(base - error)
    table = point.advance(first + len(errors) - 1)
    charges = table["charge"][first:first + len(errors)]
    quiet, curve = charge_curve(charges, errors, starts)
    lead, lag = offset.slopes(curve)
    return {"quiet": quiet, "lead": lead, "lag": lag}


def settle_run(session, corner, name, vstart, found):
    """The point restarted and held at its crossing from the enable, with the charge of every cycle in
    settling_<name>.csv."""
    point = Point(session, corner, f"{name}_settling", vstart, found["shift"], False)
    table = point.advance(SETTLING_RUN - 1)
    cycles, ring = offset.settling(table["charge"], HELD, SETTLED, SETTLED_TAIL)
    np.savetxt(point.folder / f"settling_{name}.csv",
               np.column_stack([np.arange(SETTLING_RUN), (table["reference"] - table["div"]) * 1e12,
                                table["charge"] * 1e15]),
               delimiter=",", header="cycle,offset_ps,charge_fc", comments="", fmt=["%d", "%.3f", "%.4f"])
    return {"settle_cycles": cycles, "ring": ring}


# MODULATED ZERO
def modulator_phase(folder):
    """Mean magnitude of the div edge's phase at the PFD over the modulator's own sequence at N."""
    ratios, mean_ratio = noise_budget.dsm_ratios(TARGET / FREF, folder, cycles=noise_budget.DSM_SKIP + DSM_CYCLES)
    return offset.mean_absolute_phase(noise_budget.divider_phase_errors(ratios, mean_ratio, TARGET))


# RUN
def run_points(corner, nominal_run, settle, mean_phase):
    """A function of (name, body, folder) that runs every point in one session, for klu_fallback."""
    def run(name, body, folder):
        vmid = corner["vdd"] / 2
        nodes, aligned = first_run(corner, folder, body)
        session_body = deck(corner, vmid, nodes)
        if ".option klu" not in body:
            session_body = session_body.replace(".option klu\n", "")
        session = Session(name, session_body, folder)
        results, start, gain = {}, GUESS, None
        try:
            for index, (point_name, step) in enumerate(POINTS):
                point = Point(session, corner, point_name, vmid + step, start - aligned, index == 0)
                found = measure(point, mean_phase, gain)
                if nominal_run:
                    found |= sweep(point, found)
                if settle:
                    found |= settle_run(session, corner, point_name, vmid + step, found)
                results[point_name] = found
                start, gain = found["crossing"], found["gain"]
            session.close()
        finally:
            session.kill()
        return results
    return run


def main():
    # A mismatch sample has its seed set; the nominal run alone also sweeps the phase.
    nominal_run = os.environ.get("SIGNOFF_SEED", "") == ""
    mode = os.environ.get("WURTX_PUMP_OFFSET", "")
    try:
        folder, corner = corner_setup()
        if mode not in ("", "settle"):
            raise BenchError(f"WURTX_PUMP_OFFSET={mode} is neither empty nor settle")
        mean_phase = modulator_phase(folder)
        print(f"modulator_mean_phase_ps = {mean_phase * 1e12:.1f}")
        body = deck(corner, corner["vdd"] / 2)
        run = run_points(corner, nominal_run, mode == "settle", mean_phase)
        results = klu_fallback(run, "offset", body, folder, BenchError)
        zeros = []
        for name, found in results.items():
            lead, lag = found["flank_lead"], found["flank_lag"]
            modulated = found["crossing"] + offset.modulation_shift(lead, lag, mean_phase)
            zeros += [found["crossing"], modulated]
            print(f"held_offset_{name}_ps = {found['held'] * 1e12:.3f}")
            print(f"held_charge_{name}_fc = {found['charge'] * 1e15:.4f}")
            print(f"static_phase_error_{name}_ps = {found['crossing'] * 1e12:.3f}")
            print(f"static_phase_error_modulated_{name}_ps = {modulated * 1e12:.3f}")
            print(f"flank_lead_slope_{name}_ua = {lead * 1e6:.2f}")
            print(f"flank_lag_slope_{name}_ua = {lag * 1e6:.2f}")
            print(f"flank_slope_split_{name}_pct = {200 * (lead - lag) / (lead + lag):.2f}")
            print(f"held_segments_{name} = {found['segments']}")
            print(f"offset_gain_{name}_ua = {found['gain'] * 1e6:.2f}")
            if nominal_run:
                split = 200 * (found["lead"] - found["lag"]) / (found["lead"] + found["lag"])
                print(f"lead_slope_{name}_ua = {found['lead'] * 1e6:.2f}")
                print(f"lag_slope_{name}_ua = {found['lag'] * 1e6:.2f}")
                print(f"slope_split_{name}_pct = {split:.2f}")
                print(f"sweep_quiet_{name}_fc = {found['quiet'] * 1e15:.4f}")
            if "settle_cycles" in found:
                print(f"settle_cycles_{name} = {found['settle_cycles']}")
                print(f"ring_{name}_fc = {found['ring'] * 1e15:.4f}")
        print(f"input_skew_ps = {np.mean([found['skew'] for found in results.values()]) * 1e12:.3f}")
        print(f"static_phase_error_ps = {offset.worst(zeros) * 1e12:.3f}")
    except (BenchError, NoiseError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: pump_offset bench: {error}")
        return 1
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
