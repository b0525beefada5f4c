"""Figures of the rect, offset, latch, bias_start and handback benches from the files their decks write."""

import math
import os
import sys

import numpy as np

from vigrect import measure
from vigrect.netlist import NetlistError, deck_mosfets
from vigrect.raw import read_raw, read_wrdata

SWITCH_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


def probe(device):
    """Channel current probe of a kit MOSFET, which is a subcircuit around one BSIM4 device."""
    return f"@m.{device.name}.m{device.model}[id]"


def switches(devices, side):
    """Switch devices of one active diode: the pfets whose channel runs from its input to VOUT.

    The extraction is flat and renumbered, and the switch may come out as one device a
    finger, so the devices are found by their connections and never by name.
    """
    vin = {"xada": "acp", "xadb": "acn"}[side]
    found = [device for device in devices
             if device.model == SWITCH_MODEL and device.name.startswith(f"xdut.{side}.")
             and {device.nodes[0], device.nodes[2]} == {vin, "vout"}]
    if not found:
        raise NetlistError(f"no switch device between {vin} and vout in xdut.{side}")
    return found


def channel_current(waves, devices, side, vin, vout):
    """Summed channel current of one active diode's switch devices, from its input to VOUT."""
    return sum(measure.directed_current(waves[probe(device)], vin, vout) for device in switches(devices, side))


def rect(folder):
    """Figures of a start from zero, read up to its end where the run goes on through a field gap."""
    from vigrect.rectbench import start_waves

    waves = start_waves(folder)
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
    devices = deck_mosfets(os.path.join(folder, "run.sp"), (folder, os.getcwd()))
    current_a = channel_current(waves, devices, "xada", acp, vout)
    current_b = channel_current(waves, devices, "xadb", acn, vout)
    forward_a, reverse_a = measure.charge(t, current_a, start, stop)
    forward_b, reverse_b = measure.charge(t, current_b, start, stop)

    # gates
    gate_a = waves["xdut.xada.gate"]
    gate_b = waves["xdut.xadb.gate"]
    leads = (measure.switch_leads_ns(t, current_a, gate_a, vctl, start, stop)
             + measure.switch_leads_ns(t, current_b, gate_b, vctl, start, stop))

    # the loop from READY: settling of the lead, and the first openings
    ready = measure.ready_rise(t, waves["xdut.ready"], vctl)
    pulses = (measure.pulse_leads(t, current_a, gate_a, vctl, ready, stop)
              + measure.pulse_leads(t, current_b, gate_b, vctl, ready, stop))
    settle = measure.settle_us(pulses, ready, float(np.mean(leads)) if leads else np.nan, stop)
    first_opening = measure.first_opening_mv(t, [acp, acn], vout, [gate_a, gate_b], vctl, ready)

    # device stress over the whole run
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
        ("lead_ns", measure.lead_max_ns(leads)),
        ("settle_us", settle),
        ("first_opening_mv", first_opening),
    ]


def offset(folder):
    levels = []
    for level in ("1v0", "1v6"):
        waves = read_wrdata(os.path.join(folder, f"offset_{level}.dat"))
        levels.append({name: waves[name] for name in ("time", "in", "vout", "vctl", "cmp", "gate")})

    def sets():
        return [measure.offset_set_mv(w["time"], w["in"], w["vout"], w["cmp"], w["vctl"]) for w in levels]

    def resets():
        return [measure.offset_reset_mv(w["time"], w["in"], w["vout"], w["gate"], w["vctl"]) for w in levels]

    return [
        ("offset_mv", lambda: measure.largest(sets())),
        ("offset_reset_mv", lambda: measure.largest(resets())),
        ("vc_mv", lambda: measure.largest(reset - set_ for set_, reset in zip(sets(), resets()))),
    ]


