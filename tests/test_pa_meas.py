import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.pa_meas import MeasError, dbm, mean_power, pa_figures, read_raw

CASE = Path(__file__).parent / "cases" / "tone.sp"
F0 = 2.44e9


def run_tone(tmp_path, a1, a2=0.0, a3=0.0):
    """Simulate the tone case with the given amplitudes and return the raw file's path."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = CASE.read_text()
    deck = re.sub(r"^\.param .*$", f".param a1={a1} a2={a2} a3={a3}", deck, count=1, flags=re.M)
    (tmp_path / "tone.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    return tmp_path / "tone.raw"


def figures(raw):
    d = read_raw(str(raw), ["v(h3)", "v(sup)", "i(vs)"])
    # The load is on the harmonic sources' negative terminal, so v(h3) is the sum with H2 and
    # H3 inverted in sign. A sign does not change an amplitude.
    return d, pa_figures(d["time"], d["v(h3)"], 10e-9, F0, 40)


def test_known_power(tmp_path):
    # 0.31623 V amplitude into 50 ohm is 1.000 mW (0.00 dBm), and a factor of 2 in power is 3 dB.
    d, f = figures(run_tone(tmp_path, 0.31623))
    assert f.pout_dbm == pytest.approx(0.0, abs=0.05)
    # the supply delivers +1.8 mW (a sign slip reads -1.8 mW)
    p = mean_power(d["time"], d["v(sup)"], d["i(vs)"], 10e-9, F0, 40)
    assert p == pytest.approx(1.8e-3, rel=0.01)
    assert dbm(1e-3) == pytest.approx(0.0)


def test_lower_power(tmp_path):
    # -8 dBm is 125.9 mV amplitude
    _, f = figures(run_tone(tmp_path, 0.1259))
    assert f.pout_dbm == pytest.approx(-8.0, abs=0.05)


@pytest.mark.parametrize("a2,a3", [(0.01, 0.003), (0.003, 0.01)])
def test_harmonic_orders(tmp_path, a2, a3):
    # unequal H2 and H3 in both orders, each on its own harmonic
    _, f = figures(run_tone(tmp_path, 0.3, a2, a3))
    assert f.h2_dbc == pytest.approx(20 * math.log10(a2 / 0.3), abs=0.2)
    assert f.h3_dbc == pytest.approx(20 * math.log10(a3 / 0.3), abs=0.2)


def test_truncated_raw_fails(tmp_path):
    raw = run_tone(tmp_path, 0.3)
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasError):
        read_raw(str(raw), ["v(h3)"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasError):
        read_raw(str(tmp_path / "nothing.raw"), ["v(h3)"])


def test_missing_trace_fails(tmp_path):
    raw = run_tone(tmp_path, 0.3)
    with pytest.raises(MeasError):
        read_raw(str(raw), ["v(nonexistent)"])


def test_window_outside_data_fails():
    t = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasError):
        pa_figures(t, np.sin(2 * np.pi * F0 * t), 1e-9, F0, 40)
