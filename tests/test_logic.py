import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
RTL = ROOT / "rtl"
LOGIC_SOURCES = ["dsm.sv", "regs.sv", "sequencer.sv", "band_search.sv", "freq_monitor.sv", "lock_detect.sv",
                 "wurtx_logic.sv"]


def run_bench(tmp_path, top, sources):
    program = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program),
                    *[str(path) for path in sources]], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def assert_passed(lines, top):
    failures = [line for line in lines if line.startswith(("ERROR", "FAIL"))]
    assert not failures, "\n".join(failures)
    assert any(line.startswith(f"PASS {top}") for line in lines), "\n".join(lines)


@pytest.mark.parametrize("top, modules", [
    ("band_search_tb", ["band_search.sv", "freq_monitor.sv"]),
    ("lock_detect_tb", ["lock_detect.sv"]),
    ("freq_monitor_tb", ["freq_monitor.sv"]),
])
def test_unit_bench(tmp_path, top, modules):
    lines = run_bench(tmp_path, top, [RTL / name for name in modules] + [ROOT / "tests" / f"{top}.sv"])
    assert_passed(lines, top)


def test_reset_every_output_known(tmp_path):
    lines = run_bench(tmp_path, "logic_reset_tb",
                      [RTL / name for name in LOGIC_SOURCES] + [ROOT / "tests" / "logic_reset_tb.sv"])
    found = [re.fullmatch(r"unknown_outputs = (\d+)", line) for line in lines]
    counts = [int(match.group(1)) for match in found if match]
    assert counts == [0], "\n".join(lines)
