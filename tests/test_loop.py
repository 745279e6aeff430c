import functools
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "loop"))
import loop  # noqa: E402

STEP = 5e-12
LEVEL = 0.6


def square(times, edges, width=2e-9):
    """1.2 V pulses of the given width starting at each edge, with 20 ps ramps."""
    wave = np.zeros_like(times)
    for edge in edges:
        wave = np.maximum(wave, np.clip((times - edge) / 20e-12, 0, 1) * np.clip((edge + width - times) / 20e-12, 0, 1))
    return 1.2 * wave


def case(lead=100e-12, slope=1.0, dropped=(), extra=()):
    times = np.arange(0, 130e-9, STEP)
    ref = 12e-9 + 10e-9 * np.arange(12)
    div = [edge + lead for index, edge in enumerate(ref) if index not in dropped] + list(extra)
    charge = 0.6 + slope * 1e-3 * times / 100e-9
    return loop.ten_cycle_figures(times, square(times, div), square(times, ref), charge, LEVEL, enable=8e-9)


def test_locked_count_and_lead():
    found = case()
    assert found["count_error"] == 0
    assert found["lead_ps"] == pytest.approx(100, abs=1)
    assert found["step_mv"] == pytest.approx(1.0, rel=0.02)


def test_lagging_reference_reads_negative():
    found = case(lead=-150e-12, slope=-1.0)
    assert found["lead_ps"] == pytest.approx(-150, abs=1)
    assert found["step_mv"] < 0


def test_missing_and_extra_div_edges_are_counted():
    assert case(dropped=(4,))["count_error"] == -1
    assert case(extra=(47e-9,))["count_error"] == 1


def test_too_few_reference_edges_fail():
    times = np.arange(0, 60e-9, STEP)
    ref = 12e-9 + 10e-9 * np.arange(4)
    with pytest.raises(loop.BenchError):
        loop.ten_cycle_figures(times, square(times, ref), square(times, ref), np.zeros_like(times), LEVEL, 8e-9)


def test_measured_reads_the_last_value_and_rejects_garbage():
    assert loop.measured("isup = -1.0e-3\nisup = -2.5e-3\n", "isup") == -2.5e-3
    with pytest.raises(loop.BenchError):
        loop.measured("isup = failed\n", "isup")
    with pytest.raises(loop.BenchError):
        loop.measured("nothing here\n", "isup")


# EXPECTED C2 STEP
CASES = Path(__file__).parent / "cases"
C1, R2, C2 = 2e-12, 17e3, 120e-12


def two_capacitors():
    return [("c", "in", "0", C1), ("r", "in", "n2", R2), ("c", "n2", "0", C2)]


def step_response(current, elapsed):
    """C2 voltage of C1 || (R2 + C2) for a current step from rest."""
    total, tau = C1 + C2, R2 * C1 * C2 / (C1 + C2)
    elapsed = max(elapsed, 0.0)
    return current / total * (elapsed - tau * (1 - np.exp(-elapsed / tau)))


def test_one_pulse_into_one_capacitor():
    step = loop.network_step([("c", "in", "0", 1e-12)], [(10e-9, 10.1e-9, 100e-6)], 0, 50e-9, "in")
    assert step == pytest.approx(10e-3, rel=1e-9)


def test_one_pulse_into_c1_and_r2_c2_matches_the_closed_form():
    for stop in (10.2e-9, 12e-9, 40e-9, 2e-6):
        expected = step_response(100e-6, stop - 10e-9) - step_response(100e-6, stop - 10.5e-9)
        found = loop.network_step(two_capacitors(), [(10e-9, 10.5e-9, 100e-6)], 5e-9, stop, "n2")
        assert found == pytest.approx(expected, rel=1e-6)
    # long after the pulse the charge has shared out over C1 and C2
    assert loop.network_step(two_capacitors(), [(10e-9, 10.5e-9, 100e-6)], 5e-9, 2e-6, "n2") == pytest.approx(
        50e-15 / (C1 + C2), rel=1e-6)


def test_a_pulse_still_running_at_the_stop_counts_up_to_the_stop():
    found = loop.network_step([("c", "in", "0", 1e-12)], [(10e-9, 12e-9, 100e-6)], 0, 11e-9, "in")
    assert found == pytest.approx(0.1, rel=1e-9)


