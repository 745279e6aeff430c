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
        assert parameters.slope_difference(slopes) == pytest.approx(100 * (76e-6 - 104e-6) / 90e-6)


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
    fitted = {band: parameters.end_slopes(table) for band, table in tables.items()}
    lock_kvco = {n: 85e6 + 1e6 * index for index, n in enumerate(model.N_CASES)}
    cases = model.loop_cases(tables, gains, PLAN_FILTER, 0.6, {"low": 0.0, "mid": 0.0, "high": 0.0}, fitted, lock_kvco)
    assert len(cases) == 21
    lock = [case for case in cases if case["end"] == "lock"]
    assert len(lock) == 7
    for case in lock:
        vctrl = 0.6 + (case["n"] * model.FREF - 3.04e9 - 20e6 * case["band"]) / 80e6
        assert case["kvco"] == pytest.approx(lock_kvco[case["n"]])
        assert case["gain"] == pytest.approx(np.interp(vctrl, [0.4, 0.6, 0.8], [80e-6, 90e-6, 110e-6]))
    assert {case["gain"] for case in cases if case["end"] == "high"} == {110e-6}


def test_lock_plan_and_slopes_take_each_case_band_about_its_lock_point(monkeypatch, tmp_path):
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.04e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(10)}
    plan = model.lock_plan(tables, 0.6)
    assert [n for n, _, _ in plan] == list(model.N_CASES)
    for n, band, vctrl in plan:
        assert 3.04e9 + 20e6 * band + 80e6 * (vctrl - 0.6) == pytest.approx(n * model.FREF)

    # The band's slope is 90 MHz/V below the lock point and 70 above it, so the measured Kvco is their mean.
    def fake_oscillator(corner, points, folder, name):
        lock = {band: vctrl for _, band, vctrl in plan}
        hertz = [3e9 + (90e6 if vctrl < lock[band] else 70e6) * (vctrl - lock[band]) for band, vctrl in points]
        return hertz, 1.0

    monkeypatch.setattr(model, "oscillator", fake_oscillator)
    slopes, _ = model.lock_slopes({"vdd": 1.2}, tables, tmp_path)
    assert slopes == pytest.approx(dict.fromkeys(model.N_CASES, 80e6))


def test_lock_slopes_of_a_falling_band_or_no_case_fail(monkeypatch, tmp_path):
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.04e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(10)}
    monkeypatch.setattr(model, "oscillator", lambda corner, points, folder, name:
                        ([3e9 - 1e8 * vctrl for _, vctrl in points], 1.0))
    with pytest.raises(model.BenchError):
        model.lock_slopes({"vdd": 1.2}, tables, tmp_path)
    far = {band: list(zip(volts, 5e9 + 1e6 * band + 80e6 * (volts - 0.6))) for band in range(10)}
    with pytest.raises(model.BenchError):
        model.lock_slopes({"vdd": 1.2}, far, tmp_path)


# END SLOPES
def end_points(low_slope, high_slope):
    """One band's points at vmid 0.6: 3.0 GHz at 0.4 V, low_slope over the first 50 mV, high_slope over the last."""
    return [(0.4, 3.0e9), (0.45, 3.0e9 + 0.05 * low_slope), (0.75, 3.03e9), (0.8, 3.03e9 + 0.05 * high_slope)]


def test_measured_end_slopes_of_a_known_band_in_both_orders():
    points = end_points(60e6, 72e6)
    for order in (points, points[::-1]):
        low, high = parameters.measured_end_slopes(order, 0.6, 0.2, 0.05)
        assert low == pytest.approx(60e6, rel=1e-9)
        assert high == pytest.approx(72e6, rel=1e-9)


@pytest.mark.parametrize("points", [
    end_points(60e6, 72e6)[:3],
    end_points(60e6, 72e6) + [(0.8, 3.05e9)],
    [(0.4, float("nan"))] + end_points(60e6, 72e6)[1:],
    [(0.4, -3e9)] + end_points(60e6, 72e6)[1:],
    end_points(-60e6, 72e6),
    [(0.4, 3e9), (0.5, 3.01e9), (0.7, 3.02e9), (0.8, 3.03e9)],
])
def test_missing_garbled_or_falling_end_points_fail(points):
    with pytest.raises(parameters.ParameterError):
        parameters.measured_end_slopes(points, 0.6, 0.2, 0.05)


