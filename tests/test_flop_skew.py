import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import flop_skew  # noqa: E402

CASE = Path(__file__).parent / "cases" / "flop_skew"


def test_known_case_reads_twenty_picoseconds(capsys):
    assert flop_skew.main([str(CASE)]) == 0
    printed = capsys.readouterr().out
    assert "flop_skew_ps = 20.00" in printed
    assert "flop_skew_min_ps = 20.00" in printed
    assert "flop_skew_max_ps = 20.00" in printed


def test_leads_of_both_signs_are_paired_with_their_own_edges():
    wave = flop_skew.read_wave(CASE / "ten_cycles" / "wave.txt")
    rows = flop_skew.cycles(wave, 0.6)
    assert len(rows) == 10
    assert np.allclose(rows[:, 1] * 1e12, [100, -200, 0, 500, -400, 300, -100, 50, -50, 200], atol=0.01)
    assert np.allclose(rows[:, 2:] * 1e12, [200, 220], atol=0.01)


def test_cycles_before_the_given_time_are_left_out():
    wave = flop_skew.read_wave(CASE / "ten_cycles" / "wave.txt")
    rows = flop_skew.cycles(wave, 0.6, after=45e-9)
    assert np.allclose(rows[:, 0] * 1e9, [50, 60, 70, 80, 90, 100, 110], atol=0.01)


def test_missing_cycle_fails(tmp_path, capsys):
    run = tmp_path / "tt"
    (run / "ten_cycles").mkdir(parents=True)
    shutil.copy(CASE / "header.spice", run)
    lines = (CASE / "ten_cycles" / "wave.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 105e-9]
    (run / "ten_cycles" / "wave.txt").write_text("\n".join([lines[0], *kept]) + "\n")
    assert flop_skew.main([str(run)]) == 1
    assert "not 10" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(div)\n 0 0 0\n 1e-9 1 1\n")
    with pytest.raises(flop_skew.SkewError, match="ref_clock"):
        flop_skew.read_wave(path)


def test_missing_header_fails(tmp_path, capsys):
    (tmp_path / "ten_cycles").mkdir()
    shutil.copy(CASE / "ten_cycles" / "wave.txt", tmp_path / "ten_cycles")
    assert flop_skew.main([str(tmp_path)]) == 1
    assert "header.spice" in capsys.readouterr().err
