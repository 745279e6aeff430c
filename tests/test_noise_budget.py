import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "noise"))
from model import noise_budget as budget  # noqa: E402
from model import noise_spice as spice  # noqa: E402
from model.noise_budget import NoiseError  # noqa: E402

CARRIER = 3.125e9
GRID = np.geomspace(1e3, 4e10, 61)


def flat(phases, value):
    return np.full((phases, len(GRID)), value)


# IMPULSE SENSITIVITY TO PHASE NOISE
def test_cosine_isf_with_white_noise_gives_half_its_square():
    amplitude, density = 4e11, 3e-12
    theta = np.arange(8) / 8
    offsets = np.array([1e6, 1e7])
    result = budget.ltv_phase_density(amplitude * np.cos(2 * np.pi * theta), flat(8, density), GRID, CARRIER, offsets)
    expected = amplitude**2 / 2 * density**2 / (2 * np.pi * offsets) ** 2
    assert result == pytest.approx(expected, rel=1e-9)


def test_sine_isf_gives_the_same_as_cosine():
    theta = np.arange(8) / 8
    offsets = np.array([1e6])
    cosine = budget.ltv_phase_density(np.cos(2 * np.pi * theta), flat(8, 1.0), GRID, CARRIER, offsets)
    sine = budget.ltv_phase_density(np.sin(2 * np.pi * theta), flat(8, 1.0), GRID, CARRIER, offsets)
    assert sine == pytest.approx(cosine, rel=1e-9)


def test_noise_that_flows_with_the_swing_adds_its_harmonics():
    # h = a cos, noise density a + a cos: h alpha = a/2 + a cos + a/2 cos 2 theta, so the rate is 7/8 a^2.
    theta = np.arange(8) / 8
    sensitivity = np.cos(2 * np.pi * theta)
    densities = np.outer(1 + np.cos(2 * np.pi * theta), np.ones(len(GRID)))
    offsets = np.array([1e6])
    result = budget.ltv_phase_density(sensitivity, densities, GRID, CARRIER, offsets)
    assert result == pytest.approx(7 / 8 / (2 * np.pi * offsets) ** 2, rel=1e-9)
    without_dc = budget.ltv_phase_density(sensitivity, densities, GRID, CARRIER, offsets, baseband=False)
    assert without_dc == pytest.approx(5 / 8 / (2 * np.pi * offsets) ** 2, rel=1e-9)


def test_flicker_converts_through_the_mean_only():
    theta = np.arange(8) / 8
    densities = np.outer(np.ones(8), 1e-12 * np.sqrt(1 + 1e6 / GRID))
    offsets = np.array([1e4])
    centred = budget.ltv_phase_density(np.cos(2 * np.pi * theta), densities, GRID, CARRIER, offsets)
    shifted = budget.ltv_phase_density(0.1 + np.cos(2 * np.pi * theta), densities, GRID, CARRIER, offsets)
    flicker = 0.1**2 * 1e-24 * (1 + 1e6 / 1e4)
    assert (shifted - centred) * (2 * np.pi * offsets) ** 2 == pytest.approx(flicker, rel=1e-3)


def test_densities_of_the_wrong_shape_fail():
    with pytest.raises(NoiseError):
        budget.ltv_phase_density(np.ones(8), flat(4, 1.0), GRID, CARRIER, np.array([1e6]))


# KICKS
def synthetic_kicks(sensitivity, period=320e-12, kicks=12, charge=20e-15):
    """Crossings of an oscillator with a slowly drifting period whose phase jumps by h(theta) q at each
    kick, the jump arriving over three cycles as the swing recovers."""
    starts = spice.kick_times(1 / period, kicks)
    count = int((starts[-1] - starts[0]) / period) + 40 + int(starts[0] / period)
    cycles = np.arange(count)
    times = cycles * period * (1 + 1e-6 * cycles / count) + 7e-12
    for index, start in enumerate(starts):
        sign = 1 if index % 2 == 0 else -1
        theta = ((start - 7e-12) / period + spice.KICK_RAMP / period + spice.KICK_FLAT / 2 / period) % 1
        delay = -sensitivity(theta) * sign * charge * period / (2 * math.pi)
        after = times > start
        ramp = np.clip((times - start) / (3 * period), 0, 1)
        times = times + delay * np.where(after, ramp, 0)
    return times, starts, period, charge