def test_leads_of_both_signs_make_pulses_of_both_signs():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = ref + np.array([300e-12, -200e-12, 50e-12])
    pulses = loop.cycle_pulses(ref, div, 100e-6)
    assert pulses[0] == pytest.approx((10e-9, 10.3e-9, 100e-6))
    assert pulses[1] == pytest.approx((19.8e-9, 20e-9, -100e-6))
    assert pulses[2] == pytest.approx((30e-9, 30.05e-9, 100e-6))
    step = loop.network_step([("c", "in", "0", 1e-12)], pulses, 5e-9, 40e-9, "in")
    assert step == pytest.approx(100e-6 * 150e-12 / 1e-12, rel=1e-9)
    # the same leads in either order, against the closed form shortly after the last pulse
    for leads in ([300e-12, -200e-12, 50e-12], [-200e-12, 50e-12, 300e-12]):
        pulses = loop.cycle_pulses(ref, ref + np.array(leads), 100e-6)
        expected = sum(step_response(current, 31e-9 - begin) - step_response(current, 31e-9 - end)
                       for begin, end, current in pulses)
        assert loop.network_step(two_capacitors(), pulses, 5e-9, 31e-9, "n2") == pytest.approx(expected, rel=1e-6)


def test_garbled_filter_input_fails():
    with pytest.raises(loop.BenchError):
        loop.cycle_pulses([10e-9, 20e-9], [10.1e-9], 100e-6)
    with pytest.raises(loop.BenchError):
        loop.cycle_pulses([10e-9, np.nan], [10.1e-9, 20.1e-9], 100e-6)
    with pytest.raises(loop.BenchError):
        loop.network_step(two_capacitors(), [(1e-9, 2e-9, 100e-6)], 5e-9, 30e-9, "n2")
    with pytest.raises(loop.BenchError):
        loop.network_step([("c", "in", "0", -1e-12)], [(10e-9, 11e-9, 100e-6)], 0, 30e-9, "in")
    with pytest.raises(loop.BenchError):
        loop.network_step([("c", "in", "0", 1e-12), ("r", "in", "n2", 1e3)], [(10e-9, 11e-9, 1e-6)], 0, 30e-9, "n2")
    with pytest.raises(loop.BenchError):
        loop.network_step(two_capacitors(), [(10e-9, 11e-9, 100e-6)], 0, 30e-9, "vctrl")


def test_filter_elements_are_read_from_the_netlist():
    text = (CASES / "loop_filter.spice").read_text()
    elements = loop.filter_elements(text, text)
    kinds = [(kind, a, b) for kind, a, b, _ in elements]
    assert kinds == [("c", "in", "0"), ("r", "in", "n2"), ("c", "n2", "0"), ("r", "in", "out"), ("c", "out", "0"),
                     ("c", "n2", "0"), ("c", "in", "0"), ("c", "out", "0")]
    assert elements[1][3] == "xr2 {a} {b} 0 rppd w=1u l=65.9u"


def test_garbled_filter_netlist_fails():
    text = (CASES / "loop_filter_garbled.spice").read_text()
    with pytest.raises(loop.BenchError):
        loop.filter_elements(text, (CASES / "loop_filter.spice").read_text())
    with pytest.raises(loop.BenchError):
        loop.filter_elements("* nothing\n", "* nothing\n")


def test_vctrl_load_from_the_charge_through_r3():
    times = np.arange(0, 120e-9, 1e-12)
    vctrl = 0.6 + 2e-3 * times / 100e-9
    network = [("c", "in", "0", 2e-12), ("r", "in", "out", 6e3), ("c", "out", "0", 3e-12)]
    # a 1.2 pF load beyond C3 draws (3 + 1.2) pF x 20 mV/us through R3
    cp_out = vctrl + 6e3 * 4.2e-12 * 2e-3 / 100e-9
    assert loop.vctrl_load(times, cp_out, vctrl, network, 10e-9, 110e-9) == pytest.approx(1.2e-12, rel=1e-3)
    with pytest.raises(loop.BenchError):
        loop.vctrl_load(times, cp_out, vctrl, network, 10e-9, 119.9e-9)
    with pytest.raises(loop.BenchError):
        loop.vctrl_load(times, vctrl, np.full_like(times, 0.6), network, 10e-9, 110e-9)


