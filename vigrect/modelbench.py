"""Command benches of the model: model (against the transistors) and model_offsets (20 offset samples)."""

import dataclasses
import fcntl
import os
import pickle
import re
import sys

import numpy as np

from vigrect import controller, devices, jitter, loop, measure, model, ngspice, sibling
from vigrect.raw import read_raw
from vigrect.rectbench import TRAN, deck

# In a signoff run the transistor figure is the PCE of the rect run at the same point, which
# starts from zero output. Run alone, the bench makes its own transistor run: it starts with
# the output 10% above the model's level and is extended until the steady-state check holds.
# The tank starts empty and its build-up takes back about 12% of the output. Charged to the
# model's level itself, ss_cold at 1.2 V sagged into a stalled state at 0.67 V (PCE 37%) that
# the start from zero never reaches. A run that is not steady at 3 us is run once more to 5 us
# and judged at 4 and 5 us on that one run, cut at each stop, rather than run again from zero.
PRECHARGED_RUNS = ((3e-6,), (4e-6, 5e-6))
PRECHARGE = 1.1
PRECHARGED_SAVES = ".save v(acp) v(acn) v(vout) i(vacp) i(vload)"

# VCTL levels of the block runs around the expected output, as shares of the peak. A
# mismatch sample reads one level only, near its output, to keep 20 samples within budget.
LEVELS = (0.78, 0.92)
SAMPLE_LEVEL = 0.86


def levels_for(vpk, shares=LEVELS):
    return [round(share * vpk, 3) for share in shares]


def parameters(folder, header, netlist, levels):
    """The model's parameters from block runs at this corner and sample."""
    built = build(devices.run(folder, header, netlist), controller.run(folder, header, netlist, levels))
    built.loops = loops(loop.run(folder, header, netlist, levels),
                        loop.thresholds(folder, header, netlist, levels))
    return built


def loops(readings, thresholds):
    """Each side's adaptive loop from its forced readings and its Vc against VADJ.

    The loop's state is VADJ - IB, which the capacitor across IB holds. The pump shares
    charge from VCTL and into ground, so only the rails bound it.
    """
    levels = sorted(readings)
    found = []
    for diode in controller.DIODES:
        per_level = [readings[level][diode] for level in levels]
        fine_up, coarse_up, fine_down, coarse_down = 1e-3 * np.mean([r["steps_mv"] for r in per_level], axis=0)
        fine_down, coarse_down = -fine_down, -coarse_down
        # the first level's first pulse follows the preset; later levels start where it left off
        start = float(per_level[0]["start_v"])
        found.append(model.Loop(
            levels=levels,
            reset_slope=[loop.vc_slope(thresholds[level][diode]) for level in levels],
            sample_delay=[1e-9 * float(np.mean(r["sample_ns"])) for r in per_level],
            start=start, low=-max(levels), high=max(levels),
            fine=(fine_up, fine_down), coarse=(coarse_up, coarse_down),
            offset=1e-3 * float(np.mean([r["offset_mv"] for r in per_level]))))
    return tuple(found)


def build(device_tables, readings):
    levels = sorted(readings)
    diodes = []
    for side in ("a", "b"):
        per_level = [readings[level][side] for level in levels]
        diodes.append(model.Controller(
            levels=levels,
            set=[1e-3 * r["offset_set_mv"] for r in per_level],
            reset=[1e-3 * r["offset_reset_mv"] for r in per_level],
            on_slopes=[sorted(r["on_mv"]) for r in per_level],
            on=[[1e-3 * r["on_mv"][s] for s in sorted(r["on_mv"])] for r in per_level],
            off_slopes=[sorted(r["off_mv"]) for r in per_level],
            off=[[1e-3 * r["off_mv"][s] for s in sorted(r["off_mv"])] for r in per_level],
            blanking=[1e-9 * r["blanking_ns"] for r in per_level]))
    level = device_tables["level"]
    return model.Parameters(
        switch=model.Table(level, device_tables["switch_ohm"]),
        nmos=model.Table(level, device_tables["nmos_ohm"]),
        leakage=model.Table(level, device_tables["leakage_a"]),
        static=model.Table(levels, [1e-6 * readings[v]["static_ua"] for v in levels]),
        # a pulse's charge swings with the supply, so the table runs through zero
        pulse_charge=model.Table([0.0] + levels, [0.0] + [1e-12 * readings[v]["pulse_charge_pc"] for v in levels]),
        controllers=tuple(diodes))


