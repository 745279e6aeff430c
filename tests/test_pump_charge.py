import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "pump_charge"))
import pump_charge  # noqa: E402
from measure import read_wave, window_charges  # noqa: E402

STEP = 5e-12
WIDTH = 1e-9


def waveform(lead_gain, lag_gain, offset=0.0, tail=0.0, stop_cycles=None, steps=pump_charge.STEPS, late=None):
    """Probe current for a schedule: each step's charge as a 1 ns pulse 2 ns after its reference edge,
    a share of it again one cycle later, and a constant leak of offset per cycle. late maps a sign
    (+1 leading, -1 lagging) to a (delay in cycles, share) of the charge that arrives that late."""
    errors, starts = pump_charge.schedule(steps)
    charges = np.zeros(len(errors))
    for cycle, error in enumerate(errors):
        charge = (lead_gain if error > 0 else lag_gain) * error
        charges[cycle] += charge
        if cycle + 1 < len(errors):
            charges[cycle + 1] += tail * charge
        delay, share = (late or {}).get(np.sign(error), (0, 0.0))
        if cycle + delay < len(errors):
            charges[cycle + delay] += share * charge
    cycles = len(errors) if stop_cycles is None else stop_cycles
    times = np.arange(0, pump_charge.START + pump_charge.PERIOD * cycles, STEP)
    current = np.full_like(times, offset / pump_charge.PERIOD)
    for cycle, charge in enumerate(charges):
        start = pump_charge.START + pump_charge.PERIOD * cycle + 2e-9
        current[(times >= start - STEP / 2) & (times < start + WIDTH - STEP / 2)] += charge / WIDTH
    return times, current, errors, starts


def figures(*args, **kwargs):
    times, current, errors, starts = waveform(*args, **kwargs)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    offset, curve = pump_charge.charge_curve(charges, errors, starts)
    return offset, curve, pump_charge.curve_figures(curve)


def fine_charges(**kwargs):
    times, current, errors, starts = waveform(92e-6, 92e-6, steps=pump_charge.fine_steps(), **kwargs)
    return window_charges(times, current, pump_charge.cycle_bounds(len(errors))), errors, starts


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
    times, current, errors, starts = waveform(92e-6, 92e-6)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    charges = charges + 20e-6 * np.abs(np.asarray(errors)) ** 2 / 1e-9
    _, curve = pump_charge.charge_curve(charges, errors, starts)
    assert pump_charge.curve_figures(curve)["nonlinearity_pct"] > 5


def test_falling_charge_fails():
    with pytest.raises(pump_charge.BenchError):
        figures(-92e-6, -92e-6)


def test_truncated_waveform_fails():
    times, current, errors, _ = waveform(92e-6, 92e-6, stop_cycles=20)
    with pytest.raises(pump_charge.BenchError):
        window_charges(times, current, pump_charge.cycle_bounds(len(errors)))


def test_backwards_time_fails():
    times, current, errors, _ = waveform(92e-6, 92e-6)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(pump_charge.BenchError):
        window_charges(times, current, pump_charge.cycle_bounds(len(errors)))


def test_schedule_and_charges_must_match():
    times, current, errors, starts = waveform(92e-6, 92e-6)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    with pytest.raises(pump_charge.BenchError):
        pump_charge.charge_curve(charges[:-3], errors, starts)


def test_steps_closer_than_the_spacing_fail():
    times, current, errors, starts = waveform(92e-6, 92e-6)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    with pytest.raises(pump_charge.BenchError):
        pump_charge.charge_curve(charges, errors, [starts[0], starts[0] + 2, *starts[2:]])


# FINE STEP LIST
def test_fine_list_holds_every_50_ps_point_once():
    steps = pump_charge.fine_steps()
    assert len(steps) == 61
    assert sorted(round(step / 50e-12) for step in steps) == list(range(-30, 31))
    errors, starts = pump_charge.schedule(steps)
    assert len(errors) == pump_charge.QUIET + 61 * pump_charge.SPACING
    assert [errors[start] for start in starts] == list(steps)


