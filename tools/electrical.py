"""The datasheet's electrical table, from the run folders of one `signoff run signoff/vigrect.toml`."""

import argparse
import glob
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))
from tools.runtable import printed, table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# (label, bench, figure, peak or None, format, source)
ROWS = [
    ("VCE at 1.2 V peak (%)", "rect", "vce_pct", "1.2", "{:.1f}", "extracted"),
    ("VCE at 1.5 V peak (%)", "rect", "vce_pct", "1.5", "{:.1f}", "extracted"),
    ("VCE at 1.8 V peak (%)", "rect", "vce_pct", "1.8", "{:.1f}", "extracted"),
    ("PCE at 1.2 V peak (%)", "rect", "pce_pct", "1.2", "{:.1f}", "extracted"),
    ("PCE at 1.5 V peak (%)", "rect", "pce_pct", "1.5", "{:.1f}", "extracted"),
    ("PCE at 1.8 V peak (%)", "rect", "pce_pct", "1.8", "{:.1f}", "extracted"),
    ("reverse charge at 1.2 V peak (%)", "rect", "reverse_pct", "1.2", "{:.2f}", "extracted"),
    ("reverse charge at 1.8 V peak (%)", "rect", "reverse_pct", "1.8", "{:.2f}", "extracted"),
    ("start-up to 90% at 1.2 V peak (us)", "rect", "t90_us", "1.2", "{:.2f}", "extracted"),
    ("controller power at 1.5 V peak (uW)", "rect", "controller_uw", "1.5", "{:.0f}", "extracted"),
    ("output ripple at 1.5 V peak (mV)", "rect", "ripple_mv", "1.5", "{:.0f}", "extracted"),
    ("input overshoot at 1.2 V peak (mV)", "rect", "overshoot_mv", "1.2", "{:.0f}", "extracted"),
    ("switch-off lead at 1.2 V peak (ns)", "rect", "lead_ns", "1.2", "{:.2f}", "extracted"),
    ("switch-off lead at 1.8 V peak (ns)", "rect", "lead_ns", "1.8", "{:.2f}", "extracted"),
    ("largest device voltage at 1.8 V peak (V)", "rect", "max_device_v", "1.8", "{:.3f}", "extracted"),
    ("blanking time (ns)", "latch", "blanking_ns", None, "{:.2f}", "extracted"),
    ("OUT to GATE at set (ns)", "latch", "set_to_gate_ns", None, "{:.2f}", "extracted"),
    ("OUT to GATE at reset (ns)", "latch", "reset_to_gate_ns", None, "{:.2f}", "extracted"),
    ("reference current (uA)", "bias_start", "iref_ua", None, "{:.2f}", "schematic"),
    ("reference start-up (us)", "bias_start", "t_start_us", None, "{:.2f}", "schematic"),
    ("hand-back level (V)", "handback", "level_v", None, "{:.3f}", "schematic"),
    ("hand-back timer at the level (us)", "handback", "timer_us", None, "{:.2f}", "schematic"),
    ("hand-back to the bridge (us)", "handback", "handback_us", None, "{:.2f}", "schematic"),
    ("model PCE at 1.2 V peak (%)", "model", "pce_model_pct", "1.2", "{:.1f}", "model"),
    ("model PCE at 1.8 V peak (%)", "model", "pce_model_pct", "1.8", "{:.1f}", "model"),
    ("model against transistors, PCE (points)", "model", "pce_error_pp", "*", "{:.2f}", "model, extracted"),
    ("comparator jitter at switch-off, estimate (ps)", "model", "jitter_ps_estimate", "*", "{:.0f}", "model"),
]


def folders(runs, bench, corner, peak):
    if peak is None:
        pattern = f"{corner}"
    else:
        pattern = f"{corner}_vpk_{peak}"
    return [folder for folder in glob.glob(os.path.join(runs, "spec", bench, pattern)) if os.path.isdir(folder)]