# ONE RUN FROM THE IDLE STRETCH
def test_idle_estimate_waits_for_the_nearest_div_edge():
    ref = 15.1e-9 + 10e-9 * np.arange(5)
    div = np.array([23.3e-9, 32.9e-9, 42.5e-9, 53.4e-9])
    offset, needed = loop.idle_estimate(div, ref, 15e-9, 55.5e-9)
    assert offset is None and needed == pytest.approx(56.8e-9, abs=0.05e-9)
    offset, _ = loop.idle_estimate(div, ref, 15e-9, 57e-9)
    assert offset == pytest.approx(np.mean([-2.2e-9, -2.6e-9, -1.7e-9]), abs=1e-13)
    # a later div edge nearer to the last reference edge is taken
    offset, _ = loop.idle_estimate(np.append(div, 56.0e-9), ref, 15e-9, 57e-9)
    assert offset == pytest.approx(np.mean([-2.2e-9, -2.6e-9, 0.9e-9]), abs=1e-13)


def test_idle_estimate_fails_without_edges():
    with pytest.raises(loop.BenchError):
        loop.idle_estimate(np.array([]), 15.1e-9 + 10e-9 * np.arange(5), 15e-9, 60e-9)
    with pytest.raises(loop.BenchError):
        loop.idle_estimate(np.array([20e-9, 30e-9]), np.array([15.1e-9]), 15e-9, 75e-9)


@pytest.mark.parametrize("shift", [-5.05e-9, -4.8e-9, -2.23e-9, -0.1e-9, 0.0, 1.0e-9, 3.7e-9, 4.85e-9])
def test_switch_plan_keeps_one_edge_of_each_kind_a_cycle(shift):
    old, now = 15e-9, 56.8e-9
    steps, enable = loop.switch_plan(now, old, old + shift)
    delay = old
    for moment, moved in steps:
        assert moment > now
        assert loop.pulse_level(moment, delay) == loop.pulse_level(moment, moved) is not None
        assert abs((moved - delay + 5e-9) % 10e-9 - 5e-9) <= loop.MAX_SHIFT
        delay, now = moved, moment
    assert (delay - old - shift) % 10e-9 == pytest.approx(0, abs=1e-15) or \
        (delay - old - shift) % 10e-9 == pytest.approx(10e-9, abs=1e-15)
    assert (enable - delay - 5e-9) % 10e-9 == pytest.approx(0, abs=1e-15) or \
        (enable - delay - 5e-9) % 10e-9 == pytest.approx(10e-9, abs=1e-15)
    assert now + loop.SWITCH_MARGIN <= enable < now + loop.SWITCH_MARGIN + 10e-9
    assert len(steps) == (1 if abs(shift) <= loop.MAX_SHIFT else 2)


# PRESET FROM FEWER RUNS
@pytest.mark.parametrize("offset", [-0.04, 0.06])
def test_quick_preset_finds_the_band_and_vctrl(monkeypatch, offset):
    """Tank frequency falling with the band code and rising 80 MHz/V with vctrl, the target offset V from vmid."""
    def synthetic(band, volts):
        return 1 / np.sqrt(loop.TARGET**-2 * (1 + 0.02 * (band - 15))) + 80e6 * (volts - 0.6 - offset)

    calls = []

    def oscillator(corner, points, folder, name):
        calls.append(name)
        return [synthetic(band, volts) for band, volts in points]

    monkeypatch.setattr(loop, "oscillator", oscillator)
    band, vctrl, kvco, points = loop.quick_preset({"vdd": 1.2}, None)
    assert band == 15
    assert vctrl == pytest.approx(0.6 + offset, abs=loop.PRESET_TOLERANCE)
    assert kvco == pytest.approx(80e6, rel=1e-3)
    assert calls[0] == "ends" and calls.count("window") == 1


def test_quick_preset_fails_when_the_window_misses_the_target(monkeypatch):
    monkeypatch.setattr(loop, "oscillator", lambda corner, points, folder, name: [
        1 / np.sqrt(loop.TARGET**-2 * (1 + 0.02 * (band - 15))) + 80e6 * (volts - 0.8) for band, volts in points])
    with pytest.raises(loop.BenchError):
        loop.quick_preset({"vdd": 1.2}, None)


