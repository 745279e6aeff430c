import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import frac_spur  # noqa: E402
import run_model  # noqa: E402

MODEL = [ROOT / "model" / name for name in ("wurtx_model_pkg.sv", "wurtx_loop_filter.sv", "wurtx_oscillator.sv",
                                            "wurtx_mmd.sv", "wurtx_monitor_div.sv")]


def compile_bench(folder, bench, sources):
    program = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(program)] + [str(path) for path in sources]
                   + [str(ROOT / "tests" / f"{bench}.sv")], check=True)
    return program


# KNOWN ANSWERS OF THE BLOCK MODELS
def test_oscillator_mmd_and_filter_known_answers(tmp_path):
    program = compile_bench(tmp_path, "model_known_tb", MODEL)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={CASES / 'model_known_params.txt'}"],
                          capture_output=True, text=True)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert not [line for line in lines if line.startswith(("FAIL", "ERROR"))], done.stdout
    assert sum(line.startswith("pass") for line in lines) == 12, done.stdout
    assert "failures = 0" in lines


# PARAMETER FILE
@pytest.fixture(scope="module")
def params_program(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("params"), "model_params_tb", MODEL[:1])


def load(program, path):
    return subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)


def test_parameter_file_read(params_program):
    done = load(params_program, CASES / "model_known_params.txt")
    assert done.returncode == 0, done.stdout
    assert "loaded vdd 1.2 fref 1e+08 pump 2 points band 31 2 points" in done.stdout


@pytest.mark.parametrize("case, message", [
    ("model_unknown_key.txt", "unknown key 'gain'"),
    ("model_garbled_number.txt", "'1.2x' is not a number"),
    ("model_missing_band.txt", "band 31 is missing"),
    ("model_short_pump.txt", "7 items, expected 2"),
    ("model_no_such_file.txt", "cannot open"),
])
def test_parameter_file_errors(params_program, case, message):
    done = load(params_program, CASES / case)
    assert done.returncode != 0
    assert message in done.stdout
    assert "loaded" not in done.stdout


# ASSERTION IN THE CLOSED LOOP
def test_rail_assertion_fires(tmp_path, capsys):
    status = run_model.main(["lock_time", "--params", str(CASES / "model_rail_params.txt"),
                             "--folder", str(tmp_path)])
    assert status == 1
    assert "outside the rails" in capsys.readouterr().err


# RUNNER
def fake_vvp(monkeypatch, stdout, status=0):
    def run(command, **options):
        return SimpleNamespace(returncode=status, stdout=stdout, stderr="")
    monkeypatch.setattr(run_model.subprocess, "run", run)


CLEAN = "result assertion_errors 0\nresult late_edges 0\n"


def test_runner_reads_results(monkeypatch, tmp_path):
    fake_vvp(monkeypatch, "result lock_time_us 21.5\n" + CLEAN)
    figures = run_model.simulate("model.vvp", "params.txt", tmp_path, "case")
    assert figures["lock_time_us"] == 21.5


@pytest.mark.parametrize("stdout", [
    "result lock_time_us 21.5x\n" + CLEAN,
    "result lock_time_us\n" + CLEAN,
    "result lock_time_us 21.5\n",
    "result lock_time_us 21.5\nERROR: loop filter: vctrl outside the rails\n" + CLEAN,
    "result lock_time_us 21.5\nresult assertion_errors 1\nresult late_edges 0\n",
    "failure no lock within 60.0 us\n" + CLEAN,
])
def test_runner_rejects_bad_runs(monkeypatch, tmp_path, stdout):
    fake_vvp(monkeypatch, stdout)
    with pytest.raises(run_model.ModelError):
        run_model.simulate("model.vvp", "params.txt", tmp_path, "case")


def test_runner_rejects_failed_process(monkeypatch, tmp_path):
    fake_vvp(monkeypatch, "result lock_time_us 21.5\n" + CLEAN, status=1)
    with pytest.raises(run_model.ModelError):
        run_model.simulate("model.vvp", "params.txt", tmp_path, "case")


@pytest.mark.parametrize("times", [(18.0, 25.0, 21.0), (25.0, 18.0, 21.0), (21.0, 18.0, 25.0)])
def test_lock_time_is_the_worst_target(monkeypatch, tmp_path, times):
    results = iter(times)

    def simulate(image, params, folder, name, **settings):
        return {"lock_time_us": next(results), "band": 14, "vctrl_v": 0.6}
    monkeypatch.setattr(run_model, "simulate", simulate)
    assert run_model.lock_time("model.vvp", "params.txt", tmp_path, None) == {"lock_time_us": 25.0}


def test_target_words():
    assert run_model.target_words(3.125e9) == (15, 655360)
    assert run_model.target_words(3.2e9 - 2 * 100e6 * 524 / 2**20) == (15, 2**20 - 524)


