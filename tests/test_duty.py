import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "outbuf" / "duty.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("duty", SCRIPT)
duty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty)


def run_script(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / duty.WAVEFORM)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# KNOWN ANSWER
# 53 % duty and 0.3 V peak each way: a factor of 2 in swing, a swapped edge or an
# inverted output all move the answer far outside the tolerance.
def test_known_duty_and_swing(tmp_path):
    result = run_script(tmp_path, "duty_known.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["swing_mvppd"] == pytest.approx(600.0, abs=0.5)
    assert values["duty_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_inverted_output_flips_sign():
    times, values = duty.load(CASES / "duty_known.txt")
    result = duty.measure(times, [-v for v in values])
    assert result["duty_error_pct"] == pytest.approx(-3.0, abs=0.01)
    assert result["swing_mvppd"] == pytest.approx(600.0, abs=0.5)


# WORST OF UNEQUAL CYCLES
@pytest.mark.parametrize("case", ["duty_low_worst_first.txt", "duty_low_worst_last.txt"])
def test_worst_low_duty_and_swing_in_either_order(case):
    result = duty.measure(*duty.load(CASES / case))
    assert result["duty_error_pct"] == pytest.approx(-2.5, abs=0.01)
    assert result["swing_mvppd"] == pytest.approx(500.0, abs=0.5)


@pytest.mark.parametrize("case", ["duty_high_worst_first.txt", "duty_high_worst_last.txt"])
def test_worst_high_duty_in_either_order(case):
    result = duty.measure(*duty.load(CASES / case))
    assert result["duty_error_pct"] == pytest.approx(2.5, abs=0.01)


# BAD INPUT
@pytest.mark.parametrize(
    "case",
    ["duty_garbled.txt", "duty_one_column.txt", "duty_too_few_cycles.txt", "duty_glitch.txt"],
)
def test_bad_waveform_fails(tmp_path, case):
    result = run_script(tmp_path, case)
    assert result.returncode != 0
    assert "duty_error_pct" not in result.stdout
    assert "swing_mvppd" not in result.stdout


def test_missing_waveform_fails(tmp_path):
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert "duty_error_pct" not in result.stdout


def test_empty_waveform_fails(tmp_path):
    (tmp_path / duty.WAVEFORM).write_text("")
    result = run_script(tmp_path, None)
    assert result.returncode != 0


def test_unset_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
