import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_charge"))
import pump_charge  # noqa: E402

STEP = 5e-12
WIDTH = 1e-9


def waveform(lead_gain, lag_gain, offset=0.0, tail=0.0, stop_cycles=None):
    """Probe current for the bench's schedule: each step's charge as a 1 ns pulse 2 ns after its
    reference edge, a share of it again one cycle later, and a constant leak of offset per cycle."""
    errors = pump_charge.schedule()
    charges = np.zeros(len(errors))
    for cycle, error in enumerate(errors):
        charge = (lead_gain if error > 0 else lag_gain) * error
        charges[cycle] += charge
        if cycle + 1 < len(errors):
            charges[cycle + 1] += tail * charge
    cycles = len(errors) if stop_cycles is None else stop_cycles
    times = np.arange(0, pump_charge.START + pump_charge.PERIOD * cycles, STEP)
    current = np.full_like(times, offset / pump_charge.PERIOD)
    for cycle, charge in enumerate(charges):
        start = pump_charge.START + pump_charge.PERIOD * cycle + 2e-9
        current[(times >= start - STEP / 2) & (times < start + WIDTH - STEP / 2)] += charge / WIDTH
    return times, current, errors


def figures(*args, **kwargs):
    times, current, errors = waveform(*args, **kwargs)
    charges = pump_charge.cycle_charges(times, current, len(errors))
    offset, curve = pump_charge.charge_curve(charges, errors)
    return offset, curve, pump_charge.curve_figures(curve)


def test_linear_pump_reads_its_gain_and_offset():
    offset, curve, found = figures(92e-6, 92e-6, offset=-0.5e-15, tail=0.1)
    assert offset == pytest.approx(-0.5e-15, abs=0.02e-15)
    assert found["gain_ua"] == pytest.approx(92 * 1.1, rel=2e-3)
    assert abs(found["kink_pct"]) < 0.2
    assert found["nonlinearity_pct"] < 0.2
    assert dict(curve)[1.5e-9] == pytest.approx(1.1 * 92e-6 * 1.5e-9, rel=2e-3)


def test_kink_follows_the_larger_slope_in_both_orders():
    assert figures(100e-6, 90e-6)[2]["kink_pct"] == pytest.approx(100 * 10 / 95, rel=0.02)
    assert figures(90e-6, 100e-6)[2]["kink_pct"] == pytest.approx(-100 * 10 / 95, rel=0.02)


def test_a_bent_curve_reads_as_nonlinear():
    times, current, errors = waveform(92e-6, 92e-6)
    charges = pump_charge.cycle_charges(times, current, len(errors))
    charges = charges + 20e-6 * np.abs(np.asarray(errors)) ** 2 / 1e-9
    _, curve = pump_charge.charge_curve(charges, errors)
    assert pump_charge.curve_figures(curve)["nonlinearity_pct"] > 5


def test_falling_charge_fails():
    with pytest.raises(pump_charge.BenchError):
        figures(-92e-6, -92e-6)


def test_truncated_waveform_fails():
    times, current, errors = waveform(92e-6, 92e-6, stop_cycles=20)
    with pytest.raises(pump_charge.BenchError):
        pump_charge.cycle_charges(times, current, len(errors))


def test_backwards_time_fails():
    times, current, errors = waveform(92e-6, 92e-6)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(pump_charge.BenchError):
        pump_charge.cycle_charges(times, current, len(errors))


def test_schedule_and_charges_must_match():
    times, current, errors = waveform(92e-6, 92e-6)
    charges = pump_charge.cycle_charges(times, current, len(errors))
    with pytest.raises(pump_charge.BenchError):
        pump_charge.charge_curve(charges[:-3], errors)