def test_oscillator_deck_alters_the_sources_of_each_point_under_klu(monkeypatch, tmp_path):
    decks = []

    def fake_ngspice(name, body, folder):
        decks.append((name, body))
        return "".join(f"f{index} = {3.0e9 + 1e6 * index:.10e}\n" for index in range(2)), 1.0

    monkeypatch.setattr(loop, "ngspice_klu", fake_ngspice)
    assert loop.oscillator(CORNER, [(0, 0.6), (21, 0.675)], tmp_path, "ends") == pytest.approx([3.0e9, 3.001e9])
    [(name, body)] = decks
    assert name == "ends" and ".option klu" in body.splitlines()
    control = body.split(".control")[1]
    assert "reset" not in control and "alterparam" not in control
    points = control.split("\ntran ")
    assert "alter vforce dc=0.600000" in points[0]
    assert "alter vforce dc=0.675000" in points[1]
    # band 21 is 10101
    assert [line for line in points[1].splitlines() if line.startswith("alter vb")] == [
        "alter vb0 dc=1.2000", "alter vb1 dc=0.0000", "alter vb2 dc=1.2000", "alter vb3 dc=0.0000",
        "alter vb4 dc=1.2000"]
    assert control.count(" 14n 0 ") == 2
    assert "meas tran first1 when v(tank_p)=v(tank_n) rise=15" in control
    assert "meas tran last1 when v(tank_p)=v(tank_n) rise=35" in control
    assert "let f1 = 20/(last1 - first1)" in control


def test_oscillator_without_a_frequency_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "ngspice_klu", lambda name, body, folder: ("f0 = 3.1e9\n", 1.0))
    with pytest.raises(loop.BenchError):
        loop.oscillator(CORNER, [(0, 0.6), (31, 0.6)], tmp_path, "ends")


def test_charge_left_on_c1_at_the_start_moves_onto_c2():
    tau = R2 * C1 * C2 / (C1 + C2)
    for stop in (20e-9, 100e-9, 1e-6):
        found = loop.network_step(two_capacitors(), [], 0, stop, "n2", {"in": 1e-3, "n2": 0.0})
        assert found == pytest.approx(1e-3 * C1 / (C1 + C2) * (1 - np.exp(-stop / tau)), rel=1e-6)
    with pytest.raises(loop.BenchError):
        loop.network_step(two_capacitors(), [], 0, 20e-9, "n2", {"vctrl": 1e-3})


def test_idle_state_is_taken_against_n2_before_the_window():
    times = np.arange(0, 60e-9, 1e-12)
    ripple = 8e-3 * np.sin(2 * np.pi * 3.125e9 * times)
    state = loop.idle_state(times, {"in": 0.6762 + ripple, "out": 0.6765 - ripple, "n2": np.full_like(times, 0.675)},
                            57.77e-9)
    assert state["in"] == pytest.approx(1.2e-3, abs=0.05e-3)
    assert state["out"] == pytest.approx(1.5e-3, abs=0.05e-3)
    assert state["n2"] == 0
    with pytest.raises(loop.BenchError):
        loop.idle_state(times, {"n2": times}, 2e-9)


# TEN-CYCLE SIGN
# modulator-like leads with a mean of 100 ps
LEADS = 1e-12 * np.array([100, 900, -800, 400, -300, 700, -600, 200, -100, 500])
# a fixed scatter of about 0.3 fC rms on each cycle's charge, against 10 to 90 fC of pump charge
SCATTER = 1e-15 * np.array([0.3, -0.4, 0.1, 0.5, -0.2, -0.3, 0.4, -0.1, 0.2, -0.5])


def regression(charges, leads=LEADS):
    return loop.pump_regression(leads, np.asarray(charges) + SCATTER[:len(leads)])


def test_perfect_pump_reads_its_gain_and_the_right_sign():
    found = regression(loop.ICP * LEADS)
    assert found["slope_ua"] == pytest.approx(100, abs=0.5)
    assert found["slope_ratio"] == pytest.approx(1, abs=0.005)
    assert found["intercept_ps"] == pytest.approx(0, abs=0.5)
    assert found["cycles"] == 10
    assert found["right_sign"] == 1


def test_lagging_reference_with_a_perfect_pump_reads_the_right_sign():
    found = regression(loop.ICP * (LEADS - 200e-12), LEADS - 200e-12)
    assert found["slope_ratio"] == pytest.approx(1, abs=0.005)
    assert found["right_sign"] == 1


