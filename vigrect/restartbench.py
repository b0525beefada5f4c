"""Restart bench: the rect deck with the field taken away until the output has collapsed, then back."""

import os
import re
import sys

from vigrect import measure, ngspice, sibling
from vigrect.post import channel_current
from vigrect.netlist import NetlistError, mosfets, read_lines
from vigrect.raw import read_raw
from vigrect.rectbench import ROOT, TRAN, deck, save_lines, stop_time

# The field is on for as long as the rect bench runs at 1.2 V peak, so the start from zero
# reads its final output before the gap; the rect bench's run at that peak is this bench's
# run, read up to FIELD_OFF for its own rows. RL·CL is 470 ns, so 2.5 us off leaves about
# 5 mV, and 10.5 us after the return give the start-up row's 10 us and a last window.
VPK = 1.2
FIELD_OFF = 6.0e-6
GAP = 2.5e-6
EDGE = 50e-9
AFTER = 10.5e-6
RETURN = FIELD_OFF + GAP
STOP = RETURN + AFTER
# (time, level) corners of the EMF's envelope
ENVELOPE = [(0, 1), (FIELD_OFF, 1), (FIELD_OFF + EDGE, 0), (RETURN, 0), (RETURN + EDGE, 1)]

TITLE = "EMF taken away and stepped on again"
SOURCE = os.path.join(ROOT, "benches", "source.spice")
EMF_LINE = re.compile(r"^VEMF\s+(\S+)\s+(\S+)\s+sin\(0 \{emf\} \{fcarrier\} 0 0 0\)\s*$", re.M | re.I)


def enveloped_source(corners):
    """The coil fixture with its EMF multiplied by a piecewise-linear envelope of (time, level) corners."""
    text = open(SOURCE).read()
    match = EMF_LINE.search(text)
    if not match:
        raise NetlistError(f"{SOURCE} has no plain sine EMF line to gate")
    plus, minus = match.groups()
    envelope = " ".join(f"{time:.4g} {level}" for time, level in corners)
    gated = (f"VENV ENVELOPE 0 pwl({envelope})\n"
             f"BEMF {plus} {minus} v={{emf}}*sin(2*pi*{{fcarrier}}*time)*v(envelope)")
    return text[:match.start()] + gated + text[match.end():]


def gated_source():
    """The coil fixture with its EMF off during the gap."""
    return enveloped_source(ENVELOPE)


def enveloped_deck(folder, header, netlist, corners, stop, title, terminals=False):
    """The rect deck with an enveloped source, run to stop; the rect bench saves every device terminal too."""
    text = deck(header, netlist)
    if TRAN not in text:
        raise NetlistError(f"the rect deck has no '{TRAN}' line")
    include = f".include {SOURCE}"
    if include not in text:
        raise NetlistError(f"the rect deck does not include {SOURCE}")
    text = text.replace(include, enveloped_source(corners), 1)
    text = text.replace("EMF stepped on from zero output", title, 1)
    text = text.replace(TRAN, f"tran 0.1n {stop * 1e6:.4g}u ")
    return text.replace("{saves}", save_lines(text, folder, terminals=terminals))


def bench_text(folder, header, netlist, terminals=False):
    """The rect deck with the gated source."""
    return enveloped_deck(folder, header, netlist, ENVELOPE, STOP, TITLE, terminals)


def last_window(folder, waves):
    """The last 10 cycles' figures, read whether the output is steady there or not."""
    t = waves["time"]
    acp, acn, vout = (waves[name] for name in ("acp", "acn", "vout"))
    start, stop = measure.window(t)
    final = measure.mean(t, vout, start, stop)
    try:
        measure.steady_output(t, vout)
        steady = 1
    except measure.MeasureError:
        steady = 0
    vpk = measure.input_peak(t, acp - acn, start, stop)
    load_power = measure.power(t, vout, waves["i(vload)"], start, stop)
    input_power = measure.power(t, acp - acn, waves["i(vacp)"], start, stop)

    devices = mosfets(read_lines(os.path.join(folder, "circuit.sp"), (ROOT,)))
    current_a = channel_current(waves, devices, "xada", acp, vout)
    current_b = channel_current(waves, devices, "xadb", acn, vout)
    forward_a, reverse_a = measure.charge(t, current_a, start, stop)
    forward_b, reverse_b = measure.charge(t, current_b, start, stop)
    return {
        "vce_pct": measure.vce_pct(final, vpk),
        "pce_pct": measure.pce_pct(load_power, input_power),
        "reverse_pct": measure.reverse_pct(forward_a + forward_b, reverse_a + reverse_b),
        "vout_v": final,
        "steady": steady,
    }


def figures(folder):
    """Start-up from the return against the plain start's output, and the last window's figures."""
    waves = read_raw(os.path.join(folder, "rect.raw"))
    t, vout = waves["time"], waves["vout"]
    # the plain start's output before the field goes
    plain = measure.mean(t, vout, FIELD_OFF - 10 * measure.PERIOD, FIELD_OFF)
    last = last_window(folder, waves)
    return [("t90_us", measure.restart_us(t, vout, plain, RETURN))] + [
        (name, last[name]) for name in ("vce_pct", "pce_pct", "reverse_pct", "vout_v")] + [
        ("plain_vout_v", plain), ("steady", last["steady"])]


def run(folder, header, netlist):
    """Figures from the rect run at this point where this signoff run has one, else from a run here."""
    other = sibling.rect_folder(folder)
    if other is None:
        sys.stderr.write("restart: no rect run of the same circuit at this point; simulating the rectifier here\n")
        ngspice.run(folder, "run.sp", bench_text(folder, header, netlist), "rect.raw")
        return figures(folder)
    done = sibling.wait(other)
    if not done["raw"]:
        raise RuntimeError(f"the rect run in {other} wrote no waveforms: {done['error']}")
    return figures(other)


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        sys.stderr.write(f"restart: {error} is not set\n")
        return 1
    if stop_time(VPK) != f"{1e6 * FIELD_OFF:g}u":
        sys.stderr.write(f"restart: the rect run at {VPK} V peak stops at {stop_time(VPK)}, not at the field's end\n")
        return 1
    return ngspice.report("restart", lambda: run(folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
