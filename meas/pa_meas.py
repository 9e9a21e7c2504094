from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class MeasError(Exception):
    """The measurement cannot be made from the data given."""


def read_raw(path: str, names: list[str]) -> dict[str, np.ndarray]:
    """Read the time axis and the named traces (case-insensitive) of an ngspice raw file."""
    import os

    from spicelib import RawRead

    if not os.path.isfile(path):
        raise MeasError(f"raw file missing: {path}")
    try:
        raw = RawRead(path, verbose=False)
        have = {n.lower(): n for n in raw.get_trace_names()}
        out = {}
        for name in ["time"] + names:
            key = name.lower()
            if key not in have:
                raise MeasError(f"trace {name} not in {path}")
            wave = np.asarray(raw.get_trace(have[key]).get_wave(), dtype=float)
            out[key] = np.abs(wave) if key == "time" else wave
    except MeasError:
        raise
    except Exception as exc:  # spicelib raises its own types for garbled or short files
        raise MeasError(f"raw file unreadable: {path}: {exc}") from exc
    t = out["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasError(f"time axis of {path} is not increasing")
    return out


def window(t: np.ndarray, y: np.ndarray, t0: float, f0: float, cycles: int,
           per_cycle: int = 64) -> np.ndarray:
    """y resampled uniformly on [t0, t0 + cycles/f0), per_cycle points a cycle."""
    if cycles < 1 or f0 <= 0:
        raise MeasError("window needs at least one cycle and a positive frequency")
    t1 = t0 + cycles / f0
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasError(f"window {t0:.4g}..{t1:.4g} s not inside data {t[0]:.4g}..{t[-1]:.4g} s")
    n = cycles * per_cycle
    tw = t0 + np.arange(n) * (1.0 / f0 / per_cycle)
    return np.interp(tw, t, y)


def harmonics(v: np.ndarray, cycles: int, count: int = 3) -> np.ndarray:
    """Amplitudes of harmonics 1..count of a window that holds `cycles` whole cycles."""
    n = len(v)
    # whole cycles put harmonic h exactly on bin h * cycles
    x = np.fft.rfft(v)
    if count * cycles >= len(x):
        raise MeasError("too few points a cycle for the harmonics asked")
    return np.array([2.0 * abs(x[h * cycles]) / n for h in range(1, count + 1)])


def mean_power(t, v_sup, i_src, t0, f0, cycles) -> float:
    """Average power that a supply source delivers over the window (W)."""
    # ngspice's branch current flows into the + node
    p = window(t, v_sup * -i_src, t0, f0, cycles)
    return float(np.mean(p))


@dataclass
class PaFigures:
    pout_dbm: float
    h2_dbc: float
    h3_dbc: float


def pa_figures(t, v_out, t0, f0, cycles, r_load=50.0) -> PaFigures:
    v = window(t, v_out, t0, f0, cycles)
    a = harmonics(v - np.mean(v), cycles, 3)
    if a[0] <= 0:
        raise MeasError("no fundamental at the output")
    pout_w = a[0] ** 2 / (2 * r_load)
    return PaFigures(pout_dbm=10 * math.log10(pout_w / 1e-3),
                     h2_dbc=20 * math.log10(max(a[1], 1e-30) / a[0]),
                     h3_dbc=20 * math.log10(max(a[2], 1e-30) / a[0]))


def dbm(p_w: float) -> float:
    if p_w <= 0:
        raise MeasError("power must be positive to be given in dBm")
    return 10 * math.log10(p_w / 1e-3)


def envelope(t, v, f0, t_a, t_b, per_cycle: int = 64):
    """Amplitude of the fundamental in each whole LO cycle from t_a to t_b.

    Returns (tk, ak): the centre time and the amplitude of each cycle."""
    cycles = int(math.floor((t_b - t_a) * f0 + 1e-9))
    if cycles < 1:
        raise MeasError("envelope span shorter than one cycle")
    w = window(t, v, t_a, f0, cycles, per_cycle).reshape(cycles, per_cycle)
    ph = np.exp(-2j * np.pi * np.arange(per_cycle) / per_cycle)
    ak = 2.0 * np.abs(w @ ph) / per_cycle
    tk = t_a + (np.arange(cycles) + 0.5) / f0
    return tk, ak
