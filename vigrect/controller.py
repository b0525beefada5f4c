"""Controller timing, thresholds and supply charge of both active diodes, read for the model."""

import os
import sys

import numpy as np

from vigrect import measure, ngspice
from vigrect.measure import MeasureError
from vigrect.netlist import NetlistError, mosfets, parse, read_lines
from vigrect.raw import read_raw

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LEVELS_ABOVE = ["circuit/active_diode.spice"]
LEAVES = ["circuit/bulk_switch.spice", "circuit/bias.spice"]
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DIODES = ("a", "b")
RAW = "controller.raw"

# stimulus in V and s, input levels relative to VOUT but for LOW
LOW = 0.0
QUICK = 2e-9
ARM = 60e-9
SETTLE = 200e-9
LEVEL_MOVE = 50e-9
IDLE, STATIC = 200e-9, 100e-9

# slow ramps, at the offset bench's rate
# The spans hold the set thresholds of -7 to +16 mV and the reset thresholds of 43 to 59 mV
# read over the 20 samples at tt and at ss_cold (model_offsets in CI), with 8 mV or more to
# spare; the two ramps are most of the run.
RATE = 1e5
SET_FROM, SET_TO = -0.025, 0.025
RESET_FROM, RESET_TO = 0.09, 0.02

# fast edges
# Each rising edge is followed by a falling one. Rising edges start from LOW: a quick
# step to 50 mV below VOUT left the comparator still recovering and read 0.46 ns later
# at 40 mV/ns (tt, 1.3 V). They stop at OVERDRIVE, since beyond it the switch draws
# tens of mA through the 1 Ohm sources and lifts VOUT. The falling sources are about
# a fifth steeper than the readings, because the sources take part of the drop while
# the switch conducts.
STEEP = 1e8
EDGES = ((STEEP, 1.2e7), (4e7, 3.6e6))
ON_TIME, OVERDRIVE = 8e-9, 0.5
PLATEAU = 0.11
BLANK_HOLD = 15e-9
OFF_LATE = 8e-9

# The fits end before the gate edge bends IN - VOUT, which it does 0.4 ns ahead of the
# crossing on a rising input and 0.6 ns ahead on a falling one (tt, 1.3 V).
ON_GUARD, ON_FIT = 0.8e-9, 1e-9
OFF_GUARD, OFF_FIT = 1.2e-9, 2e-9

# A 5 ns step limit with trtol=1 read within 0.3 mV of a 0.2 ns limit in half the CPU
# time (tt, 1.3 V); the slow ramps need no finer steps.
TMAX = 5e-9
# The model's block runs, here and in the loop's decks. A relative tolerance of
# 1e-3 against 1e-4 moved model_offsets at tt and 1.5 V peak by 0.004 points of PCE, with the
# same reader offset (4.5 mV), in 54% of the CPU time; trtol stays 1, since at the default
# the reader offset read -1.5 mV.
OPTIONS = "method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=1"


class Stimulus:
    """Piecewise-linear sources on one time line."""

    def __init__(self, names, start):
        self.now = 0.0
        self.points = {name: [(0.0, value)] for name, value in zip(names, start)}

    def move(self, names, duration, value):
        """Hold each source until now, then move it to value in duration; the clock advances."""
        names = (names,) if isinstance(names, str) else names
        for name in names:
            points = self.points[name]
            if points[-1][0] < self.now:
                points.append((self.now, points[-1][1]))
        self.now += duration
        for name in names:
            self.points[name].append((self.now, value))
        return self.now

    def wait(self, duration):
        self.now += duration
        return self.now

    def pwl(self, name):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in self.points[name])


