import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "mmd"))
import mmd  # noqa: E402
import period_check  # noqa: E402

CASES = Path(__file__).parent / "cases"
T = 640e-12
ANCHOR = 3e-9
WARMUP = 16
WORDS = [13, 17, 12, 20, 15, 19]   # the words behind tests/cases/mmd_sequence_wave.txt


def edges_of(name):
    return mmd.read_edges(CASES / name, 0.6)


# KNOWN ANSWER

def test_rising_edges_fall_at_the_written_times():
    edges = edges_of("mmd_sequence_wave.txt")
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    expected = period_check.expected_edges(ANCHOR, T, ratios)
    assert len(edges) == len(expected)
    for measured, wanted in zip(edges, expected):
        assert measured == pytest.approx(wanted, abs=1e-15)


def test_sequence_has_no_period_error():
    edges = edges_of("mmd_sequence_wave.txt")
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    errors, checked, worst = period_check.period_errors(edges, ANCHOR, T, ratios)
    assert (errors, checked) == (0, 8)
    assert worst < 1e-6


def test_latency_of_two_edges():
    assert period_check.expected_ratios(16, [12, 20]) == [16, 16, 12, 20]


# CAUGHT MISTAKES

def test_latency_off_by_one_is_caught():
    edges = edges_of("mmd_sequence_wave.txt")
    shifted = [WARMUP] + period_check.expected_ratios(WARMUP, WORDS)[:-1]
    errors, checked, _ = period_check.period_errors(edges, ANCHOR, T, shifted)
    assert checked == 8 and errors == 6


def test_swapped_words_are_caught():
    edges = edges_of("mmd_sequence_wave.txt")
    words = [17, 13] + WORDS[2:]
    errors, _, worst = period_check.period_errors(edges, ANCHOR, T, period_check.expected_ratios(WARMUP, words))
    assert errors == 2 and worst == pytest.approx(4, abs=1e-6)


def test_half_rate_output_is_caught():
    edges = edges_of("mmd_sequence_wave.txt")[::2]
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    errors, checked, _ = period_check.period_errors(edges, ANCHOR, T, ratios)
    assert errors == checked == 4


def test_falling_edges_are_not_taken():
    times, values = [0.0, 1e-9, 2e-9, 3e-9], [1.2, 0.0, 0.0, 1.2]
    assert period_check.rising_edges(times, values, 0.6) == [pytest.approx(2.5e-9)]


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("offsets", [(1, -2), (-2, 1)])
def test_worst_deviation_in_either_order(offsets):
    ratios = [16, 16, 13, 17, 12, 20]
    measured_ratios = list(ratios)
    measured_ratios[1] += offsets[0]
    measured_ratios[4] += offsets[1]
    edges = period_check.expected_edges(ANCHOR, T, measured_ratios)
    errors, checked, worst = period_check.period_errors(edges, ANCHOR, T, ratios)
    assert (errors, checked) == (2, 6)
    assert worst == pytest.approx(2, abs=1e-6)


# BAD INPUT

def test_garbled_file_fails():
    with pytest.raises(ValueError):
        edges_of("mmd_garbled_wave.txt")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        edges_of("mmd_no_such_wave.txt")


def test_no_edge_at_the_anchor_fails():
    edges = edges_of("mmd_sequence_wave.txt")
    with pytest.raises(ValueError):
        period_check.period_errors(edges, ANCHOR + 0.5 * T, T, [16, 16])


@pytest.mark.parametrize("edges", [[], [1e-9, float("nan")], [2e-9, 1e-9]])
def test_bad_edge_lists_fail(edges):
    with pytest.raises(ValueError):
        period_check.period_errors(edges, 1e-9, T, [16])


def test_non_integer_ratio_fails():
    with pytest.raises(ValueError):
        period_check.period_errors([ANCHOR, ANCHOR + 16 * T], ANCHOR, T, [15.5])


def test_short_run_checks_fewer_periods():
    edges = edges_of("mmd_sequence_wave.txt")[:4]
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    errors, checked, _ = period_check.period_errors(edges, ANCHOR, T, ratios)
    assert errors == 0 and checked == 3 < len(ratios)


def test_time_going_back_fails():
    with pytest.raises(ValueError):
        period_check.rising_edges([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(ValueError):
        period_check.rising_edges([0.0, 1e-9], [0.0, math.inf], 0.6)
