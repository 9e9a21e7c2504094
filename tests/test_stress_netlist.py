import re
import shutil
import subprocess
from pathlib import Path

import pytest

from meas.netlist import NetlistError, mos_under
from meas.stress import saves, snippet

CASE = Path(__file__).parent / "cases" / "stress_cells.spice"


def test_devices_and_node_names():
    devs = mos_under([CASE], "topcell", "x1", ["vdd", "0", "lo", "out"], ["leafcell"])
    got = {d.path: (d.d, d.g, d.s, d.b) for d in devs}
    # Only the listed leaf cell's devices count (not those of 'other'), inner ones included.
    # Ports resolve to the bench's nets and inner nets to hierarchical names.
    assert got == {
        "x1.xa.x1.xmp": ("x1.xa.mid", "lo", "vdd", "vdd"),
        "x1.xa.x1.xmn": ("x1.xa.mid", "lo", "0", "0"),
        "x1.xa.xm2": ("x1.n1", "x1.xa.mid", "0", "0"),
    }
    assert {d.cell for d in devs} == {"leafcell"}


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        mos_under([CASE], "topcell", "x1", ["vdd", "0", "lo", "out"], ["nosuchcell"])


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError):
        mos_under([CASE], "topcell", "x1", ["vdd", "0", "lo"], ["leafcell"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        mos_under([tmp_path / "none.spice"], "topcell", "x1", ["vdd", "0", "lo", "out"], ["leafcell"])


def run_snippet(tmp_path, vpk, tpk):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    devs = mos_under([CASE], "topcell", "x1", ["vdd", "0", "in", "out"], ["leafcell"])
    (tmp_path / "snippet.inc").write_text(saves(devs))
    (tmp_path / "snippet.ctl").write_text(snippet(devs))
    shutil.copy(CASE, tmp_path / CASE.name)
    deck = (CASE.parent / "stress_bench.sp").read_text()
    deck = re.sub(r"^\.param .*$", f".param vpk={vpk} tpk={tpk}", deck, count=1, flags=re.M)
    (tmp_path / "bench.sp").write_text(deck)
    res = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True, timeout=120)
    figs = dict(re.findall(r"^(vstress\w*) = (\S+)$", res.stdout, re.M))
    where = re.search(r"^vstress at: (\S+) V(\w+)$", res.stdout, re.M)
    return figs, where.groups() if where else None


def test_snippet_names_worst_device_pair_and_time(tmp_path):
    # IN rises to 3.0 V at 5 ns, where the inner inverter's NMOS sees Vgs = 3.0 V (its Vgd is
    # 3.0 - 0.9 V) and every other pair is smaller
    figs, where = run_snippet(tmp_path, 3.0, "5n")
    assert float(figs["vstress_v"]) == pytest.approx(3.0, abs=0.01)
    assert where == ("x1.xa.x1.xmn", "gs")
    assert float(figs["vstress_ns"]) == pytest.approx(5.0, abs=0.02)


def test_snippet_other_polarity(tmp_path):
    # IN falls to -2.5 V at 7 ns, and the PMOS's Vgs (-2.5 - 1.8 V) is then the worst
    figs, where = run_snippet(tmp_path, -2.5, "7n")
    assert float(figs["vstress_v"]) == pytest.approx(4.3, abs=0.01)
    assert where == ("x1.xa.x1.xmp", "gs")
    assert float(figs["vstress_pair"]) == 0
    assert float(figs["vstress_ns"]) == pytest.approx(7.0, abs=0.02)
