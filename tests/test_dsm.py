import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]


def test_dsm_bench(tmp_path):
    program = tmp_path / "dsm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "dsm_tb", "-o", str(program),
                    str(ROOT / "rtl" / "dsm.sv"), str(ROOT / "tests" / "dsm_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    lines = done.stdout.splitlines()
    failures = [line for line in lines if line.startswith(("ERROR", "FAIL"))]
    assert done.returncode == 0, done.stderr
    assert not failures, "\n".join(failures)
    assert any(line.startswith("PASS dsm_tb") for line in lines), done.stdout