def test_slope_differences_are_fractions_of_the_measured_slope():
    differences = parameters.slope_differences((61.2e6, 68.6e6), (60e6, 70e6))
    assert differences == pytest.approx([0.02, -0.02], rel=1e-9)
    for fitted, measured in [((60e6,), (60e6, 70e6)), ((60e6, float("nan")), (60e6, 70e6)),
                             ((60e6, 70e6), (60e6, 0.0))]:
        with pytest.raises(parameters.ParameterError):
            parameters.slope_differences(fitted, measured)


def test_end_plan_takes_each_band_once_at_the_window_ends_and_the_end_segments():
    assert model.END_SPAN == pytest.approx(0.05)
    plan = model.end_plan([27, 3, 27], 0.6)
    assert [band for band, _ in plan] == [3] * 4 + [27] * 4
    assert [vctrl for _, vctrl in plan[:4]] == pytest.approx([0.4, 0.45, 0.75, 0.8])
    assert [vctrl for _, vctrl in plan[4:]] == pytest.approx([0.4, 0.45, 0.75, 0.8])


def test_case_bands_take_the_band_of_each_n():
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.001e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(12)}
    assert model.case_bands(tables, 0.6) == {30.5: 2, 30.75: 4, 31.0: 5, 31.25: 6, 31.5: 7, 31.75: 9, 32.0: 10}


def tank_tables():
    return parameters.band_tables(parameters.fit_bands(tank_points(model.oscillator_plan(0.6)), 0.6, 0.2), 0.6, 0.2)


def scaled_end_points(tables, band, low_factor, high_factor):
    """Points of a band at the window ends whose end slopes are the table's divided by the factors."""
    (v0, f0), (v1, f1) = tables[band][0], tables[band][1]
    (v2, f2), (v3, f3) = tables[band][-2], tables[band][-1]
    hertz = [f0, f0 + (f1 - f0) / low_factor, f2, f2 + (f3 - f2) / high_factor]
    return [(band, v0), (band, v1), (band, v2), (band, v3)], hertz


@pytest.mark.parametrize("factors, failing", [((1.03, 1.01), ["low"]), ((1.01, 1.03), ["high"]),
                                              ((0.97, 1.0), ["low"]), ((1.0, 0.97), ["high"]),
                                              ((1.01, 0.99), [])])
def test_end_check_fails_a_fit_three_percent_off_and_passes_one(factors, failing):
    tables = tank_tables()
    points, hertz = scaled_end_points(tables, 5, *factors)
    checked = model.end_check(tables, points, hertz, 0.6)
    assert checked[5]["fitted"] == pytest.approx(parameters.end_slopes(tables[5]), rel=1e-12)
    assert checked[5]["measured"][0] == pytest.approx(checked[5]["fitted"][0] / factors[0], rel=1e-6)
    assert checked[5]["measured"][1] == pytest.approx(checked[5]["fitted"][1] / factors[1], rel=1e-6)
    assert checked[5]["differences"] == pytest.approx([factor - 1 for factor in factors], abs=1e-6)
    failures = model.end_failures(checked)
    assert len(failures) == len(failing)
    assert all(f"window {end} end" in failure for end, failure in zip(failing, failures))


def test_end_check_of_two_bands_and_garbled_input():
    tables = tank_tables()
    points, hertz = scaled_end_points(tables, 5, 1.0, 1.0)
    more_points, more_hertz = scaled_end_points(tables, 26, 1.0, 1.03)
    checked = model.end_check(tables, points + more_points, hertz + more_hertz, 0.6)
    assert sorted(checked) == [5, 26]
    assert [failure.split(":")[0] for failure in model.end_failures(checked)] == ["band 26"]
    with pytest.raises(model.BenchError):
        model.end_check(tables, points, hertz[:3], 0.6)
    with pytest.raises(model.BenchError):
        model.end_check({}, points, hertz, 0.6)
    with pytest.raises(parameters.ParameterError):
        model.end_check(tables, points[:3], hertz[:3], 0.6)


def test_largest_difference_in_both_orders():
    checked = {3: {"differences": [0.01, -0.025]}, 27: {"differences": [0.015, 0.02]}}
    assert model.largest_difference(checked) == (3, "high", -0.025)
    assert model.largest_difference(dict(reversed(list(checked.items())))) == (3, "high", -0.025)
    checked[27]["differences"] = [-0.03, 0.0]
    assert model.largest_difference(checked) == (27, "low", -0.03)
    with pytest.raises(model.BenchError):
        model.largest_difference({})


