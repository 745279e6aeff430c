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


def period_errors(edges, anchor, period_in, ratios):
    deviations = period_check.period_deviations(edges, anchor, period_in, ratios)
    errors, checked, _, worst = period_check.count_by_case(deviations, ["all"] * len(ratios))["all"]
    return errors, checked, worst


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
    errors, checked, worst = period_errors(edges, ANCHOR, T, ratios)
    assert (errors, checked) == (0, 8)
    assert worst < 1e-6


def test_latency_of_two_edges():
    assert period_check.expected_ratios(16, [12, 20]) == [16, 16, 12, 20]


# CAUGHT MISTAKES

def test_latency_off_by_one_is_caught():
    edges = edges_of("mmd_sequence_wave.txt")
    shifted = [WARMUP] + period_check.expected_ratios(WARMUP, WORDS)[:-1]
    errors, checked, _ = period_errors(edges, ANCHOR, T, shifted)
    assert checked == 8 and errors == 6


def test_swapped_words_are_caught():
    edges = edges_of("mmd_sequence_wave.txt")
    words = [17, 13] + WORDS[2:]
    errors, _, worst = period_errors(edges, ANCHOR, T, period_check.expected_ratios(WARMUP, words))
    assert errors == 2 and worst == pytest.approx(4, abs=1e-6)


def test_half_rate_output_is_caught():
    edges = edges_of("mmd_sequence_wave.txt")[::2]
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    errors, checked, _ = period_errors(edges, ANCHOR, T, ratios)
    assert checked == 4 and errors == len(ratios)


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
    errors, checked, worst = period_errors(edges, ANCHOR, T, ratios)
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
        period_errors(edges, ANCHOR + 0.5 * T, T, [16, 16])


@pytest.mark.parametrize("edges", [[], [1e-9, float("nan")], [2e-9, 1e-9]])
def test_bad_edge_lists_fail(edges):
    with pytest.raises(ValueError):
        period_errors(edges, 1e-9, T, [16])


def test_non_integer_ratio_fails():
    with pytest.raises(ValueError):
        period_errors([ANCHOR, ANCHOR + 16 * T], ANCHOR, T, [15.5])


def test_short_run_counts_the_missing_periods_as_errors():
    edges = edges_of("mmd_sequence_wave.txt")[:4]
    ratios = period_check.expected_ratios(WARMUP, WORDS)
    errors, checked, _ = period_errors(edges, ANCHOR, T, ratios)
    assert checked == 3 and errors == len(ratios) - 3


