import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"

# Loaded from its file under another name, because the package model has the same name. It brings its
# modules loop_response and parameters with it.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)
import loop_response  # noqa: E402
import parameters  # noqa: E402

PLAN_FILTER = {"c1": 2e-12, "r2": 17e3, "c2": 120e-12, "r3": 6e3, "c3": 3e-12, "cvar": 0.0}
SECOND_ORDER = {"c1": 0.0, "r2": 17e3, "c2": 120e-12, "r3": 0.0, "c3": 0.0, "cvar": 0.0}


# LINEAR LOOP
def textbook_second_order(gain, kvco, n, r2, c2):
    """-3 dB bandwidth and peaking of a type-II second-order loop from its natural frequency and damping."""
    natural = math.sqrt(gain * kvco / (n * c2))
    damping = r2 * c2 * natural / 2
    spread = 1 + 2 * damping**2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread**2 + 1)) / (2 * math.pi)
    peak = (math.sqrt(1 + 8 * damping**2) - 1) / (4 * damping**2)
    peaking = 10 * math.log10((1 + 4 * damping**2 * peak) / ((1 - peak) ** 2 + 4 * damping**2 * peak))
    return bandwidth, peaking


def test_second_order_loop_matches_the_textbook():
    bandwidth, peaking = loop_response.response_figures(100e-6, 80e6, 31.25, SECOND_ORDER)
    expected_bandwidth, expected_peaking = textbook_second_order(100e-6, 80e6, 31.25, 17e3, 120e-12)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-6)
    assert bandwidth == pytest.approx(0.770e6, rel=2e-3)
    assert peaking == pytest.approx(expected_peaking, abs=1e-4)


def test_bandwidth_follows_pump_gain_and_kvco_over_n():
    base = loop_response.response_figures(100e-6, 80e6, 31.25, SECOND_ORDER)[0]
    doubled = loop_response.response_figures(200e-6, 80e6, 31.25, SECOND_ORDER)[0]
    halved_n = loop_response.response_figures(100e-6, 80e6, 62.5, SECOND_ORDER)[0]
    assert doubled > 1.7 * base
    assert halved_n < 0.6 * base


def test_plan_filter_gives_the_plan_loop():
    bandwidth, peaking = loop_response.response_figures(100e-6, 79e6, 31.25, PLAN_FILTER)
    assert bandwidth == pytest.approx(1.00e6, rel=0.03)
    assert 0.5 < peaking < 1.2


def test_varactor_load_adds_to_c3():
    loaded = dict(PLAN_FILTER, cvar=1e-12)
    merged = dict(PLAN_FILTER, c3=4e-12)
    assert loop_response.response_figures(100e-6, 79e6, 31.25, loaded) == \
        pytest.approx(loop_response.response_figures(100e-6, 79e6, 31.25, merged))


