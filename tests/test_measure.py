import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "measure"))
from measure import BenchError, corner_setup, crossings, read_wave, window_charges  # noqa: E402

CASES = Path(__file__).parent / "cases"
NAMES = ("time", "i(vcharge)", "v(ref)")
ENVIRONMENT = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


# CORNER
def test_corner_reads_every_variable():
    folder, corner = corner_setup(ENVIRONMENT)
    assert folder == Path("/tmp/run")
    assert corner == {"name": "ss_hot", "vdd": 1.08, "header": "header.spice", "netlist": "cells.spice"}


@pytest.mark.parametrize("name", sorted(ENVIRONMENT))
def test_corner_without_a_variable_fails(name):
    with pytest.raises(BenchError, match=name):
        corner_setup({key: value for key, value in ENVIRONMENT.items() if key != name})
    with pytest.raises(BenchError, match=name):
        corner_setup(ENVIRONMENT | {name: ""})


@pytest.mark.parametrize("vdd", ["1,2", "nan", "inf", "0", "-1.2"])
def test_corner_with_a_bad_supply_fails(vdd):
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        corner_setup(ENVIRONMENT | {"SIGNOFF_VDD": vdd})


def test_corner_reads_the_process_environment(monkeypatch):
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    assert corner_setup()[1]["vdd"] == 1.08
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError):
        corner_setup()


# WAVEFORM FILE
def test_named_file_reads_by_name():
    wave = read_wave(CASES / "measure_named_wave.txt", NAMES)
    assert list(wave) == list(NAMES)
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert wave["v(ref)"] == pytest.approx([0, 0.4, 0.8, 1.2])


def test_plain_file_reads_as_an_array_and_meets_its_stop():
    wave = read_wave(CASES / "measure_plain_wave.txt", 3, stop=3e-12)
    assert wave.shape == (4, 3)
    assert wave[:, 2] == pytest.approx([0, 0.4, 0.8, 1.2])


def test_file_short_of_its_stop_fails():
    with pytest.raises(BenchError, match="before"):
        read_wave(CASES / "measure_plain_wave.txt", 3, stop=3.1e-12)


def test_named_file_with_other_columns_fails():
    with pytest.raises(BenchError, match="columns"):
        read_wave(CASES / "measure_named_wave.txt", ("time", "i(vcharge)", "v(div)"))
    with pytest.raises(BenchError):
        read_wave(CASES / "measure_plain_wave.txt", NAMES)


def test_plain_read_of_a_named_file_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_wave(CASES / "measure_named_wave.txt", 3)


@pytest.mark.parametrize("garble", ["word", "nan", "inf", "missing", "extra", "blank", "backwards", "repeated",
                                    "one_row", "empty"])
def test_damaged_file_fails(tmp_path, garble):
    lines = (CASES / "measure_plain_wave.txt").read_text().splitlines()
    if garble == "word":
        lines[2] = "2e-12 0.0 O.8"
    elif garble == "nan":
        lines[2] = "2e-12 nan 0.8"
    elif garble == "inf":
        lines[2] = "2e-12 0.0 inf"
    elif garble == "missing":
        lines[2] = "2e-12 0.0"
    elif garble == "extra":
        lines[2] = "2e-12 0.0 0.8 0.9"
    elif garble == "blank":
        lines.insert(2, "")
    elif garble == "backwards":
        lines[1], lines[2] = lines[2], lines[1]
    elif garble == "repeated":
        lines[2] = lines[1]
    elif garble == "one_row":
        lines = lines[:1]
    else:
        lines = []
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(BenchError):
        read_wave(path, 3)


def test_repeated_time_reads_only_where_allowed(tmp_path):
    lines = (CASES / "measure_plain_wave.txt").read_text().splitlines()
    lines.insert(2, " 1.0000000000e-12  1.5000000000e-06  4.0000000000e-01")
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    assert read_wave(path, 3, repeats=True)[:, 1] == pytest.approx([0, 1e-6, 1.5e-6, 0, -1e-6])
    with pytest.raises(BenchError, match="rise"):
        read_wave(path, 3)
    lines[1], lines[3] = lines[3], lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="rise"):
        read_wave(path, 3, repeats=True)