def test_kicks_recover_a_known_sensitivity():
    def known(theta):
        return 5e11 * np.cos(2 * np.pi * theta) + 1e11 * np.sin(4 * np.pi * theta)
    times, starts, period, charge = synthetic_kicks(known)
    jumps, phases = budget.kick_response(times, starts, period)
    centre = (spice.KICK_RAMP + spice.KICK_FLAT / 2) / period
    theta, sensitivity, asymmetry = budget.isf_points(jumps, phases, centre, charge, period)
    assert sensitivity == pytest.approx(known(theta), abs=0.01 * 5e11)
    assert asymmetry < 0.01
    coefficients = budget.fourier_fit(theta, sensitivity, 2)
    assert coefficients[1] == pytest.approx(5e11, rel=0.01)
    assert coefficients[4] == pytest.approx(1e11, rel=0.05)


def test_a_delay_is_a_phase_loss():
    times, starts, period, charge = synthetic_kicks(lambda theta: 5e11 + 0 * theta)
    jumps, phases = budget.kick_response(times, starts, period)
    _, sensitivity, _ = budget.isf_points(jumps, phases, 0.0, charge, period)
    assert np.all(sensitivity == pytest.approx(5e11, rel=0.01))


def test_too_few_crossings_fail():
    starts = spice.kick_times(3.125e9, 4)
    with pytest.raises(NoiseError):
        budget.kick_response(np.arange(5) * 320e-12, starts, 320e-12)


def test_kicks_out_of_pairs_fail():
    with pytest.raises(NoiseError):
        budget.isf_points(np.ones(5), np.zeros(5), 0.0, 1e-15, 320e-12)


# LOOP
def first_order_loop():
    """A filter that is R2 alone over the band: C2 huge, C1 and C3 tiny, R3 tiny."""
    return {"n": 31.25, "kvco": 80e6, "gain": 100e-6, "carrier": CARRIER,
            "filter": {"c1": 1e-20, "r2": 10e3, "c2": 1.0, "r3": 1e-3, "c3": 1e-20, "cvar": 0.0}}


def test_white_reference_through_a_first_order_loop():
    loop = first_order_loop()
    corner = loop["gain"] * loop["filter"]["r2"] * loop["kvco"] / (2 * math.pi * loop["n"])
    offsets = np.geomspace(1e3, 1e8, 301)
    white = 1e-15
    output = white * np.abs(budget.loop_transfers(offsets, loop)["reference"]) ** 2
    expected = loop["n"] ** 2 * white * corner * (math.atan(budget.HIGH / corner) - math.atan(budget.LOW / corner))
    assert budget.integrate(offsets, output) == pytest.approx(expected, rel=0.01)


def test_oscillator_noise_is_high_passed_and_pump_noise_low_passed():
    loop = first_order_loop()
    transfer = budget.loop_transfers(np.array([1e3, 1e9]), loop)
    assert abs(transfer["oscillator"][0]) < 0.01 and abs(transfer["oscillator"][1]) == pytest.approx(1, rel=0.01)
    assert abs(transfer["reference"][0]) == pytest.approx(loop["n"], rel=0.01)
    # pump current to output phase at low offsets: (1 / Kpd) N, with Kpd = gain / 2 pi
    assert abs(transfer["pump"][0]) == pytest.approx(2 * math.pi * loop["n"] / loop["gain"], rel=0.01)


