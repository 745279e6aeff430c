import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_spur"))
import spur  # noqa: E402
from measure import BenchError, read_wave  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
KVCO = 78e6
START = 14e-9
CYCLES = 8


def sample_times(cycles=30, seed=3):
    """Uneven time points as a transient writes them: 20 ps steps, and at each edge a breakpoint a femtosecond
    either side and a cluster of fine steps."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(0, PERIOD * cycles + 20e-9, 20e-12) + rng.uniform(0, 5e-12, 1)
    edges = 20e-9 + PERIOD * np.arange(cycles)
    fine = np.concatenate([edge + np.sort(rng.uniform(0, 0.6e-9, 40)) for edge in edges])
    return np.unique(np.concatenate([[0.0], coarse, fine, edges - 1e-15, edges + 1e-15]))


def tones(times, amplitudes, phases=(0.4, -1.1, 2.0)):
    return sum(amplitude * np.cos(2 * np.pi * harmonic * FREF * times + phase)
               for harmonic, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1))


def write_wave(path, times, vctrl):
    current = 1e-6 * np.sin(2 * np.pi * FREF * times)
    np.savetxt(path, np.column_stack([times, vctrl, current]), fmt="%.10e")
    return path


def read_back(path, stop=START + CYCLES * PERIOD):
    wave = read_wave(path, 3, stop)
    return spur.ripple(wave[:, 0], wave[:, 1], START, CYCLES, PERIOD, (1, 2, 3))


# KNOWN SPUR
def test_tone_with_drift_reads_its_spur(tmp_path):
    times = sample_times()
    drift = 4e-6 / PERIOD                 # 4 uV a cycle, far above the tone's share of a cycle
    vctrl = 0.6 + drift * times + tones(times, (12e-6, 3e-6))
    amplitudes, found_drift = read_back(write_wave(tmp_path / "wave.txt", times, vctrl))
    expected = [20 * np.log10(KVCO * 12e-6 / (2 * FREF)), 20 * np.log10(KVCO * 3e-6 / (4 * FREF))]
    assert spur.spurs(KVCO, amplitudes[:2], (1, 2), FREF) == pytest.approx(expected, abs=0.5)
    assert amplitudes[:2] == pytest.approx([12e-6, 3e-6], rel=2e-3)
    assert amplitudes[2] < 1e-3 * 12e-6
    assert found_drift == pytest.approx(4e-6, rel=1e-3)


def test_sideband_falls_with_the_harmonic_number():
    assert spur.sideband_dbc(KVCO, 1e-5, 1, FREF) - spur.sideband_dbc(KVCO, 1e-5, 2, FREF) == pytest.approx(
        20 * np.log10(2), abs=1e-9)
    assert spur.sideband_dbc(2 * KVCO, 1e-5, 1, FREF) - spur.sideband_dbc(KVCO, 1e-5, 1, FREF) == pytest.approx(
        20 * np.log10(2), abs=1e-9)
    assert spur.sideband_dbc(KVCO, 2e-5, 1, FREF) == pytest.approx(20 * np.log10(KVCO * 2e-5 / (2 * FREF)))


def test_periodic_pulse_ripple_reads_its_fourier_amplitude():
    times = sample_times()
    phase = ((times - 20e-9 - 1e-15) % PERIOD) / PERIOD
    pulse = 30e-6 * np.exp(-phase / 0.08) * (times > 10e-9)
    amplitudes, _ = spur.ripple(times, 0.6 + pulse, START, CYCLES, PERIOD, (1, 2))
    grid = np.linspace(0, 1, 200001)
    shape = 30e-6 * np.exp(-grid / 0.08)
    for index, harmonic in enumerate((1, 2)):
        expected = 2 * abs(np.trapezoid(shape * np.exp(-2j * np.pi * harmonic * grid), grid))
        assert amplitudes[index] == pytest.approx(expected, rel=2e-3)


def test_steady_drift_alone_reads_no_ripple():
    times = sample_times()
    amplitudes, drift = spur.ripple(times, 0.6 + 50e-6 / PERIOD * times, START, CYCLES, PERIOD, (1,))
    # Left in, the ramp would read as a sawtooth of 50 uV / pi at the reference.
    assert amplitudes[0] < 1e-6 * 50e-6 / np.pi
    assert drift == pytest.approx(50e-6, rel=1e-9)


def test_staircase_of_a_net_charge_is_kept():
    times = sample_times()
    stairs = 0.6 + 2e-6 * np.floor((times - 20e-9) / PERIOD)
    amplitudes, drift = spur.ripple(times, stairs, START, CYCLES, PERIOD, (1, 2))
    assert amplitudes == pytest.approx([2e-6 / np.pi, 2e-6 / (2 * np.pi)], rel=2e-3)
    assert drift == pytest.approx(2e-6, rel=1e-3)


def test_window_outside_the_waveform_fails():
    times = sample_times(cycles=6)
    with pytest.raises(spur.SpurError):
        spur.ripple(times, 0.6 + 0 * times, START, CYCLES, PERIOD, (1,))


# BAD FILES
@pytest.fixture
def good_file(tmp_path):
    times = sample_times()
    return write_wave(tmp_path / "wave.txt", times, 0.6 + tones(times, (12e-6,)))


def test_good_file_reads(good_file):
    amplitudes, _ = read_back(good_file)
    assert amplitudes[0] == pytest.approx(12e-6, rel=2e-3)


@pytest.mark.parametrize("cut", ["line", "mid_line"])
def test_truncated_file_fails(good_file, cut):
    lines = good_file.read_text().splitlines(keepends=True)
    keep = [line for line in lines if float(line.split()[0]) < START + 5 * PERIOD]
    text = "".join(keep)
    good_file.write_text(text if cut == "line" else text + lines[len(keep)][:17])
    with pytest.raises(BenchError):
        read_back(good_file)


@pytest.mark.parametrize("garble", ["word", "nan", "field_missing", "field_extra", "time_backwards", "empty",
                                    "binary"])
def test_garbled_file_fails(good_file, garble):
    lines = good_file.read_text().splitlines()
    middle = len(lines) // 2
    words = lines[middle].split()
    if garble == "word":
        lines[middle] = " ".join([words[0], "0.6O0", words[2]])
    elif garble == "nan":
        lines[middle] = " ".join([words[0], "nan", words[2]])
    elif garble == "field_missing":
        lines[middle] = " ".join(words[:2])
    elif garble == "field_extra":
        lines[middle] = " ".join([*words, "1.0"])
    elif garble == "time_backwards":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    elif garble == "empty":
        lines = []
    if garble == "binary":
        good_file.write_bytes(b"\x00\x93\xff" * 100)
    else:
        good_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_back(good_file)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_back(tmp_path / "none.txt")


def test_no_ripple_is_never_a_figure():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(KVCO, 0.0, 1, FREF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(-KVCO, 1e-6, 1, FREF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(KVCO, float("nan"), 1, FREF)


# WORST AND LOCK
@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_is_the_highest_sideband_in_either_order(order):
    values = {"low": [-120.0, -131.0], "high": [-125.0, -110.0]}
    assert spur.worst({label: values[label] for label in order}) == ("high", 2, -110.0)
    values = {"low": [-101.0, -131.0], "high": [-125.0, -110.0]}
    assert spur.worst({label: values[label] for label in order}) == ("low", 1, -101.0)


def test_worst_refuses_a_figure_that_is_not_finite():
    with pytest.raises(spur.SpurError):
        spur.worst({"low": [-120.0, float("nan")], "high": [-125.0, -110.0]})
    with pytest.raises(spur.SpurError):
        spur.worst({"low": [-120.0], "high": [float("inf")]})


# WORST OF INTEGER AND MODULATED
LABELS = ("mid", "low", "high")
INTEGER = {"mid": [-126.7, -140.2], "low": [-120.4, -133.0], "high": [-130.4, -128.1]}
MODULATED = {"mid": [-92.3, -101.5], "low": [-95.0, -88.6], "high": [-93.1, -99.0]}


def test_each_point_reads_its_worse_run_and_the_worst_point_wins():
    table, overall = spur.worst_of_points(INTEGER, MODULATED, LABELS)
    assert overall == ("low", "modulated", 2, -88.6)
    assert table["mid"] == {"integer": (1, -126.7), "modulated": (1, -92.3), "worse": "modulated"}
    assert table["high"]["integer"] == (2, -128.1)


def test_an_integer_figure_above_the_modulated_one_is_taken():
    integer = dict(INTEGER, high=[-80.0, -128.1])
    table, overall = spur.worst_of_points(integer, MODULATED, LABELS)
    assert table["high"]["worse"] == "integer"
    assert table["mid"]["worse"] == "modulated"
    assert overall == ("high", "integer", 1, -80.0)


@pytest.mark.parametrize("order", [LABELS, tuple(reversed(LABELS))])
def test_the_order_of_the_points_does_not_change_the_worst(order):
    assert spur.worst_of_points(INTEGER, MODULATED, order)[1] == ("low", "modulated", 2, -88.6)


@pytest.mark.parametrize("run", ["integer", "modulated"])
def test_a_missing_point_raises(run):
    figures = {"integer": dict(INTEGER), "modulated": dict(MODULATED)}
    del figures[run]["high"]
    with pytest.raises(spur.SpurError):
        spur.worst_of_points(figures["integer"], figures["modulated"], LABELS)
    figures[run]["high"] = []
    with pytest.raises(spur.SpurError):
        spur.worst_of_points(figures["integer"], figures["modulated"], LABELS)


@pytest.mark.parametrize("run", ["integer", "modulated"])
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_figure_that_is_not_finite_raises(run, value):
    figures = {"integer": dict(INTEGER), "modulated": dict(MODULATED)}
    figures[run]["mid"] = [value, -140.0]
    with pytest.raises(spur.SpurError):
        spur.worst_of_points(figures["integer"], figures["modulated"], LABELS)


def test_no_points_raise():
    with pytest.raises(spur.SpurError):
        spur.worst_of_points(INTEGER, MODULATED, ())


def test_a_floor_too_close_to_either_figure_fails_at_its_point():
    import pump_spur
    table, _ = spur.worst_of_points(INTEGER, MODULATED, LABELS)
    assert pump_spur.floor_failures("mid", -200.0, -150.0, table) == []
    assert len(pump_spur.floor_failures("mid", -120.0, -150.0, table)) == 1
    assert len(pump_spur.floor_failures("mid", -200.0, -85.0, table)) == 1
    assert len(pump_spur.floor_failures("low", -129.0, -97.0, table)) == 2


# MODULATED LOCK
def modulator_like(cycles, seed=11):
    phases = 450e-12 * np.random.default_rng(seed).standard_normal(cycles)
    return phases - np.mean(phases)


def late_pump(phases, zero, lead, lag, shares=(0.6, 0.3, 0.1)):
    """Net charge of each cycle of a kinked pump about zero whose charge arrives over len(shares) cycles."""
    errors = phases - zero
    own = np.where(errors > 0, lead, lag) * errors
    return sum(share * np.concatenate([np.zeros(back), own[:len(own) - back]]) for back, share in enumerate(shares))


def zero_of_mean_charge(phases, zero, lead, lag):
    low, high = zero - 50e-12, zero + 50e-12
    for _ in range(80):
        middle = (low + high) / 2
        errors = middle + phases - zero
        low, high = (low, middle) if np.mean(np.where(errors > 0, lead, lag) * errors) > 0 else (middle, high)
    return low


@pytest.mark.parametrize("lead, lag", [(108e-6, 106e-6), (72e-6, 75e-6), (90e-6, 90e-6)])
def test_modulated_lock_finds_the_zero_of_the_long_run_mean_charge(lead, lag):
    sequence = modulator_like(65536)
    spread = float(np.mean(np.abs(sequence)))
    phases = sequence[100:135]
    gain, shift, error = spur.modulated_lock(phases, late_pump(phases, -3e-12, lead, lag), 3, 4, spread)
    assert gain == pytest.approx((lead + lag) / 2, rel=1e-3)
    assert shift == pytest.approx(zero_of_mean_charge(sequence, -3e-12, lead, lag), abs=0.05e-12)
    assert error < 0.01e-12


def test_modulated_lock_takes_in_the_late_charge_and_reports_the_spread():
    sequence = modulator_like(65536)
    spread = float(np.mean(np.abs(sequence)))
    phases = sequence[100:135]
    charges = late_pump(phases, 0.0, 100e-6, 100e-6) + 0.3e-15 * np.random.default_rng(4).standard_normal(35)
    gain, shift, error = spur.modulated_lock(phases, charges, 3, 4, spread)
    alone = spur.modulated_lock(phases, charges, 3, 1, spread)
    assert gain == pytest.approx(100e-6, rel=0.03)
    assert alone[0] < 0.9 * 100e-6
    assert abs(shift) < 4 * error
    assert 0.3e-12 < error < 3e-12
    assert alone[2] > error


def test_modulated_lock_refuses_a_dead_pump_bad_values_and_too_few_cycles():
    phases = modulator_like(35)
    charges = late_pump(phases, 0.0, 100e-6, 100e-6)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, 1e-18 * np.sin(np.arange(35)), 3, 4, 371e-12)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, late_pump(phases, 0.0, 100e-6, -5e-6), 3, 4, 371e-12)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, np.where(np.arange(35) == 20, np.nan, charges), 3, 4, 371e-12)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, charges, 3, 4, float("nan"))
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, charges[:34], 3, 4, 371e-12)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases, charges, 2, 4, 371e-12)
    with pytest.raises(spur.SpurError):
        spur.modulated_lock(phases[:12], charges[:12], 3, 4, 371e-12)


def kinked(offset, zero=-6e-12, lead=92e-6, lag=86e-6):
    error = offset - zero
    return (lead if error > 0 else lag) * error


@pytest.mark.parametrize("first", [1e-12, -20e-12])
def test_lock_finds_the_offset_of_no_net_charge_from_either_side(first):
    offsets, charges, slope = [first], [kinked(first)], 100e-6
    for _ in range(6):
        offset, slope = spur.next_offset(offsets, charges, slope, 1e-12)
        offsets.append(offset)
        charges.append(kinked(offset))
        if abs(charges[-1]) < 1e-20:
            break
    assert offsets[-1] == pytest.approx(-6e-12, abs=1e-16)
    assert len(offsets) <= 4


def test_lock_keeps_its_slope_over_a_short_move():
    offset, slope = spur.next_offset([-5.0e-12, -5.2e-12], [0.02e-15, 0.03e-15], 90e-6, 1e-12)
    assert slope == 90e-6
    assert offset == pytest.approx(-5.2e-12 - 0.03e-15 / 90e-6)


def test_lock_interpolates_between_the_latest_readings_of_each_sign():
    offsets = [1e-12, -5.3e-12, -5.6e-12, -5.4e-12]
    charges = [0.63e-15, 0.027e-15, -0.042e-15, 0.006e-15]
    offset, slope = spur.next_offset(offsets, charges, 100e-6, 1e-12)
    assert slope == pytest.approx(0.048e-15 / 0.2e-12)
    assert offset == pytest.approx(-5.4e-12 - 0.006e-15 / slope)


def test_lock_takes_the_latest_reading_at_an_offset():
    offsets = [-2.0e-12, 0.0, 0.0]
    charges = [-0.2e-15, -0.005e-15, 0.03e-15]
    offset, slope = spur.next_offset(offsets, charges, 100e-6, 1e-12)
    assert slope == pytest.approx(0.23e-15 / 2e-12)
    assert offset == pytest.approx(-0.03e-15 / slope)


def test_lock_refuses_a_falling_charge():
    with pytest.raises(spur.SpurError):
        spur.next_offset([0.0, 1e-12], [1e-16, -1e-16], 100e-6, 1e-12)
    with pytest.raises(spur.SpurError):
        spur.next_offset([0.0, 2e-12], [1e-16, 2e-17], 100e-6, 1e-12)
    with pytest.raises(spur.SpurError):
        spur.next_offset([0.0], [1e-16], -100e-6, 1e-12)


# RIPPLE FROM THE PUMP CURRENT
EDGE = 6e-9


def pulse_current(times, widths, height=100e-6, extra=0.0):
    """Pulses of height from each reference edge 20 ns + n PERIOD for widths[n] (a negative width is a down pulse
    that ends at the edge), each with extra coulombs in a 10 ps pulse at the edge."""
    current = np.zeros_like(times)
    for cycle, width in enumerate(widths):
        edge = 20e-9 + cycle * PERIOD
        begin, end = (edge, edge + width) if width > 0 else (edge + width, edge)
        current += np.where((times >= begin) & (times < end), np.sign(width) * height, 0.0)
        current += np.where((times >= edge) & (times < edge + 10e-12), extra / 10e-12, 0.0)
    return current


def pulse_phasor(width, harmonic, height=100e-6):
    """Integral of a pulse of width from the edge times exp(-j k w t) - 1."""
    omega = 2 * np.pi * harmonic * FREF
    begin, end = (0.0, width) if width > 0 else (width, 0.0)
    return np.sign(width) * height * ((np.exp(-1j * omega * begin) - np.exp(-1j * omega * end)) / (1j * omega)
                                      - (end - begin))


def pulse_times(widths):
    edges = 20e-9 + PERIOD * np.arange(len(widths))
    corners = np.concatenate([edges, edges + np.asarray(widths), edges + 10e-12])
    grid = np.arange(0, 20e-9 + PERIOD * len(widths), 20e-12)
    return np.unique(np.concatenate([grid, corners - 1e-16, corners + 1e-16]))


def test_sine_current_reads_its_amplitude_through_the_transfer():
    times = np.unique(np.concatenate([sample_times(), np.linspace(0, 300e-9, 30001)]))
    current = 2e-6 * np.cos(2 * np.pi * FREF * times + 0.7)
    phasors = spur.cycle_phasors(times, current, START, CYCLES, PERIOD, (1, 2), EDGE)
    amplitudes = spur.current_ripple(phasors, np.array([60 - 15j, 15 - 2j]), PERIOD)
    assert amplitudes == pytest.approx([2e-6 * abs(60 - 15j), 0.0], abs=2e-6 * 61.8 * 1e-4)


def test_modulated_pulses_read_the_mean_of_their_shapes_and_not_their_net_charge():
    rng = np.random.default_rng(5)
    widths = rng.choice([-1, 1], 30) * rng.uniform(0.05e-9, 1.2e-9, 30)
    transfers = np.array([-59 - 15j, -15.5 - 1.9j, -6.9 - 0.6j])
    first = 3
    weights = spur.hann_weights(CYCLES)
    expected = [2 * FREF * abs(weights @ [pulse_phasor(width, harmonic) for width in widths[first:first + CYCLES]]
                               * transfer) for harmonic, transfer in zip((1, 2, 3), transfers)]
    start = 20e-9 + first * PERIOD - EDGE
    for extra in (0.0, 3e-15):
        times = pulse_times(widths)
        phasors = spur.cycle_phasors(times, pulse_current(times, widths, extra=extra), start, CYCLES, PERIOD,
                                     (1, 2, 3), EDGE)
        assert spur.current_ripple(phasors, transfers, PERIOD) == pytest.approx(expected, rel=2e-3)


def test_wider_pulses_read_more_ripple():
    times = pulse_times([0.4e-9] * 12)
    narrow = spur.cycle_phasors(times, pulse_current(times, [0.4e-9] * 12), START, CYCLES, PERIOD, (1,), EDGE)
    times = pulse_times([0.8e-9] * 12)
    wide = spur.cycle_phasors(times, pulse_current(times, [0.8e-9] * 12), START, CYCLES, PERIOD, (1,), EDGE)
    ratio = spur.current_ripple(wide, [1.0], PERIOD)[0] / spur.current_ripple(narrow, [1.0], PERIOD)[0]
    assert ratio == pytest.approx(abs(pulse_phasor(0.8e-9, 1) / pulse_phasor(0.4e-9, 1)), rel=1e-3)
    assert ratio == pytest.approx(4, rel=0.1)


# MODULATED WINDOW
def test_segment_matches_the_long_run_mean_square():
    import pump_spur
    cycles = np.arange(4000)
    phases = 0.45e-9 * np.sin(2.1 * cycles) * (1 + 0.5 * np.sin(2 * np.pi * cycles / 700))
    mean_square = float(np.mean(phases**2))
    start, share = pump_spur.segment(phases, mean_square)
    window = phases[start + pump_spur.MODULATED_FIRST:start + pump_spur.MODULATED_CYCLES]
    assert abs(share - 1) <= pump_spur.MEAN_SQUARE_MATCH
    assert np.sum(spur.hann_weights(len(window)) * window**2) == pytest.approx(share * mean_square)
    with pytest.raises(pump_spur.BenchError):
        pump_spur.segment(phases, 3 * mean_square)


def test_bench_that_cannot_simulate_exits_with_an_error(tmp_path, monkeypatch, capsys):
    import pump_spur
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_HEADER": str(tmp_path / "missing_header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "missing_cells.spice")}.items():
        monkeypatch.setenv(name, value)
    assert pump_spur.main() == 1
    assert "Error: pump_spur bench:" in capsys.readouterr().out