@pytest.mark.parametrize("charges", [
    np.zeros(10),                                 # dead pump
    np.full(10, loop.ICP * 10e-9),                # up stuck on: a whole period of charge each cycle
    np.full(10, -loop.ICP * 10e-9),               # down stuck on
    2 * loop.ICP * LEADS,                         # twice the gain
    0.3 * loop.ICP * LEADS,
    -loop.ICP * LEADS,                            # the wrong sign
])
def test_pump_that_does_not_follow_the_lead_at_its_gain_reads_0(charges):
    assert regression(charges)["right_sign"] == 0


@pytest.mark.parametrize("ratio", [0.6, 0.85, 1.2, 1.4])
def test_pump_within_half_and_one_and_a_half_of_its_gain_reads_1(ratio):
    found = regression(ratio * loop.ICP * LEADS)
    assert found["slope_ratio"] == pytest.approx(ratio, abs=0.005)
    assert found["right_sign"] == 1


@pytest.mark.parametrize("zero", [10e-12, -10e-12])
def test_zero_off_by_10_ps_goes_into_the_intercept(zero):
    found = regression(loop.ICP * (LEADS + zero))
    assert found["right_sign"] == 1
    assert found["intercept_ps"] == pytest.approx(zero * 1e12, abs=0.5)
    assert found["slope_ratio"] == pytest.approx(1, abs=0.005)


def test_a_sum_bound_is_not_what_decides():
    """Leads whose sum is a third of the 100 ps error's, and leads that sum to twice it, read the same."""
    for leads in (LEADS - 67e-12, LEADS + 100e-12):
        assert regression(loop.ICP * leads, leads)["right_sign"] == 1
        assert regression(np.zeros(10), leads)["right_sign"] == 0


@pytest.mark.parametrize("leads, charges", [
    (LEADS, np.where(np.arange(10) == 3, np.nan, loop.ICP * LEADS)),
    (np.where(np.arange(10) == 3, np.inf, LEADS), loop.ICP * LEADS),
    (LEADS[:7], loop.ICP * LEADS[:7]),            # too few cycles
    (LEADS[:9], loop.ICP * LEADS),                # cycles that do not pair up
    (np.full(10, 100e-12), np.full(10, loop.ICP * 100e-12)),  # leads that do not spread
    (100e-12 + 0.05 * LEADS, loop.ICP * (100e-12 + 0.05 * LEADS)),
])
def test_regression_that_cannot_run_fails(leads, charges):
    with pytest.raises(loop.BenchError):
        loop.pump_regression(leads, charges)


@pytest.mark.parametrize("charges", [
    loop.ICP * 10e-9 - loop.ICP * np.maximum(-LEADS, 0),   # up stuck on, down still pulsing on lags
    loop.ICP * np.maximum(LEADS, 0),                       # down dead
])
def test_pump_with_one_side_only_fails(charges):
    """Half the leads at the gain and half at none give a slope near half the gain, with a scatter that keeps
    it from being decided either way."""
    with pytest.raises(loop.BenchError):
        regression(charges)


@pytest.mark.parametrize("ratio", [0.5, 1.5, 1.52])
def test_slope_on_a_bound_within_its_scatter_fails(ratio):
    scatter = 20 * SCATTER
    with pytest.raises(loop.BenchError):
        loop.pump_regression(LEADS, ratio * loop.ICP * LEADS + scatter)
    # the same scatter away from the bounds decides
    assert loop.pump_regression(LEADS, loop.ICP * LEADS + scatter)["right_sign"] == 1


def test_charges_of_the_ten_cycles_at_tt():
    """Each cycle's lead and pump charge from the loop bench's ten cycles at tt (schematic), and the same cycles
    with the pump's part of each charge taken out, doubled, or replaced by up held on."""
    leads, charges = np.loadtxt(CASES / "loop_ten_cycle_charges_tt.csv", delimiter=",", skiprows=1, unpack=True)
    found = loop.pump_regression(leads, charges)
    assert found["slope_ua"] == pytest.approx(78.12, abs=0.01)
    assert found["slope_error_ua"] == pytest.approx(0.63, abs=0.01)
    assert found["intercept_ps"] == pytest.approx(17.2, abs=0.05)
    assert found["right_sign"] == 1
    rest = charges - found["slope_ua"] * 1e-6 * leads
    assert loop.pump_regression(leads, rest)["right_sign"] == 0
    assert loop.pump_regression(leads, rest + loop.ICP * 10e-9)["right_sign"] == 0
    assert loop.pump_regression(leads, charges + found["slope_ua"] * 1e-6 * leads)["right_sign"] == 0