def test_jitter_of_a_known_density():
    offsets = np.geomspace(1e3, 1e8, 101)
    density = np.full(len(offsets), 1e-12)
    expected = math.sqrt(1e-12 * (budget.HIGH - budget.LOW)) / (2 * math.pi * CARRIER) * 1e12
    assert budget.jitter_ps(offsets, density, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_integration_outside_the_grid_fails():
    with pytest.raises(NoiseError):
        budget.integrate(np.geomspace(1e5, 1e8, 10), np.ones(10))


def test_loop_without_filter_or_gain_fails():
    good = {"n": 31.25, "kvco_hz_per_v": 76e6, "gain_a": 92e-6,
            "filter": {"c1": 2e-12, "r2": 17e3, "c2": 120e-12, "r3": 6e3, "c3": 3e-12}}
    assert budget.check_loop(good)["gain"] == pytest.approx(92e-6)
    for broken in ({**good, "filter": None}, {**good, "n": float("nan")}, {**good, "kvco_hz_per_v": -1},
                   {key: value for key, value in good.items() if key != "gain_a"},
                   {**good, "filter": {**good["filter"], "r2": "17k"}}, "garbled"):
        with pytest.raises(NoiseError):
            budget.check_loop(broken)


def test_gain_per_radian_and_from_the_curve():
    base = {"n": 31.25, "kvco_hz_per_v": 76e6,
            "filter": {"c1": 2e-12, "r2": 17e3, "c2": 120e-12, "r3": 6e3, "c3": 3e-12}}
    assert budget.check_loop({**base, "pump_a_per_rad": 1e-5})["gain"] == pytest.approx(2 * math.pi * 1e-5)
    curve = [(-1e-9, -90e-15), (-0.5e-9, -45e-15), (0.5e-9, 45e-15), (1e-9, 90e-15)]
    assert budget.check_loop({**base, "charge_curve": curve})["gain"] == pytest.approx(90e-6)


# PICKING THE LARGEST
def test_largest_in_both_orders():
    assert budget.largest({"osc_pair": 2.0, "osc_clamp": 3.0}) == "osc_clamp"
    assert budget.largest({"osc_clamp": 3.0, "osc_pair": 2.0}) == "osc_clamp"
    assert budget.largest({"osc_clamp": 2.0, "osc_pair": 3.0}) == "osc_pair"
    assert budget.largest({"osc_pair": 3.0, "osc_clamp": 2.0}) == "osc_pair"


def test_largest_of_garbage_fails():
    with pytest.raises(NoiseError):
        budget.largest({})
    with pytest.raises(NoiseError):
        budget.largest({"osc_pair": float("nan"), "osc_clamp": 1.0})


def test_clamp_share_and_largest_in_both_orders():
    offsets = np.geomspace(1e3, 1e8, 51)
    for clamp, pair in ((3.0, 1.0), (1.0, 3.0)):
        spectra = {name: np.full(len(offsets), 0.0) for name in budget.OSCILLATOR_SOURCES}
        spectra["osc_clamp"] += clamp
        spectra["osc_pair"] += pair
        shares = budget.clamp_shares(spectra, offsets)
        assert shares["1mhz"] == pytest.approx(clamp / (clamp + pair))
        assert shares["largest_10mhz"] == ("osc_clamp" if clamp > pair else "osc_pair")


def test_combine_shares_sum_to_one():
    offsets = np.geomspace(1e3, 1e8, 51)
    sources, total = budget.combine({"a": np.full(51, 1e-14), "b": np.full(51, 3e-14)}, CARRIER, offsets)
    assert sources["b"]["share"] == pytest.approx(0.75)
    assert total ** 2 == pytest.approx(sources["a"]["jitter_ps"] ** 2 + sources["b"]["jitter_ps"] ** 2)


# DEVICES AND FILES
@pytest.mark.parametrize("device, source", [
    ("d.xvco.xd_pn.nsg13_lv_pmos", "osc_clamp"), ("n.xvco.xd_np.nsg13_lv_pmos", "osc_clamp"),
    ("q.xvco.xq_p.qnpn13g2", "osc_pair"), ("n.xvco.xr_ep.nr1", "osc_pair"),
    ("q.xvco.xq_rep.qnpn13g2", "osc_bias"), ("n.xbias.xr1.nr1", "osc_bias"), ("n.xvco.xr_bp.nr1", "osc_bias"),
    ("r.xcoil.r_half_p", "osc_tank_loss"), ("n.xvco.xv_p2.xm_var.nsg13_lv_pmos", "osc_tank_loss"),
    ("n.xvco.xm_sw3.nsg13_lv_nmos", "osc_switches"), ("n.xvco.xm_dn_p0.nsg13_lv_nmos", "osc_switches"),
    ("n.xdiv2.xmaster.xd_p.nsg13_lv_nmos", "osc_loads"), ("n.xout.xm_tail.nsg13_lv_nmos", "osc_loads"),
])
def test_devices_fall_in_their_sources(device, source):
    assert budget.group_of(device) == source


def test_an_unknown_device_fails():
    with pytest.raises(NoiseError):
        budget.group_of("n.xstray.xm1.nsg13_lv_nmos")


def test_raw_file_and_device_totals():
    vectors = spice.read_raw(CASES / "noise_frozen_raw.txt")
    frequencies, totals = spice.device_spectra(vectors)
    assert list(frequencies) == [1e3, 1e6]
    assert set(totals) == {"q.xvco.xq_p.qnpn13g2", "r.xcoil.r_half_p"}
    assert totals["r.xcoil.r_half_p"][1] == pytest.approx(5.2e-12)


def test_garbled_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        spice.read_raw(CASES / "noise_garbled_raw.txt")
    with pytest.raises(NoiseError):
        spice.read_raw(tmp_path / "missing.raw")


def test_corner_without_its_files_fails(tmp_path):
    with pytest.raises(NoiseError):
        budget.corner_from({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"})
    with pytest.raises(NoiseError):
        budget.corner_from({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(tmp_path / "h"),
                            "SIGNOFF_NETLIST": str(tmp_path / "n")})


# MODULATOR AND PUMP
def test_modulator_sequence_has_the_fraction(tmp_path):
    ratios, mean = budget.dsm_ratios(31.25, tmp_path, cycles=4096)
    assert mean == 15.625
    assert ratios.min() >= 12 and ratios.max() <= 20
    assert ratios.mean() == pytest.approx(15.625, abs=0.002)


def test_divider_errors_of_a_known_sequence_lose_a_frequency_offset():
    for mean in (15.5, 15.499):
        errors = budget.divider_phase_errors([16, 15] * 500, mean, 3.125e9)
        assert np.diff(errors)[::2] == pytest.approx(np.full(500, -0.5 * 640e-12), rel=1e-2)
        assert np.max(np.abs(errors)) == pytest.approx(0.25 * 640e-12, rel=1e-2)


def test_a_straight_curve_does_not_fold():
    curve = budget.check_curve([(-1e-9, -92e-15), (-0.2e-9, -18.4e-15), (0.3e-9, 27.6e-15), (1e-9, 92e-15)])
    errors = np.random.default_rng(1).normal(0, 0.3e-9, 4096)
    errors -= errors.mean()
    folded, offset = budget.folded_errors(errors, curve)
    assert folded == pytest.approx(errors, abs=1e-15)
    assert abs(offset) < 1e-15


def test_a_kinked_curve_folds_to_low_frequency():
    curve = budget.check_curve([(-1e-9, -80e-15), (-0.5e-9, -40e-15), (0.5e-9, 50e-15), (1e-9, 100e-15)])
    rng = np.random.default_rng(2)
    errors = np.diff(rng.normal(0, 0.3e-9, 2**16 + 1))
    folded, offset = budget.folded_errors(errors, curve)
    assert offset < 0
    _, straight = budget.sequence_density(errors, 1e8)
    _, bent = budget.sequence_density(folded, 1e8)
    assert bent[:20].mean() > 100 * straight[:20].mean()


def test_curves_that_do_not_rise_or_span_zero_fail():
    for broken in ([(-1e-9, 1e-15), (-0.5e-9, 0.0), (0.5e-9, -1e-15), (1e-9, -2e-15)],
                   [(0.1e-9, 1e-15), (0.5e-9, 2e-15), (0.7e-9, 3e-15), (1e-9, 4e-15)],
                   [(-1e-9, -1e-15), (1e-9, 1e-15)], "garbled", [(-1e-9, "x"), (0, 0), (1e-9, 1), (2e-9, 2)]):
        with pytest.raises(NoiseError):
            budget.check_curve(broken)


def test_density_of_white_noise():
    rng = np.random.default_rng(3)
    _, density = budget.sequence_density(rng.normal(0, 2.0, 2**17), 1e8)
    assert density.mean() == pytest.approx(2 * 4.0 / 1e8, rel=0.02)


def test_pump_white_noise_counts_with_its_duty_and_flicker_with_its_square():
    grid = np.geomspace(1e3, 1e10, 50)
    white = {"both": np.full(50, 2e-11), "up": np.full(50, 1e-11), "dn": np.full(50, 1e-11)}
    offsets = np.array([1e6])
    result = budget.pump_density(white, {"both": 0.04, "up": 0.02, "dn": 0.01}, grid, offsets)
    assert result == pytest.approx(0.04 * 4e-22 + 0.03 * 1e-22)
    flicker = {"both": 2e-11 * np.sqrt(1 + 1e7 / grid), "up": np.zeros(50), "dn": np.zeros(50)}
    result = budget.pump_density(flicker, {"both": 0.04, "up": 0.0, "dn": 0.0}, grid, offsets)
    assert result == pytest.approx(0.04 * 4e-22 * (1 + 1e7 / 50e6) + 0.04**2 * 4e-22 * (1e7 / 1e6 - 1e7 / 50e6), rel=0.01)


def test_duties_from_phase_errors():
    duties = budget.pump_duties([1e-9, -0.5e-9, 0.0, 0.5e-9], 400e-12, 1e8)
    assert duties == pytest.approx({"both": 0.04, "up": 0.0375, "dn": 0.0125})


def test_both_on_time_of_known_pulses():
    times = np.arange(0, 20e-9, 1e-12)
    up = np.where((times % 10e-9) < 0.5e-9, 1.2, 0.0)
    down = np.where(((times - 0.1e-9) % 10e-9) < 0.5e-9, 1.2, 0.0)
    assert budget.both_on_time(times, up, down, 0.6, 0.0, 20e-9, 10e-9) == pytest.approx(0.4e-9, rel=0.01)
    with pytest.raises(NoiseError):
        budget.both_on_time(times, up, 0 * down, 0.6, 0.0, 20e-9, 10e-9)


def test_reference_profile_meets_its_floor():
    single = budget.dbc(budget.reference_density(np.array([1e3, 1e6])))
    assert single[1] == pytest.approx(budget.REFERENCE_FLOOR_DBC, abs=0.01)
    assert single[0] == pytest.approx(10 * math.log10(1e-12 + 1e-15), abs=0.01)


# BENCH AND PLOT
def test_corner_filter_follows_the_passive_corner(tmp_path):
    import noise
    header = tmp_path / "header.spice"
    header.write_text(".lib x/cornerRES.lib res_wcs\n.lib x/cornerCAP.lib cap_bcs\n.temp 125\n")
    values = noise.corner_filter(header)
    assert values["r2"] == pytest.approx(19.5e3 * 1.1) and values["c2"] == pytest.approx(104.6e-12 * 0.9)
    header.write_text(".temp 125\n")
    with pytest.raises(noise.BenchError):
        noise.corner_filter(header)


def test_plot_script(tmp_path):
    png = tmp_path / "plot.png"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(CASES / "noise_result.json"), str(png)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 1000
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"corner": "tt"}))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(garbled), str(png)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_kink_curve_keeps_the_two_slopes():
    curve = budget.check_curve([(-1e-9, -80e-15), (-0.5e-9, -41e-15), (0.5e-9, 49e-15), (1e-9, 100e-15)])
    errors, charges = budget.kink_curve(curve)
    assert charges[-1] / errors[-1] == pytest.approx(charges[-2] / errors[-2])
    assert charges[0] / errors[0] == pytest.approx(charges[1] / errors[1])
    assert charges[-1] / errors[-1] > charges[0] / errors[0]