def test_delay_turns_the_open_loop_phase_by_its_own_amount():
    frequencies = np.array([0.3e6, 1e6, 3e6])
    plain = loop_response.closed_loop(frequencies, 100e-6, 79e6, 31.25, PLAN_FILTER)
    delayed = loop_response.closed_loop(frequencies, 100e-6, 79e6, 31.25, PLAN_FILTER, 5e-9)
    turned = np.angle((delayed / (1 - delayed)) / (plain / (1 - plain)))
    assert turned == pytest.approx(-2 * np.pi * frequencies * 5e-9, rel=1e-9)
    assert loop_response.response_figures(100e-6, 79e6, 31.25, PLAN_FILTER, 5e-9)[1] > \
        loop_response.response_figures(100e-6, 79e6, 31.25, PLAN_FILTER)[1]
    with pytest.raises(loop_response.LoopError):
        loop_response.response_figures(100e-6, 79e6, 31.25, PLAN_FILTER, -5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    cases = [{"name": "slow", "bandwidth_hz": 0.8e6, "peaking_db": 0.7},
             {"name": "peaked", "bandwidth_hz": 1.0e6, "peaking_db": 1.3},
             {"name": "fast", "bandwidth_hz": 1.2e6, "peaking_db": 0.9}][::order]
    worst = loop_response.worst_cases(cases)
    assert worst["lowest"]["name"] == "slow"
    assert worst["highest"]["name"] == "fast"
    assert worst["peaking"]["name"] == "peaked"


@pytest.mark.parametrize("change", [{"c2": float("nan")}, {"r2": -17e3}, {"c3": -1e-12}, {"c1": "2p"}])
def test_garbled_loop_parameters_fail(change):
    with pytest.raises(loop_response.LoopError):
        loop_response.response_figures(100e-6, 79e6, 31.25, dict(PLAN_FILTER, **change))


def test_missing_filter_value_and_empty_cases_fail():
    values = dict(PLAN_FILTER)
    del values["cvar"]
    with pytest.raises(loop_response.LoopError):
        loop_response.response_figures(100e-6, 79e6, 31.25, values)
    with pytest.raises(loop_response.LoopError):
        loop_response.response_figures(0.0, 79e6, 31.25, PLAN_FILTER)
    with pytest.raises(loop_response.LoopError):
        loop_response.worst_cases([])


# OSCILLATOR BANDS
def tank(band, vctrl):
    """An LC tank with a 1.2 nH coil: 0.6 pF fixed, 30 fF a band and a varactor of 0.5 pF/V about 0.6 V."""
    capacitance = 0.6e-12 + 30e-15 * band - 0.5e-12 * (vctrl - 0.6) + 0.2e-12 * (vctrl - 0.6) ** 2
    return 1 / (2 * math.pi * math.sqrt(1.2e-9 * capacitance))


def tank_points(bands_and_volts):
    return [(band, vctrl, tank(band, vctrl)) for band, vctrl in bands_and_volts]


def test_band_fit_reproduces_a_tank():
    measured = tank_points(model.oscillator_plan(0.6))
    coefficients = parameters.fit_bands(measured, 0.6, 0.2)
    assert parameters.fit_error_hz(coefficients, tank_points([(5, 0.45), (27, 0.75), (12, 0.6)]), 0.6, 0.2) < 1e3
    tables = parameters.band_tables(coefficients, 0.6, 0.2)
    assert sorted(tables) == list(range(32))
    volts, hertz = zip(*tables[20])
    assert volts[0] == pytest.approx(0.4) and volts[-1] == pytest.approx(0.8) and len(volts) == 9
    assert hertz[4] == pytest.approx(tank(20, 0.6), rel=1e-6)


def test_band_fit_error_reads_a_bad_point():
    measured = tank_points(model.oscillator_plan(0.6))
    coefficients = parameters.fit_bands(measured, 0.6, 0.2)
    moved = [(8, 0.6, tank(8, 0.6) + 5e6)]
    assert parameters.fit_error_hz(coefficients, moved, 0.6, 0.2) == pytest.approx(5e6, rel=1e-3)


def test_band_fit_check_holds_out_the_check_bands():
    plan = model.oscillator_plan(0.6)
    hertz = [tank(band, vctrl) + (4e6 if band == 24 else 0.0) for band, vctrl in plan]
    _, held_out, residual = model.band_fit(plan, hertz, 0.6)
    assert held_out == pytest.approx(4e6, rel=0.02)
    assert residual < held_out


def test_kvco_and_lock_point_of_a_linear_band():
    table = [(0.4 + 0.05 * index, 3.1e9 + 80e6 * 0.05 * index) for index in range(9)]
    assert parameters.end_slopes(table) == pytest.approx((80e6, 80e6))
    vctrl, kvco = parameters.lock_point(table, 3.125e9)
    assert vctrl == pytest.approx(0.4 + 25e6 / 80e6)
    assert kvco == pytest.approx(80e6)
    with pytest.raises(parameters.ParameterError):
        parameters.lock_point(table, 3.2e9)


def test_nearest_band_in_both_orders():
    tables = {0: [(0.4, 3.20e9), (0.8, 3.24e9)], 1: [(0.4, 3.10e9), (0.8, 3.14e9)]}
    assert parameters.nearest_band(tables, 3.125e9, 0.6) == 1
    assert parameters.nearest_band({1: tables[0], 0: tables[1]}, 3.125e9, 0.6) == 0


@pytest.mark.parametrize("points", [[(0, 0.6, float("nan"))] * 12, [(0, 0.6, -3e9)] * 12,
                                    [(0, 0.6, 3e9), (1, 0.6, 3e9)], [(0, 0.6)] * 12])
def test_garbled_oscillator_points_fail(points):
    with pytest.raises(parameters.ParameterError):
        parameters.fit_bands(points, 0.6, 0.2)


# PUMP
def test_model_curve_moves_the_quiet_charge_and_skew_onto_the_curve():
    curve = [(-0.25e-9, -23e-15), (0.25e-9, 23e-15), (1.5e-9, 140e-15)]
    points = parameters.model_curve(0.1e-15, curve, 1e-12)
    assert points[1] == pytest.approx((1e-12, 0.1e-15))
    assert points[0] == pytest.approx((-0.249e-9, -22.9e-15))
    slopes = parameters.pump_slopes(points, 1e-12)
    assert slopes["across"] == pytest.approx(46e-15 / 0.5e-9)
    assert slopes["lag"] == pytest.approx(23e-15 / 0.25e-9)
    assert slopes["lead"] == pytest.approx(23e-15 / 0.25e-9)


def test_pump_slopes_of_a_kinked_curve_in_both_orders():
    points = [(-1.5e-9, -120e-15), (-0.25e-9, -25e-15), (0.0, 1e-15), (0.25e-9, 20e-15), (1.5e-9, 160e-15)]
    for order in (points, points[::-1]):
        slopes = parameters.pump_slopes(order, 0.0)
        assert slopes["lag"] == pytest.approx(26e-15 / 0.25e-9)
        assert slopes["lead"] == pytest.approx(19e-15 / 0.25e-9)
        assert slopes["across"] == pytest.approx(45e-15 / 0.5e-9)


def test_falling_or_one_sided_pump_curve_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.pump_slopes([(-0.25e-9, 25e-15), (0.0, 0.0), (0.25e-9, -25e-15)], 0.0)
    with pytest.raises(parameters.ParameterError):
        parameters.pump_slopes([(0.0, 0.0), (0.25e-9, 25e-15), (1.5e-9, 150e-15)], 0.0)
    with pytest.raises(parameters.ParameterError):
        parameters.pump_slopes([(-0.25e-9, -25e-15), (0.25e-9, 25e-15)], 0.0)
    with pytest.raises(parameters.ParameterError):
        parameters.model_curve(0.0, [(0.25e-9, float("inf"))], 1e-12)


# PARAMETER FILE
def test_parameter_file_lines():
    tables = parameters.band_tables(parameters.fit_bands(tank_points(model.oscillator_plan(0.6)), 0.6, 0.2), 0.6, 0.2)
    text = parameters.parameter_text(1.2, 0.6, 0.2, 100e6, PLAN_FILTER, [(-1e-9, -90e-15), (1e-9, 90e-15)], tables)
    lines = text.splitlines()
    assert lines[:4] == ["vdd 1.2", "vmid 0.6", "window 0.2", "fref 1e+08"]
    assert [float(word) for word in lines[4].split()[1:]] == pytest.approx([2e-12, 17e3, 120e-12, 6e3, 3e-12, 0.0])
    assert lines[5] == "pump 2"
    assert float(lines[6].split()[1]) == pytest.approx(-90e-15)
    bands = [line.split() for line in lines if line.startswith("band ")]
    assert [int(words[1]) for words in bands] == list(range(32))
    assert all(int(words[2]) == 9 and len(words) == 3 + 18 for words in bands)


def test_parameter_file_rejects_missing_band_and_garbage():
    tables = {band: [(0.4, 3e9), (0.8, 3.03e9)] for band in range(31)}
    with pytest.raises(parameters.ParameterError):
        parameters.parameter_text(1.2, 0.6, 0.2, 100e6, PLAN_FILTER, [(0.0, 0.0)], tables)
    tables[31] = [(0.8, 3e9), (0.4, 3.03e9)]
    with pytest.raises(parameters.ParameterError):
        parameters.parameter_text(1.2, 0.6, 0.2, 100e6, PLAN_FILTER, [(0.0, 0.0)], tables)
    tables[31] = [(0.4, 3e9), (0.8, 3.03e9)]
    with pytest.raises(parameters.ParameterError):
        parameters.parameter_text(1.2, 0.6, 0.2, 100e6, dict(PLAN_FILTER, c1=float("nan")), [(0.0, 0.0)], tables)


# LOOP FILTER TOPOLOGY
def test_filter_elements_are_placed_by_topology():
    elements = model.filter_elements(CASES / "modelbench_filter.spice")
    values = {name: 1.0 for name, _, _, _ in elements}
    values |= {"xc1": 2e-12, "xr2": 17e3, "xc2": 120e-12, "xr3": 6e3, "xc3": 3e-12, "xp_n2": 5e-15,
               "xw_cp_out": 20e-15, "xw_vctrl": 20e-15}
    found = model.filter_values(elements, values)
    assert found == pytest.approx({"c1": 2.02e-12, "r2": 17e3, "c2": 120.005e-12, "r3": 6e3, "c3": 3.02e-12})


@pytest.mark.parametrize("name", ["modelbench_filter_garbled.spice", "modelbench_filter_unknown.spice"])
def test_filter_outside_the_topology_fails(name):
    with pytest.raises(model.BenchError):
        elements = model.filter_elements(CASES / name)
        model.filter_values(elements, {element[0]: 1e-12 for element in elements})


def test_missing_loop_filter_fails():
    with pytest.raises(model.BenchError):
        model.filter_elements(CASES / "modelbench_missing.spice")
    with pytest.raises(model.BenchError):
        model.subcircuit_lines(CASES / "modelbench_filter.spice", "chargepump")



# OSCILLATOR DECK
def test_oscillator_deck_alters_the_sources_of_each_point(monkeypatch, tmp_path):
    decks = []

    def fake_ngspice(name, body, folder):
        decks.append(body)
        return "".join(f"f{index} = {3.0e9 + 1e6 * index:.10e}\n" for index in range(3)), 1.0

    monkeypatch.setattr(model, "ngspice_klu", fake_ngspice)
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}
    hertz, _ = model.oscillator(corner, [(16, 0.4), (5, 0.6), (31, 0.8)], tmp_path)
    assert hertz == pytest.approx([3.0e9, 3.001e9, 3.002e9])
    control = decks[0].split(".control")[1]
    assert "reset" not in control and "alterparam" not in control
    assert ".option klu" in decks[0]
    second = control.split("\ntran ")[1]
    assert "alter vforce dc=0.600000" in second
    assert [line for line in second.splitlines() if line.startswith("alter vb")] == [
        "alter vb0 dc=1.2000", "alter vb1 dc=0.0000", "alter vb2 dc=1.2000", "alter vb3 dc=0.0000", "alter vb4 dc=0.0000"]