def schedule(levels):
    """Sources and reading windows for levels walked in turn."""
    if not levels:
        raise ValueError("no output level given")
    for level in levels:
        if not 0.5 <= level <= 1.95:
            raise ValueError(f"output level {level} V outside 0.5 to 1.95 V")
    stimulus = Stimulus(("vouts", "vina", "vinb"), (levels[0], LOW, LOW))
    plan = []
    for index, level in enumerate(levels):
        if index:
            stimulus.move("vouts", LEVEL_MOVE, level)
        stimulus.wait(SETTLE)
        # Both diodes take the same stimulus at once, which halves the run. Each has its own
        # input source, so the other's switch current cannot move its IN.
        sections = diode_sections(stimulus, tuple(f"vin{diode}" for diode in DIODES), level)
        windows = {"level": level, **{diode: sections for diode in DIODES}}

        # The idle current is taken after the pulses. After a step from 0.9 to 1.3 V it
        # fell by 3 uA over the first microsecond (tt), which a window ahead would miss.
        stop = stimulus.wait(IDLE)
        windows["static"] = (stop - STATIC, stop)
        plan.append(windows)
    return stimulus, plan


def diode_sections(stimulus, source, level):
    """Set ramp, fast edges and reset ramp of the diodes on source, each entered from armed."""
    sections = {}

    # set threshold, slow rising ramp
    begin = stimulus.now
    stimulus.wait(ARM)
    stimulus.move(source, QUICK, level + SET_FROM)
    end = stimulus.move(source, (SET_TO - SET_FROM) / RATE, level + SET_TO)
    sections["set"] = (begin, end)
    stimulus.move(source, QUICK, LOW)

    # fast edges: rise, blanking on a plateau, fall
    # The charge of a pulse is counted from halfway through the arming time before it
    # to halfway through the one after, so that both ends are idle and armed.
    sections["edges"] = []
    for rising, falling in EDGES:
        start = stimulus.wait(ARM)
        overdrive = min(rising * ON_TIME, OVERDRIVE)
        top = stimulus.move(source, (level + overdrive - LOW) / rising, level + overdrive)
        stimulus.move(source, QUICK, level + PLATEAU)
        fall = stimulus.wait(BLANK_HOLD)
        bottom = stimulus.move(source, PLATEAU / falling + OFF_LATE, level - falling * OFF_LATE)
        stimulus.move(source, QUICK, LOW)
        sections["edges"].append({"rising": rising, "falling": falling, "on": (start, top),
                                  "off": (fall, bottom),
                                  "charge": (start - ARM / 2, stimulus.now + ARM / 2)})

    # reset threshold, slow falling ramp after set and blanking
    begin = stimulus.now
    stimulus.wait(ARM)
    stimulus.move(source, (level + RESET_FROM - LOW) / STEEP, level + RESET_FROM)
    stimulus.wait(2 * BLANK_HOLD)
    end = stimulus.move(source, (RESET_FROM - RESET_TO) / RATE, level + RESET_TO)
    sections["reset"] = (begin, end)
    stimulus.move(source, QUICK, LOW)
    return sections


# deck

def subcircuits(path):
    _, defined, _ = parse(read_lines(path, skip_title=False))
    return set(defined)


def includes(header, netlist):
    """The run's models and cells, then the circuit files that the netlist does not define."""
    defined = subcircuits(netlist)
    paths = [header, netlist]
    for name in LEAVES + LEVELS_ABOVE:
        path = os.path.join(ROOT, name)
        if not subcircuits(path) <= defined:
            paths.append(path)
    return paths


def wrapped(words, width=100):
    """Words joined into SPICE continuation lines."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    lines.append(line)
    return "\n".join(lines)


CIRCUIT = """\
* each diode's output and controller supply, joined as at the storage capacitor
* The two diodes see the same stimulus at once, so each has its own output source. Through a
* shared one, the switch current of the diode that reset first moved the other's VOUT within
* its reading (mismatch samples at tt).
VOUTSA VOUTSA 0 {vouts}
ROUTA VOUTSA VOUTA 1
VCTLJA VOUTA VCTLA 0
VOUTSB VOUTSB 0 {vouts}
ROUTB VOUTSB VOUTB 1
VCTLJB VOUTB VCTLB 0

* inputs, each through 1 Ohm
VINA INAS 0 {vina}
RINA INAS INA 1
VINB INBS 0 {vinb}
RINB INBS INB 1

