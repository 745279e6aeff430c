import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "vco"))

import tuning  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def figures_of(name):
    return tuning.figures(tuning.read_table(case(name)))


# KNOWN ANSWERS
# f = 3.40 GHz - 16 MHz x band + 80 MHz/V x (vctrl - 0.6 V), vctrl 0.4 to 0.8 V

def test_linear_table():
    result = figures_of("tuning_linear.txt")
    assert result["fmin_ghz"] == pytest.approx(2.888, abs=1e-6)
    assert result["fmax_ghz"] == pytest.approx(3.416, abs=1e-6)
    assert result["band_overlap_pct"] == pytest.approx(50.0, abs=1e-3)
    assert result["step_max_mhz"] == pytest.approx(16.0, abs=1e-3)
    assert result["lock_band"] == 17
    assert result["kvco_lock_mhz_per_v"] == pytest.approx(80.0, abs=1e-3)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(80.0, abs=1e-3)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(80.0, abs=1e-3)
    assert result["amplitude_min_v"] == pytest.approx(0.30, abs=1e-6)
    assert result["band_order_errors"] == 0


def test_swapped_bands_show():
    result = figures_of("tuning_swapped.txt")
    assert result["band_order_errors"] == 1
    assert result["band_overlap_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["step_max_mhz"] == pytest.approx(32.0, abs=1e-3)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("name", ["tuning_gap_low_first.txt", "tuning_gap_high_first.txt"])
def test_worst_gap_found(name):
    result = figures_of(name)
    assert result["band_overlap_pct"] == pytest.approx(-12.5, abs=1e-3)
    assert result["step_max_mhz"] == pytest.approx(36.0, abs=1e-3)


@pytest.mark.parametrize("name", ["tuning_kvco_low_first.txt", "tuning_kvco_high_first.txt"])
def test_kvco_bounds_inside_range_only(name):
    result = figures_of(name)
    assert result["kvco_min_mhz_per_v"] == pytest.approx(70.0, abs=1e-3)
    assert result["kvco_max_mhz_per_v"] == pytest.approx(88.0, abs=1e-3)


def test_smallest_amplitude():
    assert figures_of("tuning_amplitude.txt")["amplitude_min_v"] == pytest.approx(0.20, abs=1e-6)


def test_printed_figures(capsys):
    assert tuning.main(["tuning.py", case("tuning_linear.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fmax_ghz"]) == pytest.approx(3.416, abs=1e-5)
    assert printed["lock_band"] == "17"


# BAD INPUT MUST FAIL

@pytest.mark.parametrize("name", [
    "tuning_short.txt",
    "tuning_band_missing.txt",
    "tuning_nan.txt",
    "tuning_garbled.txt",
    "tuning_failed_measure.txt",
    "tuning_no_header.txt",
    "tuning_absent.txt",
])
def test_bad_table_fails(name, capsys):
    with pytest.raises(tuning.TableError):
        tuning.read_table(case(name))
    assert tuning.main(["tuning.py", case(name)]) != 0


def test_table_from_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / tuning.TABLE_NAME).write_text(open(case("tuning_linear.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning.main(["tuning.py"]) == 0
    assert "band_overlap_pct = 50" in capsys.readouterr().out


def test_no_table_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tuning.main(["tuning.py"]) != 0
