import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "settle"))
import agreement  # noqa: E402

STOP = 2.9e-6


def response(peak=200.0, rise=300e-9, delay=0.0, step=1e-9):
    """A critically damped frequency error peaking at peak ppm, rise after the step."""
    times = np.arange(0, 3e-6, step)
    late = np.clip(times - delay, 0, None)
    return times, peak * (late / rise) * np.exp(1 - late / rise)


def test_model_file_matches_its_own_response():
    model = agreement.read_response(CASES / "settle_model_step.csv")
    assert agreement.agreement_pct(response(), model, STOP) < 0.5


def test_scaled_response_reads_its_scale():
    assert agreement.agreement_pct(response(), response(peak=180.0), STOP) == pytest.approx(10, rel=0.01)
    assert agreement.agreement_pct(response(), response(peak=-200.0), STOP) == pytest.approx(200, rel=0.01)


def test_share_is_of_the_transistor_peak_in_both_orders():
    assert agreement.agreement_pct(response(), response(peak=160.0), STOP) == pytest.approx(20, rel=0.01)
    assert agreement.agreement_pct(response(peak=160.0), response(), STOP) == pytest.approx(25, rel=0.01)


def test_largest_difference_is_found_early_or_late():
    times, values = response()
    early, late = values.copy(), values.copy()
    early[(times > 100e-9) & (times < 200e-9)] += 60
    late[(times > 2.5e-6) & (times < 2.6e-6)] += 60
    assert agreement.agreement_pct((times, values), (times, early), STOP) == pytest.approx(30, rel=0.02)
    assert agreement.agreement_pct((times, values), (times, late), STOP) == pytest.approx(30, rel=0.02)
    assert agreement.agreement_pct((times, early), (times, values), STOP) == \
        pytest.approx(100 * 60 / np.max(agreement.window_means(times, early, agreement.WIDTH, STOP)), rel=0.02)


def test_window_averages_out_a_cycle_ripple():
    times, values = response()
    rippled = values + 50 * np.sin(2 * np.pi * times / 10e-9)
    assert agreement.agreement_pct((times, values), (times, rippled), STOP) < 0.5


def test_delayed_model_is_seen():
    assert agreement.agreement_pct(response(), response(delay=100e-9), STOP) > 20


@pytest.mark.parametrize("name", ["settle_model_step_garbled.csv", "settle_model_step_no_header.csv",
                                  "settle_model_step_missing.csv"])
def test_garbled_or_missing_model_file_fails(name):
    with pytest.raises(agreement.AgreementError):
        agreement.read_response(CASES / name)


def test_short_or_backwards_response_fails():
    times, values = response()
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct((times, values), (times[:1000], values[:1000]), STOP)
    backwards = times.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct((times, values), (backwards, values), STOP)
    with pytest.raises(agreement.AgreementError):
        agreement.agreement_pct((times, 0 * values), (times, values), STOP)


def test_phase_step_is_the_area_of_the_response():
    times, values = response()
    assert agreement.phase_step_s(times, values, STOP) == pytest.approx(200e-6 * 300e-9 * np.e, rel=1e-3)
    assert agreement.phase_step_s(times, -values, STOP) == pytest.approx(-200e-6 * 300e-9 * np.e, rel=1e-3)
    assert agreement.phase_step_s(times, 0.5 * values, STOP) == pytest.approx(100e-6 * 300e-9 * np.e, rel=1e-3)


def test_phase_step_of_a_short_or_garbled_response_fails():
    times, values = response()
    with pytest.raises(agreement.AgreementError):
        agreement.phase_step_s(times[:1000], values[:1000], STOP)
    values[500] = np.nan
    with pytest.raises(agreement.AgreementError):
        agreement.phase_step_s(times, values, STOP)


# BAND TABLES FROM THE END BANDS
def test_band_tables_scale_the_lock_band_to_the_measured_ends():
    import settle

    fast, slow = 3.36e9, 2.91e9
    band = 15
    own = (fast**-2 + (slow**-2 - fast**-2) * band / 31) ** -0.5
    tables = settle.band_tables(band, ([0.6, 0.7], [own, own + 8e6]), {0: fast, 31: slow})
    assert tables[band] == [(0.6, own), (0.7, own + 8e6)]
    assert tables[0][0][1] == pytest.approx(fast, rel=1e-12)
    assert tables[31][0][1] == pytest.approx(slow, rel=1e-12)
    assert tables[8][0][1] > own > tables[20][0][1]


@pytest.mark.parametrize("ends", [{}, {0: 3.36e9}, {0: 3.36e9, 31: float("nan")}, {0: 3.36e9, 31: -2.91e9}])
def test_band_tables_fail_without_both_ends(ends):
    import settle

    with pytest.raises(settle.BenchError):
        settle.band_tables(15, ([0.6, 0.7], [3.12e9, 3.13e9]), ends)