def latch(folder):
    earlies, halves = [], []
    for level in ("1v0", "1v6"):
        waves = read_wrdata(os.path.join(folder, f"latch_{level}.dat"))
        names = ("time", "v(in)", "v(inx)", "v(ready)", "cmp", "ofs", "gate", "v(vctl)")
        early, cycles = measure.latch_sequence(*(waves[name] for name in names))
        earlies.append(early)
        halves += cycles
    counts = [count for count, _, _, _ in halves]
    sets = [set_ns for _, set_ns, _, _ in halves]
    blankings = [value for _, _, values, _ in halves for value in values]
    resets = [value for _, _, _, values in halves for value in values]

    # the pulse count and blanking rows judge both extremes, printed under one name
    return [
        ("pulses_per_half_cycle", lambda: max(counts)),
        ("pulses_per_half_cycle", lambda: min(counts)),
        ("startup_pulses", lambda: max(earlies)),
        ("blanking_ns", lambda: max(blankings)),
        ("blanking_ns", lambda: min(blankings)),
        ("set_to_gate_ns", lambda: max(sets)),
        ("reset_to_gate_ns", lambda: max(resets)),
    ]


# supply cases: (start of the last rise, end of the ramp)
RAMPS = {"1us": (0.0, 1e-6), "100us": (0.0, 100e-6), "gap": (6e-6, 6.5e-6)}

# READY against the current on the supply steps. On the 100 us ramp the current follows
# VCTL at 10 mV/us, so READY there says when the supply, not the core, is ready.
STEPS = ("1us", "gap")


def bias_start(folder):
    readings, ready_currents = [], []
    for label, (rise, ramp_end) in RAMPS.items():
        waves = read_wrdata(os.path.join(folder, f"bias_start_{label}.dat"))
        columns = [waves[name] for name in ("time", "vctl", "i(viref)", "ready")]
        readings.append(measure.bias_start(*columns, ramp_end))
        if label in STEPS:
            ready_currents.append(measure.ready_current_ua(*columns, rise))
    starts, currents, readies = zip(*readings)
    return [
        ("t_start_us", lambda: max(starts)),
        ("iref_ua", lambda: measure.farthest(currents, 5.0)),
        ("ready_v", lambda: min(readies)),
        ("ready_iref_ua", lambda: min(ready_currents)),
    ]


# VCTL starts to fall at 3 us in benches/handback.sp
HANDBACK_FALL = 3e-6


def handback(folder):
    waves = read_wrdata(os.path.join(folder, "handback.dat"))
    columns = [waves[name] for name in ("time", "vctl", "xdut.lowb", "ready")]
    level, timer, back, held = measure.handback(*columns, HANDBACK_FALL)
    return [
        ("level_v", lambda: level),
        ("timer_us", lambda: timer),
        ("handback_us", lambda: back),
        ("held_to_v", lambda: held),
    ]


BENCHES = {"rect": rect, "offset": offset, "latch": latch, "bias_start": bias_start, "handback": handback}

# rect's figures share one steady-state window, so a failed one voids them all
WHOLE = ("rect",)


def number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def collect(bench, folder):
    """(printed, failures): the figures that could be read, and a line for each that could not.

    Missing or garbled files give nothing. A circuit that misbehaves still gives each figure
    that can be read, so that its rows fail rather than crash; a bench in WHOLE gives nothing
    once one of its figures fails.
    """
    try:
        figures = BENCHES[bench](folder)
        if bench in WHOLE:
            figures = [(name, lambda value=value: value) for name, value in figures]
    except Exception as error:
        return [], [f"{bench}: {reason(error)}"]
    printed, failures = [], []
    for name, figure in figures:
        try:
            value = figure()
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is {value}")
            printed.append((name, value))
        except Exception as error:
            failures.append(f"{bench}: {name}: {reason(error)}")
    if failures and bench in WHOLE:
        return [], failures[:1]
    return printed, failures


def show(printed, failures):
    """Print what collect gave; 1 when nothing could be read."""
    if not printed:
        sys.stderr.write((failures or ["no figure"])[0] + "\n")
        return 1
    for line in failures:
        sys.stderr.write(line + "\n")
    for name, value in printed:
        print(f"{name} = {number(value)}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m vigrect.post {{{','.join(BENCHES)}}} [FOLDER]\n")
        return 1
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write(f"{bench}: no run folder (SIGNOFF_DIR is not set)\n")
        return 1
    return show(*collect(bench, folder))


def reason(error):
    """One line for an exception; a fault in the code is named by its type."""
    text = " ".join(str(error).split()) or type(error).__name__
    if not isinstance(error, (ValueError, OSError, KeyError)):
        text = f"{type(error).__name__}: {text}"
    return text


if __name__ == "__main__":
    sys.exit(main(sys.argv))