# model_offsets: the point's nominal parameters, made once in a signoff run and shared by its
# samples, which read only what mismatch moves (design review: CI after the model)

MISMATCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.I | re.M)
SAMPLE = re.compile(r"_sample_\d+$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.I)


def mismatch_switch(header):
    """True for a mismatch sample: the header's MC_MM_SWITCH, which signoff sets to 1 there."""
    found = MISMATCH.findall(open(header).read())
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise RuntimeError(f"{header} does not set MC_MM_SWITCH once to 0 or 1")
    return found[0] == "1"


def nominal_header(text):
    """A run's header with mismatch switched off, and without the lines that tell its samples apart:
    the comments and the seed, which nothing draws on without mismatch."""
    text = MISMATCH.sub(".param MC_MM_SWITCH=0", text)
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.lstrip().startswith("*") and not SEED.match(line))


def nominal_parameters(folder, header, netlist, levels):
    """The parameters without mismatch at this run's corner and peak.

    The first run of the point to take the lock makes them from block runs, with the header's
    mismatch switched off, in a folder beside the runs; the others wait and read them. A
    folder left by another circuit or other models is made again.
    """
    point = SAMPLE.sub("", os.path.basename(os.path.abspath(folder)))
    shared = os.path.join(os.path.dirname(os.path.abspath(folder)), f"nominal_{point}")
    os.makedirs(shared, exist_ok=True)
    text = nominal_header(open(header).read())
    key = [text, open(netlist).read(), levels]
    path = os.path.join(shared, "parameters.pickle")
    with open(os.path.join(shared, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path, "rb") as stream:
                kept = pickle.load(stream)
            if kept["key"] == key:
                if kept["error"]:
                    raise RuntimeError(f"nominal parameters in {shared}: {kept['error']}")
                return kept["parameters"]
        models = os.path.join(shared, "header.spice")
        with open(models, "w") as stream:
            stream.write(text)
        made, error = None, ""
        try:
            made = parameters(shared, models, netlist, levels)
        except (OSError, RuntimeError, ValueError) as failure:
            error = " ".join(str(failure).split()) or type(failure).__name__
        with open(path + ".part", "wb") as stream:
            pickle.dump({"key": key, "parameters": made, "error": error}, stream)
        os.replace(path + ".part", path)
    if error:
        raise RuntimeError(f"nominal parameters in {shared}: {error}")
    return made


def carried(nominal, readings):
    """The nominal parameters carrying a sample's thresholds and reader offsets.

    Each comparator's set and reset thresholds are the sample's, and its switching
    thresholds move with them, so that its delays stay the nominal ones; each reader's
    offset is the sample's.
    """
    sides = []
    for control, diode in zip(nominal.controllers, controller.DIODES):
        moved_set = 1e-3 * readings[diode]["offset_set_mv"] - control.set
        moved_reset = 1e-3 * readings[diode]["offset_reset_mv"] - control.reset
        sides.append(dataclasses.replace(control, set=control.set + moved_set, reset=control.reset + moved_reset,
                                         on=control.on + moved_set[:, None], off=control.off + moved_reset[:, None]))
    loops = tuple(dataclasses.replace(side, offset=1e-3 * readings[diode]["offset_mv"])
                  for side, diode in zip(nominal.loops, controller.DIODES))
    return dataclasses.replace(nominal, controllers=tuple(sides), loops=loops)


# transistor run from a precharged output

def precharged_text(header, netlist, vout, stop):
    """The rect deck with the output charged to vout, or from zero with vout None.

    C2 cannot be charged as well: the operating point shorts it through the coil, which then
    starts with 0.18 A."""
    text = deck(header, netlist)
    if TRAN not in text:
        raise RuntimeError(f"the rect deck has no '{TRAN}' line")
    text = text.replace(TRAN, f"tran 0.1n {stop} ").replace("{saves}", PRECHARGED_SAVES)
    if vout is not None:
        text = text.replace("Vigrect whole rectifier, EMF stepped on from zero output",
                            "Vigrect whole rectifier, EMF stepped on with the output precharged", 1)
    if vout is None:
        return text
    return text.replace("\n.control\n", f"\n.ic v(vout)={vout:.4f} v(vctl)={vout:.4f}\n.control\n", 1)


def transistor_pce(folder, header, netlist, vout):
    """PCE of the whole rectifier on transistors, read at the first stop where its output is steady."""
    for stops in PRECHARGED_RUNS:
        text = precharged_text(header, netlist, PRECHARGE * vout, f"{1e6 * stops[-1]:g}u")
        waves = read_raw(ngspice.run(folder, "precharged.sp", text, "rect.raw"))
        for stop in stops:
            # the run cut at this stop, with a little room for the last time point's rounding
            kept = waves["time"] <= stop * (1 + 1e-6)
            t = waves["time"][kept]
            try:
                measure.steady_output(t, waves["vout"][kept])
            except measure.MeasureError:
                continue
            start, stop_time = measure.window(t)
            load_power = measure.power(t, waves["vout"][kept], waves["i(vload)"][kept], start, stop_time)
            input_power = measure.power(t, (waves["acp"] - waves["acn"])[kept], waves["i(vacp)"][kept],
                                        start, stop_time)
            return measure.pce_pct(load_power, input_power), stop
    raise measure.MeasureError(f"transistor output not steady after {1e6 * PRECHARGED_RUNS[-1][-1]:g} us")


def rect_pce(folder):
    """PCE of the rect run at this point of this signoff run, or None where there is none."""
    other = sibling.rect_folder(folder)
    if other is None:
        sys.stderr.write("model: no rect run of the same circuit at this point; simulating the rectifier here\n")
        return None
    done = sibling.wait(other)
    values = dict(done["figures"])
    if "pce_pct" not in values:
        raise RuntimeError(f"the rect run in {other} gave no PCE: {done['error'] or 'no figures'}")
    sys.stderr.write(f"model: transistor PCE from the rect run in {other}\n")
    return values["pce_pct"]


# benches

def environment():
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VPK"]))


def model_bench():
    folder, header, netlist, vpk = environment()
    source = model.fixture()
    params = parameters(folder, header, netlist, levels_for(vpk))
    result = model.simulate(params, source, model.emf_for(vpk), 0.85 * vpk)
    pce_model = result.figures["pce_pct"]
    vout = result.figures["vout_v"]
    noise_uv = jitter.input_noise_uv(folder, header, netlist, vout)
    slope = 1e6 * result.figures["reset_slope_mv_per_ns"]
    pce_transistor = rect_pce(folder)
    if pce_transistor is None:
        pce_transistor, _ = transistor_pce(folder, header, netlist, vout)
    return [
        ("pce_error_pp", abs(pce_model - pce_transistor)),
        ("pce_model_pct", pce_model),
        ("pce_transistor_pct", pce_transistor),
        ("jitter_ps_estimate", jitter.jitter_ps(noise_uv, slope)),
        ("vce_model_pct", result.figures["vce_pct"]),
        ("reverse_model_pct", result.figures["reverse_pct"]),
    ]


def model_offsets_bench():
    folder, header, netlist, vpk = environment()
    source = model.fixture()
    levels = levels_for(vpk, (SAMPLE_LEVEL,))
    # a sample reads its own offsets first, while the point's first run makes the nominal parameters
    sample = mismatch_switch(header)
    readings = loop.mismatch_run(folder, header, netlist, levels[0]) if sample else None
    params = nominal_parameters(folder, header, netlist, levels)
    if sample:
        params = carried(params, readings)
    result = model.simulate(params, source, model.emf_for(vpk), 0.85 * vpk)
    # both readers' offsets of this sample, printed under one name for the row's two bounds
    offsets = [1e3 * side.offset for side in params.loops]
    return [
        ("pce_pct", result.figures["pce_pct"]),
        ("reverse_pct", result.figures["reverse_pct"]),
        ("vce_pct", result.figures["vce_pct"]),
        ("reader_offset_mv", max(offsets)),
        ("reader_offset_mv", min(offsets)),
    ]


BENCHES = {"model": model_bench, "model_offsets": model_offsets_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m vigrect.modelbench {{{','.join(BENCHES)}}}\n")
        return 1
    return ngspice.report(argv[1], BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