# SPUR MEASUREMENT
PERIOD = 10e-9


def fm_series(tones, span=80e-6, carrier=3.2e9):
    times = np.arange(1, int(span / PERIOD)) * PERIOD
    values = carrier + sum(peak * np.cos(2 * np.pi * frequency * times + 0.3) for frequency, peak in tones)
    return times, values


def write_series(path, times, values):
    path.write_text("time_s,freq_hz\n" + "".join(f"{t:.6e},{v:.6f}\n" for t, v in zip(times, values)))


def test_spur_known_fm(tmp_path):
    # 1 kHz of peak deviation at 100 kHz is an index of 0.01, so each sideband is at 20 log10(0.005)
    path = tmp_path / "series.csv"
    write_series(path, *fm_series([(100e3, 1e3)]))
    level, harmonic = frac_spur.spur_dbc(*frac_spur.read_series(path), 100e3)
    assert level == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert harmonic == 1


def test_spur_offset_between_bins():
    level, _ = frac_spur.spur_dbc(*fm_series([(99.95e3, 1e3)], span=83.3e-6), 99.95e3)
    assert level == pytest.approx(20 * math.log10(1e3 / 99.95e3 / 2), abs=0.1)


@pytest.mark.parametrize("tones, worst_harmonic, worst_level", [
    ([(100e3, 1e3), (200e3, 4e3)], 2, 20 * math.log10(4e3 / 200e3 / 2)),
    ([(100e3, 4e3), (200e3, 1e3)], 1, 20 * math.log10(4e3 / 100e3 / 2)),
])
def test_spur_worst_harmonic_both_orders(tones, worst_harmonic, worst_level):
    level, harmonic = frac_spur.spur_dbc(*fm_series(tones), 100e3)
    assert harmonic == worst_harmonic
    assert level == pytest.approx(worst_level, abs=0.1)


@pytest.mark.parametrize("text", [
    "time_s,freq_hz\n1e-8,3.2e9\n2e-8,3.2e9x\n",
    "time_s,freq_hz\n1e-8,3.2e9,1\n",
    "time_s,freq_hz\n2e-8,3.2e9\n1e-8,3.2e9\n",
    "time,frequency\n1e-8,3.2e9\n",
    "",
])
def test_spur_garbled_input_fails(tmp_path, text):
    path = tmp_path / "series.csv"
    path.write_text(text)
    with pytest.raises(frac_spur.SpurError):
        frac_spur.read_series(path)


def test_spur_truncated_record_fails(tmp_path):
    path = tmp_path / "series.csv"
    write_series(path, *fm_series([(100e3, 1e3)], span=15e-6))
    with pytest.raises(frac_spur.SpurError):
        frac_spur.spur_dbc(*frac_spur.read_series(path), 100e3)


def test_spur_missing_file_fails(tmp_path):
    with pytest.raises(frac_spur.SpurError):
        frac_spur.read_series(tmp_path / "absent.csv")
    assert frac_spur.main([str(tmp_path / "absent.csv"), "100e3"]) == 1


# PHASE STEP
def test_step_response_removes_the_twin_cycle_by_cycle():
    stepped = [(5e-9, 40.0), (15e-9, 130.0), (25e-9, 90.0), (35e-9, 12.0)]
    unstepped = [(5e-9, -10.0), (15e-9, 30.0), (25e-9, -5.0)]
    assert run_model.step_response(stepped, unstepped, 60e-12) == \
        [(5e-9, 50.0), (15e-9, 100.0), (25e-9, 95.0)]
    assert run_model.step_response(unstepped + [(35e-9, 2.0)], stepped, 60e-12)[1] == (15e-9, -100.0)


def test_step_response_of_different_cycles_fails():
    stepped = [(5e-9, 40.0), (15e-9, 130.0), (25e-9, 90.0), (35e-9, 12.0)]
    with pytest.raises(run_model.ModelError):
        run_model.step_response(stepped, stepped[:2], 60e-12)
    with pytest.raises(run_model.ModelError):
        run_model.step_response(stepped, [(time + 1e-9, value) for time, value in stepped], 60e-12)


@pytest.mark.parametrize("text", ["", "time_s,freq_hz\n5e-9,1\n15e-9,2\n", "time_s,freq_error_ppm\n5e-9,1\n15e-9\n",
                                  "time_s,freq_error_ppm\n5e-9,x\n15e-9,2\n", "time_s,freq_error_ppm\n5e-9,1\n"])
def test_garbled_step_record_fails(tmp_path, text):
    path = tmp_path / "step.csv"
    path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.read_response(path)
    with pytest.raises(run_model.ModelError):
        run_model.read_response(tmp_path / "missing.csv")
