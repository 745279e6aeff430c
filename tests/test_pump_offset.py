import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_offset"))
import offset  # noqa: E402
import pump_offset  # noqa: E402
from measure import read_wave  # noqa: E402
from pump_offset import BEFORE, PERIOD, SWITCH, nominal  # noqa: E402

CASES = Path(__file__).parent / "cases"
LEVEL = 0.6
RESET = 400e-12
REFERENCE_DELAY = 30e-12              # source to ref port
PORTS = -40e-12                       # port offset at the nominal source timing
CLOCKS = (25e-12, 40e-12)             # ref and div port to their flip-flop clocks, so the skew reads -15 ps
SWING = 370e-12                       # about the modulator's mean phase at N = 31.25


# SYNTHETIC PFD
def pulse(times, start, stop, height, ramp):
    return np.interp(times, [start, start + ramp, stop, stop + ramp], [0, height, height, 0], left=0, right=0)


def pfd_wave(shifts, up, down, stop, grid=200e-12, reset=RESET, leak=0.0, tail=()):
    """Probe current and edges of an ideal PFD and pump, the ref source of cycle k shifted by shifts[k].

    Each current stays on from its own edge to reset after the later edge, with 1 ps ramps at both ends, and
    every corner is a time point, so the charge of a cycle is exactly up x (end - ref edge) less
    down x (end - div edge), plus leak x PERIOD. Cycle k + j also carries tail[j - 1] times that charge of
    cycle k, as a pulse from 2 to 4 ns after its nominal ref edge.
    """
    cycles = []
    for cycle, shift in enumerate(shifts):
        reference = nominal(cycle) + shift + REFERENCE_DELAY
        div = reference - (shift + PORTS)
        cycles.append((reference, div, max(reference, div) + reset))
    ports = {"v(ref)": (0, 0.0), "v(div)": (1, 0.0), offset.REFERENCE_CLOCK: (0, CLOCKS[0]),
             offset.DIV_CLOCK: (1, CLOCKS[1])}
    corners = [np.arange(0, stop, grid), [stop]]
    for cycle in range(len(shifts) + len(tail)):
        corners.append([nominal(cycle) + 2e-9, nominal(cycle) + 2e-9 + 1e-12, nominal(cycle) + 4e-9,
                        nominal(cycle) + 4e-9 + 1e-12])
    for reference, div, end in cycles:
        corners.append([reference, reference + 1e-12, div, div + 1e-12, end, end + 1e-12])
        for index, delay in ports.values():
            edge = (reference, div)[index] + delay
            corners.append([edge - 20e-12, edge + 20e-12, edge + 5e-9 - 20e-12, edge + 5e-9 + 20e-12])
    times = np.unique(np.round(np.concatenate(corners), 16))
    times = times[times <= stop]

    wave = {"time": times, "i(vcharge)": np.full_like(times, leak)}
    for cycle, (reference, div, end) in enumerate(cycles):
        wave["i(vcharge)"] += pulse(times, reference, end, up, 1e-12) - pulse(times, div, end, down, 1e-12)
        charge = up * (end - reference) - down * (end - div)
        for later, share in enumerate(tail, cycle + 1):
            start = nominal(later) + 2e-9
            wave["i(vcharge)"] += pulse(times, start, start + 2e-9, share * charge / 2e-9, 1e-12)
    for name, (index, delay) in ports.items():
        wave[name] = sum(pulse(times, edge[index] + delay - 20e-12, edge[index] + delay + 5e-9 - 20e-12, 2 * LEVEL,
                               40e-12) for edge in cycles)
    return wave


