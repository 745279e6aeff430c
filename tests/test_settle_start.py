import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "settle"))
import loop  # noqa: E402
from model import noise_budget  # noqa: E402

FREF = 100e6
LONG = 16384                          # cycles that give the true mean div phase
BUFFER = 40e-12                       # reference source to the buffered ref node
RATIOS = (30.5, 31.25, 31.9)
CORNER = {"name": "tt", "vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}


@pytest.fixture(scope="module")
def sequences(tmp_path_factory):
    """MMD ratios from the RTL modulator at each N, run once for the module."""
    folder = tmp_path_factory.mktemp("dsm")
    return {n: noise_budget.dsm_ratios(n, folder, cycles=noise_budget.DSM_SKIP + LONG + 1)[0] for n in RATIOS}


def div_edges(ratios, n, drift_ppm, first=3e-9):
    """Div edges of the fitted oscillator at N (1 + drift) x FREF, each cycle as long as its ratio."""
    frequency = n * FREF * (1 + drift_ppm * 1e-6)
    return first + np.concatenate([[0.0], np.cumsum(ratios)]) * 2 / frequency


def true_phase(div, delay, moment):
    """Mean div edge less the reference edge at moment, from a straight line through the whole long record. The
    first div edge is paired with the nearest reference edge, and each later one with the next."""
    first = round((div[0] - delay - BUFFER) / 10e-9)
    ref = delay + BUFFER + 10e-9 * (first + np.arange(len(div)))
    return float(np.polyval(np.polyfit(ref, div - ref, 1), moment))


# START ESTIMATE FROM DIV AND REFERENCE EDGES
@pytest.mark.parametrize("n", RATIOS)
@pytest.mark.parametrize("drift_ppm, skip", [(0.0, 0), (150.0, 700), (-150.0, 5000)])
def test_estimate_finds_the_mean_phase_at_the_moment(sequences, n, drift_ppm, skip):
    div = div_edges(sequences[n][skip:], n, drift_ppm)
    delay = 2.7e-9
    ref = delay + BUFFER + 10e-9 * np.arange(loop.PHASE_CYCLES + 2)
    moment = ref[3] + 2e-9
    found = loop.phase_estimate(div[:loop.PHASE_CYCLES + 4], ref, moment)
    assert found["phase"] == pytest.approx(true_phase(div, delay, moment), abs=2e-12)
    assert found["drift"] == pytest.approx(-drift_ppm * 1e-6, abs=2e-6)
    assert found["cycles"] == loop.PHASE_CYCLES


@pytest.mark.parametrize("n", RATIOS)
def test_three_cycles_miss_by_far_more_than_the_fit(sequences, n):
    misses = []
    for skip in range(0, 4000, 97):
        div = div_edges(sequences[n][skip:], n, 0.0)
        ref = 2.7e-9 + BUFFER + 10e-9 * np.arange(3)
        misses.append(abs(loop.mean_offset(div, ref) - true_phase(div, 2.7e-9, ref[0])))
    assert max(misses) > 100e-12


def synthetic_edges(cycles=loop.PHASE_CYCLES, lead=0.1e-9):
    ref = 15e-9 + 10e-9 * np.arange(cycles)
    return ref + lead + 0.5e-9 * np.sin(np.arange(cycles)), ref


def test_too_few_reference_edges_fail():
    div, ref = synthetic_edges(loop.PHASE_CYCLES - 1)
    with pytest.raises(loop.BenchError):
        loop.phase_estimate(div, ref, ref[0])


@pytest.mark.parametrize("garble", ["nan", "backwards", "missing", "extra", "uneven"])
def test_garbled_edges_fail(garble):
    div, ref = synthetic_edges()
    if garble == "nan":
        div[40] = np.nan
    elif garble == "backwards":
        ref[[40, 41]] = ref[[41, 40]]
    elif garble == "missing":
        div = np.delete(div, 40)
    elif garble == "extra":
        div = np.sort(np.append(div, div[40] + 0.3e-9))
    else:
        ref[100:] += 1e-9
    with pytest.raises(loop.BenchError):
        loop.phase_estimate(div, ref, ref[0])


# START FROM THE PHASE RUNS
def fake_runs(div, calls):
    """run_deck for phase decks: the reference source's delay from the deck, div edges that do not depend on it."""
    def run_deck(name, body, folder):
        delay = float(re.search(r"vref ref_source 0 pulse\(0 \{vdd\} (\S+) ", body).group(1))
        stop = float(re.search(r"^tran \S+ (\S+) ", body, re.M).group(1))
        calls.append((name, delay, stop))
        ref = delay + BUFFER + 10e-9 * np.arange(int(stop / 10e-9) + 1)
        times = np.union1d(*(np.concatenate([edges - 10e-12, edges + 10e-12, edges + 2e-9, edges + 2.02e-9])
                             for edges in (div[div < stop], ref[ref < stop])))
        times = np.union1d(times, [0.0, stop])

        def square(edges):
            corners = np.column_stack([edges - 10e-12, edges + 10e-12, edges + 2e-9, edges + 2.02e-9]).ravel()
            return np.interp(times, corners, np.tile([0.0, 1.2, 1.2, 0.0], len(edges)), left=0.0, right=0.0)

        return "", 1.0, np.column_stack([times, square(div), square(ref)])
    return run_deck


@pytest.mark.parametrize("n, drift_ppm", [(30.5, 120.0), (31.25, -80.0), (31.9, 40.0)])
def test_reference_is_moved_to_lead_the_mean_div_edge_at_the_first_compared_edge(monkeypatch, sequences, n,
                                                                                  drift_ppm):
    div = div_edges(sequences[n][:loop.PHASE_CYCLES + 40], n, drift_ppm)
    calls = []
    monkeypatch.setattr(loop, "run_deck", fake_runs(div, calls))
    start = loop.fitted_start(CORNER, 0.675, None, "settle", ([0.5, 0.9], [3.0e9, 3.2e9]), 0.68e-12)
    assert [name for name, _, _ in calls] == ["settle_phase_short", "settle_phase"]
    assert calls[1][1] == pytest.approx(start["near"])

    compared = start["enable"] + 5e-9
    assert (compared - start["delay"] - BUFFER) % 10e-9 == pytest.approx(0, abs=1e-13) or \
        (compared - start["delay"] - BUFFER) % 10e-9 == pytest.approx(10e-9, abs=1e-13)
    assert loop.CHECKED_EDGES <= np.sum(div < start["enable"]) <= loop.CHECKED_EDGES + loop.START_CHOICES
    assert start["enable"] - div[div < start["enable"]][-1] > 1e-9
    long_div = div_edges(sequences[n], n, drift_ppm)
    lead = true_phase(long_div, start["delay"], compared)
    assert lead == pytest.approx(loop.PHASE_ERROR, abs=2e-12)


def test_long_run_is_repeated_when_the_short_estimate_is_far_out(monkeypatch, sequences):
    div = div_edges(sequences[31.25][:loop.PHASE_CYCLES + 60], 31.25, 30.0)
    calls = []
    monkeypatch.setattr(loop, "run_deck", fake_runs(div, calls))
    monkeypatch.setattr(loop, "circular_offset", lambda div, ref: 0.5e-9)
    start = loop.fitted_start(CORNER, 0.675, None, "settle", ([0.5, 0.9], [3.0e9, 3.2e9]), 0.68e-12)
    assert [name for name, _, _ in calls] == ["settle_phase_short", "settle_phase", "settle_phase_again"]
    assert abs(calls[2][1] - start["delay"]) < loop.MOVE_LIMIT < abs(calls[1][1] - start["delay"])
    lead = true_phase(div_edges(sequences[31.25], 31.25, 30.0), start["delay"], start["enable"] + 5e-9)
    assert lead == pytest.approx(loop.PHASE_ERROR, abs=2e-12)


def test_start_fails_when_the_reference_keeps_moving(monkeypatch, sequences):
    div = div_edges(sequences[31.25][:loop.PHASE_CYCLES + 60], 31.25, 0.0)
    calls = []

    def following(name, body, folder):
        return fake_runs(div + 3e-9 * len(calls), calls)(name, body, folder)

    monkeypatch.setattr(loop, "run_deck", following)
    with pytest.raises(loop.BenchError):
        loop.fitted_start(CORNER, 0.675, None, "settle", ([0.5, 0.9], [3.0e9, 3.2e9]), 0.68e-12)


def test_circular_offset_holds_offsets_near_half_a_period():
    ref = 15e-9 + 10e-9 * np.arange(3)
    assert loop.circular_offset(ref + np.array([4.52e-9, 5.01e-9, 4.19e-9]), ref) == pytest.approx(4.573e-9, abs=5e-12)
    assert loop.mean_offset(ref + np.array([4.52e-9, 5.01e-9, 4.19e-9]), ref) == pytest.approx(1.24e-9, abs=5e-12)
    assert loop.circular_offset(ref + np.array([0.1e-9, 0.3e-9, -0.2e-9]), ref) == pytest.approx(0.0667e-9, abs=2e-12)


def test_start_is_taken_where_the_running_sum_of_the_wander_averages_nearest_zero(sequences):
    div = div_edges(sequences[31.25][:loop.PHASE_CYCLES + 4], 31.25, 0.0)
    ref = 2.7e-9 + BUFFER + 10e-9 * np.arange(loop.PHASE_CYCLES)
    wander = loop.phase_estimate(div, ref, ref[0])["wander"]
    levels = [abs(np.mean(np.cumsum(wander[index:index + loop.WANDER_SPAN]))) for index in range(30)]
    first = loop.quiet_start(wander, 5)
    assert 5 <= first < 5 + loop.START_CHOICES
    assert levels[first] == min(levels[5:5 + loop.START_CHOICES])
    assert max(levels[5:5 + loop.START_CHOICES]) > 10 * levels[first]


def test_quiet_start_picks_a_known_edge_and_fails_on_short_or_garbled_wander():
    wander = np.tile([0.4e-9, -0.1e-9, -0.3e-9], 30)
    assert loop.quiet_start(wander, 4) == 5
    assert loop.quiet_start(wander, 6) == 8
    with pytest.raises(loop.BenchError):
        loop.quiet_start(wander[:50], 4)
    wander[10] = np.nan
    with pytest.raises(loop.BenchError):
        loop.quiet_start(wander, 4)


def test_phase_deck_forces_vctrl_and_keeps_the_buffers_and_load():
    lines = loop.phase_deck(CORNER, 0.675, 14e-9, 2e-6,
                            ([0.5, 0.9], [3.0e9, 3.2e9]), 0.68e-12).splitlines()
    assert "vforce vctrl 0 0.675000" in lines
    assert "cvaractor vctrl 0 6.800000e-13" in lines
    assert sum(line.startswith(("xref_buffer", "xdiv_buffer", "xpfd ")) for line in lines) == 3
    assert "vpfd_en pfd_en 0 0" in lines
    assert not any(line.startswith(("xcp ", "xlf ", "xbias ")) for line in lines)


@pytest.mark.parametrize("load", [None, float("nan"), 0.0, -1e-13])
def test_fitted_clocks_need_a_measured_load(load):
    with pytest.raises(loop.BenchError):
        loop.fitted_clocks(([0.5, 0.9], [3.0e9, 3.2e9]), load)


# PRESET ACROSS THE WINDOW
def synthetic_oscillator(calls, offset, kvco=80e6):
    """Tank frequency falling with the band code and rising with vctrl, about kvco at vmid with a curvature, the
    target offset V from vmid in band 15."""
    def frequency(band, volts):
        return (1 / np.sqrt(loop.TARGET**-2 * (1 + 0.02 * (band - 15))) + kvco * (volts - 0.6 - offset)
                + 0.4 * kvco * ((volts - 0.6) ** 2 - offset**2))

    def oscillator(corner, points, folder, name):
        calls.append((name, points))
        return [frequency(band, volts) for band, volts in points]
    return oscillator


@pytest.mark.parametrize("offset", [-0.17, 0.06])
def test_preset_spans_the_window_from_one_end_deck(monkeypatch, offset):
    calls, ends = [], {}
    monkeypatch.setattr(loop, "oscillator", synthetic_oscillator(calls, offset))
    band, vctrl, kvco, points = loop.preset({"vdd": 1.2}, None, ends)
    assert band == 15
    assert calls[0] == ("ends", [(0, 0.6), (31, 0.6)])
    assert set(ends) == {0, 31}
    window = [points for name, points in calls if name == "window"]
    assert len(window) == 1 and len(window[0]) == 4
    volts = sorted(volt for volt, _ in points)
    assert volts[0] == pytest.approx(0.4) and volts[-1] == pytest.approx(0.8)
    assert volts[0] < vctrl < volts[-1]
    assert vctrl == pytest.approx(0.6 + offset, abs=loop.PRESET_TOLERANCE)
    assert kvco == pytest.approx(80e6 + 64e6 * (vctrl - 0.6), rel=0.1)


def test_preset_fails_when_the_window_misses_the_target(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", synthetic_oscillator([], 0.25, kvco=20e6))
    with pytest.raises(loop.BenchError):
        loop.preset({"vdd": 1.2}, None)


# SETTLING RUN AGAINST THE PHASE RUN
def test_idle_edges_must_match_the_phase_run():
    import settle

    phase = 3e-9 + 10.24e-9 * np.arange(20)
    settle.idle_edges_match(phase[:6] + 2e-12, phase, 50e-9)
    with pytest.raises(loop.BenchError):
        settle.idle_edges_match(np.append(phase[:3], phase[3:6] + 0.64e-9), phase, 50e-9)
    with pytest.raises(loop.BenchError):
        settle.idle_edges_match(phase[:1], phase, 50e-9)
    with pytest.raises(loop.BenchError):
        settle.idle_edges_match(phase[:6], [], 50e-9)


def test_settling_deck_carries_the_varactor_load():
    models = ([0.5, 0.9], [3.0e9, 3.2e9])
    lines = loop.closed_deck(CORNER, 15, 0.675, 12.77e-9, "0", 62e-9, ["v(div)"], models, 0.68e-12).splitlines()
    assert "cvaractor vctrl 0 6.800000e-13" in lines
    assert sum(line.startswith(("xpfd ", "xcp ", "xlf ", "xbias ")) for line in lines) == 4
    with pytest.raises(loop.BenchError):
        loop.closed_deck(CORNER, 15, 0.675, 12.77e-9, "0", 62e-9, ["v(div)"], models)


@pytest.mark.parametrize("log, expected", [("cvar = 6.3e-13\n", 6.3e-13), ("cvar = failed\n", None), ("\n", None)])
def test_varactor_load_reads_its_run(monkeypatch, tmp_path, log, expected):
    import settle

    bodies = []

    def ngspice(name, body, folder):
        bodies.append(body)
        return log, 1.0

    monkeypatch.setattr(settle, "ngspice", ngspice)
    if expected is None:
        with pytest.raises(loop.BenchError):
            settle.varactor_load(CORNER, 6, 0.7, tmp_path)
    else:
        assert settle.varactor_load(CORNER, 6, 0.7, tmp_path) == expected
    lines = bodies[0].splitlines()
    assert all(line in lines for line in settle.model.clock_circuit(0.7))
    assert [line for line in lines if line.startswith("alter vb")] == [
        "alter vb0 dc=0.0000", "alter vb1 dc=1.2000", "alter vb2 dc=1.2000", "alter vb3 dc=0.0000", "alter vb4 dc=0.0000"]


# START LEAD FROM THE RUN'S OWN STEP AND LOCK OFFSET
@pytest.mark.parametrize("step_ps, offset_ps, intended_ps, lead_ps", [
    (117.2, -17.2, 100.0, 100.0), (133.7, -34.6, 100.0, 99.1), (105.6, -7.1, 100.0, 98.5),
    (100.4, -17.0, 83.0, 83.4), (99.0, -34.6, 65.2, 64.4)])
def test_start_lead_adds_the_lock_offset_to_the_step(step_ps, offset_ps, intended_ps, lead_ps):
    import settle
    lead = settle.start_lead(step_ps * 1e-12, offset_ps * 1e-12, intended_ps * 1e-12)
    assert lead == pytest.approx(lead_ps * 1e-12, abs=1e-15)


@pytest.mark.parametrize("step_ps, offset_ps, intended_ps", [(117.2, 0.0, 100.0), (133.7, +34.6, 100.0),
                                                             (80.0, -17.2, 100.0), (117.2, -17.2, 83.0),
                                                             (200.0, -100.0 + 116.0, 100.0)])
def test_start_lead_outside_its_band_fails(step_ps, offset_ps, intended_ps):
    import settle
    with pytest.raises(settle.BenchError):
        settle.start_lead(step_ps * 1e-12, offset_ps * 1e-12, intended_ps * 1e-12)


def test_start_lead_of_a_missing_figure_fails():
    import settle
    with pytest.raises(settle.BenchError):
        settle.start_lead(float("nan"), -17e-12, 100e-12)


# LOCK OFFSET FROM TWO PUMPS
GRID = 5e-12
PULSE = 0.4e-9


def square(times, rising):
    """Rail-to-rail square wave with 50 ps ramps, high for 5 ns from each rising edge."""
    values = np.zeros_like(times)
    for edge in rising:
        values = np.maximum(values, np.clip((times - edge) / 50e-12, 0, 1) * np.clip((edge + 5e-9 - times) / 50e-12,
                                                                                     0, 1))
    return 1.2 * values


def pump_wave(lock_ps, slope_fc_per_ps, enable=40e-9, cycles=None, wander_ps=300.0, swap=False):
    """Offset run columns of two pumps 50 ps either side of the mean div edge, each cycle delivering
    slope x (phase - lock) as a 0.4 ns pulse after the reference edge, with the div edge wandering."""
    import settle
    cycles = cycles or settle.OFFSET_SKIP + settle.OFFSET_CYCLES + 2
    rng = np.random.default_rng(7)
    wander = np.diff(rng.uniform(-wander_ps, wander_ps, cycles + 3), 2)[:cycles + 1] * 1e-12 / 2
    centres = enable + 5e-9 + 10e-9 * np.arange(cycles + 1)
    div = centres + wander
    times = np.arange(0, centres[-1] + 6e-9, GRID)
    columns = [times]
    for shift in (-settle.OFFSET_SPAN, settle.OFFSET_SPAN):
        ref = centres + shift
        charge = slope_fc_per_ps * 1e-3 * ((ref - div) - lock_ps * 1e-12)
        if swap:
            charge = -charge
        current = np.zeros_like(times)
        for edge, amount in zip(ref, charge):
            current[(times >= edge) & (times < edge + PULSE)] = amount / PULSE
        columns += [square(times, ref), square(times, div), current]
    return np.column_stack(columns), enable


@pytest.mark.parametrize("lock_ps", [-20.0, 0.0, 17.4, 34.8, 80.0])
def test_lock_point_finds_the_zero_of_the_charge(lock_ps):
    import settle
    wave, enable = pump_wave(lock_ps, -0.095)
    found = settle.lock_point(wave, 0.6, enable)
    assert found["offset"] == pytest.approx(lock_ps * 1e-12, abs=0.3e-12)
    assert found["slope"] == pytest.approx(-0.095e-3, rel=0.02)


def test_lock_point_of_a_rising_charge_fails():
    import settle
    wave, enable = pump_wave(10.0, -0.095, swap=True)
    with pytest.raises(settle.BenchError):
        settle.lock_point(wave, 0.6, enable)


def test_lock_point_of_a_short_or_broken_run_fails():
    import settle
    wave, enable = pump_wave(10.0, -0.095, cycles=settle.OFFSET_SKIP + settle.OFFSET_CYCLES - 4)
    with pytest.raises(settle.BenchError):
        settle.lock_point(wave, 0.6, enable)
    wave, enable = pump_wave(10.0, -0.095)
    with pytest.raises(settle.BenchError):
        settle.lock_point(wave[:, :6], 0.6, enable)
    wave[100, 3] = np.nan
    with pytest.raises(settle.BenchError):
        settle.lock_point(wave, 0.6, enable)
