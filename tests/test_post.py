import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import PERIOD, PROBE, ROOT, RectRun, bias_gap_run, bias_run, offset_run, write_wrdata
from vigrect import post

RECT_FIGURES = ["vce_pct", "pce_pct", "reverse_pct", "t90_us", "controller_uw", "vctl_uw",
                "vpk_measured_v", "ripple_mv", "max_device_v", "pulses_per_half_cycle",
                "overshoot_mv", "lead_ns", "lead_ns", "settle_us", "first_opening_mv"]
LINE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")


def run(bench, folder, capsys):
    code = post.main(["post", bench, str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    values = {}
    for line in out.splitlines():
        match = LINE.match(line)
        assert match, line
        # a name printed twice keeps its first value here; printed() gives them all
        values.setdefault(match.group(1), float(match.group(2)))
    return values


def printed(out, name):
    return [float(line.split(" = ")[1]) for line in out.splitlines() if line.split(" = ")[0] == name]


def failed(code, out, err, reason):
    """Exit 1, nothing on stdout, one line on stderr naming the reason."""
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and err.endswith("\n")
    assert re.search(reason, err), err
    return True


# rect

def dense_reference(rect):
    """Figures of the synthetic run taken on a fine uniform grid, apart from the code under test."""
    t = np.linspace((rect.cycles - 10) * PERIOD, rect.cycles * PERIOD, 2000001)
    span = 10 * PERIOD
    vout = rect.vout(t)
    acp, acn = rect.inputs(t)
    current = rect.switch(t, "a")[1] + rect.switch(t, "b")[1]
    mean = np.trapezoid(vout, t) / span
    load_power = np.trapezoid(vout**2 / rect.rload, t) / span
    input_power = rect.vp**2 / (2 * rect.rin)
    forward = np.trapezoid(np.maximum(current, 0), t)
    reverse = -np.trapezoid(np.minimum(current, 0), t)
    start = np.linspace(0, 2e-6, 2000001)
    rise = rect.vout(start) - 0.9 * mean
    t90 = start[np.nonzero((rise[:-1] < 0) & (rise[1:] >= 0))[0][-1]]
    return {
        "vce_pct": 100 * mean / rect.vp,
        "pce_pct": 100 * load_power / input_power,
        "reverse_pct": 100 * reverse / forward,
        "t90_us": 1e6 * t90,
        "controller_uw": 1e6 * (np.trapezoid(vout * current, t) / span - load_power),
        "vctl_uw": 1e6 * rect.ictl * mean,
        "vpk_measured_v": rect.vp,
        "ripple_mv": 1e3 * (vout.max() - vout.min()),
        "max_device_v": rect.vp,
        "pulses_per_half_cycle": 1,
        "overshoot_mv": 1e3 * np.max(np.maximum(acp, acn) - vout),
        "lead_ns": -1e9 * rect.late,
        "settle_us": 0.0,
        "first_opening_mv": first_openings_mv(rect),
    }


def first_openings_mv(rect, count=40):
    """Largest IN - VOUT over 15 ns after each of the first switch-offs after READY, on a fine grid."""
    rises = sorted((k * PERIOD + (0.0 if side == "a" else PERIOD / 2) + rect.rise[side], side)
                   for k in range(rect.cycles) for side in "ab")
    rises = [(when, side) for when, side in rises if when >= rect.ready][:count]
    largest = -np.inf
    for when, side in rises:
        t = np.linspace(when, when + 15e-9, 3001)
        vin = rect.inputs(t)[0 if side == "a" else 1]
        largest = max(largest, np.max(vin - rect.vout(t)))
    return 1e3 * largest


def test_rect_figures(tmp_path, capsys, rect_run):
    rect_run.write(tmp_path)
    code, out, err = run("rect", tmp_path, capsys)
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == RECT_FIGURES
    values = figures(out)
    expected = dense_reference(rect_run)
    # the reverse current lasts a few samples of the 600 per cycle, hence its looser match
    tolerance = {"vce_pct": 1e-3, "pce_pct": 1e-3, "reverse_pct": 3e-2, "t90_us": 1e-3,
                 "controller_uw": 1e-3, "vctl_uw": 1e-5, "vpk_measured_v": 1e-4, "ripple_mv": 1e-3,
                 "max_device_v": 1e-4, "overshoot_mv": 1e-3, "lead_ns": 0.1,
                 "first_opening_mv": 1e-3}
    for name in RECT_FIGURES:
        assert values[name] == pytest.approx(expected[name], rel=tolerance.get(name, 0), abs=1e-9), name
    assert values["pulses_per_half_cycle"] == 1


def test_rect_reads_the_direction_from_the_voltage(tmp_path, capsys):
    # both probes read the same sign whichever way the current flows
    rect = RectRun(late=1e-9)

    def flip(vectors):
        vectors[PROBE.format("xada")] = -vectors[PROBE.format("xada")]
        vectors[PROBE.format("xadb")] = -vectors[PROBE.format("xadb")]

    rect.write(tmp_path, change=flip)
    code, out, err = run("rect", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    expected = dense_reference(rect)
    assert values["reverse_pct"] == pytest.approx(expected["reverse_pct"], rel=3e-2)
    assert values["reverse_pct"] > 0.5
    assert values["lead_ns"] == pytest.approx(-1.0, abs=0.05)


FINGERS = ("x0", "x5", "x12")


def split_into_fingers(vectors):
    """The switch as an extraction gives it: three renumbered devices, one drawn the other way round."""
    for side in ("xada", "xadb"):
        whole = vectors.pop(PROBE.format(side))
        for index, finger in enumerate(FINGERS):
            sign = -1 if index == 1 else 1
            vectors[f"i(@m.xdut.{side}.{finger}.msky130_fd_pr__pfet_01v8_lvt[id])"] = sign * whole / 3


def test_rect_sums_the_switch_fingers_of_an_extraction(tmp_path, capsys):
    rect = RectRun(late=0.5e-9)
    (tmp_path / "whole").mkdir()
    (tmp_path / "fingers").mkdir()
    rect.write(tmp_path / "whole")
    rect.write(tmp_path / "fingers", change=split_into_fingers, case="rect_extracted")
    code, out, err = run("rect", tmp_path / "whole", capsys)
    assert code == 0, err
    whole = figures(out)
    code, out, err = run("rect", tmp_path / "fingers", capsys)
    assert code == 0, err
    fingers = figures(out)
    for name in RECT_FIGURES:
        assert fingers[name] == pytest.approx(whole[name], rel=1e-9, abs=1e-9), name


def test_rect_fails_without_a_switch_device(tmp_path, capsys, rect_run):
    rect_run.write(tmp_path, case="rect_noswitch")
    assert failed(*run("rect", tmp_path, capsys), "no switch device between acp and vout")


@pytest.mark.parametrize("late_a, late_b", [(0.3e-9, 1e-9), (1e-9, 0.3e-9)])
def test_rect_lead_is_the_later_switch(tmp_path, capsys, late_a, late_b):
    RectRun(late=late_a, late_b=late_b).write(tmp_path)
    code, out, err = run("rect", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["lead_ns"] == pytest.approx(-1.0, abs=0.05)
    # the second lead_ns is the earlier switch, so a window row sees both ends
    assert printed(out, "lead_ns")[1] == pytest.approx(-0.3, abs=0.05)


@pytest.mark.parametrize("node, peak", [("v(acp)", 0.25), ("v(acn)", 0.75)])
def test_rect_overshoot_of_either_input(tmp_path, capsys, rect_run, node, peak):
    # one input rises 50 mV higher at one of its peaks in the window
    def bump(vectors):
        t = vectors["time"] - (rect_run.cycles - 5 + peak) * PERIOD
        vectors[node] = vectors[node] + 0.05 * np.exp(-(t / 1e-9) ** 2)

    rect_run.write(tmp_path, change=bump)
    code, out, err = run("rect", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["overshoot_mv"] == pytest.approx(350.0, abs=1.0)


@pytest.mark.parametrize("drop", ["i(vctlj)", "i(vload)", "v(vctl)", "v(xdut.xadb.gate)",
                                  PROBE.format("xada"), PROBE.format("xadb")])
def test_rect_missing_vector(tmp_path, capsys, rect_run, drop):
    rect_run.write(tmp_path, drop=[drop])
    assert failed(*run("rect", tmp_path, capsys), "no vector")


def test_rect_device_node_missing_from_the_raw_file(tmp_path, capsys, rect_run):
    rect_run.write(tmp_path, drop=["v(xdut.wella)"])
    assert failed(*run("rect", tmp_path, capsys), r"no vector xdut\.wella")


def test_rect_missing_files(tmp_path, capsys, rect_run):
    assert failed(*run("rect", tmp_path, capsys), "rect.raw")
    rect_run.write(tmp_path)
    os.remove(tmp_path / "cells.spice")
    assert failed(*run("rect", tmp_path, capsys), "cells.spice")
    os.remove(tmp_path / "run.sp")
    assert failed(*run("rect", tmp_path, capsys), "run.sp")


def test_rect_nan(tmp_path, capsys, rect_run):
    def spoil(vectors):
        vectors["v(vout)"][-500] = np.nan

    rect_run.write(tmp_path, change=spoil)
    assert failed(*run("rect", tmp_path, capsys), "NaN")


def test_rect_not_steady(tmp_path, capsys):
    # settling with 1 us: the last ten cycles still sit several percent above the ten before
    RectRun(tau=1e-6).write(tmp_path)
    assert failed(*run("rect", tmp_path, capsys), "not steady")


def test_rect_garbled_raw(tmp_path, capsys, rect_run):
    rect_run.write(tmp_path)
    path = tmp_path / "rect.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    assert failed(*run("rect", tmp_path, capsys), "cut short")


def test_rect_missed_pulse_is_reported(tmp_path, capsys, rect_run):
    def skip(vectors):
        t = vectors["time"]
        gone = (t > (rect_run.cycles - 7) * PERIOD) & (t < (rect_run.cycles - 6.5) * PERIOD)
        vectors["v(xdut.xada.gate)"] = np.where(gone, vectors["v(vctl)"], vectors["v(xdut.xada.gate)"])
        vectors[PROBE.format("xada")] = np.where(gone, 0.0, vectors[PROBE.format("xada")])

    rect_run.write(tmp_path, change=skip)
    code, out, err = run("rect", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["pulses_per_half_cycle"] == 0


# offset

OFFSET_NAMES = ["time", "v(in)", "v(vout)", "v(vctl)", "v(cmp)", "v(ofs)", "v(gate)"]


def write_offset(folder, level, run_columns):
    t, vin, vout, cmp, vctl, ofs, gate = run_columns
    write_wrdata(folder / f"offset_{level}.dat", OFFSET_NAMES, [t, vin, vout, vctl, cmp, ofs, gate])


@pytest.mark.parametrize("first, second", [("1v0", "1v6"), ("1v6", "1v0")])
def test_offset_figures(tmp_path, capsys, first, second):
    write_offset(tmp_path, first, offset_run(5e-3, 50e-3))
    write_offset(tmp_path, second, offset_run(-7e-3, 35e-3, vout=1.6))
    code, out, err = run("offset", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["offset_mv", "offset_reset_mv", "vc_mv"]
    assert values["offset_mv"] == pytest.approx(-6.95, abs=2e-3)
    assert values["offset_reset_mv"] == pytest.approx(50.15, abs=2e-3)
    assert values["vc_mv"] == pytest.approx(50.15 - 5.05, abs=2e-3)


def test_offset_30_mv_fault_reads_30_mv(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(30e-3, 80e-3))
    write_offset(tmp_path, "1v6", offset_run(29e-3, 70e-3, vout=1.6))
    code, out, err = run("offset", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["offset_mv"] == pytest.approx(30.05, abs=2e-3)


def test_offset_set_figure_survives_a_failed_reset(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(5e-3, None))
    write_offset(tmp_path, "1v6", offset_run(4e-3, 40e-3, vout=1.6))
    code, out, err = run("offset", tmp_path, capsys)
    assert code == 0
    assert list(figures(out)) == ["offset_mv"]
    assert figures(out)["offset_mv"] == pytest.approx(5.05, abs=2e-3)
    assert "offset_reset_mv" in err and "step of IN" in err


def test_offset_reset_survives_a_comparator_that_never_sets(tmp_path, capsys):
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    write_offset(tmp_path, "1v0", (t, vin, vout, 0 * cmp, vctl, ofs, gate))
    write_offset(tmp_path, "1v6", offset_run(5e-3, 50e-3, vout=1.6))
    code, out, err = run("offset", tmp_path, capsys)
    assert code == 0
    assert list(figures(out)) == ["offset_reset_mv"]
    assert "never crosses" in err


def test_offset_partial_dip_of_out(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(5e-3, 50e-3, dip=0.2))
    write_offset(tmp_path, "1v6", offset_run(5e-3, 45e-3, vout=1.6, dip=0.2))
    code, out, err = run("offset", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["offset_reset_mv"] == pytest.approx(50.15, abs=2e-3)


def test_offset_clamped_input_fails(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(5e-3, 50e-3))
    write_offset(tmp_path, "1v6", offset_run(5e-3, 50e-3, vout=1.6, clamp=0.2e-3))
    assert failed(*run("offset", tmp_path, capsys), "clamped")


def test_offset_missing_level_or_column(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(5e-3, 50e-3))
    assert failed(*run("offset", tmp_path, capsys), "offset_1v6.dat")
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    write_wrdata(tmp_path / "offset_1v6.dat", OFFSET_NAMES[:6], [t, vin, vout, vctl, cmp, ofs])
    assert failed(*run("offset", tmp_path, capsys), "no vector gate")


def test_offset_garbled_line(tmp_path, capsys):
    write_offset(tmp_path, "1v0", offset_run(5e-3, 50e-3))
    write_offset(tmp_path, "1v6", offset_run(5e-3, 50e-3))
    path = tmp_path / "offset_1v6.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:40]
    path.write_text("\n".join(lines) + "\n")
    assert failed(*run("offset", tmp_path, capsys), "fields")


# bias_start

BIAS_NAMES = ["time", "v(vctl)", "i(viref)", "v(ready)"]


def write_bias(folder, label, columns):
    write_wrdata(folder / f"bias_start_{label}.dat", BIAS_NAMES, columns)


def write_gap(folder, **kwargs):
    write_bias(folder, "gap", bias_gap_run(**kwargs))


@pytest.mark.parametrize("slow", ["1us", "100us"])
def test_bias_start_figures(tmp_path, capsys, slow):
    # one ramp starts 0.5 us after its end and settles at 5 uA, the other 0.2 us and 6.5 uA
    for label, ramp_end in (("1us", 1e-6), ("100us", 100e-6)):
        if label == slow:
            write_bias(tmp_path, label, bias_run(ramp_end))
        else:
            write_bias(tmp_path, label, bias_run(ramp_end, delay=0.2e-6, final=6.5e-6))
    write_gap(tmp_path)
    code, out, err = run("bias_start", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["t_start_us", "iref_ua", "ready_v", "ready_iref_ua"]
    assert values["t_start_us"] == pytest.approx(0.5 + 0.2 * math.log(10), rel=2e-3)
    assert values["iref_ua"] == pytest.approx(6.5, rel=1e-4)
    assert values["ready_v"] == pytest.approx(0.79)


def test_bias_start_slow_return_after_the_collapse_is_the_worst_start(tmp_path, capsys):
    write_bias(tmp_path, "1us", bias_run(1e-6))
    write_bias(tmp_path, "100us", bias_run(100e-6))
    write_gap(tmp_path, start_delay=3e-6, ready_delay=3.2e-6)
    code, out, err = run("bias_start", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["t_start_us"] == pytest.approx(3.0 + 0.1 * math.log(10), rel=2e-3)


@pytest.mark.parametrize("early", ["1us", "gap"])
def test_bias_start_ready_current_is_the_lower_step(tmp_path, capsys, early):
    # each step's current starts 0.2 us after the supply is up and rises to 4 uA with 0.1 us;
    # READY rises with 1.0 uA on one step and 3.93 uA on the other. The 100 us ramp, whose
    # READY rises with no current at all here, does not count.
    lead = {True: 0.1e-6 * math.log(4 / 3), False: 0.4e-6}
    t, vctl, iref, _ = bias_run(1e-6, delay=0.2e-6, tau=0.1e-6, final=4e-6)
    ready = np.where(t > 1.2e-6 + lead[early == "1us"], vctl, 0.0)
    write_bias(tmp_path, "1us", (t, vctl, iref, ready))
    write_bias(tmp_path, "100us", bias_run(100e-6))
    write_gap(tmp_path, ready_delay=0.2e-6 + lead[early == "gap"])
    code, out, err = run("bias_start", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["ready_iref_ua"] == pytest.approx(1.0, rel=1e-2)


def test_bias_start_reference_never_starts_prints_failing_figures(tmp_path, capsys):
    write_bias(tmp_path, "1us", bias_run(1e-6))
    t, vctl, iref, ready = bias_run(100e-6, final=0.0, leak=2e-9)
    write_bias(tmp_path, "100us", (t, vctl, iref, 0 * ready))
    write_gap(tmp_path)
    code, out, err = run("bias_start", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert values["t_start_us"] == pytest.approx(10.0, rel=1e-3)
    assert values["iref_ua"] == pytest.approx(2e-3, rel=1e-3)
    assert values["ready_v"] == 0.0


@pytest.mark.parametrize("missing", ["100us", "gap"])
def test_bias_start_missing_file(tmp_path, capsys, missing):
    write_bias(tmp_path, "1us", bias_run(1e-6))
    if missing != "100us":
        write_bias(tmp_path, "100us", bias_run(100e-6))
    if missing != "gap":
        write_gap(tmp_path)
    assert failed(*run("bias_start", tmp_path, capsys), f"bias_start_{missing}.dat")


# command line

def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch, rect_run):
    rect_run.write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "rect"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == len(RECT_FIGURES)


def test_usage_errors(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "rect"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert post.main(["post", "nobench", "."]) == 1
    assert "usage" in capsys.readouterr().err


def test_module_run_from_the_project_root(tmp_path, rect_run):
    rect_run.write(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "vigrect.post", "rect"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert all(LINE.match(line) for line in result.stdout.splitlines())
    assert len(result.stdout.splitlines()) == len(RECT_FIGURES)

    os.remove(tmp_path / "rect.raw")
    result = subprocess.run([sys.executable, "-m", "vigrect.post", "rect", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1


# handback

HANDBACK_NAMES = ["time", "v(vctl)", "v(xdut.lowb)", "v(ready)"]


def handback_waves(level=0.85, timer=2.5e-6, back=0.5e-6):
    """VCTL falling at 10 mV/us from 3 us; LOWB low below level; READY low for back, timer after the crossing."""
    t = np.linspace(0, 73e-6, 73001)
    vctl = np.where(t < 3e-6, 1.1, 1.1 - 1e4 * (t - 3e-6))
    lowb = np.where(vctl < level, 0.0, vctl)
    fall = 3e-6 + (1.1 - level) / 1e4 + timer
    ready = np.where((t > fall) & (t < fall + back), 0.0, vctl)
    return t, vctl, lowb, ready


def test_handback_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "handback.dat", HANDBACK_NAMES, handback_waves())
    code, out, err = run("handback", tmp_path, capsys)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["level_v", "timer_us", "handback_us", "held_to_v"]
    assert values["level_v"] == pytest.approx(0.85, abs=1e-4)
    assert values["timer_us"] == pytest.approx(2.5, abs=2e-3)
    assert values["handback_us"] == pytest.approx(0.5, abs=2e-3)
    assert values["held_to_v"] == pytest.approx(0.4, abs=1e-4)


def test_handback_that_never_hands_back_prints_nothing(tmp_path, capsys):
    t, vctl, lowb, _ = handback_waves()
    write_wrdata(tmp_path / "handback.dat", HANDBACK_NAMES, (t, vctl, lowb, vctl))
    assert failed(*run("handback", tmp_path, capsys), "READY never falls")


def test_handback_missing_file(tmp_path, capsys):
    assert failed(*run("handback", tmp_path, capsys), "handback.dat")


def test_handback_deck_writes_what_the_post_reads():
    deck = open(os.path.join(ROOT, "benches", "handback.sp")).read()
    line = [ln for ln in deck.splitlines() if ln.startswith("wrdata handback.dat")][0]
    assert line.split()[2:] == HANDBACK_NAMES[1:]
