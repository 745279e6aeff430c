import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_dead_zone"))
import pump_dead_zone  # noqa: E402
from loop import BenchError  # noqa: E402

WIDTHS = np.array(pump_dead_zone.WIDTHS)


def crossings(times, levels):
    """Times at which the levels pass 0.5, by linear interpolation."""
    found = []
    for index in np.nonzero(np.diff(np.sign(levels - 0.5)))[0]:
        fraction = (0.5 - levels[index]) / (levels[index + 1] - levels[index])
        found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return np.array(found)


def test_main_switch_is_on_for_the_width_and_its_dummy_off_for_the_width_less_twice_the_overlap():
    times, waves = pump_dead_zone.gate_waves(200e-12, 50e-12, "up")
    on = crossings(times, waves["up"])
    off = crossings(times, waves["up_dmy"])
    assert np.diff(on)[0] == pytest.approx(200e-12)
    assert np.diff(off)[0] == pytest.approx(200e-12 - 2 * pump_dead_zone.OVERLAP)
    assert off[0] - on[0] == pytest.approx(pump_dead_zone.OVERLAP)
    assert np.allclose(waves["up"] + waves["up_n"], 1)
    assert np.allclose(waves["up_dmy"] + waves["up_dmy_n"], 1)
    assert np.all(waves["dn"] == 0) and np.all(waves["dn_dmy"] == 1)


def test_a_pulse_shorter_than_twice_the_overlap_leaves_the_dummy_on():
    times, waves = pump_dead_zone.gate_waves(70e-12, 50e-12, "dn")
    assert np.all(waves["dn_dmy"] == 1)
    assert 0 < waves["dn"].max() <= 1


def test_every_source_rises_in_time():
    for edge in pump_dead_zone.EDGES:
        for points in pump_dead_zone.sources(edge).values():
            moments = [float(point.split()[0]) for point in points]
            assert np.all(np.diff(moments) > 0)


def test_ideal_pump_reads_its_current_and_the_width_where_it_becomes_linear():
    charges = 100e-6 * np.maximum(WIDTHS - 40e-12, 0)
    charges[WIDTHS < 110e-12] -= 1e-15
    slope, zone = pump_dead_zone.dead_zone(WIDTHS, charges)
    assert slope == pytest.approx(100e-6)
    assert zone == pytest.approx(110e-12)


def test_curved_widest_pulses_fail():
    charges = 100e-6 * WIDTHS + 1e-4 * (WIDTHS - 250e-12) ** 2 / 1e-12
    with pytest.raises(BenchError, match="widest"):
        pump_dead_zone.dead_zone(WIDTHS, charges)


def test_slot_charge_takes_the_quiet_slot_away():
    slots = len(pump_dead_zone.schedule())
    times = np.linspace(0, slots * pump_dead_zone.SLOT, 20001)
    current = np.full_like(times, 2e-9)
    charges = pump_dead_zone.slot_charges(times, current)
    assert len(charges) == slots - 1
    assert np.allclose(charges, 0, atol=1e-21)


def test_short_run_fails():
    times = np.linspace(0, pump_dead_zone.SLOT, 11)
    with pytest.raises(BenchError, match="stopped"):
        pump_dead_zone.slot_charges(times, np.zeros_like(times))