def test_binary_file_fails_and_a_missing_one_raises(tmp_path):
    (tmp_path / "wave.txt").write_bytes(b"\x00\x93\xff" * 50)
    with pytest.raises(BenchError):
        read_wave(tmp_path / "wave.txt", 3)
    with pytest.raises(OSError):
        read_wave(tmp_path / "none.txt", 3)


# CROSSINGS
def triangle():
    """0 to 1.2 V and back twice, in 1 ns ramps."""
    return np.arange(9) * 1e-9, np.array([0, 1.2, 0, 1.2, 0, 1.2, 0, 1.2, 0])


def test_crossings_read_each_direction_at_the_level():
    times, values = triangle()
    rising = crossings(times, values, 0.3)
    falling = crossings(times, values, 0.3, "falling")
    assert rising == pytest.approx([0.25e-9, 2.25e-9, 4.25e-9, 6.25e-9], abs=1e-21)
    assert falling == pytest.approx([1.75e-9, 3.75e-9, 5.75e-9, 7.75e-9], abs=1e-21)
    assert crossings(times, values, 0.3, "both") == pytest.approx(np.sort(np.concatenate([rising, falling])))


def test_a_sample_on_the_level_counts_once_as_reached():
    times = np.array([0, 1, 2, 3, 4]) * 1e-9
    values = np.array([0, 0.6, 1.2, 0.6, 0])
    assert crossings(times, values, 0.6) == pytest.approx([1e-9])
    assert crossings(times, values, 0.6, "falling") == pytest.approx([3e-9])
    assert len(crossings(times, np.full(5, 0.6), 0.6, "both")) == 0


def test_crossings_match_a_sine_between_fine_samples():
    times = np.linspace(0, 4e-9, 40001)
    values = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * times - 1.0)
    expected = (1.0 + 2 * np.pi * np.arange(4)) / (2 * np.pi * 1e9)
    assert crossings(times, values, 0.6) == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("damage", ["nan", "length", "backwards", "short", "direction"])
def test_crossings_refuse_a_bad_waveform(damage):
    times, values = triangle()
    direction = "rising"
    if damage == "nan":
        values[3] = np.nan
    elif damage == "length":
        values = values[:-1]
    elif damage == "backwards":
        times[4], times[5] = times[5], times[4]
    elif damage == "short":
        times, values = times[:1], values[:1]
    else:
        direction = "up"
    with pytest.raises(BenchError):
        crossings(times, values, 0.6, direction)


# CHARGE
def test_charges_of_a_pulse_train():
    times = np.linspace(0, 40e-9, 4001)
    current = np.where((times % 10e-9) < 2e-9, 100e-6, -5e-6)
    charges = window_charges(times, current, [0, 10e-9, 20e-9, 30e-9, 40e-9])
    assert charges == pytest.approx(np.full(4, 100e-6 * 2e-9 - 5e-6 * 8e-9), rel=0.01)
    assert window_charges(times, np.full_like(times, 1e-6), [1.234e-9, 37.5e-9]) == pytest.approx(
        [1e-6 * (37.5e-9 - 1.234e-9)], rel=1e-12)


def test_charge_takes_repeated_time_points():
    times = np.array([0, 1, 1, 2]) * 1e-9
    current = np.array([1, 1, 3, 3]) * 1e-6
    assert window_charges(times, current, [0, 1e-9, 2e-9]) == pytest.approx([1e-15, 3e-15])


@pytest.mark.parametrize("bounds", [[-1e-9, 10e-9], [0, 41e-9], [10e-9, 5e-9], [10e-9, 10e-9], [5e-9],
                                    [0, np.nan]])
def test_bounds_outside_the_waveform_or_out_of_order_fail(bounds):
    times = np.linspace(0, 40e-9, 401)
    with pytest.raises(BenchError):
        window_charges(times, np.zeros_like(times), bounds)


@pytest.mark.parametrize("damage", ["nan", "length", "backwards"])
def test_charge_refuses_a_bad_waveform(damage):
    times = np.linspace(0, 40e-9, 401)
    current = np.zeros_like(times)
    if damage == "nan":
        current[7] = np.nan
    elif damage == "length":
        current = current[:-1]
    else:
        times[10], times[11] = times[11], times[10]
    with pytest.raises(BenchError):
        window_charges(times, current, [0, 10e-9])
