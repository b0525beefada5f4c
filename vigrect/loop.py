"""Block runs of the adaptive switch-off loop: forced readings, VADJ steps and hold, and Vc against VADJ."""

import os
import sys

import numpy as np

from vigrect import controller, measure, ngspice
from vigrect.controller import DIODES, Stimulus, includes, wrapped
from vigrect.measure import MeasureError
from vigrect.raw import read_raw

RAW = "loop.raw"
THRESHOLD_RAW = "loop_threshold.raw"

# forced pulses, levels relative to VOUT but for LOW
# Each pulse sets the latch from LOW, holds IN above the reset threshold through blanking,
# then drops at once to its hold level, so the switch opens with IN - VOUT at that level
# and the reader sees it there whatever the off path's delay.
LOW = 0.0
QUICK = 2e-9
# After each rise the reference settles before the first pulse: IB fell from 0.75 to 0.64 V
# over the first microsecond at ff_hot and VCTL 1.0 V, and Vc read 9 mV apart at the same VADJ
# 300 ns and 800 ns after the rise.
SETTLE = 1.0e-6

# The output rises from zero, as in the rectifier, so that READY starts low and the pump
# presets VADJ to IB. Held at its level from the start, the operating point had READY
# high and left VADJ 0.2 V below IB (tt, 1.0 V). It moves from one level to the next at
# the same pace: a 2 ns step from 1.0 to 1.6 V coupled into the reference's start-up node
# through its capacitor to VCTL, held S at 0.4 V and bent IB for about 100 ns (ff_hot).
RISE = 200e-9
ARM = 30e-9
# The plateau holds the latch through blanking, so it must stay above the largest Vc the
# loop reaches. At 90 mV the extracted pair at tt and VCTL 1.29 V opened on the plateau
# once VADJ had risen 50 mV above IB, and the reader saw the drop instead of the hold.
PLATEAU = 0.2
BLANK_HOLD = 15e-9
# The comparator resets slowly at small overdrive: with IN held 20 mV above VOUT it took
# 11 to 20 ns at tt and VCTL 1.0 V, so each hold lasts 60 ns.
HOLD = 60e-9
# The early hold stays clear of a reader offset of 15 mV, the row's limit, and below the
# smallest Vc of the steps (about 40 mV).
LATE, EARLY = -0.04, 0.025

# the reader's offset: hold levels on both sides of zero, alternating so that VADJ stays near
# its start and the reset threshold above the highest level. The ladder reads the offset
# within 1.5 mV out to 6 mV and 2.5 mV out to 15 mV, the row's limit. Every pulse costs
# about 0.1 CPU-minute on the extracted pair, and model_offsets runs it 80 times.
OFFSET_HOLDS = [1e-3 * v for v in (3, 6, 10, 15)]

# steps: the first two readings of a run of agreeing ones are fine, the third coarse
RUN = 3

# hold: no pulses for 10 us with the last reading early, so DN stays high throughout
IDLE = 10e-6

# Vc against VADJ, with VADJ forced to V(IB) + dv; dv returns to zero, so that what is left of
# the reference's settling cancels from the slope as far as it is steady.
DV = (0.0, 0.015, 0.0)
RAMP_FROM, RAMP_TO, RAMP_RATE = 0.12, -0.01, 1e6

TMAX = 2e-9
# The loop and hold benches run with the model's block-run options: against a relative tolerance
# of 1e-4 their Vc steps at ff_hot moved by 0.4% and the hold by 0.002 steps, in 56% of the CPU
# time (signoff sim, extracted pair).
OPTIONS = controller.OPTIONS

CIRCUIT = """\
* each diode's output and controller supply, joined as at the storage capacitor
VOUTSA VOUTSA 0 {vouts}
ROUTA VOUTSA VOUTA 1
VCTLJA VOUTA VCTLA 0
VOUTSB VOUTSB 0 {vouts}
ROUTB VOUTSB VOUTB 1
VCTLJB VOUTB VCTLB 0

* inputs, each through 1 Ohm
VINA INAS 0 {vin}
RINA INAS INA 1
VINB INBS 0 {vin}
RINB INBS INB 1
VINX INXS 0 {low}
RINX INXS INX 1

XADA INA INX VOUTA VCTLA WELLA IBA READY VADJA 0 active_diode
XADB INB INX VOUTB VCTLB WELLB IBB READY VADJB 0 active_diode
XBSA INA VOUTA WELLA bulk_switch
XBSB INB VOUTB WELLB bulk_switch
XBIAS VCTLA IBA IBB READY 0 bias
{forcing}"""

