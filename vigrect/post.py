"""Figures of the rect, offset and bias_start benches from the files their decks write."""

import math
import os
import sys

import numpy as np

from vigrect import measure
from vigrect.netlist import deck_mosfets
from vigrect.raw import read_raw, read_wrdata

PROBE = "@m.xdut.{}.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"


def rect(folder):
    waves = read_raw(os.path.join(folder, "rect.raw"))
    t = waves["time"]
    acp, acn, vout, vctl = (waves[name] for name in ("acp", "acn", "vout", "vctl"))
    vdiff = acp - acn

    # output and input level
    start, stop = measure.window(t)
    vout_mean = measure.steady_output(t, vout)
    vpk = measure.input_peak(t, vdiff, start, stop)

    # power
    load_power = measure.power(t, vout, waves["i(vload)"], start, stop)
    input_power = measure.power(t, vdiff, waves["i(vacp)"], start, stop)

    # channel currents, directed by the voltage across each switch
    current_a = measure.directed_current(waves[PROBE.format("xada")], acp, vout)
    current_b = measure.directed_current(waves[PROBE.format("xadb")], acn, vout)
    forward_a, reverse_a = measure.charge(t, current_a, start, stop)
    forward_b, reverse_b = measure.charge(t, current_b, start, stop)

    # gates
    gate_a = waves["xdut.xada.gate"]
    gate_b = waves["xdut.xadb.gate"]
    leads = (measure.switch_leads_ns(t, current_a, gate_a, vctl, start, stop)
             + measure.switch_leads_ns(t, current_b, gate_b, vctl, start, stop))

    # device stress over the whole run
    devices = deck_mosfets(os.path.join(folder, "run.sp"), (folder, os.getcwd()))
    terminals = [[waves.voltage(node) for node in device.nodes] for device in devices]

    return [
        ("vce_pct", measure.vce_pct(vout_mean, vpk)),
        ("pce_pct", measure.pce_pct(load_power, input_power)),
        ("reverse_pct", measure.reverse_pct(forward_a + forward_b, reverse_a + reverse_b)),
        ("t90_us", measure.t90_us(t, vout, vout_mean)),
        ("controller_uw", measure.controller_uw(t, vout, current_a + current_b, load_power, start, stop)),
        ("vctl_uw", 1e6 * measure.power(t, vout, waves["i(vctlj)"], start, stop)),
        ("vpk_measured_v", vpk),
        ("ripple_mv", measure.ripple_mv(t, vout, start, stop)),
        ("max_device_v", measure.max_device_v(terminals)),
        ("pulses_per_half_cycle",
         measure.pulses_per_half_cycle(t, vdiff, gate_a, gate_b, vctl, start, stop)),
        ("overshoot_mv", measure.overshoot_mv(t, vout, [acp, acn], start, stop)),
        ("lead_ns", measure.lead_ns(leads)),
    ]


def offset(folder):
    sets, resets, spans = [], [], []
    for level in ("1v0", "1v6"):
        waves = read_wrdata(os.path.join(folder, f"offset_{level}.dat"))
        columns = (waves[name] for name in ("time", "in", "vout", "cmp", "vctl", "ofs"))
        set_mv, reset_mv = measure.offset_mv(*columns)
        sets.append(set_mv)
        resets.append(reset_mv)
        spans.append(reset_mv - set_mv)
    return [
        ("offset_mv", measure.largest(sets)),
        ("offset_reset_mv", measure.largest(resets)),
        ("vc_mv", measure.largest(spans)),
    ]


RAMPS = {"1us": 1e-6, "100us": 100e-6}


def bias_start(folder):
    starts, currents = [], []
    for label, ramp_end in RAMPS.items():
        waves = read_wrdata(os.path.join(folder, f"bias_start_{label}.dat"))
        columns = (waves[name] for name in ("time", "vctl", "i(viref)", "ready"))
        t_start, iref = measure.bias_start(*columns, ramp_end)
        starts.append(t_start)
        currents.append(iref)
    return [
        ("t_start_us", max(starts)),
        ("iref_ua", measure.farthest(currents, 5.0)),
    ]


BENCHES = {"rect": rect, "offset": offset, "bias_start": bias_start}


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m vigrect.post {{{','.join(BENCHES)}}} [FOLDER]\n")
        return 1
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write(f"{bench}: no run folder (SIGNOFF_DIR is not set)\n")
        return 1

    # Every figure is taken before any is printed, so a failed run prints none.
    try:
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is {value}")
    except Exception as error:
        # A fault in the code fails the bench the same way, named by its type.
        reason = " ".join(str(error).split()) or type(error).__name__
        if not isinstance(error, (ValueError, OSError, KeyError)):
            reason = f"{type(error).__name__}: {reason}"
        sys.stderr.write(f"{bench}: {reason}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
