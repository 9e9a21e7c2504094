"""Known-answer tests of the MOS flattening behind the stress figure (meas/netlist.py)."""
from pathlib import Path

import pytest

from meas.netlist import NetlistError, mos_under

CASE = Path(__file__).parent / "cases" / "stress_cells.spice"


def test_devices_and_node_names():
    devs = mos_under([CASE], "topcell", "x1", ["vdd", "0", "lo", "out"], ["leafcell"])
    got = {d.path: (d.d, d.g, d.s, d.b) for d in devs}
    # only the listed leaf cell's devices (not those of 'other'), inner ones included;
    # ports resolve to the bench's nets, inner nets to hierarchical names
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