# VADJ forced from the bench to V(IB) + dv, overriding the pump
FORCING = """\
VDV DVS 0 {dv}
EADJA VADJA DVS IBA 0 1
EADJB VADJB DVS IBB 0 1
"""

INNER = ("gate", "sample", "late", "early", "coarse")
# VADJ and IB are ports of the active diode, so their nets take the bench's names
NETS = ["v(ina)", "v(inb)", "v(vouta)", "v(voutb)", "v(vctla)", "v(vctlb)", "v(ready)", "v(vadja)", "v(vadjb)",
        "v(iba)", "v(ibb)"]


def offset_holds():
    holds = []
    for level in OFFSET_HOLDS:
        holds += [-level, level]
    return holds


def step_holds():
    return [LATE] * RUN + [EARLY] * RUN


def pulse(stimulus, level, hold):
    """One forced pulse; returns (begin, drop, end)."""
    begin = stimulus.wait(ARM)
    stimulus.move("vin", QUICK, level + PLATEAU)
    stimulus.wait(BLANK_HOLD)
    drop = stimulus.move("vin", QUICK, level + hold)
    end = stimulus.wait(HOLD)
    stimulus.move("vin", QUICK, LOW)
    return begin - ARM, drop, end


def schedule(levels, offsets=True, steps=True, idle=False):
    """Sources and pulses for levels walked in turn; each level starts from a fresh READY."""
    if not levels:
        raise ValueError("no output level given")
    stimulus = Stimulus(("vouts", "vin"), (0.0, LOW))
    plan = []
    for index, level in enumerate(levels):
        stimulus.move("vouts", RISE, level)
        stimulus.wait(SETTLE)
        entry = {"level": level, "offset": [], "steps": []}
        for name, holds, wanted in (("offset", offset_holds(), offsets), ("steps", step_holds(), steps)):
            if wanted:
                entry[name] = [(hold, *pulse(stimulus, level, hold)) for hold in holds]
        if idle:
            begin = stimulus.now + ARM
            entry["idle"] = (begin, stimulus.wait(ARM + IDLE))
        stimulus.wait(ARM)
        plan.append(entry)
    return stimulus, plan


def threshold_schedule(levels):
    """Reset ramps at each forced VADJ: the switch opens where the falling ramp meets Vc."""
    stimulus = Stimulus(("vouts", "vin", "dv"), (0.0, LOW, DV[0]))
    plan = []
    for index, level in enumerate(levels):
        stimulus.move("vouts", RISE, level)
        stimulus.wait(SETTLE)
        entry = {"level": level, "ramps": []}
        for dv in DV:
            stimulus.move("dv", QUICK, dv)
            begin = stimulus.wait(ARM)
            stimulus.move("vin", QUICK, level + RAMP_FROM)
            stimulus.wait(BLANK_HOLD)
            end = stimulus.move("vin", (RAMP_FROM - RAMP_TO) / RAMP_RATE, level + RAMP_TO)
            stimulus.move("vin", QUICK, LOW)
            entry["ramps"].append((dv, begin, end))
        stimulus.wait(ARM)
        plan.append(entry)
    return stimulus, plan


# What mismatch moves, for model_offsets: both comparators' set and reset thresholds, read on the
# controller bench's slow ramps, and the reader's offset on the ladder, in one run. As in the
# controller bench, the output is held at its level from the start and VADJ is forced to IB:
# the pump's preset left VADJ 34 to 37 mV above IB (tt, VCTL 1.29 V), where the reset threshold
# lies above the ramp's 90 mV start. The reader's reading does not depend on VADJ.
MISMATCH_RAW = "mismatch.raw"
MISMATCH_INNER = INNER + ("out",)