def test_fine_curve_reads_the_line_and_the_zero_point():
    charges, errors, starts = fine_charges(offset=0.3e-15, tail=0.1)
    offset, curve = pump_charge.charge_curve(charges, errors, starts)
    found = pump_charge.curve_figures(curve)
    assert offset == pytest.approx(0.3e-15, abs=0.02e-15)
    assert len(curve) == 61
    assert dict(curve)[0.0] == pytest.approx(0, abs=0.05e-15)
    assert dict(curve)[-1.45e-9] == pytest.approx(-1.1 * 92e-6 * 1.45e-9, rel=2e-3)
    assert found["gain_ua"] == pytest.approx(92 * 1.1, rel=2e-3)
    assert abs(found["zero_step_fc"]) < 0.05


def test_deck_keeps_the_divider_skew_at_the_end_of_the_fine_run():
    errors, _ = pump_charge.schedule(pump_charge.fine_steps())
    corner = {"name": "tt", "header": "h.spice", "netlist": "n.spice"}
    text = pump_charge.deck(corner, 0.6, errors)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vref ", "vdiv "))}
    ref, div = ([float(value) for value in sources[name].split("pwl(")[1].split()[2::8]] for name in ("vref", "vdiv"))
    assert len(ref) == len(div) == len(errors)
    assert div[-1] - ref[-1] - errors[-1] == pytest.approx(pump_charge.DIV_SKEW, abs=0.01e-12)
    assert div[-6] - ref[-6] - errors[-6] == pytest.approx(pump_charge.DIV_SKEW, abs=0.01e-12)


def test_zero_step_follows_its_sign():
    errors = np.arange(-30, 31) * 50e-12
    for step in (2e-15, -2e-15):
        curve = list(zip(errors, 92e-6 * errors + np.sign(errors) * step / 2))
        assert pump_charge.curve_figures(curve)["zero_step_fc"] == pytest.approx(step * 1e15, rel=1e-6)


def test_tail_share_reads_late_charge_and_picks_the_worse_side_in_both_orders():
    charges, errors, _ = fine_charges(tail=0.1)
    assert abs(pump_charge.tail_share(charges, errors)) < 0.05
    charges, errors, _ = fine_charges(late={1: (7, 0.05), -1: (8, 0.02)})
    assert pump_charge.tail_share(charges, errors) == pytest.approx(5, rel=0.02)
    charges, errors, _ = fine_charges(late={1: (8, 0.02), -1: (7, 0.05)})
    assert pump_charge.tail_share(charges, errors) == pytest.approx(5, rel=0.02)
    charges, errors, _ = fine_charges(late={1: (7, -0.05), -1: (8, 0.02)})
    assert pump_charge.tail_share(charges, errors) == pytest.approx(-5, rel=0.02)


def test_tail_share_fails_where_the_schedule_cannot_resolve_it():
    times, current, errors, _ = waveform(92e-6, 92e-6)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    with pytest.raises(pump_charge.BenchError):
        pump_charge.tail_share(charges, errors)


def test_garbled_charges_fail():
    charges, errors, starts = fine_charges()
    with pytest.raises(pump_charge.BenchError):
        pump_charge.charge_curve(charges[:100], errors, starts)
    with pytest.raises(pump_charge.BenchError):
        pump_charge.tail_share(charges[:-1], errors)