# BAND TABLES CORRECTED BY THE MEASURED BANDS
END_OFFSETS = (-0.2, -0.15, 0.15, 0.2)


def tank_fit():
    return parameters.fit_bands(tank_points(model.oscillator_plan(0.6)), 0.6, 0.2)


def shifted_band(coefficients, band, shifts):
    """{offset: frequency} of a band whose points lie shifts (Hz, one per end offset) off the fit."""
    return {offset: float(parameters.fitted_frequency(coefficients, band, 0.6 + offset, 0.6, 0.2)[0]) + shift
            for offset, shift in zip(END_OFFSETS, shifts)}


def test_corrected_tables_pass_through_measured_points_and_interpolate_between_bands():
    coefficients = tank_fit()
    plain = parameters.band_tables(coefficients, 0.6, 0.2)
    measured = {10: shifted_band(coefficients, 10, (-1e6, -0.5e6, 0.5e6, 1e6)),
                20: shifted_band(coefficients, 20, (3e6, 2.5e6, 1.5e6, 1e6))}
    tables = parameters.corrected_tables(coefficients, 0.6, 0.2, measured)
    for band in (10, 20):
        volts, hertz = zip(*tables[band])
        assert [hertz[index] for index in (0, 1, 7, 8)] == pytest.approx(
            [measured[band][offset] for offset in END_OFFSETS], abs=1.0)
    # band 15 lies halfway, so it takes the mean of the two bands' residuals at each offset
    moved = [new - old for (_, new), (_, old) in zip(tables[15], plain[15])]
    assert moved[0] == pytest.approx(1e6, abs=1.0)
    assert moved[8] == pytest.approx(1e6, abs=1.0)
    assert moved[1] == pytest.approx(1e6, abs=1.0)
    assert [new - old for (_, new), (_, old) in zip(tables[10], plain[10])][4] == pytest.approx(0.0, abs=1.0)
    # beyond the measured bands the nearest measured band's residuals hold
    assert [new - old for (_, new), (_, old) in zip(tables[3], plain[3])][0] == pytest.approx(-1e6, abs=1.0)
    assert [new - old for (_, new), (_, old) in zip(tables[28], plain[28])][8] == pytest.approx(1e6, abs=1.0)
    assert parameters.corrected_tables(coefficients, 0.6, 0.2, {}) == plain


def test_corrected_tables_refuse_unequal_offsets_short_offsets_and_falling_bands():
    coefficients = tank_fit()
    good = shifted_band(coefficients, 10, (0, 0, 0, 0))
    with pytest.raises(parameters.ParameterError):
        parameters.corrected_tables(coefficients, 0.6, 0.2, {10: good, 20: {-0.2: 3.0e9, 0.2: 3.1e9}})
    with pytest.raises(parameters.ParameterError):
        parameters.corrected_tables(coefficients, 0.6, 0.2, {10: {-0.15: 3.0e9, 0.15: 3.1e9}})
    falling = shifted_band(coefficients, 10, (0, -300e6, 0, 0))
    with pytest.raises(parameters.ParameterError):
        parameters.corrected_tables(coefficients, 0.6, 0.2, {10: falling})
    with pytest.raises(parameters.ParameterError):
        parameters.corrected_tables(coefficients, 0.6, 0.2, {10: {**good, 0.2: float("nan")}})


def test_end_points_group_by_band_and_refuse_repeats():
    points = [(4, 0.4), (4, 0.45), (9, 0.4)]
    assert model.end_points(points, [1.0, 2.0, 3.0], 0.6) == {4: {-0.2: 1.0, -0.15: 2.0}, 9: {-0.2: 3.0}}
    with pytest.raises(model.BenchError):
        model.end_points(points, [1.0, 2.0], 0.6)
    with pytest.raises(model.BenchError):
        model.end_points([(4, 0.4), (4, 0.4)], [1.0, 2.0], 0.6)