def test_charge_held_by_the_network_counts_grounded_capacitors_only():
    times = np.arange(0, 50e-9, 1e-12)
    ripple = 8e-3 * np.sin(2 * np.pi * 3.125e9 * times)
    network = [("c", "in", "0", 2e-12), ("r", "in", "n2", 17e3), ("c", "n2", "0", 120e-12), ("c", "in", "n2", 1e-12),
               ("c", "0", "out", 3e-12)]
    voltages = {"in": 0.6 + 1e-3 * times / 50e-9 + ripple, "n2": np.full_like(times, 0.6), "out": 0.7 - ripple}
    held = loop.network_charge(times, voltages, network, [10e-9, 40e-9])
    assert held[0] == pytest.approx(2e-12 * 0.6002 + 120e-12 * 0.6 + 3e-12 * 0.7, rel=1e-5)
    assert held[1] - held[0] == pytest.approx(2e-12 * 0.6e-3, rel=0.02)
    with pytest.raises(loop.BenchError):
        loop.network_charge(times, {"in": voltages["in"], "n2": voltages["n2"]}, network, [10e-9])
    with pytest.raises(loop.BenchError):
        loop.network_charge(times, voltages, network, [10e-9, 49.8e-9])
    with pytest.raises(loop.BenchError):
        loop.network_charge(times, voltages, network + [("c", "n2", "0", np.nan)], [10e-9])


def test_quiet_points_lie_between_the_reference_edges():
    ref = 12.05e-9 + 10e-9 * np.arange(10)
    points = loop.quiet_points(ref)
    assert len(points) == 11
    assert points[0] == pytest.approx(7.05e-9) and points[-1] == pytest.approx(107.05e-9)
    assert np.diff(points) == pytest.approx(np.full(10, 10e-9))


# TEN CYCLES FROM SYNTHETIC WAVEFORMS
FILTER = [("c", "in", "0", C1), ("r", "in", "n2", R2), ("c", "n2", "0", C2), ("r", "in", "out", 6e3),
          ("c", "out", "0", 3e-12)]
VARACTOR = 0.5e-12
ENABLE = 8e-9
REF_EDGES = 2e-9 + 10e-9 * np.arange(12)


def edge_wave(times, edges):
    """1.2 V pulses 2 ns wide, their rising ramps 40 ps long and centred on the edges."""
    wave = np.zeros_like(times)
    for edge in edges:
        rising = np.clip((times - edge) / 40e-12 + 0.5, 0, 1)
        wave = np.maximum(wave, rising * np.clip((edge + 2e-9 - times) / 40e-12, 0, 1))
    return 1.2 * wave


def div_edges(sign):
    compared = (REF_EDGES > ENABLE) & (np.cumsum(REF_EDGES > ENABLE) <= 10)
    div = REF_EDGES + sign * 100e-12
    div[compared] = REF_EDGES[compared] + sign * LEADS
    return div, compared


def wave_times(div):
    """A 200 ps grid, with 10 ps about every reference and div edge."""
    fine = [np.arange(min(ref, edge) - 100e-12, max(ref, edge) + 100e-12, 10e-12) for ref, edge in zip(REF_EDGES, div)]
    return np.unique(np.round(np.concatenate([np.arange(0, 112e-9, 200e-12), *fine]), 16))


def node_voltages(times, pulses, initial=None, start=0.0):
    loaded = FILTER + [("c", "out", "0", VARACTOR)]
    return {node: np.array([(initial or {}).get(node, 0.0) + loop.network_step(loaded, pulses, start, time, node,
                                                                               initial) for time in times])
            for node in ("n2", "in", "out")}


