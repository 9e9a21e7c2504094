from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

F0 = 2.44e9
W = 2 * math.pi * F0
L_COIL = 6.4e-9
R_COIL = 8.2
C_BP = 30.6e-12
R_LOAD = 50.0
C_TANK = 1 / (W * W * L_COIL)   # all the capacitance across the coil at resonance
NCODE = 32
BITS = 5

# tone amplitudes at OUT of the three levels into 50 ohm
LEVELS_DBM = (-4.0, -6.0, -8.0)


def amplitude(dbm: float) -> float:
    return math.sqrt(2 * R_LOAD * 1e-3 * 10 ** (dbm / 10))


def to_dbm(amp: float) -> float:
    return 10 * math.log10(amp * amp / (2 * R_LOAD) / 1e-3)


def bits(code: int) -> np.ndarray:
    return np.array([(code >> b) & 1 for b in range(BITS)], dtype=float)


def basis(code: int) -> np.ndarray:
    """Fixed part, the five units, and the square of the code.

    The extracted banks' unit sums bow by up to 20 fF over the range; the square term takes it
    up to about 2 fF."""
    return np.concatenate(([1.0], bits(code), [float(code * code)]))


def fit_units(values) -> np.ndarray:
    """Least-squares fixed part, five unit admittances and bow of a binary bank.

    values: 32 complex admittances, one a code. Returns [fixed, bit0, ..., bit4, bow]."""
    values = np.asarray(values, dtype=complex)
    if values.shape != (NCODE,):
        raise ValueError(f"a bank needs {NCODE} codes, got {values.shape}")
    a = np.array([basis(c) for c in range(NCODE)])
    sol, *_ = np.linalg.lstsq(a.astype(complex), values, rcond=None)
    return sol


def bank(units, code: int) -> complex:
    return complex(np.dot(units, basis(code)))


@dataclass
class Params:
    """One corner's fit. Admittances in S, at 2.44 GHz."""
    y2: list            # bank_c2 from OUT to VSS: fixed, 5 units, bow
    y1s: list           # bank_c1 series arm from D to OUT
    y1d: list           # bank_c1 shunt at D
    y1o: list           # bank_c1 shunt at OUT
    ydet: complex       # detector input at OUT
    ys: complex         # stage output admittance (C_par at D in its imaginary part)
    i_s: float          # stage fundamental current, amplitude
    p0_w: float         # stage supply power with no load
    k_load: float       # stage supply power per watt delivered
    tau_en: float       # drive start after EN
    u_amp: list = field(default_factory=list)   # detector transfer: tone amplitudes at OUT
    u_ref: list = field(default_factory=list)   # VREF - VCM that balances each
    tau_acq: float = 8e-9
    offset_v: float = 0.0   # the chain's comparator offset, as VREF - VCM


def y_coil() -> complex:
    return 1 / (R_COIL + 1j * W * L_COIL + 1 / (1j * W * C_BP))


def solve(p: Params, c2: int, c1: int) -> dict:
    """Steady state at one code pair: V_D, V_OUT, P_OUT, stage power, efficiency, tank tau."""
    y_out = 1 / R_LOAD + bank(p.y2, c2) + bank(p.y1o, c1) + p.ydet
    y_ser = bank(p.y1s, c1)
    ratio = y_ser / (y_ser + y_out)             # V_OUT / V_D
    y_net = bank(p.y1d, c1) + ratio * y_out
    y_d = p.ys + y_coil() + y_net
    v_d = p.i_s / abs(y_d)
    v_out = v_d * abs(ratio)
    p_out = v_out ** 2 / (2 * R_LOAD)
    p_load = v_d ** 2 / 2 * (y_coil() + y_net).real
    p_stage = p.p0_w + p.k_load * p_load
    return {
        "v_d": v_d,
        "v_out": v_out,
        "pout_dbm": to_dbm(v_out),
        "pstage_w": p_stage,
        "eff_pct": 100 * p_out / p_stage,
        "tau_tank": 2 * C_TANK / y_d.real,
        "r_prime": 1 / y_net.real,
    }


def detector(p: Params, amp: float) -> float:
    """VREF - VCM that balances the held level of a tone of this amplitude (piecewise linear)."""
    x, y = p.u_amp, p.u_ref
    if len(x) < 2 or any(b <= a for a, b in zip(x, x[1:])):
        raise ValueError("detector points must rise in amplitude")
    k = 1
    while k < len(x) - 1 and amp > x[k]:
        k += 1
    return y[k - 1] + (y[k] - y[k - 1]) * (amp - x[k - 1]) / (x[k] - x[k - 1])


def search(p: Params, table, vref: float) -> int:
    """The logic's binary search on the model: keep a bit while the detector reads above VREF."""
    result = 0
    for b in range(BITS - 1, -1, -1):
        trial = result | (1 << b)
        amp = solve(p, trial, table[trial])["v_out"]
        if detector(p, amp) + p.offset_v > vref:
            result = trial
    return result


def read_table(path) -> list[int]:
    """C1 code for each C2 code, from the logic's generated table."""
    found = dict((int(a), int(b)) for a, b in
                 re.findall(r"5'd(\d+)\s*:\s*c1_of_c2\s*=\s*5'd(\d+)\s*;", open(path).read()))
    if sorted(found) != list(range(NCODE)):
        raise ValueError(f"{path}: the table does not hold all {NCODE} C2 codes")
    return [found[c] for c in range(NCODE)]


def read_levels(path) -> list[float]:
    """VREF - VCM of the -4, -6 and -8 dBm levels, in V, from the benches' include."""
    text = open(path).read()
    out = []
    for name in ("vref_m4", "vref_m6", "vref_m8"):
        m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise ValueError(f"{path}: {name} is missing")
        out.append(float(m.group(1)))
    return out


def flip_amplitude(p: Params, vref: float) -> float:
    """Tone amplitude at OUT at which the comparator flips for this VREF - VCM."""
    x, y = p.u_amp, [u + p.offset_v for u in p.u_ref]
    k = 1
    while k < len(x) - 1 and vref > y[k]:
        k += 1
    return x[k - 1] + (x[k] - x[k - 1]) * (vref - y[k - 1]) / (y[k] - y[k - 1])