# DECKS
def test_kicks_come_in_pairs_spread_over_the_cycle():
    period = 1 / CARRIER
    times = spice.kick_times(CARRIER, 20)
    assert len(times) == 20
    spacing = np.diff(times)
    assert np.all(spacing > spice.KICK_SPACING * period - 1e-15)
    phases = np.array([(time - times[0]) / period % 1 for time in times[0::2]])
    assert phases == pytest.approx(np.arange(10) / 10, abs=1e-9)


def test_kick_source_carries_the_kick_charge():
    times = spice.kick_times(CARRIER, 4)
    line = spice.kick_source(times)
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    points = np.array(values).reshape(-1, 2)
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert abs(charge) < 1e-20
    first = points[(points[:, 0] <= times[0] + 10e-12)]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(spice.KICK_CHARGE, rel=1e-6)
    assert line.startswith("ikick tank_n tank_p")


def test_held_nodes_leave_out_supplies_tank_and_device_insides():
    cycle = {"time": 0, "v(vdd)": 0, "v(tank_p)": 0, "v(xcoil.mid_p)": 0, "v(xvco.base_p)": 0,
             "v(n.xvco.xq_p.qnpn13g2#bi)": 0, "i(vsup)": 0, "v(b3)": 0, "v(xdiv2.clk_p)": 0}
    assert spice.held_nodes(cycle) == ["xvco.base_p", "xdiv2.clk_p"]
    with pytest.raises(NoiseError):
        spice.held_nodes({"time": 0, "v(vdd)": 0})