def test_held_out_tables_use_the_other_bands_only():
    coefficients = tank_fit()
    measured = {10: shifted_band(coefficients, 10, (1e6, 1e6, 1e6, 1e6)),
                20: shifted_band(coefficients, 20, (-2e6, -2e6, -2e6, -2e6))}
    held = model.held_out_tables(coefficients, 0.6, measured)
    plain = parameters.band_tables(coefficients, 0.6, 0.2)
    assert held[10][0][1] - plain[10][0][1] == pytest.approx(-2e6, abs=1.0)
    assert held[20][0][1] - plain[20][0][1] == pytest.approx(1e6, abs=1.0)
    with pytest.raises(model.BenchError):
        model.held_out_tables(coefficients, 0.6, {10: measured[10]})


def range_fit():
    """Fit of a tank whose bands cover 2.9 to 3.4 GHz in steps of about 16 MHz, as the oscillator's do."""
    points = [(band, vctrl, 3.40e9 * (1 - 0.0047 * band) + 75e6 * (vctrl - 0.6))
              for band, vctrl in model.oscillator_plan(0.6)]
    return parameters.fit_bands(points, 0.6, 0.2)


def test_measured_case_bands_follow_the_corrected_tables(monkeypatch, tmp_path):
    coefficients = range_fit()
    tables = parameters.band_tables(coefficients, 0.6, 0.2)
    first = model.case_bands(tables, 0.6)
    decks = []

    def fake_oscillator(corner, points, folder, name):
        decks.append((name, sorted({band for band, _ in points})))
        # every point reads 9 MHz above the fit, over half a band step, which moves some cases one band
        return [float(parameters.fitted_frequency(coefficients, band, vctrl, 0.6, 0.2)[0]) + 9e6
                for band, vctrl in points], 1.0

    monkeypatch.setattr(model, "oscillator", fake_oscillator)
    corner = {"name": "tt", "vdd": 1.2}
    bands, corrected, ends, hertz, seconds = model.measure_case_bands(corner, coefficients, tables, tmp_path)
    assert decks[0] == ("end_slopes", sorted(set(first.values())))
    assert set(bands.values()) <= {band for band, _ in ends}
    assert bands == model.case_bands(corrected, 0.6)
    assert bands != first and all(bands[n] - first[n] in (0, 1) for n in first)
    assert decks[1] == ("end_slopes1", sorted(set(bands.values()) - set(first.values())))
    assert len(decks) == 2
    assert seconds == 2.0 and len(hertz) == len(ends)


def test_measured_case_bands_give_up_after_the_last_round(monkeypatch, tmp_path):
    coefficients = range_fit()
    tables = parameters.band_tables(coefficients, 0.6, 0.2)
    shift = iter([9e6, 18e6])

    def fake_oscillator(corner, points, folder, name):
        step = next(shift)
        return [float(parameters.fitted_frequency(coefficients, band, vctrl, 0.6, 0.2)[0]) + step
                for band, vctrl in points], 1.0

    monkeypatch.setattr(model, "oscillator", fake_oscillator)
    monkeypatch.setattr(model, "END_ROUNDS", 1)
    with pytest.raises(model.BenchError, match="unmeasured bands"):
        model.measure_case_bands({"name": "tt", "vdd": 1.2}, coefficients, tables, tmp_path)


def test_labels_of_the_range_ends():
    assert [model.label(n) for n in model.N_CASES] == ["n30p5", "n30p75", "n31", "n31p25", "n31p5", "n31p75", "n32"]


# VARACTOR LOAD AT THE WINDOW ENDS
def fake_passives_log(loads):
    names = [name for name, _, _, _ in model.filter_elements(CASES / "modelbench_filter.spice")]
    values = {"xc1": 2e-12, "xr2": 17e3, "xc2": 120e-12, "xr3": 6e3, "xc3": 3e-12, "xp_n2": 5e-15}
    lines = [f"value_{name} = {values.get(name, 20e-15):.6e}" for name in names]
    return "\n".join(lines + [f"{key} = {value:.6e}" for key, value in loads.items()]) + "\n"


