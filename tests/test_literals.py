"""Tests of the length-literal scan."""

import os
import pathlib
import subprocess
import sys

import pytest

from jetway import literals

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "literals"

# The cases -------------------------------------------------------------------------------------
def test_with_length_flags_every_length():
    # A plain constant, a default argument, a float inside r.snap(), a negative, 0.5 as a half,
    # and 1e-06: the least value that is no longer a tolerance (rules.DBU / 1000).
    assert literals.scan(CASES / "with_length.py") == [
        (5, "0.74"), (8, "1.12"), (9, "0.12"), (9, "0.045"), (13, "0.5"), (17, "1e-06")]


def test_with_length_exits_1(capsys):
    assert literals.main([str(CASES / "with_length.py")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "tests/cases/literals/with_length.py:5: length literal 0.74 outside the rule table"
    assert len(out) == 6


def test_without_length_passes(capsys):
    assert literals.scan(CASES / "without_length.py") == []
    assert literals.main([str(CASES / "without_length.py")]) == 0
    assert capsys.readouterr().out == ""


def test_zero_and_tolerances_pass():
    # 9.99e-07 lies just under the tolerance limit; 1e-06 (in with_length.py) just at it.
    assert literals.scan(CASES / "exempt_floats.py") == []


def test_garbled_fails_with_2(capsys):
    with pytest.raises(SyntaxError):
        literals.scan(CASES / "garbled.py")
    assert literals.main([str(CASES / "garbled.py")]) == 2
    assert "garbled.py: cannot scan" in capsys.readouterr().err


def test_missing_file_fails_with_2(capsys):
    assert literals.main([str(CASES / "no_such_file.py")]) == 2
    assert "cannot scan" in capsys.readouterr().err


def test_unreadable_beats_found():
    # A garbled file among flagged ones still ends in 2: the scan did not cover everything.
    assert literals.main([str(CASES / "with_length.py"), str(CASES / "garbled.py")]) == 2


def test_empty_tree_fails(monkeypatch):
    # A tree with nothing to scan means the scan did not run: that is no pass.
    monkeypatch.setattr(literals, "library_files", lambda root=None: [])
    assert literals.main([]) == 2


@pytest.mark.parametrize("case, status", [("with_length.py", 1), ("without_length.py", 0), ("garbled.py", 2)])
def test_command_line(case, status):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "jetway.literals", str(CASES / case)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == status, run.stdout + run.stderr


# The library ------------------------------------------------------------------------------------
def _library_offenders():
    files = literals.library_files(ROOT)
    names = {p.relative_to(ROOT).as_posix() for p in files}
    # The scan must have run over the library, not over nothing.
    assert "jetway/draw.py" in names and "cells/inv/circuit.py" in names
    assert not names & set(literals.EXEMPT)
    found = set()
    for path in files:
        rel = path.relative_to(ROOT).as_posix()
        found |= {(rel, line, text) for line, text in literals.scan(path)}
    return found


def test_library_holds_no_length():
    found = _library_offenders()
    print(f"scanned the library: {len(found)} length literals outside the rule table")
    assert not found, "\n".join(sorted(f"{f}:{line}: length literal {text}" for f, line, text in found))
