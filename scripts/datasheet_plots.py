#!/usr/bin/env python3
"""Plots for doc/datasheet.md, from a signoff run folder and the model records of make inl and make ripple-long."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lunro_measure import MeasureError, Run, read_codes  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LSB_MV = 15.0


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path


# model bench

def transistor_points(run, corner):
    points = []
    for line in need(run / "spec" / "model" / corner / "command.log").read_text().splitlines():
        if line.startswith("# level_mv") and "transistors =" in line:
            fields = line.split()
            points.append((float(fields[3]), float(fields[6]), float(fields[9])))
    if len(points) != 9:
        raise PlotError(f"{run}/spec/model/{corner}/command.log: {len(points)} transistor points, expected 9")
    return np.array(points)


def model_sweep(run, corner):
    rows = []
    for line in need(run / "spec" / "model" / corner / "sweep.log").read_text().splitlines():
        if line.startswith("level_mv"):
            fields = line.split()
            rows.append((float(fields[2]), float(fields[5])))
    if not rows:
        raise PlotError(f"{run}/spec/model/{corner}/sweep.log holds no level")
    return np.array(rows)


def plot_transfer(plt, run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.4]})
    levels = np.linspace(-240, 225, 2)
    upper.plot(levels, levels / LSB_MV, color="0.6", linestyle="--", linewidth=0.8, label="dV / 15 mV")
    for corner in CORNERS:
        sweep = model_sweep(run, corner)
        points = transistor_points(run, corner)
        upper.plot(sweep[:, 0], sweep[:, 1], color=COLOURS[corner], linewidth=1, label=f"model, {corner}")
        upper.plot(points[:, 0], points[:, 1], "o", color=COLOURS[corner], markersize=4,
                   markerfacecolor="none", label=f"transistors, {corner}")
        lower.plot(points[:, 0], points[:, 2] - points[:, 1], "o-", color=COLOURS[corner], markersize=3,
                   linewidth=0.8)
    upper.set_ylabel("mean code (LSB)")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3)
    lower.axhline(0, color="0.6", linewidth=0.8)
    lower.set_ylabel("model - transistors (LSB)")
    lower.set_xlabel("dV = VFB - VREF (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=110)


# make inl

def inl_table(model, corner):
    rows, codes = [], []
    for line in need(model / f"inl_{corner}.txt").read_text().splitlines():
        fields = line.split()
        if line.startswith("# ") and len(fields) == 5 and fields[1].lstrip("-").isdigit():
            codes.append((int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])))
        elif not line.startswith("#") and fields:
            rows.append([float(value) for value in fields])
    if not rows or not codes:
        raise PlotError(f"{model}/inl_{corner}.txt holds no sweep or no transitions")
    return np.array(rows), np.array(codes)


def plot_inl(plt, model, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        sweep, codes = inl_table(model, corner)
        upper.plot(sweep[:, 0], sweep[:, 3], color=COLOURS[corner], linewidth=1, label=f"exact mean, {corner}")
        upper.plot(codes[:, 1], codes[:, 3], "o", color=COLOURS[corner], markersize=3,
                   markerfacecolor="none", label=f"code transitions, {corner}")
        finite = np.isfinite(codes[:, 2])
        lower.plot(codes[finite, 1], codes[finite, 2], "o-", color=COLOURS[corner], markersize=3,
                   linewidth=0.8, label=corner)
    upper.set_ylabel("INL (LSB)")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(alpha=0.3)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("dV = VFB - VREF (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "inl.png", dpi=110)


def plot_ripple(plt, model, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for name, colour in (("quiet", "0.5"), ("ripple", "tab:red")):
        data = np.loadtxt(need(model / f"spectrum_{name}.txt"))
        axes.semilogy(data[1:, 0] / 1e3, np.maximum(data[1:, 1], 1e-6), color=colour, linewidth=0.7,
                      label="no ripple" if name == "quiet" else "100 mV pp, 1 MHz on VDDA")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("code amplitude (LSB)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ripple_spectrum.png", dpi=110)


# sign-off benches

def plot_wake(plt, run, out):
    path = need(run / "spec" / "wake" / "tt" / "lunro.dat")
    wake = Run(str(path))
    rises, falls = wake.clock()
    read = read_codes(wake, rises, falls, 1e-9, valid=True)
    times, codes, valid = read["output_time"], read["code"], read["valid"]
    enable_rises = wake.edges("en")
    enable_falls = wake.edges("en", rising=False)
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    micro = np.asarray(times) * 1e6
    axes.step(micro, codes, where="post", color="tab:blue", linewidth=1, label="CODE")
    high = np.asarray(valid, dtype=bool)
    axes.plot(micro[high], np.asarray(codes)[high], "o", color="tab:green", markersize=3, label="VALID high")
    # EN low from time zero and from each fall to the next rise
    starts = np.concatenate([[0.0], enable_falls])
    for index, start in enumerate(starts):
        later = enable_rises[enable_rises > start]
        stop = later[0] if later.size else wake.time[-1]
        axes.axvspan(start * 1e6, stop * 1e6, color="0.9", label="EN low" if index == 0 else None)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("code")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=110)


def plot_window(plt, run, out):
    values = {}
    with open(need(run / "spec" / "values.csv")) as stream:
        for row in csv.DictReader(stream):
            if row["row"] in ("window_high", "window_low"):
                values.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
    if not values:
        raise PlotError(f"{run}/spec/values.csv holds no window trips")
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for side, (low, high) in (("window_high", (25, 65)), ("window_low", (-65, -25))):
        axes.axhspan(low, high, color="0.92")
        for index, corner in enumerate(CORNERS):
            trips = values.get((side, corner), [])
            axes.plot([index] * len(trips), trips, "o", color=COLOURS[corner], markersize=5)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("trip, dV (mV)")
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out / "window.png", dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff run folder, such as a CI run's build/signoff/lunro")
    parser.add_argument("--model", required=True, help="folder of make inl and make ripple-long")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("datasheet_plots: matplotlib is not installed (make datasheet installs it)", file=sys.stderr)
        return 1
    run, model, out = Path(args.run), Path(args.model), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(plt, run, out)
        plot_inl(plt, model, out)
        plot_ripple(plt, model, out)
        plot_wake(plt, run, out)
        plot_window(plt, run, out)
    except (PlotError, MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