def mismatch_schedule(level):
    stimulus = Stimulus(("vouts", "vin", "dv"), (level, LOW, 0.0))
    stimulus.wait(controller.SETTLE)
    entry = {"level": level}

    begin = stimulus.now
    stimulus.wait(controller.ARM)
    stimulus.move("vin", (level + controller.RESET_FROM - LOW) / controller.STEEP, level + controller.RESET_FROM)
    stimulus.wait(2 * BLANK_HOLD)
    end = stimulus.move("vin", (controller.RESET_FROM - controller.RESET_TO) / controller.RATE,
                        level + controller.RESET_TO)
    entry["reset"] = (begin, end)
    stimulus.move("vin", QUICK, LOW)

    begin = stimulus.now
    stimulus.wait(controller.ARM)
    stimulus.move("vin", QUICK, level + controller.SET_FROM)
    end = stimulus.move("vin", (controller.SET_TO - controller.SET_FROM) / controller.RATE, level + controller.SET_TO)
    entry["set"] = (begin, end)
    stimulus.move("vin", QUICK, LOW)

    entry["offset"] = [(hold, *pulse(stimulus, level, hold)) for hold in offset_holds()]
    stimulus.wait(ARM)
    return stimulus, entry


def mismatch_read(waves, entry):
    """Per diode: set and reset thresholds and the reader's offset, in mV."""
    t = waves["time"]
    readings = {}
    for diode in DIODES:
        vin, vout, vctl = waves[f"v(in{diode})"], waves[f"v(vout{diode})"], waves[f"v(vctl{diode})"]
        out, gate = waves[f"v(xad{diode}.out)"], waves[f"v(xad{diode}.gate)"]
        try:
            begin, end = entry["set"]
            keep = (t >= begin) & (t <= end)
            set_mv = measure.offset_set_mv(t[keep], vin[keep], vout[keep], out[keep], vctl[keep],
                                           rate=controller.RATE)
            begin, end = entry["reset"]
            keep = (t >= begin) & (t <= end)
            reset_mv = measure.offset_reset_mv(t[keep], vin[keep], vout[keep], gate[keep], vctl[keep],
                                               rate=controller.RATE)
            pulses = [forced_pulse(waves, diode, *p) for p in entry["offset"]]
        except MeasureError as error:
            raise MeasureError(f"at VOUT {entry['level']:g} V, diode {diode}: {error}") from None
        readings[diode] = {"offset_set_mv": set_mv, "offset_reset_mv": reset_mv,
                           "offset_mv": reader_offset_mv(pulses)}
    return readings


def mismatch_run(folder, header, netlist, level):
    stimulus, entry = mismatch_schedule(level)
    waves = simulate(folder, header, netlist, stimulus, True, MISMATCH_RAW, MISMATCH_INNER)
    return mismatch_read(waves, entry)


# deck

def deck(header, netlist, stimulus, forced, raw, inner=INNER):
    lines = ["Vigrect adaptive loop, two active diodes on a held output"]
    lines += [f".include {path}" for path in includes(header, netlist)]
    sources = {name: wrapped(["pwl("] + stimulus.pwl(name).split() + [")"]) for name in ("vouts", "vin")}
    forcing = FORCING.format(dv=wrapped(["pwl("] + stimulus.pwl("dv").split() + [")"])) if forced else ""
    lines += ["", CIRCUIT.format(low=LOW, forcing=forcing, **sources)]
    saves = NETS + [f"v(xad{diode}.{net})" for diode in DIODES for net in inner]
    control = [".control", "set num_threads=1", f"option {OPTIONS}"]
    control += [f"save {name}" for name in saves]
    control.append(f"tran 0.1n {stimulus.now:.6g} 0 {TMAX:g}")
    control += ["set filetype=binary", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(control) + "\n"


def simulate(folder, header, netlist, stimulus, forced, raw, inner=INNER):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} not found")
    name = os.path.splitext(raw)[0] + ".sp"
    return read_raw(ngspice.run(folder, name, deck(header, netlist, stimulus, forced, raw, inner), raw))


# readings

def adjustment(waves, diode):
    """VADJ less IB: the loop's state, which the capacitor across IB holds while IB moves."""
    return waves[f"v(vadj{diode})"] - waves[f"v(ib{diode})"]


def high(t, y, vctl, when):
    return bool(measure.at(t, y - 0.5 * vctl, when) > 0)