def test_time_going_back_fails():
    with pytest.raises(ValueError):
        period_check.rising_edges([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(ValueError):
        period_check.rising_edges([0.0, 1e-9], [0.0, math.inf], 0.6)


# FULL-RANGE CASES
CHAIN_T = 600e-12
CHAIN_RATIOS = [16, 16, 8, 8, 8, 9, 9, 9, 31, 31, 31]   # behind tests/cases/mmd_chain_wave.txt
CHAIN_CASES = ["warmup"] * 2 + ["static_step", "static", "static"] * 3


def chain_edges(name="mmd_chain_wave.txt"):
    times, div, monitor = mmd.read_waves(CASES / name, 2)
    return period_check.rising_edges(times, div, 0.6), period_check.rising_edges(times, monitor, 0.6)


def test_static_sequence_has_no_error():
    div, _ = chain_edges()
    deviations = period_check.period_deviations(div, ANCHOR, CHAIN_T, CHAIN_RATIOS)
    counts = period_check.count_by_case(deviations, CHAIN_CASES)
    assert counts["static"] == (0, 6, 6, pytest.approx(0, abs=1e-6))
    assert counts["static_step"].errors == 0 and counts["static_step"].checked == 3


def test_a_missing_period_counts_as_an_error():
    div, _ = chain_edges()
    deviations = period_check.period_deviations(div[:-2], ANCHOR, CHAIN_T, CHAIN_RATIOS)
    counts = period_check.count_by_case(deviations, CHAIN_CASES)
    assert counts["static"] == (2, 4, 6, pytest.approx(0, abs=1e-6))


@pytest.mark.parametrize("wrong", [3, 10])
def test_wrong_static_period_first_or_last(wrong):
    measured = list(CHAIN_RATIOS)
    measured[wrong] += 1 if wrong == 3 else -1
    edges = period_check.expected_edges(ANCHOR, CHAIN_T, measured)
    deviations = period_check.period_deviations(edges, ANCHOR, CHAIN_T, CHAIN_RATIOS)
    counts = period_check.count_by_case(deviations, CHAIN_CASES)
    assert counts["static"].errors == 1 and counts["static"].worst == pytest.approx(1, abs=1e-6)
    assert counts["static_step"].errors == 0


def test_cases_must_match_the_periods():
    with pytest.raises(ValueError):
        period_check.count_by_case([0.0, 0.0], ["static"])


def test_monitor_divides_by_sixteen():
    _, monitor = chain_edges()
    count = period_check.count_periodic(monitor, 1e-9, CHAIN_T, 16, 9)
    assert count == (0, 9, 9, pytest.approx(0, abs=1e-6))
    assert period_check.count_periodic(monitor, 1e-9, CHAIN_T, 8, 9).errors == 9


@pytest.mark.parametrize("wrong", [0, 8])
def test_wrong_monitor_period_first_or_last(wrong):
    periods = [16] * 9
    periods[wrong] = 15
    edges = period_check.expected_edges(2e-9, CHAIN_T, periods)
    count = period_check.count_periodic(edges, 1e-9, CHAIN_T, 16, 9)
    assert count.errors == 1 and count.checked == 9 and count.worst == pytest.approx(1, abs=1e-6)


def test_stopped_monitor_counts_every_missing_period():
    _, monitor = chain_edges()
    assert period_check.count_periodic(monitor[:4], 1e-9, CHAIN_T, 16, 9) == (6, 3, 9, pytest.approx(0, abs=1e-6))
    assert period_check.count_periodic([], 1e-9, CHAIN_T, 16, 9).errors == 9


def test_garbled_chain_wave_fails():
    with pytest.raises(ValueError):
        chain_edges("mmd_chain_garbled_wave.txt")


# TANK

def test_tank_frequency_swing_and_level():
    times, tank_p, tank_n = mmd.read_waves(CASES / "mmd_tank_wave.txt", 2)
    tank = mmd.tank_of(times, tank_p, tank_n, 0.5e-9)
    assert tank["frequency"] == pytest.approx(3.2e9, rel=1e-4)
    assert tank["swing"] == pytest.approx(0.35, rel=0.01)
    assert tank["level"] == pytest.approx(1.15, abs=0.002)


def test_tank_swing_comes_from_the_last_cycles():
    times, tank_p, tank_n = mmd.read_waves(CASES / "mmd_tank_decay_wave.txt", 2)
    tank = mmd.tank_of(times, tank_p, tank_n, 1e-9)
    assert tank["frequency"] == pytest.approx(3e9, rel=1e-4)
    assert tank["swing"] == pytest.approx(0.20, rel=0.01)
    assert tank["level"] == pytest.approx(1.1, abs=0.002)


def test_tank_with_too_few_cycles_fails():
    times, tank_p, tank_n = mmd.read_waves(CASES / "mmd_tank_wave.txt", 2)
    with pytest.raises(ValueError):
        mmd.tank_of(times, tank_p, tank_n, 4e-9)


def test_tank_wave_read_as_chain_fails():
    with pytest.raises(ValueError):
        mmd.read_waves(CASES / "mmd_tank_wave.txt", 3)


# PLAN

def test_high_end_holds_every_static_ratio():
    words = mmd.plan("high", mmd.random.Random(1))
    static = [word for word, case in words if case == "static"]
    steps = [word for word, case in words if case == "static_step"]
    assert steps == list(range(8, 32))
    assert all(static.count(ratio) == mmd.STATIC_HOLD - 1 >= 2 for ratio in range(8, 32))
    random_words = [word for word, case in words if case == "random"]
    assert len(random_words) == mmd.WORDS and all(12 <= word <= 20 for word in random_words)


def test_low_end_has_random_words_and_range_steps_on_request(monkeypatch):
    monkeypatch.delenv("MMD_RANGE_STEPS", raising=False)
    assert [case for _, case in mmd.plan("low", mmd.random.Random(1))] == ["random"] * mmd.WORDS
    monkeypatch.setenv("MMD_RANGE_STEPS", "1")
    words = mmd.plan("low", mmd.random.Random(1))
    assert [case for _, case in words][:mmd.WORDS] == ["random"] * mmd.WORDS
    assert [word for word, case in words if case == "range_step"] == mmd.RANGE_STEPS


def test_static_words_change_between_the_fall_of_div_and_the_next_edge():
    words = mmd.plan("high", mmd.random.Random(1))
    schedule, ratios, expected = mmd.schedule_of(words, ANCHOR, CHAIN_T, mmd.random.Random(1))
    assert len(schedule) == len(words) + 1 and len(ratios) == len(words) + 2
    for j, (word, case) in enumerate(words):
        if case != "random":
            assert expected[j] + 2 * CHAIN_T < schedule[j + 1][0] < expected[j + 1]


# WARM-UP STOPS

@pytest.mark.parametrize("periods, settled", [((16, 16), True), ((16, 15), False), ((15, 16), False),
                                               ((16, 16.3), False), ((16.3, 16), False), ((16,), False)])
def test_warm_up_needs_its_last_two_periods_right(periods, settled):
    edges = period_check.expected_edges(ANCHOR, T, [24] + list(periods))
    assert mmd.warmed_up(edges, T) is settled


def test_warm_up_stops_after_the_next_edge():
    edges = [10e-9, 10e-9 + 16 * T]
    assert mmd.next_stop(edges, 21e-9, T) == pytest.approx(edges[-1] + 16.5 * T)
    assert mmd.next_stop([], 20e-9, T) == pytest.approx(22e-9)
    assert mmd.next_stop([5e-9], 20e-9, T) == pytest.approx(21e-9)
    assert mmd.next_stop(edges, 35.5e-9, T) == mmd.WARMUP_TIME


@pytest.mark.parametrize("end", ["low", "high"])
def test_first_word_comes_after_the_warm_up_stop(end):
    for period_in in (2 / 3.6e9, 2 / 2.7e9):
        rng = mmd.random.Random(f"{mmd.SEED}-{end}")
        words = mmd.plan(end, rng)
        schedule, _, _ = mmd.schedule_of(words, ANCHOR, period_in, rng)
        stopped = ANCHOR + 0.5 * period_in + mmd.TSTEP
        assert schedule[1][0] > stopped + 2e-9


def test_word_points_follow_each_bit():
    schedule = [(0.0, 16), (40e-9, 17), (50e-9, 8)]
    assert mmd.word_points(schedule, 0, 1.2) == ["0", "0", "4.000000e-08", "0", "4.005000e-08", "1.2",
                                                 "5.000000e-08", "1.2", "5.005000e-08", "0"]
    assert mmd.word_points(schedule, 4, 1.2) == ["0", "1.2", "5.000000e-08", "1.2", "5.005000e-08", "0"]
    assert mmd.word_points(schedule, 1, 1.2) == ["0", "0"]


# LOGS

def test_supply_currents_in_milliamperes():
    log = (CASES / "mmd_chain_currents_log.txt").read_text()
    assert mmd.currents_of("low_chain", log) == [pytest.approx(1.3577), pytest.approx(2.0411)]


@pytest.mark.parametrize("name", ["mmd_chain_unmeasured_log.txt", "mmd_chain_paused_log.txt"])
def test_unmeasured_or_missing_currents_fail(name):
    with pytest.raises(mmd.BenchError):
        mmd.currents_of("low_chain", (CASES / name).read_text())


def test_a_stop_is_an_error_only_in_a_batch_run():
    log = (CASES / "mmd_chain_paused_log.txt").read_text()
    mmd.check_log("low_chain", log, paused=True)
    with pytest.raises(mmd.BenchError):
        mmd.check_log("low_chain", log)


def test_a_refused_alter_fails():
    with pytest.raises(mmd.BenchError):
        mmd.check_log("low_chain", (CASES / "mmd_chain_alter_log.txt").read_text(), paused=True)


# PRINTED TIME

def test_points_printed_with_one_time_keep_the_last():
    times, div, monitor = mmd.read_waves(CASES / "mmd_repeated_time_wave.txt", 2)
    assert times == [0.0, 1e-9, 1.1e-9, 2e-9] and div[1] == pytest.approx(0.0003)
    edge = 1e-9 + (0.6 - 0.0003) / (1.2 - 0.0003) * 0.1e-9
    assert period_check.rising_edges(times, div, 0.6) == [pytest.approx(edge, abs=1e-18)]


def test_time_going_back_in_a_wave_fails():
    times, div, _ = mmd.read_waves(CASES / "mmd_time_back_wave.txt", 2)
    with pytest.raises(ValueError):
        period_check.rising_edges(times, div, 0.6)