def test_passives_take_the_varactor_load_at_vmid_and_both_window_ends(monkeypatch, tmp_path):
    decks = []

    def fake_ngspice(name, body, folder):
        decks.append(body)
        return fake_passives_log({"cvar": 0.7e-12, "cvar_low": 0.9e-12, "cvar_high": 0.5e-12}), 1.0

    monkeypatch.setattr(model, "ngspice", fake_ngspice)
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": str(CASES / "modelbench_filter.spice")}
    found, _ = model.passives(corner, tmp_path)
    assert found["cvar"] == pytest.approx(0.7e-12)
    assert found["cvar_low"] == pytest.approx(0.9e-12)
    assert found["cvar_high"] == pytest.approx(0.5e-12)
    assert {"c1", "r2", "c2", "r3", "c3"} <= set(found)
    control = decks[0].split(".control")[1]
    low, high = control.split("alter vforce dc=0.400000")[1], control.split("alter vforce dc=0.800000")[1]
    assert low.index("let cvar_low") < low.index("let cvar_high") and "let cvar_low" not in high
    assert control.index("let cvar =") < control.index("alter vforce")


@pytest.mark.parametrize("loads", [{"cvar": 0.7e-12, "cvar_low": 0.9e-12},
                                   {"cvar": 0.7e-12, "cvar_low": 0.0, "cvar_high": 0.5e-12}])
def test_missing_or_empty_varactor_load_fails(monkeypatch, tmp_path, loads):
    monkeypatch.setattr(model, "ngspice", lambda name, body, folder: (fake_passives_log(loads), 1.0))
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": str(CASES / "modelbench_filter.spice")}
    with pytest.raises(model.BenchError):
        model.passives(corner, tmp_path)


def test_end_slope_deck_runs_under_its_own_name(monkeypatch, tmp_path):
    names = []

    def fake_ngspice(name, body, folder):
        names.append(name)
        return "f0 = 3.0e9\n", 1.0

    monkeypatch.setattr(model, "ngspice_klu", fake_ngspice)
    model.oscillator({"name": "tt", "vdd": 1.2, "header": "h", "netlist": "n"}, [(3, 0.4)], tmp_path, "end_slopes")
    assert names == ["end_slopes"]


def test_after_a_klu_failure_the_later_oscillator_decks_take_the_default_solver(monkeypatch, tmp_path):
    runs = []

    def fake_ngspice(name, body, folder):
        runs.append((name, ".option klu" in body))
        return "f0 = 3.0e9\n", 1.0

    def klu_refused(name, body, folder):
        raise AssertionError("the deck went to KLU after a KLU failure")

    monkeypatch.setattr(model, "ngspice", fake_ngspice)
    monkeypatch.setattr(model, "ngspice_klu", klu_refused)
    (tmp_path / "oscillator_sparse.sp").write_text("* the band fit's deck, run again without KLU\n")
    model.oscillator({"name": "ss_hot", "vdd": 1.2, "header": "h", "netlist": "n"}, [(3, 0.4)], tmp_path, "lock_slopes")
    assert runs == [("lock_slopes_sparse", False)]


# LINEAR LOOP AT THE WINDOW ENDS
def test_loop_cases_take_measured_end_slopes_and_each_end_load():
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.001e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(12)}
    gains = {"low": 80e-6, "mid": 90e-6, "high": 110e-6}
    loads = {"low": 1.2e-12, "mid": 0.7e-12, "high": 0.3e-12}
    end_kvco = {band: (70e6, 90e6) for band in range(12)} | {2: (40e6, 60e6)}
    lock_kvco = dict.fromkeys(model.N_CASES, 86e6)
    cases = model.loop_cases(tables, gains, PLAN_FILTER, 0.6, loads, end_kvco, lock_kvco)
    first = {case["end"]: case for case in cases if case["n"] == 30.5}
    assert first["low"]["band"] == 2
    assert first["low"]["kvco"] == pytest.approx(40e6) and first["high"]["kvco"] == pytest.approx(60e6)
    assert first["lock"]["kvco"] == pytest.approx(86e6)
    assert first["low"]["cvar"] == pytest.approx(1.2e-12) and first["high"]["cvar"] == pytest.approx(0.3e-12)
    expected = loop_response.response_figures(80e-6, 40e6, 30.5, dict(PLAN_FILTER, cvar=1.2e-12), model.SAMPLING_DELAY)
    assert (first["low"]["bandwidth_hz"], first["low"]["peaking_db"]) == pytest.approx(expected)
    vctrl = 0.6 + (3.05e9 - 3.001e9 - 40e6) / 80e6
    assert first["lock"]["cvar"] == pytest.approx(np.interp(vctrl, [0.4, 0.6, 0.8], [1.2e-12, 0.7e-12, 0.3e-12]))
    last = {case["end"]: case for case in cases if case["n"] == 32.0}
    assert last["low"]["band"] == 10 and last["low"]["kvco"] == pytest.approx(70e6)
    assert last["high"]["kvco"] == pytest.approx(90e6) and last["lock"]["kvco"] == pytest.approx(86e6)


