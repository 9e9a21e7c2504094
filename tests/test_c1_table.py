import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("c1_table", Path(__file__).parents[1] / "scripts" / "c1_table.py")
c1_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(c1_table)


def rprime(c1, c2, cpar=0.15e-12):
    y_load, y_tot, gain = c1_table.network((c2, 0.0), (c1, 0.0, 0j, 0j), cpar, 0.0, 1e-6)
    return 1 / y_load.real, y_tot, abs(gain)


def test_plan_points():
    # exact solutions at C_par = 0.15 pF, each near resonance with the 6.4 nH coil
    r, y, g = rprime(0.68e-12, 1.02e-12)
    assert r == pytest.approx(500, rel=0.04)
    assert g * 0.9 == pytest.approx(0.286, rel=0.05)   # 0.9 V at D gives 286 mV at OUT
    r, y, g = rprime(0.57e-12, 4.07e-12)
    assert r == pytest.approx(3500, rel=0.05)


def test_swapped_banks_differ():
    # C1 and C2 swapped is a different network (a swapped-port slip must show)
    r_ok, _, _ = rprime(0.68e-12, 1.02e-12)
    r_sw, _, _ = rprime(1.02e-12, 0.68e-12)
    assert abs(r_sw - r_ok) / r_ok > 0.3


def test_missing_log_fails(tmp_path):
    assert c1_table.main([str(tmp_path / "none.log"), "--out", "-", "--codes", "-"]) == 1


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vdd_v = 1.8\nc2_code00_ff = abc\n")
    assert c1_table.main([str(log), "--out", "-", "--codes", "-"]) == 1


def test_truncated_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vdd_v = 1.8\n" + "".join(f"c2_code{c:02d}_ff = {500 + 100 * c}\n" for c in range(10)))
    assert c1_table.main([str(log), "--out", "-", "--codes", "-"]) == 1


def test_headroom_known_answer():
    rows = [(k2, k1, 0.0, 0.0, 0.0, 0.0) for k2, k1 in enumerate([29, 20, 11, 3])]
    assert c1_table.headroom(rows) == (2, 3)


def test_headroom_either_order():
    rows = [(k2, k1, 0.0, 0.0, 0.0, 0.0) for k2, k1 in enumerate([3, 11, 20, 30])]
    assert c1_table.headroom(rows) == (1, 3)
    assert c1_table.headroom(rows[::-1]) == (1, 3)


def banks_log(path, c1_fixed_ff):
    lines = ["vdd_v = 1.8"]
    for c in range(32):
        lines += [f"c2_code{c:02d}_ff = {500 + 130 * c}", f"c2_code{c:02d}_esr_ohm = 1.0",
                  f"c1_code{c:02d}_ff = {c1_fixed_ff + 6.7 * c}", f"c1_code{c:02d}_esr_ohm = 1.0",
                  f"c1_code{c:02d}_dsh_ff = {40 - 1.2 * c}", f"c1_code{c:02d}_osh_ff = 10",
                  f"c1_code{c:02d}_dsh_us = 1", f"c1_code{c:02d}_osh_us = 1"]
    path.write_text("\n".join(lines) + "\n")


def test_headroom_printed_and_moves_with_fixed_part(tmp_path, capsys):
    figures = {}
    for fixed in (480, 560):
        log = tmp_path / f"run{fixed}.log"
        banks_log(log, fixed)
        assert c1_table.main([str(log), "--out", "-", "--codes", "-"]) == 0
        out = capsys.readouterr().out
        top = int(out.split("headroom_top_codes = ")[1].split()[0])
        bottom = int(out.split("headroom_bottom_codes = ")[1].split()[0])
        figures[fixed] = (top, bottom)
    # a larger fixed part needs fewer switched units, so the table moves down the bank
    assert figures[560][0] > figures[480][0]
    assert figures[560][1] < figures[480][1]


def test_cpar_log_read(tmp_path):
    log = tmp_path / "cd.log"
    log.write_text("Circuit: pa_stage drain capacitance\ncd_ff = 198.244\ngd_us = 51.2\n")
    assert c1_table.read_cpar(str(log)) == pytest.approx(198.244)


@pytest.mark.parametrize("text", ["gd_us = 51.2\n", "cd_ff = 198\ncd_ff = 199\n", "cd_ff = nan\n", "cd_ff = 3\n"])
def test_cpar_log_unusable_fails(tmp_path, text):
    log = tmp_path / "cd.log"
    log.write_text(text)
    with pytest.raises(c1_table.DataError):
        c1_table.read_cpar(str(log))