def test_full_curve_restores_charge_that_arrives_after_the_window():
    late = {1: (7, 0.03), -1: (9, 0.03)}
    charges, errors, starts = fine_charges(offset=0.3e-15, tail=0.1, late=late)
    offset, curve = pump_charge.full_curve(charges, errors, starts)
    full = dict(curve)
    assert offset == pytest.approx(0.3e-15, abs=0.02e-15)
    assert full[1.5e-9] == pytest.approx(1.13 * 92e-6 * 1.5e-9, rel=2e-3)
    assert full[-1.5e-9] == pytest.approx(-1.13 * 92e-6 * 1.5e-9, rel=2e-3)
    assert full[0.05e-9] == pytest.approx(1.13 * 92e-6 * 0.05e-9, rel=0.02)
    assert pump_charge.curve_figures(curve)["nonlinearity_pct"] < 0.05
    _, window = pump_charge.charge_curve(charges, errors, starts)
    assert pump_charge.curve_figures(window)["nonlinearity_pct"] > 0.5


def test_order_split_sees_the_leak_and_the_full_curve_removes_it_in_both_orders():
    steps = pump_charge.fine_steps()
    for late in ({1: (7, 0.04)}, {-1: (7, 0.04)}):
        charges, errors, starts = fine_charges(late=late)
        _, window = pump_charge.charge_curve(charges, errors, starts)
        _, full = pump_charge.full_curve(charges, errors, starts)
        assert abs(pump_charge.order_split(window, steps)) > 0.5e-15
        assert abs(pump_charge.order_split(full, steps)) < 0.02e-15


def test_order_split_reads_a_known_leak():
    steps = pump_charge.fine_steps()
    errors = np.array(steps)
    charges = 92e-6 * errors
    for index in range(2, len(steps)):
        same = np.sign(errors[index]) == np.sign(errors[index - 1])
        charges[index] += np.sign(errors[index]) * (1e-15 if same else -1e-15)
    assert pump_charge.order_split(list(zip(steps, charges)), steps) == pytest.approx(2e-15, rel=0.05)


def test_full_curve_and_order_split_fail_on_the_short_list_or_a_missing_step():
    times, current, errors, starts = waveform(92e-6, 92e-6)
    charges = window_charges(times, current, pump_charge.cycle_bounds(len(errors)))
    with pytest.raises(pump_charge.BenchError):
        pump_charge.full_curve(charges, errors, starts)
    charges, errors, starts = fine_charges()
    _, curve = pump_charge.charge_curve(charges, errors, starts)
    with pytest.raises(pump_charge.BenchError):
        pump_charge.order_split(curve[:-1], pump_charge.fine_steps())


# RUN FILES
def test_deck_saves_the_probes_after_the_current():
    errors, _ = pump_charge.schedule()
    corner = {"name": "tt", "header": "h.spice", "netlist": "n.spice"}
    lines = pump_charge.deck(corner, 0.6, errors, ("v(up)", "v(dn)")).splitlines()
    assert "wrdata charge.txt i(vcharge) v(up) v(dn)" in lines
    assert "wrdata charge.txt i(vcharge)" in pump_charge.deck(corner, 0.6, errors).splitlines()



def test_deck_leaves_the_replica_output_free():
    errors, _ = pump_charge.schedule()
    corner = {"name": "tt", "header": "h.spice", "netlist": "n.spice"}
    conditions = [line for line in pump_charge.deck(corner, 0.6, errors).splitlines() if line.startswith(".ic")]
    assert len(conditions) == 1
    assert "v(vctrl)=0.6000" in conditions[0] and "dmy" not in conditions[0]

def test_wave_with_the_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "charge.txt", np.column_stack([np.arange(5.0), np.ones(5), np.zeros(5)]))
    assert read_wave(tmp_path / "charge.txt", 3)[:, 1] == pytest.approx(np.ones(5))
    with pytest.raises(pump_charge.BenchError):
        read_wave(tmp_path / "charge.txt", 2)
    (tmp_path / "charge.txt").write_text("0 1e-6\n1e-12 garbled\n")
    with pytest.raises(pump_charge.BenchError):
        read_wave(tmp_path / "charge.txt", 2)
    with pytest.raises(OSError):
        read_wave(tmp_path / "missing" / "charge.txt", 2)
