import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.solver import KLU, klu_fallback, without_klu  # noqa: E402

DECK = "title\nv1 a 0 1\n.option klu\n.control\nop\n.endc\n.end\n"


class RunFailed(Exception):
    pass


def recorder(fails_under_klu, fails_sparse=False):
    calls = []

    def run(name, body, folder):
        calls.append((name, body))
        klu = KLU in body.splitlines()
        if (klu and fails_under_klu) or (not klu and fails_sparse):
            raise RunFailed(f"{name}: singular matrix")
        return f"log of {name}", 1.0
    return run, calls


def test_klu_run_that_works_is_kept():
    run, calls = recorder(fails_under_klu=False)
    assert klu_fallback(run, "oscillator", DECK, ".", RunFailed) == ("log of oscillator", 1.0)
    assert [name for name, _ in calls] == ["oscillator"]


def test_failed_klu_run_falls_back_to_the_default_solver(capsys):
    run, calls = recorder(fails_under_klu=True)
    assert klu_fallback(run, "oscillator", DECK, ".", RunFailed) == ("log of oscillator_sparse", 1.0)
    assert [name for name, _ in calls] == ["oscillator", "oscillator_sparse"]
    assert KLU not in calls[1][1].splitlines()
    assert "v1 a 0 1" in calls[1][1]
    assert "default solver" in capsys.readouterr().out


def test_failure_under_both_solvers_raises():
    run, calls = recorder(fails_under_klu=True, fails_sparse=True)
    with pytest.raises(RunFailed):
        klu_fallback(run, "oscillator", DECK, ".", RunFailed)
    assert len(calls) == 2


def test_deck_without_klu_runs_once_and_its_failure_raises():
    run, calls = recorder(fails_under_klu=False, fails_sparse=True)
    with pytest.raises(RunFailed):
        klu_fallback(run, "plain", without_klu(DECK), ".", RunFailed)
    assert len(calls) == 1


def test_other_errors_are_not_taken_for_a_solver_failure():
    def run(name, body, folder):
        raise KeyError("not a simulation failure")
    with pytest.raises(KeyError):
        klu_fallback(run, "oscillator", DECK, ".", RunFailed)
