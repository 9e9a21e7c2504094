import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import post
from meas.pa_meas import MeasError

CASES = Path(__file__).parent / "cases"


def simulate(tmp_path, case, params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / case).read_text()
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
    deck = re.sub(r"^\.param .*$", line, deck, count=1, flags=re.M)
    (tmp_path / case).write_text(deck)
    subprocess.run(["ngspice", "-b", case], cwd=tmp_path, check=True, capture_output=True, timeout=300)


def figures(capsys):
    out = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


@pytest.mark.parametrize("eu,ed", [(1.4, 0.9), (1.1, 0.7)])
def test_pa_step_known_answers(tmp_path, capsys, eu, ed):
    # unequal settling errors, the larger after the up-step, then after the down-step
    simulate(tmp_path, "steps.sp", {"eu": eu, "ed": ed})
    post.pa_step(str(tmp_path))
    f = figures(capsys)
    assert f["span_db"] == pytest.approx(20 * math.log10(3), abs=0.05)
    assert f["pout_full_dbm"] == pytest.approx(10 * math.log10(0.3 ** 2 / 100 / 1e-3), abs=0.05)
    # 50 ns after a step the envelope is halfway back, an error of 20 log10((e + 1) / 2)
    want = max(abs(20 * math.log10((eu + 1) / 2)), abs(20 * math.log10((ed + 1) / 2)))
    assert f["settle_err_db"] == pytest.approx(want, abs=0.05)
    # The EN ramp from 20 ns reaches 1 dB below 0.3 V at 20 + 89.1 ns, and the one from 520 ns
    # reaches 1 dB below 0.1 V at 520 + 44.6 ns.
    assert f["en_settle_ns"] == pytest.approx(89.1, abs=1.0)
    assert f["en2_settle_ns"] == pytest.approx(44.6, abs=1.0)
    # D's extremes at each code, without the spike before EN
    assert f["d_min_full_v"] == pytest.approx(-0.05, abs=1e-3)
    assert f["d_max_full_v"] == pytest.approx(1.9, abs=1e-3)
    assert f["d_min_least_v"] == pytest.approx(-0.12, abs=1e-3)
    assert f["d_max_least_v"] == pytest.approx(2.07, abs=1e-3)
    assert f["vm_exc_mv"] == pytest.approx(100, abs=1)


def test_pa_full_known_answers(tmp_path, capsys, monkeypatch):
    # unequal supplies (stage 1.8, core 0.9, buffer 3.6 mW), so a swapped pair shows
    simulate(tmp_path, "full.sp", {"a1": 0.3, "a2": 0.31623})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.pa_full(str(tmp_path))
    f = figures(capsys)
    assert f["pout_dbm"] == pytest.approx(0.0, abs=0.05)
    assert f["pstage_mw"] == pytest.approx(1.8, rel=0.01)
    assert f["pcore_mw"] == pytest.approx(0.9, rel=0.01)
    assert f["pbuf_mw"] == pytest.approx(3.6, rel=0.01)
    assert f["ptotal_mw"] == pytest.approx(6.3, rel=0.01)
    assert f["eff_pct"] == pytest.approx(100 / 1.8, rel=0.02)
    assert f["eff_total_pct"] == pytest.approx(100 / 6.3, rel=0.02)
    assert f["vm_v"] == pytest.approx(0.85, abs=1e-3)
    assert f["drift_db"] == pytest.approx(20 * math.log10(0.31623 / 0.3), abs=0.02)


def test_pa_full_drift_either_way(tmp_path, capsys, monkeypatch):
    # a falling level reads the same drift as a rising one
    simulate(tmp_path, "full.sp", {"a1": 0.31623, "a2": 0.3})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.pa_full(str(tmp_path))
    assert figures(capsys)["drift_db"] == pytest.approx(20 * math.log10(0.31623 / 0.3), abs=0.02)


def test_pa_full_missing_buffer_supply_fails(tmp_path, monkeypatch):
    simulate(tmp_path, "full.sp", {"a1": 0.3, "a2": 0.31623})
    deck = (tmp_path / "full.sp").read_text().replace(" i(vddlo)", "")
    (tmp_path / "full.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "full.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasError):
        post.pa_full(str(tmp_path))


@pytest.mark.parametrize("bits,code", [((1, 0, 1, 1, 1), 23), ((1, 1, 1, 0, 1), 29)])
def test_cal_xtor_known_answers(tmp_path, capsys, monkeypatch, bits, code):
    # an unequal bit pattern in both orders, where a swapped bit order reads 29 for 23
    b4, b3, b2, b1, b0 = bits
    simulate(tmp_path, "cal_trace.sp", {"b4": b4, "b3": b3, "b2": b2, "b1": b1, "b0": b0, "amp": 0.1259})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.cal_xtor(str(tmp_path))
    f = figures(capsys)
    assert f["code"] == code
    assert f["pout_dbm"] == pytest.approx(-8.0, abs=0.05)
    assert f["err_db"] == pytest.approx(0.0, abs=0.05)
    assert f["cal_ns"] == pytest.approx(906, abs=1)
    assert f["first_strobe_err_db"] == pytest.approx(0.0, abs=0.05)


def test_cal_xtor_error_sign(tmp_path, capsys, monkeypatch):
    # 2 dB above target reads 2 dB of error, not -2
    simulate(tmp_path, "cal_trace.sp", {"b4": 1, "b3": 0, "b2": 1, "b1": 1, "b0": 1,
                                        "amp": 0.1259 * 10 ** (2 / 20)})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.cal_xtor(str(tmp_path))
    assert figures(capsys)["err_db"] == pytest.approx(2.0, abs=0.05)


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for bench in (post.pa_full, post.pa_step, post.cal_xtor):
        with pytest.raises(MeasError):
            bench(str(tmp_path))


def test_truncated_step_raw_fails(tmp_path):
    simulate(tmp_path, "steps.sp", {"eu": 1.4, "ed": 0.9})
    raw = tmp_path / "pa_step.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasError):
        post.pa_step(str(tmp_path))