def test_frozen_deck_holds_every_node_at_each_phase():
    points = [{"tank_p": 1.5, "tank_n": 0.9, "xvco.base_p": 0.8}, {"tank_p": 0.9, "tank_n": 1.5, "xvco.base_p": 0.7}]
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}
    deck = spice.frozen_deck(corner, 15, 0.67, points, ["xvco.base_p"])
    assert "vhold0 xvco.base_p hold0 dc 0.800000" in deck
    assert f"lhold0 hold0 0 {spice.HOLD_HENRY:g}" in deck
    assert "alter vhold0 dc = 0.700000" in deck and "alter vtank_p dc = 0.900000" in deck
    assert deck.count("write frozen") == 2


def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp -40\n")
    assert spice.corner_temperature(header) == pytest.approx(233.15)
    header.write_text(".option seed=1\n")
    with pytest.raises(NoiseError):
        spice.corner_temperature(header)


def test_a_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(NoiseError):
        spice.ngspice("broken", "broken deck\nr1 a 0 {undefined_value}\n.op\n.end\n", tmp_path)


def test_pump_deck_sets_each_on_state():
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}
    deck = spice.pump_deck(corner, 0.67)
    both = deck.split("write pump_both.raw")[0]
    assert "alter vup dc = 1.2000" in both and "alter vdn dc = 1.2000" in both and "alter vup_dmy dc = 0.0000" in both
    only_up = deck.split("write pump_both.raw")[1].split("write pump_up.raw")[0]
    assert "alter vup dc = 1.2000" in only_up and "alter vdn dc = 0.0000" in only_up and "alter vdn_dmy dc = 1.2000" in only_up
    assert "vhold cp_out 0 dc 0.670000" in deck


