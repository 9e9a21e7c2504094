import importlib.util
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic", Path(__file__).parents[1] / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASE = Path(__file__).parent / "cases" / "pa_table_tt.txt"


def test_case_table_known_answer():
    table = logic.read_table(CASE)
    assert table["c2"][0] == -2.97
    assert table["c2"][31] == -13.0
    assert table["c2"][10] == -7.72
    assert table["flip"] == [-4.0, -6.0, -8.0]
    assert table["en_tau_ns"] == 15.0
    assert table["tank_tau_ns"] == 1.0


@pytest.mark.parametrize("edit", [
    ("c2 7 -6.41\n", ""),                     # a code missing
    ("c2 7 -6.41\n", "c2 7 -6.41\nc2 7 -6.5\n"),  # a code repeated
    ("c2 5 -5.82", "c2 5 -5,82"),             # garbled number
    ("c2 5 -5.82", "c2 5 nan"),
    ("c2 5 -5.82", "c2 32 -5.82"),            # out of range
    ("flip 2 -8.0\n", ""),                    # a level missing
    ("en_tau_ns 15", "en_tau_ns -15"),
    ("tank_tau_ns 1.0", "tank_tau 1.0"),      # unknown key
    ("c2 0 -2.97", "c2 0 -2.97 -3.1"),        # extra field
])
def test_bad_table_fails(tmp_path, edit):
    text = CASE.read_text()
    assert edit[0] in text
    bad = tmp_path / "bad.txt"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(logic.LogicError):
        logic.read_table(bad)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "none.txt")


def test_figure_known_answer():
    out = "FAIL at 1.0 ns: c2 is 4\nchecks = 120\nfailures = 3\n"
    assert logic.figure(out, "failures") == 3
    assert logic.figure(out, "checks") == 120


@pytest.mark.parametrize("out", [
    "checks = 120\n",                  # missing
    "failures = 1\nfailures = 0\n",    # twice
    "failures = abc\n",                # garbled
    "failures = -2\n",                 # not a count
])
def test_bad_figure_fails(out):
    with pytest.raises(logic.LogicError):
        logic.figure(out, "failures")


def test_model_failure_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL_TABLE", [sys.executable, "-c", "import sys; sys.exit(3)"])
    assert logic.main([]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_model_without_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL_TABLE", [sys.executable, "-c", "pass"])
    assert logic.main([]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_model_table_runs_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    copy = f"import shutil, sys; shutil.copy({str(CASE)!r}, sys.argv[1])"
    monkeypatch.setattr(logic, "MODEL_TABLE", [sys.executable, "-c", copy])
    assert logic.main([]) == 0
    out = capsys.readouterr().out
    assert logic.figure(out, "checks") > 1000
    logic.figure(out, "failures")
    logic.figure(out, "x_outputs")
    assert (tmp_path / "pa_table.txt").read_text() == CASE.read_text()
