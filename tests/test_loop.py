import sys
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