def printed_all(folder, figure):
    """Every value a run printed under one name; the latch bench prints its largest and smallest."""
    found = []
    for name in ("post.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            found += [float(value) for value in re.findall(rf"^{figure} = (\S+)\s*$", open(path).read(), re.M)]
    return found


# signoff labels every row of this configuration "schematic" in its table and values.csv,
# so the source written here is read from each run's own netlist of cells instead.
EXTRACTED = "* active_diode, extracted by Magic"


def extracted(folder):
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise SystemExit(f"{folder}: no cells.spice, so the netlist it simulated is unknown")
    return EXTRACTED in open(path).read().splitlines()


def checked(folder, source):
    """The folder, after checking that a figure called extracted came from the extraction."""
    if "extracted" in source and not extracted(folder):
        raise SystemExit(f"{folder}: figure marked extracted, but the run simulated no extracted active diode")
    return folder


def values(runs, bench, figure, corner, peak, source):
    return [value for folder in folders(runs, bench, corner, peak)
            for value in printed_all(checked(folder, source), figure)]


def row(runs, label, bench, figure, peak, form, source):
    per_corner = {corner: values(runs, bench, figure, corner, peak, source) for corner in CORNERS}
    every = [value for found in per_corner.values() for value in found]
    if not every:
        return [label, "no figure", "", "", source]
    typical = per_corner["tt"]
    return [label, form.format(min(every)), form.format(np.mean(typical)) if typical else "", form.format(max(every)),
            source]


def samples(runs, bench, figure, corner, peak):
    found = []
    pattern = f"{corner}_vpk_{peak}_sample_*" if peak else f"{corner}_sample_*"
    for folder in glob.glob(os.path.join(runs, "spec", bench, pattern)):
        figures = printed(checked(folder, "extracted"))
        if figure in figures:
            found.append(figures[figure])
    return found


def sample_rows(runs):
    rows = []
    for label, bench, figure, corner, peak, form in (
            ("comparator offset, 20 samples at tt (mV)", "offset", "offset_mv", "tt", None, "{:.1f}"),
            ("compensating offset Vc with VADJ at IB, 20 samples at tt (mV)", "offset", "vc_mv", "tt", None,
             "{:.0f}"),
            ("model PCE with the offsets, 20 samples, tt, 1.5 V (%)", "model_offsets", "pce_pct", "tt", "1.5",
             "{:.1f}"),
            ("model reverse charge with the offsets, tt, 1.5 V (%)", "model_offsets", "reverse_pct", "tt", "1.5",
             "{:.2f}"),
            ("model reverse charge with the offsets, ss_cold, 1.2 V (%)", "model_offsets", "reverse_pct", "ss_cold",
             "1.2", "{:.2f}")):
        found = samples(runs, bench, figure, corner, peak)
        if not found:
            rows.append([label, "no figure", "", "", "model" if "model" in bench else "extracted"])
            continue
        source = "model, offsets on the extraction" if bench == "model_offsets" else "extracted"
        rows.append([label, form.format(min(found)), form.format(np.mean(found)), form.format(max(found)), source])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/vigrect")
    parser.add_argument("--report", default="build/signoff/active_diode/report.json",
                        help="report of signoff run signoff/active_diode.toml, for the drawn area")
    parser.add_argument("--out", default="doc/electrical.rst")
    args = parser.parse_args()
    rows = [row(args.runs, *spec) for spec in ROWS] + sample_rows(args.runs)
    with open(args.report) as stream:
        area = json.load(stream)["figures"]["active_diode.area_um2"]
    rows.append(["active diode area, each of two (um2)", "", f"{area:.0f}", "", "layout"])
    text = (".. Generated by tools/electrical.py (make plots) from the runs of signoff run\n"
            ".. signoff/vigrect.toml; do not edit by hand.\n\n"
            + table(rows, ["figure", "min", "typ (tt)", "max", "source"]))
    with open(args.out, "w") as stream:
        stream.write(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
