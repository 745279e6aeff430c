import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def rows_by_name():
    rows = results_table.load_rows(CASES / "results_config.toml")
    values = results_table.read_values(CASES / "results_values.csv")
    pending = results_table.pending_keys(CASES / "results_pending")
    lines = results_table.table(rows, values, pending).splitlines()[2:]
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in lines}


def test_worst_of_a_max_row_is_the_highest():
    # range_low is a max row: 3.07 at ss_hot misses even though 3.01 at tt meets
    row = rows_by_name()["range_low"]
    assert row[3] == "3.07"
    assert row[4] == "missed"
    assert "ss_hot" in row[5]


def test_worst_of_a_min_row_is_the_lowest():
    row = rows_by_name()["range_high"]
    assert row[3] == "3.25"
    assert row[4] == "met"
    assert "ss_hot" in row[5]


def test_two_sided_row_takes_the_side_that_misses():
    row = rows_by_name()["out_duty"]
    assert row[3] == "-2.5"
    assert row[4] == "missed"


def test_pending_and_source():
    table = rows_by_name()
    assert table["jitter"][4] == "pending"
    assert table["range_high"][6] == "schematic (transistors)"


def test_garbled_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.read_values(CASES / "results_garbled.csv")


def test_missing_file_fails(tmp_path):
    assert results_table.main(["--values", str(tmp_path / "none.csv"), "--print"]) == 1


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_low,tt,3.0\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)


def test_settling_run_names_its_fitted_clocks():
    row = {"name": "lock_transistors", "figure": "settle.freq_error_ppm"}
    assert "fitted" in results_table.source_of(row, "configured")
    assert results_table.source_of({"figure": "loop.power_mw"}, "configured") == "schematic (transistors)"


def test_jitter_is_named_an_estimate():
    row = {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 1.5}
    assert "estimate" in results_table.source_of(row, "schematic")
    other = {"name": "lock_time", "figure": "model.lock_time_us", "max": 30}
    assert "estimate" not in results_table.source_of(other, "schematic")


# STATIC PHASE ERROR BY WINDOW POINT
def write_sample(folder, name, figures):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()) + "cpu_minutes = 1.2\n")


def point_figures(low, mid, high, modulated=0.0):
    figures = {}
    for point, value in (("low", low), ("mid", mid), ("high", high)):
        figures[f"static_phase_error_{point}_ps"] = value
        figures[f"static_phase_error_modulated_{point}_ps"] = value + modulated
    return figures


def test_each_point_takes_the_worse_zero_of_every_sample(tmp_path):
    write_sample(tmp_path, "tt_sample_1", point_figures(-2.0, 4.0, 1.0, modulated=3.0))
    write_sample(tmp_path, "tt_sample_2", point_figures(-6.0, 8.0, 1.0, modulated=3.0))
    lines = results_table.offset_points(results_table.sample_figures(tmp_path)).splitlines()
    cells = [cell.strip() for cell in lines[2].split("|")[1:-1]]
    # low: -2 and -6 read against +1 and -3, so the worse zeros are -2 and -6
    assert cells[:2] == ["tt", "2"]
    assert cells[2] == f"-4.00 ps, {3 * 2 ** 1.5:.2f} ps"
    assert cells[3] == f"+9.00 ps, {3 * 2 ** 1.5:.2f} ps"
    assert cells[4] == "+4.00 ps, 0.00 ps"


def test_a_sample_without_a_modulated_zero_is_an_error(tmp_path):
    figures = point_figures(1.0, 2.0, 3.0)
    del figures["static_phase_error_modulated_mid_ps"]
    write_sample(tmp_path, "ss_hot_sample_1", figures)
    with pytest.raises(results_table.TableError):
        results_table.offset_points(results_table.sample_figures(tmp_path))


def test_a_garbled_figure_is_an_error(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "command.log").write_text("static_phase_error_mid_ps = abc\n")
    with pytest.raises(results_table.TableError):
        results_table.sample_figures(tmp_path)


def test_no_sampled_runs_is_an_error(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.sample_figures(tmp_path)