* INX, the other input, stays low as it does while a diode conducts in the rectifier. Tied to
* the other diode's input, which here takes the same stimulus, its edges reached GATE through
* the start-up device and moved IN - VOUT by 3 mV within the other diode's reading.
VINX INXS 0 {low}
RINX INXS INX 1
XADA INA INX VOUTA VCTLA WELLA IBA READY IBA 0 active_diode
XADB INB INX VOUTB VCTLB WELLB IBB READY IBB 0 active_diode
XBSA INA VOUTA WELLA bulk_switch
XBSB INB VOUTB WELLB bulk_switch
XBIAS VCTLA IBA IBB READY 0 bias
"""

NETS = ["v(ina)", "v(inb)", "v(vouta)", "v(voutb)", "v(vctla)", "v(vctlb)", "v(ready)", "i(voutsa)",
        "i(voutsb)"]
INNER = ("out", "ofs", "gate")


def switches(devices, diode):
    """Switch devices of one diode, found by their channel between its input and VOUT.

    The extraction is flat and renumbered, and the switch may come out as one device a
    finger, so the devices are never found by name.
    """
    found = [device for device in devices
             if device.model == SWITCH_MODEL and device.name.startswith(f"xad{diode}.")
             and {device.nodes[0], device.nodes[2]} == {f"in{diode}", f"vout{diode}"}]
    if not found:
        raise NetlistError(f"no switch device between in{diode} and vout{diode} in xad{diode}")
    return found


def probe(device):
    return f"@m.{device.name}.m{device.model}[id]"


def deck(folder, header, netlist, levels):
    stimulus, _ = schedule(levels)
    lines = ["Vigrect controller timing and thresholds, two active diodes on a held output"]
    lines += [f".include {path}" for path in includes(header, netlist)]
    sources = {name: wrapped(["pwl("] + stimulus.pwl(name).split() + [")"])
               for name in ("vouts", "vina", "vinb")}
    lines.append("")
    lines.append(CIRCUIT.format(low=LOW, **sources))
    body = "\n".join(lines) + "\n"

    # switch probes from the flattened circuit
    path = os.path.join(folder, "circuit.sp")
    with open(path, "w") as stream:
        stream.write(body + ".end\n")
    devices = mosfets(read_lines(path, (ROOT,)))
    probes = {diode: [probe(device) for device in switches(devices, diode)] for diode in DIODES}

    saves = list(NETS) + [f"v(xad{diode}.{net})" for diode in DIODES for net in INNER]
    saves += [name for diode in DIODES for name in probes[diode]]
    control = [".control", "set num_threads=1", f"option {OPTIONS}"]
    control += [f"save {name}" for name in saves]
    control.append(f"tran 0.1n {stimulus.now + QUICK:.6g} 0 {TMAX:g}")

    # the switch current is kept as the sum of its fingers' magnitudes; its direction
    # comes from the voltage across the switch when it is read
    for diode in DIODES:
        control.append(f"let channel_{diode} = 0 * time")
        control += [f"let channel_{diode} = channel_{diode} + abs({name})" for name in probes[diode]]
    written = list(NETS) + [f"v(xad{diode}.{net})" for diode in DIODES for net in INNER]
    written += [f"channel_{diode}" for diode in DIODES]
    control += ["set filetype=binary", f"write {RAW} " + " ".join(written), ".endc", ".end"]
    return body + "\n" + "\n".join(control) + "\n"


def simulate(folder, header, netlist, levels):
    """Write run.sp and run ngspice on it in folder; raises when it fails."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} not found")
    ngspice.run(folder, "run.sp", deck(folder, header, netlist, levels), RAW)


# readings

def inside(t, columns, begin, end):
    keep = (t >= begin) & (t <= end)
    return [t[keep]] + [column[keep] for column in columns]


def slope_key(slope):
    """A measured slope as a dict key, to three figures."""
    return float(f"{abs(slope):.3g}")


