import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "transfer"))
import transfer  # noqa: E402
from loop_response import closed_loop  # noqa: E402
from measure import BenchError  # noqa: E402

FILTER = {"c1": 1.744e-12, "r2": 19.5e3, "c2": 104.6e-12, "r3": 6.88e3, "c3": 2.615e-12, "cvar": 0.7e-12}
DELAY = 5e-9


# REFERENCE
def test_reference_deviation_starts_at_zero_and_reaches_both_tones():
    assert transfer.deviation([-1e-6, 0.0]) == pytest.approx([0.0, 0.0])
    late = transfer.RAMP + np.linspace(0, 4e-6, 4001)
    expected = sum(transfer.AMPLITUDE * np.sin(2 * np.pi * tone * late) for tone in transfer.TONES)
    assert transfer.deviation(late) == pytest.approx(expected, abs=1e-18)
    assert 0 < abs(transfer.deviation(transfer.RAMP / 2)) < abs(sum(transfer.AMPLITUDE * np.sin(
        2 * np.pi * tone * transfer.RAMP / 2) for tone in transfer.TONES)) + 1e-18


def test_reference_edges_alternate_and_move_only_after_the_start():
    times = transfer.reference_times(3e-9, 100e-9, 2e-6)
    nominal = 3e-9 + 5e-9 * np.arange(len(times))
    assert np.all(np.diff(times) > 4e-9)
    assert times[nominal <= 100e-9] == pytest.approx(nominal[nominal <= 100e-9], abs=1e-18)
    assert np.max(np.abs(times - nominal)) > 0.9 * len(transfer.TONES) * transfer.AMPLITUDE * 0.5


# TONE FIT
@pytest.mark.parametrize("first, second", [(0.8 - 0.3j, 0.5 + 0.4j), (0.5 + 0.4j, 0.8 - 0.3j)])
def test_tone_amplitudes_of_a_known_signal_beside_a_drift(first, second):
    times = np.arange(1e-6, 5e-6, 1e-9)
    elapsed = times - 0.2e-6
    values = 3e-12 + 2e-6 * (times - 1e-6) - 1e-1 * (times - 1e-6) ** 2
    for amplitude, tone in zip((first, second), transfer.TONES):
        values = values + 1e-10 * (amplitude.real * np.sin(2 * np.pi * tone * elapsed)
                                   + amplitude.imag * np.cos(2 * np.pi * tone * elapsed))
    found, residual = transfer.tone_amplitudes(times, values, 0.2e-6)
    assert found[0] == pytest.approx(1e-10 * first, abs=1e-14)
    assert found[1] == pytest.approx(1e-10 * second, abs=1e-14)
    assert residual < 1e-14


def test_a_delayed_tone_reads_a_lagging_phase():
    times = np.arange(1e-6, 5e-6, 1e-9)
    tone = transfer.TONES[0]
    lag = 0.1 / tone
    found, _ = transfer.tone_amplitudes(times, np.sin(2 * np.pi * tone * (times - lag)), 0.0)
    assert math.degrees(math.atan2(found[0].imag, found[0].real)) == pytest.approx(-36.0, abs=1e-3)


# DIV EDGE FROM VCTRL
def test_a_faster_oscillator_brings_the_div_edge_earlier():
    target = transfer.TARGET
    models = ([0.5, 0.7], [target - 10e6, target + 10e6])
    times = np.linspace(0, 2e-6, 20001)
    control = np.where(times < 1e-6, 0.6, 0.61)
    grid, delay = transfer.div_deviation(times, control, models, 0.5e-6, 1.5e-6)
    expected = -np.where(grid < 1e-6, 0.0, 1e6 / target * (grid - 1e-6))
    assert delay == pytest.approx(expected, abs=2e-14)
    assert delay[-1] == pytest.approx(-0.5e-6 * 1e6 / target, rel=1e-3)


def test_vctrl_outside_the_table_or_a_short_run_fails():
    models = ([0.5, 0.7], [3.19e9, 3.21e9])
    times = np.linspace(0, 2e-6, 2001)
    with pytest.raises(BenchError):
        transfer.div_deviation(times, np.full_like(times, 0.75), models, 0.5e-6, 1.5e-6)
    with pytest.raises(BenchError):
        transfer.div_deviation(times, np.full_like(times, 0.6), models, 0.5e-6, 2.5e-6)


# LINEAR LOOP FIT
@pytest.mark.parametrize("gain", [60e-6, 120e-6])
def test_fitted_gain_recovers_the_loop_it_was_made_from(gain):
    responses = list(closed_loop(transfer.TONES, gain, 85e6, 32.0, FILTER, DELAY))
    found, misfit = transfer.fitted_gain(responses, 85e6, 32.0, FILTER, DELAY)
    assert found == pytest.approx(gain, rel=1e-4)
    assert misfit < 1e-4


def test_a_response_that_no_gain_reproduces_reads_a_large_misfit():
    responses = list(closed_loop(transfer.TONES, 100e-6, 85e6, 32.0, FILTER, DELAY))
    responses[1] = responses[1].conjugate()
    _, misfit = transfer.fitted_gain(responses, 85e6, 32.0, FILTER, DELAY)
    assert misfit > transfer.FIT_LIMIT


def test_a_gain_outside_the_search_fails():
    responses = list(closed_loop(transfer.TONES, 5e-3, 85e6, 32.0, FILTER, DELAY))
    with pytest.raises(BenchError):
        transfer.fitted_gain(responses, 85e6, 32.0, FILTER, DELAY)


# LOCK TABLE
def fake_band(slope, offset=0.0):
    def oscillator(corner, points, folder, name):
        return [transfer.TARGET + slope * (vctrl - 0.58 - offset) for _, vctrl in points], 1.0
    return oscillator


def test_lock_table_finds_the_target_and_the_slope_about_it(monkeypatch, tmp_path):
    monkeypatch.setattr(transfer.settle.model, "oscillator", fake_band(80e6))
    (volts, hertz), lock, kvco = transfer.lock_table({"vdd": 1.2}, 12, 0.6, tmp_path)
    assert volts == pytest.approx([0.6 + offset for offset in transfer.TABLE_OFFSETS])
    assert lock == pytest.approx(0.58)
    assert kvco == pytest.approx(80e6)


def test_a_falling_band_or_a_target_out_of_reach_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(transfer.settle.model, "oscillator", fake_band(-80e6))
    with pytest.raises(BenchError):
        transfer.lock_table({"vdd": 1.2}, 12, 0.6, tmp_path)
    monkeypatch.setattr(transfer.settle.model, "oscillator", fake_band(80e6, offset=0.2))
    with pytest.raises(BenchError):
        transfer.lock_table({"vdd": 1.2}, 12, 0.6, tmp_path)
    monkeypatch.setattr(transfer.settle.model, "oscillator", fake_band(80e6, offset=0.08))
    with pytest.raises(BenchError):
        transfer.lock_table({"vdd": 1.2}, 12, 0.6, tmp_path)


# CASES
def test_each_case_names_its_figures_but_the_judged_ones():
    output = "kvco_lock_mhz_per_v = 75.2\nbandwidth_mhz = 1.15\nnote: KLU failed\npeaking_db = 1.1\n"
    assert transfer.relabel(output, "n32") == ["kvco_lock_mhz_per_v_n32 = 75.2", "bandwidth_mhz = 1.15",
                                               "n32: note: KLU failed", "peaking_db = 1.1"]
    assert transfer.relabel("Error: transfer bench: no lock", "n31p25") == ["n31p25: Error: transfer bench: no lock"]
