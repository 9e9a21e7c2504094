#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import plots  # noqa: E402
from plots import plt  # noqa: E402

MAX_BYTES = 60_000
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
MARKERS = {"pa_full": "s", "pa_step": "o", "model_check": "^"}


def colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def levels(plot, path, run_name):
    """P_OUT and drain efficiency against the C2 code, transistor points and optional model lines."""
    data = plot.data
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for index, corner in enumerate(data["corners"]):
        tint = colour(corner, index)
        for bench, code, key, value in data["transistor"].get(corner, []):
            axis = top if key == "pout" else bottom
            axis.plot(code, value, MARKERS[bench], color=tint, ms=5, mfc="none" if bench == "pa_full" else tint)
        if corner in data["model"]:
            codes, pout, eff = zip(*data["model"][corner])
            top.plot(codes, pout, "-", color=tint, lw=1)
            bottom.plot(codes, eff, "-", color=tint, lw=1)

    # limits at the full-power code
    for axis, key in ((top, "pout"), (bottom, "eff")):
        if data["limits"].get(key) is not None:
            axis.axhline(data["limits"][key], color="grey", lw=0.6, ls="--")

    # legend: corners, then what the marks are
    shown = {bench for points in data["transistor"].values() for bench, *_ in points}
    handles = [top.plot([], [], "-", color=colour(corner, index), lw=4)[0] for index, corner in enumerate(data["corners"])]
    labels = list(data["corners"])
    for bench in ("pa_full", "pa_step", "model_check"):
        if bench in shown:
            handles.append(top.plot([], [], MARKERS[bench], color="grey", mfc="none" if bench == "pa_full" else "grey")[0])
            labels.append(bench)
    handles.append(top.plot([], [], "-" if data["model"] else " ", color="grey", lw=1)[0])
    labels.append("model" if data["model"] else "no model\nlines")
    top.legend(handles, labels, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    top.set_ylabel("P_OUT (dBm)")
    bottom.set_ylabel("drain eff. (%)")
    bottom.set_xlabel("C2 code")
    bottom.set_xlim(-1, 32)
    top.set_title("P_OUT and drain efficiency against the C2 code, every corner", fontsize=9)
    bottom.text(0.99, 0.04, run_name, transform=bottom.transAxes, fontsize=6, ha="right")
    for axis in (top, bottom):
        axis.margins(y=0.15)
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def ook(csv, path, run_name):
    rows = [line.split(",") for line in open(csv).read().splitlines()[1:]]
    if not rows:
        raise ValueError(f"{csv} holds no spectrum")
    f, gauss, rect = (list(map(float, col)) for col in zip(*rows))
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(f, rect, color="tab:red", lw=1, label="rectangular")
    axis.plot(f, gauss, color="black", lw=1, label="Gaussian, BT 0.5")
    axis.axvspan(1.0, 2.0, color="grey", alpha=0.15, lw=0)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("PSD against main lobe (dB)")
    axis.set_ylim(-60, 5)
    axis.set_xlim(0, 5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, frameon=False)
    axis.set_title("1 Mb/s OOK on the model, tt (first sidelobe band shaded)", fontsize=9)
    axis.text(0.99, 0.02, run_name, transform=axis.transAxes, fontsize=6, ha="right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def draw(plot, run, source):
    if plot.name == "datasheet_levels":
        levels(plot, plot.path, run.folder)
    elif plot.name == "datasheet_envelope":
        plots.envelope_steps(plot.data["raws"], plot.path, f"{source}; {run.folder}")
    elif plot.name == "datasheet_calibration":
        corner, raw = plot.data["raw"]
        plots.calibration(raw, plot.path, f"{corner}, {source}; {run.folder}")
    elif plot.name == "datasheet_ook":
        ook(plot.data["csv"], plot.path, f"model; {run.folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's plots from a signoff run folder.")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/dahpa")
    parser.add_argument("--config", default=datasheet.CONFIG)
    parser.add_argument("--img", default=datasheet.IMG)
    args = parser.parse_args(argv)
    try:
        run = datasheet.load(args.run, args.config)
        plan = datasheet.plot_plan(run, ".", args.img)
    except (datasheet.DatasheetError, OSError) as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    os.makedirs(args.img, exist_ok=True)
    sources = {"datasheet_envelope": datasheet.bench_source(run, "pa_step"),
               "datasheet_calibration": datasheet.bench_source(run, "cal_xtor")}
    failed = False
    for plot in plan:
        if not plot.path:
            print(f"datasheet_plots: note: {plot.missing}")
            continue
        for note in plot.data.get("notes", []):
            print(f"datasheet_plots: note: {note}")
        try:
            draw(plot, run, sources.get(plot.name, ""))
        except Exception as exc:  # a raw file that can't be read, or a plotting error
            print(f"datasheet_plots: {plot.path}: {exc}", file=sys.stderr)
            failed = True
            continue
        size = os.path.getsize(plot.path)
        if size > MAX_BYTES:
            print(f"datasheet_plots: {plot.path} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
            failed = True
        else:
            print(f"datasheet_plots: wrote {plot.path} ({size} bytes)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