def forced_pulse(waves, diode, hold, begin, drop, end):
    """Opening time, sample delay, reading (True for late) and VADJ - IB before and after one pulse."""
    t, vctl = waves["time"], waves["v(vctla)"]
    gate, sample, late, early, _ = (waves[f"v(xad{diode}.{net})"] for net in INNER)
    vadj = adjustment(waves, diode)
    half = 0.5 * vctl
    rises = measure.crossings(t, gate - half, 0.0, +1)
    rises = rises[(rises > begin) & (rises <= end)]
    if len(rises) == 0:
        raise MeasureError(f"diode {diode}: the switch does not open in the pulse held at {1e3 * hold:+.0f} mV")
    opened = float(rises[-1])
    edges = measure.crossings(t, sample - half, 0.0, +1)
    edges = edges[(edges > opened) & (edges <= end)]
    if len(edges) == 0:
        raise MeasureError(f"diode {diode}: no sample edge after the opening at {1e6 * opened:.4f} us")
    is_late, is_early = high(t, late, vctl, end), high(t, early, vctl, end)
    if is_late == is_early:
        raise MeasureError(f"diode {diode}: no single reading at {1e6 * end:.4f} us "
                           f"(LATE {'high' if is_late else 'low'}, EARLY {'high' if is_early else 'low'})")
    return {"hold": hold, "opened": opened, "sample_ns": 1e9 * (float(edges[0]) - opened), "late": is_late,
            "vadj": (float(measure.at(t, vadj, begin)), float(measure.at(t, vadj, end + ARM)))}


def reader_offset_mv(pulses):
    """IN - VOUT at which the reading turns from late to early, in mV.

    The hold levels bracket it; with a few mV of hysteresis or noise the latest late and
    the earliest early readings overlap, and their midpoint stands. An offset beyond the
    ladder reads as the ladder's end plus half its last step, with a note, so that its
    row fails and the model still gets a bound rather than nothing.
    """
    holds = sorted({abs(p["hold"]) for p in pulses})
    beyond = 1e3 * (holds[-1] + (holds[-1] - holds[-2]) / 2)
    lates = [p["hold"] for p in pulses if p["late"]]
    earlies = [p["hold"] for p in pulses if not p["late"]]
    if not lates:
        sys.stderr.write(f"reader offset below -{1e3 * holds[-1]:.0f} mV: every reading early\n")
        return -beyond
    if not earlies:
        sys.stderr.write(f"reader offset above +{1e3 * holds[-1]:.0f} mV: every reading late\n")
        return beyond
    return 1e3 * 0.5 * (max(lates) + min(earlies))


def steps_mv(pulses):
    """Signed VADJ moves in mV after the forced readings: (fine late, coarse late, fine early, coarse early).

    A working loop moves up after late pulses and down after early ones. The moves are
    read whatever the reader said, so a loop that runs the wrong way shows the wrong signs.
    """
    moves = [1e3 * (p["vadj"][1] - p["vadj"][0]) for p in pulses]
    late, early = moves[:RUN], moves[RUN:]
    return float(np.mean(late[:2])), float(np.mean(late[2:])), float(np.mean(early[:2])), float(np.mean(early[2:]))


def read(waves, plan):
    """Per level and diode: offset pulses, step pulses, sample delay and idle drift (VADJ - IB)."""
    t = waves["time"]
    readings = {}
    for entry in plan:
        level = entry["level"]
        per_diode = {}
        for diode in DIODES:
            try:
                pulses = {name: [forced_pulse(waves, diode, *p) for p in entry[name]]
                          for name in ("offset", "steps")}
            except MeasureError as error:
                raise MeasureError(f"at VOUT {level:g} V: {error}") from None
            first = [group[0] for group in pulses.values() if group][0]
            reading = {"sample_ns": [p["sample_ns"] for group in pulses.values() for p in group],
                       "start_v": first["vadj"][0]}
            if pulses["offset"]:
                reading["offset_mv"] = reader_offset_mv(pulses["offset"])
            if pulses["steps"]:
                reading["steps_mv"] = steps_mv(pulses["steps"])
            if "idle" in entry:
                vadj = adjustment(waves, diode)
                begin, end = entry["idle"]
                reading["drift_mv"] = 1e3 * float(measure.at(t, vadj, end) - measure.at(t, vadj, begin))
            per_diode[diode] = reading
        readings[level] = per_diode
    return readings


