import importlib.util
import shutil
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
RUN = "tests/cases/datasheet_run"
CONFIG = "tests/cases/datasheet_config/dahpa.toml"
LIMITS = "tests/cases/datasheet_config/limits.toml"
HEADER = "row,where,value,unit,netlist\n"

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def project(tmp_path):
    """A copy of the case run and its configuration, with tmp_path as the project's root."""
    for name in (RUN, "tests/cases/datasheet_config"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def rows(root):
    return {row.name: row for row in datasheet.load(RUN, CONFIG, root).rows}


def set_values(root, name, lines):
    """Replace the figures of one row in the copy's values.csv."""
    path = root / RUN / "spec" / "values.csv"
    kept = [line for line in path.read_text().splitlines()[1:] if not line.startswith(name + ",")]
    path.write_text(HEADER + "\n".join(kept + lines) + "\n")


# WORST FIGURE AND ITS CORNER

@pytest.mark.parametrize("order", [1, -1])
def test_min_row_worst_is_least(project, order):
    lines = ["gain,tt,12.5,dB,schematic", "gain,ss_hot,10.5,dB,schematic", "gain,ff_cold,11.75,dB,schematic"]
    set_values(project, "gain", lines[::order])
    worst = rows(project)["gain"].worst
    assert (worst.value, worst.where) == (10.5, "ss_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_worst_is_greatest(project, order):
    lines = ["power,tt,4.0,mW,layout", "power,ss_hot,3.5,mW,layout", "power,ff_cold,4.6,mW,layout"]
    set_values(project, "power", lines[::order])
    worst = rows(project)["power"].worst
    assert (worst.value, worst.where) == (4.6, "ff_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_window_row_worst_is_nearest_a_bar(project, order):
    # -0.06 is further from its bar (0.04) than 0.07 is from its own (0.03)
    lines = ["offset,tt sample 1,-0.06,V,configured", "offset,tt sample 2,0.07,V,configured"]
    set_values(project, "offset", lines[::order])
    worst = rows(project)["offset"].worst
    assert (worst.value, worst.where) == (0.07, "tt sample 2")


def test_limits_and_tables(project):
    got = rows(project)
    assert got["gain"].limit == "at least 10"
    assert got["power"].limit == "at most 5"
    assert got["offset"].limit == "-0.1 to 0.1"
    assert [name for name, row in got.items() if row.own] == ["offset"]
    assert [name for name, row in got.items() if row.stretch] == ["h2"]
    assert got["h2"].status == "missed on the schematic (stretch)"
    assert got["logic_bench"].worst is None


# SOURCE

def test_source_column(project):
    got = rows(project)
    assert got["gain"].source == "schematic"
    assert got["power"].source == "extracted"
    assert got["offset"].source == "extracted"
    assert got["level_cal"].source == "model"      # a model bench, whatever the netlist column says
    assert got["logic_bench"].source == "logic"


def test_source_follows_the_worst_figure(project):
    set_values(project, "power", ["power,tt,4.0,mW,layout", "power,ff_cold,4.6,mW,schematic"])
    assert rows(project)["power"].source == "schematic"
    set_values(project, "power", ["power,tt,4.6,mW,layout", "power,ff_cold,4.0,mW,schematic"])
    assert rows(project)["power"].source == "extracted"


# MISSING OR GARBLED INPUT

def run_main(root, monkeypatch, *extra):
    monkeypatch.chdir(root)
    out = root / "datasheet.md"
    code = datasheet.main([RUN, "--out", str(out), "--config", CONFIG, *extra])
    return code, out


def test_missing_folder_fails(project, monkeypatch, capsys):
    shutil.rmtree(project / RUN)
    code, out = run_main(project, monkeypatch)
    assert code != 0 and not out.exists()
    assert "is missing" in capsys.readouterr().err


def test_values_without_netlist_column_fail(project, monkeypatch, capsys):
    path = project / RUN / "spec" / "values.csv"
    path.write_text("\n".join(",".join(line.split(",")[:4]) for line in path.read_text().splitlines()) + "\n")
    code, out = run_main(project, monkeypatch)
    assert code != 0 and not out.exists()
    assert "columns" in capsys.readouterr().err


def test_value_not_a_number_fails(project):
    set_values(project, "gain", ["gain,tt,12.5,dB,schematic", "gain,ss_hot,ten,dB,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        rows(project)


def test_unknown_netlist_fails(project):
    set_values(project, "gain", ["gain,tt,12.5,dB,schematic", "gain,ss_hot,10.5,dB,drawn"])
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        rows(project)


def test_garbled_table_row_fails(project, monkeypatch, capsys):
    path = project / RUN / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 4.6 | mW | ff_cold |", "| 4.6 | mW ff_cold |"))
    code, out = run_main(project, monkeypatch)
    assert code != 0 and not out.exists()
    assert "can't be parsed" in capsys.readouterr().err


def test_limits_row_missing_from_run_fails(project, monkeypatch, capsys):
    limits = project / LIMITS
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "span"\nfigure = "amp.span_db"\nmin = 6\nabout = "Span"\n')
    code, out = run_main(project, monkeypatch)
    assert code != 0 and not out.exists()
    assert "row span of" in capsys.readouterr().err


def test_measured_row_without_figures_fails(project):
    set_values(project, "gain", [])
    with pytest.raises(datasheet.DatasheetError, match="row gain has no figure"):
        rows(project)


# PLOTS

def test_step_codes_and_model_curve(project):
    run = datasheet.load(RUN, CONFIG, project)
    plot = datasheet.level_plot(run, project, "img")
    # pa_step's full and least figures at its deck's codes, not swapped
    assert sorted(plot.data["transistor"]["tt"]) == [("pa_step", 0, "pout", -3.1), ("pa_step", 31, "pout", -13.6)]
    assert plot.data["model"]["tt"][0] == (0, -3.0, 22.0)
    assert "ss_hot" not in plot.data["model"]
    assert "model_curve.csv at ss_hot and ff_cold" in plot.caption
    assert plot.path == "img/datasheet_levels.png"


def test_no_model_check_folder_is_said(project):
    shutil.rmtree(project / RUN / "spec" / "model_check")
    plot = datasheet.level_plot(datasheet.load(RUN, CONFIG, project), project, "img")
    assert plot.data["model"] == {}
    assert "no model_check folder" in plot.caption


def test_garbled_model_curve_fails(project):
    (project / RUN / "spec" / "model_check" / "tt" / "model_curve.csv").write_text("code,pout_dbm,eff_pct\n0,-3.0\n")
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.level_plot(datasheet.load(RUN, CONFIG, project), project, "img")


def test_no_raw_means_no_envelope_plot(project):
    run = datasheet.load(RUN, CONFIG, project)
    plot = datasheet.envelope_plot(run, project, "img")
    assert not plot.path and "no pa_step.raw" in plot.missing


def test_level_plot_is_small(project):
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
    drawing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawing)
    plot = datasheet.level_plot(datasheet.load(RUN, CONFIG, project), project, str(project))
    drawing.levels(plot, plot.path, RUN)
    data = Path(plot.path).read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (600, 400)
    assert len(data) < 60_000


# WHOLE FILE

def test_datasheet_is_written(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "datasheet.md"
    assert datasheet.main([RUN, "--out", str(out), "--config", CONFIG]) == 0
    text = out.read_text()
    assert f"sign-off run in {RUN} (verdict OPEN" in text
    assert "| gain | Gain at the full-power code | at least 10 | 10.5 | dB | ss_hot | schematic | met on the schematic |" in text
    assert "| logic_bench | Failed checks of the logic's bench | at most 0 |  | checks |  | logic | not measured |" in text
    assert r"Second harmonic, \|H2\| over the fundamental" in text
    assert "## Pins" in text and "## Pending" in text