def test_oscillator_out_of_range_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "ngspice_klu", lambda name, body, folder: ("f0 = 3.1e9\nf1 = 1.2e10\n", 1.0))
    with pytest.raises(model.BenchError):
        model.oscillator({"name": "tt", "vdd": 1.2, "header": "h", "netlist": "n"}, [(0, 0.6), (1, 0.6)], tmp_path)


# PFD RESET FROM THE PUMP RUN
def write_switch_wave(folder, up_width, down_width, columns=4):
    """Up and down controls over the quiet cycles: up rises at each reference edge, down 1 ps later,
    each for its width, with 10 ps ramps, sampled every picosecond."""
    times = np.arange(0, 65e-9, 1e-12)
    up, down = np.zeros_like(times), np.zeros_like(times)
    for cycle in range(4):
        edge = model.pump_charge.START + cycle * model.pump_charge.PERIOD
        for wave, rise, width in ((up, edge, up_width), (down, edge + 1e-12, down_width)):
            wave += 1.2 * np.clip((times - rise) / 10e-12, 0, 1) * np.clip((rise + width + 10e-12 - times) / 10e-12, 0, 1)
    table = np.column_stack([times, np.zeros_like(times), up, down][:columns])
    run_folder = folder / "vctrl_0.600"
    run_folder.mkdir()
    np.savetxt(run_folder / "charge.txt", table)