def write_wave(path, wave):
    rows = np.column_stack([wave[name] for name in offset.COLUMNS])
    lines = [" ".join(offset.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def expected_crossing(up, down, reset=RESET):
    """Offset (ref edge less div edge) of zero net charge. With the div edge first by x, up flows for reset and
    down for reset + x, so x = reset (up - down) / down; with the ref edge first, x = reset (up - down) / up."""
    return reset * (up - down) / (down if up > down else up)


def expected_modulated_zero(up, down, swing, reset=RESET):
    """Offset of zero mean charge when the phase sits swing either side of it in turn: the ref edge first by
    swing - x gives up (reset + swing - x) less down reset, the div edge first by swing + x gives up reset less
    down (reset + swing + x), and the two sum to zero."""
    return (up - down) * (2 * reset + swing) / (up + down)


class FakePoint(pump_offset.Point):
    """A Point whose session is the ideal PFD above: each move of the ref source holds from the next cycle."""

    def __init__(self, folder, up, down, shift, reset=RESET, leak=0.0, tail=()):
        self.name, self.folder, self.wave, self.level = "fake", folder, "fake.txt", LEVEL
        self.up, self.down, self.reset, self.leak, self.tail = up, down, reset, leak, tail
        self.moves, self.reached = {}, None
        self.hold(shift)

    def move(self, shift):
        self.moves[0 if self.reached is None else self.reached + 1] = shift

    def run_to(self, cycle):
        shifts, shift = [], None
        for index in range(cycle + 2):
            shift = self.moves.get(index, shift)
            shifts.append(shift)
        write_wave(self.folder / self.wave, pfd_wave(shifts, self.up, self.down, nominal(cycle) + SWITCH,
                                                     reset=self.reset, leak=self.leak, tail=self.tail))


def measured(tmp_path, up, down, gain=None, **pump):
    point = FakePoint(tmp_path, up, down, pump_offset.GUESS - PORTS, **pump)
    return point, pump_offset.measure(point, SWING, gain)


# ZERO CROSSING
@pytest.mark.parametrize("up, down", [(105e-6, 100e-6), (100e-6, 104e-6)])
def test_unequal_currents_give_the_offset_of_their_ratio(tmp_path, up, down):
    found = measured(tmp_path, up, down)[1]
    expected = expected_crossing(up, down)
    assert expected == pytest.approx(20e-12 if up > down else -16e-12)
    assert found["crossing"] == pytest.approx(expected, abs=0.05e-12)
    assert found["skew"] == pytest.approx(CLOCKS[0] - CLOCKS[1], abs=0.05e-12)


def test_a_pump_weaker_than_programmed_is_found_by_its_own_slope(tmp_path):
    found = measured(tmp_path, 80e-6, 69e-6)[1]
    assert found["crossing"] == pytest.approx(expected_crossing(80e-6, 69e-6), abs=0.05e-12)
    assert found["gain"] == pytest.approx(69e-6, rel=1e-3)
    assert found["segments"] == 3


def test_a_small_correction_at_the_programmed_current_is_not_measured_again(tmp_path):
    found = measured(tmp_path, 72e-6, 69e-6)[1]
    expected = expected_crossing(72e-6, 69e-6)
    assert found["segments"] == 2
    assert abs(found["crossing"] - found["held"]) <= pump_offset.REFINE_AT
    # A correction taken at the programmed 100 uA misses by its own size times 100 / 69 - 1.
    error = abs(found["crossing"] - found["held"]) * (100 / 69 - 1)
    assert found["crossing"] == pytest.approx(expected + error, abs=0.01e-12)


def test_a_slope_from_the_point_before_steers(tmp_path):
    found = measured(tmp_path, 72e-6, 69e-6, gain=69e-6)[1]
    assert found["crossing"] == pytest.approx(expected_crossing(72e-6, 69e-6), abs=0.05e-12)
    assert found["segments"] == 2


def test_the_sweep_reads_the_lag_slope_as_the_down_current(tmp_path):
    up, down = 105e-6, 100e-6
    point, found = measured(tmp_path, up, down)
    swept = pump_offset.sweep(point, found)
    assert swept["lag"] == pytest.approx(down, rel=1e-3)
    assert swept["lead"] == pytest.approx(up, rel=3e-3)
    assert abs(swept["quiet"]) < 0.02e-15


# FLANK SLOPES
@pytest.mark.parametrize("leak", [0.0, 10e-9, -10e-9])
def test_a_dead_pump_fails_even_where_its_crossing_looks_right(tmp_path, leak):
    with pytest.raises(pump_offset.BenchError, match="lead slope"):
        measured(tmp_path, 0.0, 0.0, leak=leak)


@pytest.mark.parametrize("up", [40e-6, 160e-6])
def test_a_pump_far_from_its_programmed_current_on_one_side_fails(tmp_path, up):
    # A short reset keeps the crossing near the kink, so that each flank sees one current alone.
    with pytest.raises(pump_offset.BenchError, match="lead slope"):
        measured(tmp_path, up, 100e-6, reset=20e-12)


def test_a_pump_at_its_limits_on_one_side_passes(tmp_path):
    found = measured(tmp_path, 55e-6, 100e-6, reset=20e-12)[1]
    assert found["flank_lead"] == pytest.approx(55e-6, rel=0.01)
    assert found["flank_lag"] == pytest.approx(100e-6, rel=0.03)   # the chord passes the kink at zero


@pytest.mark.parametrize("up, down", [(105e-6, 100e-6), (100e-6, 104e-6)])
def test_unequal_flanks_move_the_modulated_zero_by_the_analytic_shift(tmp_path, up, down):
    found = measured(tmp_path, up, down)[1]
    modulated = found["crossing"] + offset.modulation_shift(found["flank_lead"], found["flank_lag"], SWING)
    expected = expected_modulated_zero(up, down, SWING)
    assert modulated == pytest.approx(expected, abs=0.05e-12)
    # The larger up current steepens the lead flank, and the zero moves to a later ref edge.
    assert (modulated - found["crossing"] > 1e-12) == (up > down)
    assert (modulated - found["crossing"] < -1e-12) == (up < down)


def test_a_pump_with_a_slow_tail_never_reads_a_smaller_shift(tmp_path):
    # Each cycle's charge goes on arriving over the next ten, 12% of it in all, as in the pump's held flanks.
    tail = (0.05, 0.02, 0.01, 0.01, 0.008, 0.007, 0.006, 0.005, 0.004, 0.003)
    up, down = 103e-6, 100e-6
    found = measured(tmp_path, up, down, reset=20e-12, tail=tail)[1]
    modulated = found["crossing"] + offset.modulation_shift(found["flank_lead"], found["flank_lag"], SWING)
    # A tail in proportion to the charge leaves the zero where it was, and the swing reads the slope difference
    # with the whole tail and their sum with its alternating sum, so it overstates the shift by their ratio.
    expected = expected_modulated_zero(up, down, SWING, reset=20e-12)
    whole, alternating = 1 + sum(tail), 1 + sum(share * (-1) ** (index + 1) for index, share in enumerate(tail))
    crossing = expected_crossing(up, down, reset=20e-12)
    assert expected - crossing > 5e-12
    assert expected - 0.05e-12 < modulated < crossing + (expected - crossing) * 1.02 * whole / alternating


def test_the_shift_follows_the_slope_split():
    assert offset.modulation_shift(103e-6, 97e-6, 360e-12) == pytest.approx(10.8e-12)
    assert offset.modulation_shift(97e-6, 103e-6, 360e-12) == pytest.approx(-10.8e-12)
    assert offset.mean_absolute_phase([-300e-12, 100e-12, 200e-12]) == pytest.approx(200e-12)
    with pytest.raises(pump_offset.BenchError):
        offset.mean_absolute_phase([1e-12, np.nan])
    with pytest.raises(pump_offset.BenchError):
        offset.flank_slopes((0.0, 0.0), (10e-12, 1e-15), (300e-12, -30e-15))


def test_worst_point_keeps_its_sign_in_both_orders():
    assert offset.worst([12e-12, -30e-12, 20e-12]) == -30e-12
    assert offset.worst([-12e-12, 30e-12, -20e-12]) == 30e-12


def test_settling_is_read_from_the_last_cycle_outside_the_band():
    ring = 1e-15 * (-0.5) ** np.arange(24)
    cycles, rms = offset.settling(1e-15 + ring, 3, 0.1e-15, 12)
    assert cycles == 2                # the means of cycles 0-2 and 1-3 are 0.25 and -0.125 fC off
    assert rms < 1e-18
    assert offset.settling(1e-15 + 0.3e-15 * (-1) ** np.arange(24), 3, 0.05e-15, 12)[0] == 22


def test_a_rising_charge_fails():
    with pytest.raises(pump_offset.BenchError):
        offset.falling([(10e-12, -1e-15), (30e-12, 1e-15), (25e-12, 0.6e-15)], 10e-12)
    offset.falling([(10e-12, 1e-15), (15e-12, 1.2e-15)], 10e-12)
    assert offset.secant_gain((10e-12, 1e-15), (15e-12, 0.5e-15), 10e-12) is None
    assert offset.secant_gain((10e-12, 1e-15), (30e-12, 0.5e-15), 10e-12) == pytest.approx(25e-6)


# WAVEFORM FILES
def case_table(name, cycles=3):
    wave = read_wave(CASES / name, offset.COLUMNS)
    return offset.cycle_table(wave, LEVEL, [nominal(index) - BEFORE for index in range(cycles + 1)])


def test_known_file_reads_its_charges_and_edges():
    table = case_table("offset_wave.txt")
    ports = np.array([10e-12, 10e-12, -30e-12])
    assert table["reference"] - table["div"] == pytest.approx(ports, abs=1e-15)
    assert table["charge"] == pytest.approx([RESET * 105e-6 - (RESET + x) * 100e-6 if x > 0 else
                                             (RESET - x) * 105e-6 - RESET * 100e-6 for x in ports], abs=1e-20)


@pytest.mark.parametrize("name", ["offset_truncated.txt", "offset_short.txt", "offset_garbled.txt",
                                  "offset_header.txt", "offset_nan.txt", "offset_missing_edge.txt"])
def test_a_damaged_file_fails(name):
    with pytest.raises(pump_offset.BenchError):
        case_table(name)


def test_a_moving_offset_is_not_held():
    table = case_table("offset_wave.txt")
    with pytest.raises(pump_offset.BenchError):
        offset.held(table, [1, 2])
    assert offset.held(table, [0, 1])[0] == pytest.approx(10e-12, abs=1e-15)
