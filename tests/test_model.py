import math

import numpy as np
import pytest

from meas.pa_meas import MeasError
from model import blocks, fit, network, ook
from model.cal_model import levels
from model.network import W, Params, amplitude, to_dbm

CASES = "tests/cases"


def params(**kw):
    base = dict(y2=[1j * W * 0.8e-12] + [1j * W * 0.1e-12 * 2 ** b for b in range(5)] + [0j],
                y1s=[1j * W * 0.55e-12] + [1j * W * 5e-15 * 2 ** b for b in range(5)] + [0j],
                y1d=[0j] * 7, y1o=[0j] * 7, ydet=1j * W * 0.25e-12, ys=1 / 87 + 1j * W * 155e-15,
                i_s=12e-3, p0_w=0.5e-3, k_load=1.5, tau_en=1e-9,
                u_amp=[0.0, 0.1259, 0.1585, 0.1995], u_ref=[0.017, 0.0513, 0.0678, 0.0906])
    base.update(kw)
    return Params(**base)


# BANKS
def test_units_recovered_from_codes():
    units = np.array([1 + 2j, 0.1j, 0.2j, 0.4j, 0.8j, 1.6j, -0.0002j]) * 1e-3
    codes = [network.bank(units, c) for c in range(32)]
    assert np.allclose(network.fit_units(codes), units)


def test_units_need_every_code():
    with pytest.raises(ValueError):
        network.fit_units([1j] * 31)


# STAGE
def test_norton_recovers_source():
    c_par, g, i_s = 150e-15, 1 / 90, 12e-3
    loads = [(900.0, 0.52e-12), (3000.0, 0.52e-12)]
    v = [i_s / abs(g + 1j * W * c_par + network.y_coil() + 1 / r + 1j * W * ct) for r, ct in loads]
    ys, i_fit, _, _ = fit.norton(loads, v, [2e-3, 1.8e-3], c_par)
    assert ys.real == pytest.approx(g, rel=1e-6)
    assert i_fit == pytest.approx(i_s, rel=1e-6)


def test_norton_supply_line():
    loads = [(900.0, 0.52e-12), (3000.0, 0.52e-12)]
    v = [0.90, 0.96]
    _, _, p0, k = fit.norton(loads, v, [2.2e-3, 2.0e-3], 150e-15)
    p_load = [vv ** 2 / 2 * (network.y_coil() + 1 / r).real for vv, (r, _) in zip(v, loads)]
    assert p0 + k * p_load[0] == pytest.approx(2.2e-3)
    assert p0 + k * p_load[1] == pytest.approx(2.0e-3)


def test_norton_equal_loads_fail():
    with pytest.raises(MeasError):
        fit.norton([(900.0, 0.52e-12)] * 2, [0.9, 0.9], [2e-3, 2e-3], 150e-15)


def test_phasor_of_known_tone():
    t = np.arange(0, 20e-9, 1e-12)
    y = 0.7 * np.cos(W * t - 0.3) + 0.2
    z = fit.phasor(t, y, 2e-9, 40)
    assert abs(z) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(z) == pytest.approx(-0.3, abs=1e-3)


# NETWORK
def test_more_c2_less_power():
    p = params()
    table = [16] * 32
    pout = [network.solve(p, c, table[c])["pout_dbm"] for c in (0, 31)]
    assert pout[0] > pout[1] + 3


def test_stage_current_sets_power():
    a = network.solve(params(), 4, 16)["pout_dbm"]
    b = network.solve(params(i_s=24e-3), 4, 16)["pout_dbm"]
    assert b - a == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_dbm_round_trip():
    assert to_dbm(amplitude(-8.0)) == pytest.approx(-8.0)
    assert amplitude(-8.0) == pytest.approx(0.1259, abs=1e-4)


# DETECTOR
def test_detector_interpolates_and_inverts():
    p = params()
    assert network.detector(p, 0.1259) == pytest.approx(0.0513)
    assert network.detector(p, (0.1259 + 0.1585) / 2) == pytest.approx((0.0513 + 0.0678) / 2)
    assert network.flip_amplitude(p, 0.0678) == pytest.approx(0.1585)


