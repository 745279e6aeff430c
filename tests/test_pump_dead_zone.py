import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_dead_zone"))
import pump_dead_zone  # noqa: E402
from loop import BenchError  # noqa: E402

WIDTHS = np.array(pump_dead_zone.WIDTHS)
SLOTS = len(pump_dead_zone.schedule())


def points(side):
    text = pump_dead_zone.source(side)[4:-1].split()
    return np.array([float(moment) for moment in text[0::2]])


def square(times, pulses, edge=30e-12):
    """1.2 V pulses of (start, width) at mid-rail, with linear edges."""
    wave = np.zeros_like(times)
    for start, width in pulses:
        rising = np.clip((times - start) / edge + 0.5, 0, 1)
        falling = np.clip((start + width - times) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(rising, falling))
    return 1.2 * wave


def test_every_source_rises_in_time_and_each_side_gets_every_width():
    for side in ("up", "dn"):
        moments = points(side)
        assert np.all(np.diff(moments) > 0)
    assert sum(1 for slot in pump_dead_zone.schedule() if slot and slot[0] == "up") == len(WIDTHS)


def test_short_input_pulse_keeps_its_mid_rail_width():
    text = pump_dead_zone.source("up")
    first = pump_dead_zone.SLOT + pump_dead_zone.SLOT / 2 - WIDTHS[0] / 2
    assert f"{first - pump_dead_zone.EDGE / 2:.10e} 0" in text
    assert f"{first + WIDTHS[0] + pump_dead_zone.EDGE / 2:.10e} 0" in text


def test_slot_widths_read_each_pulse_and_zero_for_a_swallowed_one():
    times = np.linspace(0, SLOTS * pump_dead_zone.SLOT, 400001)
    pulses = [(index * pump_dead_zone.SLOT + 3e-9, 100e-12 + index * 1e-12) for index in range(2, SLOTS)]
    widths = pump_dead_zone.slot_widths(times, square(times, pulses), 0.6)
    assert widths[0] == 0
    assert np.allclose(widths[1:] * 1e12, [100 + index for index in range(2, SLOTS)], atol=0.05)


def test_a_gate_that_crosses_four_times_in_a_slot_fails():
    times = np.linspace(0, SLOTS * pump_dead_zone.SLOT, 400001)
    pulses = [(pump_dead_zone.SLOT + 2e-9, 100e-12), (pump_dead_zone.SLOT + 4e-9, 100e-12)]
    with pytest.raises(BenchError, match="4 times"):
        pump_dead_zone.slot_widths(times, square(times, pulses), 0.6)


def test_ideal_pump_reads_its_current_and_the_width_where_it_becomes_linear():
    widths = WIDTHS + 40e-12
    charges = 100e-6 * (widths - 40e-12)
    charges[widths < 110e-12] -= 1e-15
    slope, zone = pump_dead_zone.dead_zone(widths[::-1], charges[::-1])
    assert slope == pytest.approx(100e-6)
    assert zone == pytest.approx(120e-12)


def test_curved_widest_pulses_fail():
    charges = 100e-6 * WIDTHS + 1e-4 * (WIDTHS - 250e-12) ** 2 / 1e-12
    with pytest.raises(BenchError, match="widest"):
        pump_dead_zone.dead_zone(WIDTHS, charges)


def test_slot_charge_takes_the_quiet_slot_away():
    times = np.linspace(0, SLOTS * pump_dead_zone.SLOT, 20001)
    charges = pump_dead_zone.slot_charges(times, np.full_like(times, 2e-9))
    assert len(charges) == SLOTS - 1
    assert np.allclose(charges, 0, atol=1e-21)


def test_short_run_fails():
    times = np.linspace(0, pump_dead_zone.SLOT, 11)
    with pytest.raises(BenchError, match="stopped"):
        pump_dead_zone.slot_charges(times, np.zeros_like(times))


def test_qb_source_is_the_input_pulse_turned_over():
    plain, turned = (pump_dead_zone.source("dn", inverted) for inverted in (False, True))
    plain_words, turned_words = plain[4:-1].split(), turned[4:-1].split()
    assert plain_words[0::2] == turned_words[0::2]
    assert turned_words[1] == "{vdd}" and plain_words[1] == "0"
    assert "{0.2500*vdd}" in turned and "{0.7500*vdd}" in plain


def test_every_generator_input_is_driven_by_the_flop_output_inverter():
    lines = pump_dead_zone.deck({"name": "tt", "vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}).splitlines()
    for tag, _ in pump_dead_zone.cases(1.2):
        for side in ("up", "dn"):
            net = f"q_{side}{tag}"
            drivers = [line.split()[0] for line in lines if line.split()[1:2] == [net]]
            assert sorted(drivers) == sorted([f"xn_out_{side}{tag}", f"xp_out_{side}{tag}", f"xw_q_{side}{tag}",
                                              f"xgen_{side}{tag}"])
            assert not any(line.startswith("v") and f" {net} " in line for line in lines)