def test_loop_cases_without_a_load_or_a_measured_band_fail():
    volts = np.linspace(0.4, 0.8, 9)
    tables = {band: list(zip(volts, 3.001e9 + 20e6 * band + 80e6 * (volts - 0.6))) for band in range(12)}
    gains = {"low": 80e-6, "mid": 90e-6, "high": 110e-6}
    end_kvco = {band: (70e6, 90e6) for band in range(12)}
    lock_kvco = dict.fromkeys(model.N_CASES, 86e6)
    loads = {"low": 1e-12, "mid": 1e-12, "high": 1e-12}
    with pytest.raises(loop_response.LoopError):
        model.loop_cases(tables, gains, PLAN_FILTER, 0.6, {"low": 1e-12, "high": 1e-12}, end_kvco, lock_kvco)
    del lock_kvco[31.25]
    with pytest.raises(loop_response.LoopError):
        model.loop_cases(tables, gains, PLAN_FILTER, 0.6, loads, end_kvco, lock_kvco)
    del end_kvco[10]
    with pytest.raises(loop_response.LoopError):
        model.loop_cases(tables, gains, PLAN_FILTER, 0.6, loads, end_kvco, dict.fromkeys(model.N_CASES, 86e6))


def test_describe_names_the_point_and_the_load():
    case = {"n": 30.5, "band": 2, "end": "low", "kvco": 61.5e6, "gain": 80e-6, "cvar": 0.9e-12,
            "bandwidth_hz": 0.8e6, "peaking_db": 1.1}
    text = model.describe(case)
    assert "window low end" in text and "61.50 MHz/V" in text and "Cvar 0.900 pF" in text
    assert "lock point" in model.describe(dict(case, end="lock"))


# JITTER AT EVERY CORNER
NOISE_RESULT = {"jitter_with_reference_ps": 0.95, "reference_jitter_ps": 0.08, "cpu_minutes": 1.5,
                "dsm_linear_jitter_ps": 0.41, "dsm_kink_jitter_ps": 0.62,
                "sources": {"pump": {"jitter_ps": 0.3, "share": 0.1}, "dsm": {"jitter_ps": 0.8, "share": 0.7}}}


def run_main(monkeypatch, tmp_path, corner, failures=(), noise=None):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(model, "measure", lambda corner, folder: (tmp_path / "p.txt", {}, list(failures)))
    monkeypatch.setattr(model, "run_model", lambda scenario, parameter_file, folder: (
        "lock_time_us = 21.7\nmonitor_missed = 0\nmonitor_false_flags = 0\nfrac_spur_dbc = -52.6\n"))

    def fake_jitter(folder, loop):
        if noise is not None:
            raise noise
        return 0.94, NOISE_RESULT

    monkeypatch.setattr(model, "jitter", fake_jitter)
    return model.main()


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_jitter_is_printed_at_every_corner_with_the_reference_apart(monkeypatch, tmp_path, capsys, corner):
    assert run_main(monkeypatch, tmp_path, corner) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "jitter_rms_ps = 0.940" in lines
    assert "jitter_with_reference_ps = 0.950" in lines
    assert "dsm_linear_jitter_ps = 0.410" in lines and "dsm_kink_jitter_ps = 0.620" in lines
    assert any("estimate" in line for line in lines)
    shares = [line for line in lines if line.startswith("jitter_share_")]
    assert shares == ["jitter_share_dsm_pct = 70.0", "jitter_share_pump_pct = 10.0"]


def test_end_slope_failure_and_noise_failure_fail_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "ss_hot", failures=["band 5: off by 3%"]) == 1
    out = capsys.readouterr().out
    assert "Error: model bench: band 5: off by 3%" in out and "jitter_rms_ps = 0.940" in out
    assert run_main(monkeypatch, tmp_path, "ff_cold", noise=RuntimeError("no kicks")) == 1
    out = capsys.readouterr().out
    assert "Error: model bench: noise budget: no kicks" in out and "jitter_rms_ps" not in out