def test_offset_moves_flip_down():
    a = network.flip_amplitude(params(), 0.0513)
    b = network.flip_amplitude(params(offset_v=2e-3), 0.0513)
    assert b < a


def test_detector_points_must_rise():
    with pytest.raises(ValueError):
        network.detector(params(u_amp=[0.0, 0.15, 0.12, 0.2]), 0.13)


def test_search_keeps_bits_above_reference():
    p = params()
    table = [16] * 32
    vref = network.detector(p, network.solve(p, 9, 16)["v_out"]) - 1e-6
    assert network.search(p, table, vref) == 9


# FILES
def test_read_table(tmp_path):
    f = tmp_path / "t.svh"
    f.write_text("\n".join(f"    5'd{c:<2d}: c1_of_c2 = 5'd{31 - c};" for c in range(32)))
    assert network.read_table(f)[3] == 28
    f.write_text("\n".join(f"    5'd{c:<2d}: c1_of_c2 = 5'd{31 - c};" for c in range(31)))
    with pytest.raises(ValueError):
        network.read_table(f)


def test_read_levels(tmp_path):
    f = tmp_path / "l.inc"
    f.write_text(".param vref_m4=0.09 vref_m6=0.07 vref_m8=0.05\n")
    assert network.read_levels(f) == [0.09, 0.07, 0.05]
    f.write_text(".param vref_m4=0.09 vref_m6=0.07\n")
    with pytest.raises(ValueError):
        network.read_levels(f)


def test_figures_and_need():
    vals = blocks.figures("a = 1.5\nmeas x = 2 from= 3\nb = nan\nc = word\n")
    assert vals["a"] == 1.5 and "c" not in vals
    with pytest.raises(blocks.BlockError):
        blocks.need(vals, ["b"], "case")
    with pytest.raises(blocks.BlockError):
        blocks.need(vals, ["missing"], "case")


# CALIBRATION FIGURES
def cal_figures(p_cal, p_def=(-4.0, -6.0, -8.0)):
    v = {}
    for i in range(3):
        v[f"a_cal{i}"] = amplitude(p_cal[i])
        v[f"a_def{i}"] = amplitude(p_def[i])
        v[f"code_cal{i}"] = 3.0 + i
        v[f"code_def{i}"] = 6.0 * (i + 1)
    return v


def test_level_error_is_worst_either_order():
    assert levels(cal_figures((-4.9, -6.1, -8.2)))["level_err_db"] == pytest.approx(0.9)
    assert levels(cal_figures((-4.2, -6.1, -8.9)))["level_err_db"] == pytest.approx(0.9)


def test_untrimmed_is_separate():
    res = levels(cal_figures((-4.0, -6.0, -8.0), (-6.5, -6.0, -8.0)))
    assert res["untrimmed_db"] == pytest.approx(2.5)
    assert res["level_err_db"] == pytest.approx(0.0, abs=1e-9)


def test_level_figures_missing_or_between_codes():
    v = cal_figures((-4.0, -6.0, -8.0))
    del v["a_cal2"]
    with pytest.raises(blocks.BlockError):
        levels(v)
    v = cal_figures((-4.0, -6.0, -8.0))
    v["code_cal1"] = 4.5
    with pytest.raises(MeasError):
        levels(v)


# OOK
def test_prbs7_period():
    bits = ook.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_gaussian_keeps_long_runs():
    s = ook.gaussian_samples([0] * 5 + [1] * 5 + [0] * 5)
    assert s[:10].max() < 0.01
    assert s[70] == pytest.approx(1.0, abs=0.01)
    assert 0.4 < s[50] < 0.6


def test_sidelobe_of_rectangular_ook():
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 4000)
    a = np.repeat(bits.astype(float), 1000)
    a -= a.mean()
    psd = np.abs(np.fft.rfft(a)) ** 2
    f = np.fft.rfftfreq(len(a), 1e-9)
    width = int(round(100e3 / (f[1] - f[0])))
    psd = np.convolve(psd, np.ones(width) / width, mode="same")
    assert ook.sidelobe_dbc(f, psd) == pytest.approx(-13.5, abs=1.0)
