#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.pa_meas import envelope, read_raw  # noqa: E402

F0 = 2.44e9
USAGE = "usage: plots.py PA_STEP_RAW CAL_XTOR_RAW RUN_NAME (writes doc/img/envelope_steps.png and calibration.png)"
CORE_NOTE = "tt, pa_stage and banks extracted, other blocks schematic"


def dbm(a):
    return 10 * np.log10(a ** 2 / 100 / 1e-3)


def envelope_steps(traces, path, note):
    """Output envelope of pa_step; traces is a list of (label, raw file), labels may be empty."""
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for label, raw in traces:
        d = read_raw(raw, ["v(out)"])
        tk, ak = envelope(d["time"], d["v(out)"], F0, 0.0, d["time"][-1] - 1e-12)
        ax.plot(tk * 1e9, dbm(np.maximum(ak, 1e-6)), lw=1, label=label or None)
    ax.set_ylim(-30, 2)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("P_OUT per LO cycle (dBm)")
    ax.set_title("EN on at 20 ns, C2 0 -> 31 at 220 ns, EN low 420 to 520 ns, C2 31 -> 0 at 720 ns", fontsize=9)
    ax.text(0.01, 0.02, note, transform=ax.transAxes, fontsize=7)
    if any(label for label, _ in traces):
        ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def calibration(raw, path, note):
    names = ["v(out)", "v(x1.detp)", "v(x1.detn)"] + [f"v(c2_{b})" for b in range(5)]
    c = read_raw(raw, names)
    t = c["time"]
    code = sum(((c[f"v(c2_{b})"] > 0.9).astype(int) << b) for b in range(5))
    tk, ak = envelope(t, c["v(out)"], F0, 0.0, t[-1] - 1e-12)
    fig, axs = plt.subplots(3, 1, figsize=(6, 4), dpi=100, sharex=True)
    axs[0].step(t * 1e9, code, where="post", lw=1)
    axs[0].set_ylabel("C2 code", fontsize=8)
    axs[1].plot(t * 1e9, (c["v(x1.detp)"] - c["v(x1.detn)"]) * 1e3, lw=0.8)
    axs[1].set_ylabel("DETP-DETN (mV)", fontsize=8)
    axs[1].set_ylim(-30, 30)
    axs[2].plot(tk * 1e9, dbm(np.maximum(ak, 1e-6)), lw=1)
    axs[2].axhline(-8, color="k", lw=0.5, ls="--")
    axs[2].set_ylim(-16, 0)
    axs[2].set_ylabel("P_OUT (dBm)", fontsize=8)
    axs[2].set_xlabel("time (ns)")
    axs[0].set_title("-8 dBm start-up calibration: transistors with the logic", fontsize=9)
    axs[2].text(0.01, 0.04, note, transform=axs[2].transAxes, fontsize=7)
    for a in axs:
        a.grid(alpha=0.3)
    fig.align_ylabels(axs)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    step_raw, cal_raw, run = argv
    envelope_steps([("", step_raw)], "doc/img/envelope_steps.png", f"{CORE_NOTE}; {run}")
    calibration(cal_raw, "doc/img/calibration.png", f"{CORE_NOTE}; {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