def diode_readings(waves, diode, sections):
    t = waves["time"]
    vin, vout, vctl = waves[f"v(in{diode})"], waves[f"v(vout{diode})"], waves[f"v(vctl{diode})"]
    out, ofs, gate = (waves[f"v(xad{diode}.{net})"] for net in INNER)
    difference = vin - vout

    def reading(name, function, *arguments, **options):
        try:
            return function(*arguments, **options)
        except MeasureError as error:
            raise MeasureError(f"diode {diode}, {name}: {error}") from None

    readings = {}
    begin, end = sections["set"]
    readings["offset_set_mv"] = reading("offset_set_mv", measure.offset_set_mv,
                                        *inside(t, [vin, vout, out, vctl], begin, end), rate=RATE)
    begin, end = sections["reset"]
    readings["offset_reset_mv"] = reading("offset_reset_mv", measure.offset_reset_mv,
                                          *inside(t, [vin, vout, gate, vctl], begin, end), rate=RATE)

    readings["on_mv"], readings["off_mv"] = {}, {}
    for edge in sections["edges"]:
        slope, value = reading("on_mv", measure.ramp_at_gate_mv, t, difference, gate, vctl, *edge["on"], +1,
                               ON_GUARD, ON_FIT)
        readings["on_mv"][slope_key(slope)] = value
        slope, value = reading("off_mv", measure.ramp_at_gate_mv, t, difference, gate, vctl, *edge["off"], -1,
                               OFF_GUARD, OFF_FIT)
        readings["off_mv"][slope_key(slope)] = value
        if edge["rising"] == STEEP:
            readings["blanking_ns"] = reading("blanking_ns", measure.blanking_ns, t, gate, ofs, vctl,
                                              edge["on"][0], edge["off"][1])
    return readings


def supply_current(waves):
    """Current drawn from the output node by all but the switch channels."""
    total = -waves["i(voutsa)"] - waves["i(voutsb)"]
    for diode in DIODES:
        total = total + measure.directed_current(waves[f"channel_{diode}"], waves[f"v(in{diode})"],
                                                 waves[f"v(vout{diode})"])
    return total


def level_readings(waves, current, windows):
    t = waves["time"]
    level = windows["level"]
    ready = measure.mean(t, waves["v(ready)"], *windows["static"])
    if not ready > 0.5 * level:
        raise MeasureError(f"READY at {ready:.3g} V while idle: the reference has not started")
    static = measure.mean(t, current, *windows["static"])
    readings = {"static_ua": 1e6 * static}
    for diode in DIODES:
        readings[diode] = diode_readings(waves, diode, windows[diode])

    # both diodes pulse in the same window, so its charge is shared between them
    charges = [measure.excess_charge(t, current, static, *edge["charge"])
               for edge in windows[DIODES[0]]["edges"] if edge["rising"] == STEEP]
    readings["pulse_charge_pc"] = 1e12 * float(np.mean(charges)) / len(DIODES)
    return readings


def read(folder, levels):
    """Readings of a finished run, keyed by level, with each diode's under "a" and "b"."""
    waves = read_raw(os.path.join(folder, RAW))
    current = supply_current(waves)
    _, plan = schedule(levels)
    readings = {}
    for windows in plan:
        try:
            readings[windows["level"]] = level_readings(waves, current, windows)
        except MeasureError as error:
            raise MeasureError(f"at VOUT {windows['level']:g} V: {error}") from None
    return readings


def run(folder, header, netlist, levels):
    """Simulate both controllers at each output level in turn and return their readings."""
    levels = [float(level) for level in levels]
    simulate(folder, header, netlist, levels)
    return read(folder, levels)


# command bench

def figures(readings):
    """Printable (name, value) pairs; slopes in mV/ns, edges numbered from the steeper."""
    lines = []
    for level, entry in readings.items():
        tag = f"{level:.3f}".rstrip("0")
        tag = (tag + "0" if tag.endswith(".") else tag).replace(".", "v")
        lines += [(f"{name}_{tag}", entry[name]) for name in ("static_ua", "pulse_charge_pc")]
        for diode in DIODES:
            for name, value in entry[diode].items():
                if not isinstance(value, dict):
                    lines.append((f"{name}_{diode}_{tag}", value))
                    continue
                for index, slope in enumerate(sorted(value, reverse=True)):
                    lines.append((f"{name}_{diode}_{tag}_{index}", value[slope]))
                    lines.append((f"{name}_{diode}_{tag}_{index}_slope", 1e-6 * slope))
    return lines


def main(argv):
    try:
        levels = [float(word) for word in argv[1:]] or [1.3]
        folder = os.environ["SIGNOFF_DIR"]
        readings = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], levels)
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"controller: {error}\n")
        return 1
    for name, value in figures(readings):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