def threshold_read(waves, plan):
    """Per level and diode: Vc (mV, IN - VOUT where the ramp opens the switch) at each dv."""
    t = waves["time"]
    difference = {diode: waves[f"v(in{diode})"] - waves[f"v(vout{diode})"] for diode in DIODES}
    readings = {}
    for entry in plan:
        per_diode = {}
        for diode in DIODES:
            gate = waves[f"v(xad{diode}.gate)"]
            values = []
            for dv, begin, end in entry["ramps"]:
                try:
                    _, value = measure.ramp_at_gate_mv(t, difference[diode], gate, waves[f"v(vctl{diode})"],
                                                       begin + ARM + QUICK + BLANK_HOLD, end, -1, 1.2e-9, 4e-9)
                except MeasureError as error:
                    raise MeasureError(f"at VOUT {entry['level']:g} V, diode {diode}, dv {1e3 * dv:+.0f} mV: "
                                       f"{error}") from None
                values.append(value)
            per_diode[diode] = values
        readings[entry["level"]] = per_diode
    return readings


def run(folder, header, netlist, levels, offsets=True, steps=True, idle=False):
    stimulus, plan = schedule(levels, offsets, steps, idle)
    return read(simulate(folder, header, netlist, stimulus, False, RAW), plan)


def thresholds(folder, header, netlist, levels):
    stimulus, plan = threshold_schedule(levels)
    return threshold_read(simulate(folder, header, netlist, stimulus, True, THRESHOLD_RAW), plan)


def vc_slope(values):
    """dVc/dVADJ (V/V) from the readings at the forced dv."""
    slope = np.polyfit(np.array(DV), 1e-3 * np.array(values), 1)[0]
    if not slope > 0:
        raise MeasureError(f"Vc does not rise with VADJ ({', '.join(f'{v:.2f}' for v in values)} mV)")
    return float(slope)


# command benches: the latch bench's loop figures, and VADJ's hold

LEVELS = (1.0, 1.6)


def fine_steps(readings, level, diode):
    """The fine VADJ steps (late, early) of one diode at one level, in mV."""
    fine_late, _, fine_early, _ = readings[level][diode]["steps_mv"]
    return fine_late, fine_early


def bench(folder, header, netlist, levels=LEVELS):
    """Signed Vc steps after forced late and early readings, and the sample delay."""
    readings = run(folder, header, netlist, levels, offsets=False, steps=True)
    vc = thresholds(folder, header, netlist, levels)
    late, early, coarse_late, coarse_early, samples = [], [], [], [], []
    for level in levels:
        for diode in DIODES:
            reading = readings[level][diode]
            slope = vc_slope(vc[level][diode])
            fine_late, coarse_late_mv, fine_early, coarse_early_mv = reading["steps_mv"]
            late.append(slope * fine_late)
            coarse_late.append(slope * coarse_late_mv)
            early.append(slope * fine_early)
            coarse_early.append(slope * coarse_early_mv)
            samples += reading["sample_ns"]
    return [
        ("step_late_mv", min(late)),
        ("step_early_mv", max(early)),
        ("coarse_late_mv", min(coarse_late)),
        ("coarse_early_mv", max(coarse_early)),
        ("step_max_mv", max(max(late), -min(early))),
        ("sample_ns", max(samples)),
        ("sample_ns", min(samples)),
    ]


def hold_bench(folder, header, netlist, levels=LEVELS):
    """VADJ's drift over IDLE without pulses after an early reading, in the smaller fine step of its diode."""
    readings = run(folder, header, netlist, levels, offsets=False, steps=True, idle=True)
    drifts = []
    for level in levels:
        for diode in DIODES:
            steps = fine_steps(readings, level, diode)
            drifts.append(abs(readings[level][diode]["drift_mv"]) / min(abs(step) for step in steps))
    return [("drift_steps", max(drifts))]


BENCHES = {"loop": bench, "hold": hold_bench}


def main(argv):
    name = argv[1] if len(argv) > 1 else "loop"
    if len(argv) > 2 or name not in BENCHES:
        sys.stderr.write(f"usage: python3 -m vigrect.loop [{'|'.join(BENCHES)}]\n")
        return 1
    return ngspice.report(name, lambda: BENCHES[name](os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                                      os.environ["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
