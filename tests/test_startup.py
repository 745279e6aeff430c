import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "startup"))
import startup  # noqa: E402
from loop import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
ON = 500e-6
VDD = 1.2


def wave(name):
    return startup.load_wave(CASES / f"startup_{name}.txt")


def test_known_run_reads_both_start_times_and_the_off_current():
    found = startup.figures(wave("known"), ON, VDD)
    assert found["startup_supply_ns"] == pytest.approx(140.0, abs=0.01)
    assert found["startup_enable_ns"] == pytest.approx(189.93, abs=0.01)
    assert found["startup_off_current_ua"] == pytest.approx(1.0, rel=1e-6)
    assert found["startup_off_current_pct"] == pytest.approx(0.2, rel=1e-6)
    assert found["startup_vctrl_fall_v"] == pytest.approx(0.6, abs=1e-3)
    assert found["startup_vctrl_rise_v"] == pytest.approx(0.05, abs=1e-3)
    assert found["startup_supply_peak_pct"] == pytest.approx(100.0)
    assert found["startup_enable_peak_pct"] == pytest.approx(100.0)


def test_the_level_follows_the_operating_point_not_the_end_of_the_run():
    # The run ends at 500 uA, which is under 90% of a 600 uA operating point.
    with pytest.raises(BenchError, match="under"):
        startup.figures(wave("known"), 600e-6, VDD)


def test_time_counts_from_the_last_rise_after_a_dip():
    found = startup.figures(wave("dip"), ON, VDD)
    assert found["startup_supply_ns"] == pytest.approx(637.5, abs=0.01)


def test_a_dip_at_the_end_of_the_window_fails():
    with pytest.raises(BenchError, match="ends the window"):
        startup.figures(wave("late_dip"), ON, VDD)


def test_a_current_that_never_reaches_the_level_fails():
    with pytest.raises(BenchError, match="under"):
        startup.figures(wave("never"), ON, VDD)


def test_a_missing_column_fails():
    with pytest.raises(BenchError, match="columns"):
        wave("missing_column")


def test_a_nan_fails():
    with pytest.raises(BenchError, match="not finite"):
        wave("nan")


@pytest.mark.parametrize("on", [0.0, -1e-6, math.nan])
def test_an_operating_point_without_current_fails(on):
    with pytest.raises(BenchError, match="operating-point"):
        startup.figures(wave("known"), on, VDD)


def test_a_rise_too_close_to_the_window_end_is_not_taken_as_settled():
    times = np.linspace(0, 1e-6, 101)
    current = np.where(times < 0.5e-6, 0.0, ON)
    with pytest.raises(BenchError, match="not shown to stay"):
        startup.settle_time(times, current, 0.9 * ON, 0.0, 1e-6, hold=0.6e-6)


def test_a_current_above_the_level_throughout_reads_zero():
    times = np.linspace(0, 2e-6, 201)
    assert startup.settle_time(times, np.full_like(times, ON), 0.9 * ON, 0.2e-6, 2e-6) == 0.0


def test_crossing_interpolates_and_fails_without_one():
    times = np.array([0.0, 1.0, 2.0])
    assert startup.crossing(times, np.array([0.0, 1.0, 2.0]), 1.5) == pytest.approx(1.5)
    assert startup.crossing(times, np.array([2.0, 1.0, 0.0]), 0.5, rising=False) == pytest.approx(1.5)
    with pytest.raises(BenchError, match="no rising crossing"):
        startup.crossing(times, np.array([0.0, 1.0, 2.0]), 3.0)


def test_deck_holds_the_operating_point_before_the_transient():
    text = startup.deck({"name": "tt", "header": "h.spice", "netlist": "n.spice"})
    assert text.index("\nop\n") < text.index("\ntran ")
    assert "vsup vdd 0 dc {vdd} pwl(0 0 1.0000e-06 {vdd})" in text
    assert "xcp 0 vdd 0 vdd vdd 0 vdd 0 vdd vdd 0 iref_cp vpreset cp_out vdd_cp 0 chargepump" in text