@functools.lru_cache
def responses(sign, zero=0.0):
    """Times, div and ref, the filter's idle settling from cp_out and vctrl 1.2 mV above C2 40 ns before the
    waveform begins, its response to an ideal pump that takes each lead as longer by zero, and its response to the up
    current held on from the first quiet point, all from network_step."""
    div, compared = div_edges(sign)
    times = wave_times(div)
    settling = node_voltages(times, [], {"in": 1.2e-3, "out": 1.2e-3, "n2": 0.0}, -40e-9)
    pump = node_voltages(times, loop.cycle_pulses(REF_EDGES[compared], div[compared] + zero, loop.ICP))
    stuck = node_voltages(times, [(REF_EDGES[compared][0] - 5e-9, times[-1], loop.ICP)])
    return times, edge_wave(times, div), edge_wave(times, REF_EDGES), settling, pump, stuck


def ten_cycle_log(monkeypatch, capsys, pump=1.0, settling=1.0, sign=1, zero=0.0, stuck=0.0):
    """ten_cycles() on a wave of settling, pump times the ideal pump and stuck times the up current held on, with
    flip-flop clocks 30 ps after ref and 33 ps after div, and its printed figures."""
    times, div, ref, idle, pumped, held = responses(sign, zero)
    nodes = {node: 0.675 + settling * idle[node] + pump * pumped[node] + stuck * held[node] for node in idle}
    div_times = div_edges(sign)[0]
    clocks = [edge_wave(times, REF_EDGES + 30e-12), edge_wave(times, div_times + 33e-12)]
    wave = np.column_stack([times, div, ref, nodes["n2"], nodes["in"], nodes["out"], *clocks])
    monkeypatch.setattr(loop, "filter_network", lambda corner, folder: list(FILTER))
    monkeypatch.setattr(loop, "ten_cycle_run",
                        lambda corner, band, vctrl, folder, saved: (12.77e-9, ENABLE, "isup = -1.37e-2\n", 60.0, wave))
    loop.ten_cycles(CORNER, 15, 0.675, None)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def test_working_pump_reads_the_right_sign_and_its_gain(monkeypatch, capsys):
    figures = ten_cycle_log(monkeypatch, capsys)
    assert figures["ten_cycle_count_error"] == 0
    assert figures["ten_cycle_lead_ps"] == pytest.approx(100, abs=0.5)
    assert figures["ten_cycle_vctrl_load_pf"] == pytest.approx(VARACTOR * 1e12, rel=0.02)
    assert figures["ten_cycle_gain_ratio"] == pytest.approx(1, abs=0.02)
    assert figures["ten_cycle_pump_slope_ua"] == pytest.approx(100, rel=0.01)
    assert figures["ten_cycle_pump_slope_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["ten_cycle_pump_intercept_ps"] == pytest.approx(0, abs=1)
    assert figures["ten_cycle_pump_cycles"] == 10
    assert figures["ten_cycle_right_sign"] == 1
    assert figures["ten_cycle_flop_skew_ps"] == pytest.approx(3, abs=0.05)
    assert figures["ten_cycle_flop_skew_min_ps"] == pytest.approx(3, abs=0.05)
    assert figures["ten_cycle_flop_skew_max_ps"] == pytest.approx(3, abs=0.05)


def test_lagging_reference_with_a_working_pump_reads_the_right_sign(monkeypatch, capsys):
    figures = ten_cycle_log(monkeypatch, capsys, sign=-1)
    assert figures["ten_cycle_lead_ps"] == pytest.approx(-100, abs=0.5)
    assert figures["ten_cycle_c2_step_mv"] < 0
    assert figures["ten_cycle_pump_slope_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["ten_cycle_right_sign"] == 1


def test_idle_settling_alone_is_no_pump_charge(monkeypatch, capsys):
    figures = ten_cycle_log(monkeypatch, capsys, settling=5.0)
    assert figures["ten_cycle_pump_slope_ratio"] == pytest.approx(1, abs=0.01)
    assert figures["ten_cycle_pump_intercept_ps"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("pump, settling, stuck", [
    (0.0, 1.0, 0.0),     # dead pump: settling alone, which still moves C2 with the lead's sign
    (0.0, 5.0, 0.0),
    (0.1, 1.0, 0.0),     # a tenth of the pump current
    (0.0, 1.0, 1.0),     # up stuck on
    (0.0, 5.0, 1.0),
    (2.0, 1.0, 0.0),     # twice the gain
    (-1.0, 1.0, 0.0),    # the wrong sign
])
def test_dead_stuck_or_wrong_pump_reads_0(monkeypatch, capsys, pump, settling, stuck):
    figures = ten_cycle_log(monkeypatch, capsys, pump=pump, settling=settling, stuck=stuck)
    assert figures["ten_cycle_right_sign"] == 0
    if pump >= 0:
        # the whole C2 step still follows the lead, which is what the earlier sign took for a pump
        assert figures["ten_cycle_c2_step_mv"] > 0
    if not stuck:
        assert figures["ten_cycle_pump_slope_ratio"] == pytest.approx(pump, abs=0.01)


@pytest.mark.parametrize("zero", [10e-12, -10e-12])
def test_pump_whose_zero_sits_10_ps_off_reads_1(monkeypatch, capsys, zero):
    figures = ten_cycle_log(monkeypatch, capsys, zero=zero)
    assert figures["ten_cycle_right_sign"] == 1
    assert figures["ten_cycle_pump_intercept_ps"] == pytest.approx(zero * 1e12, abs=1)
    assert figures["ten_cycle_pump_slope_ratio"] == pytest.approx(1, abs=0.01)


def test_failed_filter_response_prints_no_sign(monkeypatch, capsys):
    with pytest.raises(loop.BenchError):
        ten_cycle_log(monkeypatch, capsys, pump=0.0, settling=0.0)
    out = capsys.readouterr().out
    assert "ten_cycle_right_sign" not in out and "ten_cycle_pump_slope_ua" not in out


# SETTLING DECK
CORNER = {"name": "tt", "vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}
CLOCK_MODELS = ([0.6, 0.675, 0.7], [3.119e9, 3.125e9, 3.127e9])


def closed(clock_models=None):
    load = None if clock_models is None else 0.68e-12
    return loop.closed_deck(CORNER, 15, 0.675, 12.77e-9, "0", 62e-9, ["v(div)"], clock_models, load).splitlines()


def test_behavioural_mmd_reads_the_modulator_without_bridges_or_buffers():
    lines = closed(CLOCK_MODELS)
    assert "xmmd div2_d r4_d r3_d r2_d r1_d r0_d div_d mmd_model" in lines
    assert "adsm [dsm_rst_n_d dsm_clk_d] [r4_d r3_d r2_d r1_d r0_d] dsm_word" in lines
    assert not any(line.startswith(("aword", "xword", "xw_word")) for line in lines)
    assert sum(line.startswith(("xref_buffer", "xdiv_buffer")) for line in lines) == 2


def test_transistor_mmd_still_takes_the_word_through_kit_buffers():
    lines = closed()
    assert sum(line.startswith("xword") and line.endswith("sg13g2_buf_1") for line in lines) == 5
    assert sum(line.startswith("aword ") for line in lines) == 1
    assert sum(line.startswith("xword") for line in loop.stepped_deck(CORNER, 15, 0.675, ["v(div)"]).splitlines()) == 5


# NGSPICE RUNS
def fake_ngspice(folder, script):
    """An ngspice on PATH that runs the given Python instead of the deck."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!{sys.executable}\n{script}\n")
    tool.chmod(0o755)
    return tool.parent


def test_a_run_counts_its_own_cpu_and_not_a_run_that_ends_beside_it(monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path, "import time\ntime.sleep(1.0)\nprint('done')")
    monkeypatch.setenv("PATH", f"{tools}:{loop.os.environ['PATH']}")
    busy = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"
    beside = threading.Thread(target=subprocess.run, args=([sys.executable, "-c", busy],))
    beside.start()
    text, seconds = loop.ngspice("idle", "* deck\n", tmp_path)
    beside.join()
    assert "done" in text
    assert seconds < 0.2


def test_a_run_that_prints_an_error_or_exits_non_zero_fails(monkeypatch, tmp_path):
    tools = fake_ngspice(tmp_path, "import sys\nprint('Error: no such vector')\nsys.exit(0)")
    monkeypatch.setenv("PATH", f"{tools}:{loop.os.environ['PATH']}")
    with pytest.raises(loop.BenchError):
        loop.ngspice("broken", "* deck\n", tmp_path)
    (tools / "ngspice").write_text(f"#!{sys.executable}\nimport sys\nsys.exit(3)\n")
    with pytest.raises(loop.BenchError, match="exit 3"):
        loop.ngspice("broken", "* deck\n", tmp_path)
