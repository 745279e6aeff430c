import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "behavioural"))
import window_frequency  # noqa: E402
from measure import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"
TARGET = 100e6
EDGES = [0.0, 1e-6, 2e-6]


def errors_of(name):
    rises = crossings(*window_frequency.read_wave(CASES / name), 0.5)
    return [window_frequency.window_error_ppm(rises, start, stop, TARGET) for start, stop in zip(EDGES, EDGES[1:])]


def run_main(name, capsys):
    code = window_frequency.main([str(CASES / name), "--target", str(TARGET), "--level", "0.5",
                                  "--edges", *map(str, EDGES), "--names", "early_ppm", "late_ppm"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


def test_known_offsets_in_each_window():
    # +50 ppm then -20 ppm; the high time grows each cycle, so a falling-edge count would read differently
    early, late = errors_of("window_frequency_high_low.txt")
    assert early == pytest.approx(50.0, abs=1e-3)
    assert late == pytest.approx(-20.0, abs=1e-3)


def test_worst_is_first_window(capsys):
    code, figures = run_main("window_frequency_high_low.txt", capsys)
    assert code == 0
    assert figures["freq_error_ppm"] == pytest.approx(50.0, abs=1e-3)
    assert figures["early_ppm"] == pytest.approx(50.0, abs=1e-3)


def test_worst_is_second_window_and_negative(capsys):
    code, figures = run_main("window_frequency_low_high.txt", capsys)
    assert code == 0
    assert figures["late_ppm"] == pytest.approx(-50.0, abs=1e-3)
    assert figures["freq_error_ppm"] == pytest.approx(-50.0, abs=1e-3)


def test_sub_ppm_error_is_resolved():
    crossings = [n / (TARGET * (1 + 0.4e-6)) for n in range(101)]
    assert window_frequency.window_error_ppm(crossings, 0.0, 1e-6, TARGET) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("name", ["window_frequency_garbled.txt", "window_frequency_truncated.txt", "no_such_wave.txt"])
def test_bad_input_fails(name, capsys):
    code, figures = run_main(name, capsys)
    assert code != 0
    assert "freq_error_ppm" not in figures
    with pytest.raises((OSError, ValueError)):
        window_frequency.read_wave(CASES / name)


def test_window_without_crossings_fails():
    rises = crossings(*window_frequency.read_wave(CASES / "window_frequency_high_low.txt"), 0.5)
    with pytest.raises(ValueError):
        window_frequency.window_error_ppm(rises, 2e-6, 3e-6, TARGET)
    with pytest.raises(ValueError):
        window_frequency.window_error_ppm(rises, 1e-6, 1e-6, TARGET)


def test_missing_cpu_owner_fails(capsys):
    with pytest.raises(ValueError):
        window_frequency.cpu_seconds_of("no-such-process")
    code = window_frequency.main([str(CASES / "window_frequency_high_low.txt"), "--target", str(TARGET), "--level", "0.5",
                                  "--edges", *map(str, EDGES), "--names", "early_ppm", "late_ppm",
                                  "--cpu-of", "no-such-process"])
    assert code != 0
    assert "freq_error_ppm" not in capsys.readouterr().out
