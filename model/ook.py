from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np

from meas.pa_meas import MeasError, read_raw
from model import blocks
from model.fit import fit, model_card
from model.network import NCODE, read_table, solve

BIT = 1e-6
PER_BIT = 10              # codes a bit, 10 MHz updates
BT = 0.5
T_START = 1e-6
NBITS = 127
SIDELOBE = (1.0e6, 2.0e6)  # between the rectangular spectrum's first two nulls
MAIN = (0.0, 0.5e6)


def prbs7(n=NBITS, seed=0x5A):
    state, out = seed & 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def gaussian_samples(bits):
    """NRZ bits through a Gaussian filter of BT 0.5, PER_BIT samples a bit, in [0, 1]."""
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * BT) * PER_BIT
    k = np.arange(-2 * PER_BIT, 2 * PER_BIT + 1)
    h = np.exp(-k * k / (2 * sigma * sigma))
    h /= h.sum()
    nrz = np.repeat(np.asarray(bits, dtype=float), PER_BIT)
    return np.clip(np.convolve(nrz, h, mode="same"), 0.0, 1.0)


def codes_for(samples, amps):
    """Nearest code to each sample's amplitude, amps[c] falling with c; None below the least
    code's amplitude by more than half its step to zero, where the PA is off."""
    full = amps[0]
    out = []
    for s in samples:
        a = s * full
        if a < amps[-1] / 2:
            out.append(None)
        else:
            out.append(min(range(NCODE), key=lambda c: abs(amps[c] - a)))
    return out


def vectors(codes, table):
    """d_source lines of C2[4:0], C1[4:0] and EN, one code each 100 ns from T_START."""
    step = BIT / PER_BIT
    lines = ["0" + " 0s" * 11]
    last = None
    for i, c in enumerate(codes):
        state = (0, 0) if c is None else (c, 1)
        if state == last:
            continue
        last = state
        code, en = state
        bits = [(code >> b) & 1 for b in range(4, -1, -1)] + [(table[code] >> b) & 1 for b in range(4, -1, -1)]
        lines.append(f"{T_START + i * step:.9g} " + " ".join(f"{b}s" for b in bits + [en]))
    return "\n".join(lines) + "\n"


def spectrum(raw: Path):
    tr = read_raw(str(raw), ["v(out)"])
    t, v = tr["time"], tr["v(out)"]
    tu = np.arange(T_START, T_START + NBITS * BIT, 1e-9)
    if tu[-1] > t[-1]:
        raise MeasError(f"{raw}: run ends before the last bit")
    a = np.interp(tu, t, v)
    a = a - a.mean()
    psd = np.abs(np.fft.rfft(a * np.hanning(len(a)))) ** 2
    f = np.fft.rfftfreq(len(a), 1e-9)
    # 100 kHz smoothing of a single record
    width = max(1, int(round(100e3 / (f[1] - f[0]))))
    psd = np.convolve(psd, np.ones(width) / width, mode="same")
    return f, psd


def sidelobe_dbc(f, psd):
    main = psd[(f >= MAIN[0]) & (f <= MAIN[1])].max()
    side = psd[(f >= SIDELOBE[0]) & (f <= SIDELOBE[1])].max()
    if main <= 0 or side <= 0:
        raise MeasError("empty spectrum")
    return 10 * math.log10(side / main)


def main() -> int:
    try:
        folder, vdd = blocks.corner("build/model/ook")
        table = read_table(blocks.ROOT / "rtl" / "c1_table.svh")
        p, _ = fit(folder, vdd)
        card = model_card(p, vdd)
        amps = [solve(p, c, table[c])["v_out"] for c in range(NCODE)]
        bits = prbs7()
        shaped = codes_for(gaussian_samples(bits), amps)
        rect = [0 if b else None for b in bits for _ in range(PER_BIT)]
        deck = blocks.ROOT / "benches" / "ook_model.sp"
        jobs = {}
        for name, c in (("gauss", shaped), ("rect", rect)):
            (folder / name).mkdir(parents=True, exist_ok=True)
            codes = folder / name / "codes.txt"
            codes.write_text(vectors(c, table))
            source = f'.model ookcodes d_source(input_file="{codes}")'
            jobs[name] = blocks.model_deck(deck, card + source, vdd)
        blocks.run_all(jobs, folder, 2)
        levels = {}
        with open(folder / "ook_spectrum.csv", "w") as out:
            spectra = {name: spectrum(folder / name / "ook.raw") for name in jobs}
            f = spectra["gauss"][0]
            out.write("f_mhz,gauss_db,rect_db\n")
            ref = {name: s[1][(s[0] >= MAIN[0]) & (s[0] <= MAIN[1])].max() for name, s in spectra.items()}
            for i in range(0, len(f), 10):
                if f[i] > 5e6:
                    break
                out.write(f"{f[i] / 1e6:.4f},{10 * math.log10(spectra['gauss'][1][i] / ref['gauss'] + 1e-30):.2f},"
                          f"{10 * math.log10(spectra['rect'][1][i] / ref['rect'] + 1e-30):.2f}\n")
            for name, (fs, psd) in spectra.items():
                levels[name] = sidelobe_dbc(fs, psd)
    except (blocks.BlockError, MeasError, OSError, ValueError) as e:
        print(f"ook_model: {e}", file=sys.stderr)
        return 1
    print(f"gauss_sidelobe_dbc = {levels['gauss']:.3f}")
    print(f"rect_sidelobe_dbc = {levels['rect']:.3f}")
    print(f"sidelobe_db = {levels['rect'] - levels['gauss']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
