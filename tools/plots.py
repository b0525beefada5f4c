"""The datasheet's curves from the runs of `signoff run` (make plots), and the model's sweep curves
from the CSV files of `make sweep` into build/sweep."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))
from tools.runtable import printed  # noqa: E402
from vigrect import measure, post  # noqa: E402
from vigrect.netlist import deck_mosfets  # noqa: E402
from vigrect.rectbench import start_waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "C0-o", "ss_cold": "C1-s", "ff_hot": "C3-^"}
SIZE = (6.0, 3.4)
DPI = 90


def finish(figure, path, source):
    figure.text(0.01, 0.01, f"tools/plots.py, {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def rect_runs(runs):
    """{corner: [(vpk, figures)]} from the rect run folders of one signoff run."""
    found = {corner: [] for corner in CORNERS}
    for folder in glob.glob(os.path.join(runs, "spec", "rect", "*_vpk_*")):
        match = re.fullmatch(r"(\w+?)_vpk_([\d.]+)", os.path.basename(folder))
        figures = printed(folder)
        if match and match.group(1) in found and figures:
            found[match.group(1)].append((float(match.group(2)), figures))
    for corner in found:
        found[corner].sort()
    if not any(found.values()):
        raise SystemExit(f"{runs}: no rect runs with figures")
    return found


def efficiency(runs, out):
    found = rect_runs(runs)
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, points in found.items():
        if not points:
            continue
        peaks = [figures["vpk_measured_v"] for _, figures in points]
        axes[0].plot(peaks, [figures["pce_pct"] for _, figures in points], STYLE[corner], label=corner)
        axes[1].plot(peaks, [figures["vce_pct"] for _, figures in points], STYLE[corner], label=corner)
    for axis, name, limit, peak in ((axes[0], "PCE (%)", 75, 1.8), (axes[1], "VCE (%)", 80, 1.2)):
        axis.axhline(limit, color="0.5", lw=0.8, ls="--")
        axis.set_xlabel("input peak (V)")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    finish(figure, os.path.join(out, "efficiency.png"), "rect bench, extracted active diode, signoff run")


def sweep_rows(sweep):
    rows = []
    for path in sorted(glob.glob(os.path.join(sweep, "*.csv"))):
        with open(path) as stream:
            rows += [row for row in csv.DictReader(stream) if row.get("pce_pct")]
    if not rows:
        raise SystemExit(f"{sweep}: no sweep results (make sweep)")
    return rows


def sweeps(sweep, out):
    rows = sweep_rows(sweep)
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, name, key, scale, label in ((axes[0], "load", "load_ohm", 1e-3, "load (kOhm)"),
                                          (axes[1], "carrier", "carrier_mhz", 1.0, "carrier (MHz)")):
        for corner in CORNERS:
            points = sorted((float(row[key]) * scale, float(row["pce_pct"])) for row in rows
                            if row["corner"] == corner and row["sweep"] == name and row["pce_pct"])
            if points:
                axis.plot(*zip(*points), STYLE[corner], label=corner)
        axis.set_xlabel(label)
        axis.set_ylabel("PCE (%)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[0].set_title("loaded peak 1.5 V", fontsize=8)
    axes[1].set_title("loaded peak 1.5 V, coil retuned, Q 20", fontsize=8)
    finish(figure, os.path.join(out, "sweeps.png"), "model (make sweep), parameters from the extracted block")


def waves_of(folder):
    waves = start_waves(folder)
    devices = deck_mosfets(os.path.join(folder, "run.sp"), (folder, os.getcwd()))
    return waves, devices


def startup(runs, out, corner="tt", vpk="1.2"):
    folder = os.path.join(runs, "spec", "rect", f"{corner}_vpk_{vpk}")
    waves, _ = waves_of(folder)
    t = 1e6 * waves["time"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(t, waves["acp"] - waves["acn"], lw=0.4, color="0.6", label="v(ACP, ACN)")
    axis.plot(t, waves["vout"], lw=1.2, label="VOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"EMF stepped on, {corner}, {vpk} V peak", fontsize=8)
    finish(figure, os.path.join(out, "startup.png"), "rect bench, extracted active diode, signoff run")


def cycle(runs, out, corner="tt", vpk="1.5"):
    folder = os.path.join(runs, "spec", "rect", f"{corner}_vpk_{vpk}")
    waves, devices = waves_of(folder)
    t = waves["time"]
    acp, vout = waves["acp"], waves["vout"]
    current = post.channel_current(waves, devices, "xada", acp, vout)
    start = t[-1] - measure.PERIOD
    inside = t >= start
    time_ns = 1e9 * (t[inside] - start)
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    axes[0].plot(time_ns, acp[inside], label="ACP")
    axes[0].plot(time_ns, vout[inside], label="VOUT")
    axes[0].plot(time_ns, waves["xdut.xada.gate"][inside], label="GATE A")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].plot(time_ns, 1e3 * current[inside], color="C3")
    axes[1].axhline(0, color="0.5", lw=0.8)
    axes[1].set_ylabel("switch A (mA)")
    axes[1].set_xlabel("time in the last cycle (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"one carrier cycle, {corner}, {vpk} V peak", fontsize=8)
    finish(figure, os.path.join(out, "cycle.png"), "rect bench, extracted active diode, signoff run")


def offsets(runs, out):
    values = []
    for folder in glob.glob(os.path.join(runs, "spec", "offset", "tt_sample_*")):
        figures = printed(folder)
        if "offset_mv" in figures:
            values.append(figures["offset_mv"])
    if not values:
        raise SystemExit(f"{runs}: no offset samples")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=np.arange(-15, 15.5, 1.0), color="C0", edgecolor="white")
    for limit in (-15, 15):
        axis.axvline(limit, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("comparator offset (mV), worse of VCTL 1.0 and 1.6 V")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} fixed-seed mismatch samples at tt, mean {np.mean(values):.1f} mV, "
                   f"sigma {np.std(values, ddof=1):.2f} mV", fontsize=8)
    finish(figure, os.path.join(out, "offset.png"), "offset bench, extracted active diode, signoff run")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="folder of a signoff run of vigrect.toml: efficiency, start-up, cycle, offset")
    parser.add_argument("--sweep", help="folder of the sweep's CSV files: the load and carrier curves")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if not args.runs and not args.sweep:
        parser.error("give --runs, --sweep or both")
    if args.runs:
        efficiency(args.runs, args.out)
        startup(args.runs, args.out)
        cycle(args.runs, args.out)
        offsets(args.runs, args.out)
    if args.sweep:
        sweeps(args.sweep, args.out)


if __name__ == "__main__":
    main()