def test_filter_impedance_matches_the_ladder_formula():
    values = {"c1": 2e-12, "r2": 17e3, "c2": 120e-12, "r3": 6e3, "c3": 3e-12, "cvar": 0.7e-12}
    loop = {"n": 31.25, "kvco": 76e6, "gain": 92e-6, "carrier": CARRIER, "filter": values}
    frequencies = np.array([1e4, 1e6, 3e7])
    s = 2j * np.pi * frequencies
    c3 = values["c3"] + values["cvar"]
    input_impedance = 1 / (s * values["c1"] + 1 / (values["r2"] + 1 / (s * values["c2"])) + 1 / (values["r3"] + 1 / (s * c3)))
    expected = input_impedance / (1 + s * values["r3"] * c3)
    oscillator = 2 * np.pi * loop["kvco"] / s
    open_loop = loop["gain"] / (2 * np.pi) * expected * oscillator / loop["n"]
    transfer = budget.loop_transfers(frequencies, loop)
    assert transfer["pump"] == pytest.approx(expected * oscillator / (1 + open_loop), rel=1e-9)
    assert transfer["oscillator"] == pytest.approx(1 / (1 + open_loop), rel=1e-9)


def test_a_given_reset_time_skips_the_pfd_run(monkeypatch, tmp_path):
    runs = []

    def fake_ngspice(name, body, folder):
        runs.append(name)
        for state in spice.PUMP_STATES:
            (Path(folder) / f"pump_{state}.raw").write_text((CASES / "noise_frozen_raw.txt").read_text())
        return "", 2.0

    monkeypatch.setattr(spice, "ngspice", fake_ngspice)
    corner = {"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}
    spectra, grid, reset, seconds = budget.pump_spectra(corner, 0.67, tmp_path, 400e-12)
    assert runs == ["pump"] and reset == 400e-12 and seconds == 2.0
    assert set(spectra) == set(spice.PUMP_STATES) and list(grid) == [1e3, 1e6]
    with pytest.raises(NoiseError):
        budget.pump_spectra(corner, 0.67, tmp_path, -400e-12)