@pytest.mark.parametrize("up_width, down_width", [(400e-12, 400e-12), (400e-12, 200e-12), (200e-12, 400e-12)])
def test_reset_time_reads_the_overlap_of_known_pulses(tmp_path, up_width, down_width):
    write_switch_wave(tmp_path, up_width, down_width)
    expected = min(up_width - 1e-12, down_width)
    found = model.reset_time({"vdd": 1.2}, 0.6, tmp_path)
    assert found == pytest.approx(expected, abs=2e-12)


def test_reset_time_without_the_switch_columns_fails(tmp_path):
    write_switch_wave(tmp_path, 400e-12, 400e-12, columns=2)
    with pytest.raises(model.BenchError):
        model.reset_time({"vdd": 1.2}, 0.6, tmp_path)
    with pytest.raises(OSError):
        model.reset_time({"vdd": 1.2}, 0.4, tmp_path)


def test_loop_cases_take_the_lock_point_with_the_gain_between_the_curves():
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.04e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(10)}
    gains = {"low": 80e-6, "mid": 90e-6, "high": 110e-6}
    cases = model.loop_cases(tables, gains, PLAN_FILTER, 0.6)
    assert len(cases) == 21
    lock = [case for case in cases if case["end"] == "lock"]
    assert len(lock) == 7
    for case in lock:
        vctrl = 0.6 + (case["n"] * model.FREF - 3.04e9 - 20e6 * case["band"]) / 80e6
        assert case["kvco"] == pytest.approx(80e6)
        assert case["gain"] == pytest.approx(np.interp(vctrl, [0.4, 0.6, 0.8], [80e-6, 90e-6, 110e-6]))
    assert {case["gain"] for case in cases if case["end"] == "high"} == {110e-6}
