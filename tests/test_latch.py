import os
import re

import numpy as np
import pytest

from conftest import CASES, uneven_time, write_wrdata
from vigrect import measure, post
from vigrect.measure import MeasureError

NS = 1e-9
STOP = 580 * NS
ARMED = (400 * NS, 500 * NS)
NAMES = ["time", "time", "v(in)", "v(inx)", "v(vout)", "v(vctl)", "v(ready)", "cmp", "ofs", "gate"]
FIGURES = ["pulses_per_half_cycle", "pulses_per_half_cycle", "startup_pulses", "blanking_ns",
           "blanking_ns", "set_to_gate_ns", "reset_to_gate_ns"]
LINE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")


# synthetic latch bench

def bench_input(level):
    """IN of benches/latch.sp at VOUT = level: four excursions, the last three with the second rise."""
    times = [0.0]
    values = [-0.1]
    steps = [(0, -0.1), (2, level - 0.25), (6.44, level + 0.15), (26.44, level - 0.03)]
    for start in (202, 300, 400, 500):
        if start == 202:
            tail = [(38, level - 0.03), (40, -0.1)]
        else:
            tail = [(27.88, level + 0.1), (35.88, level + 0.028), (37.88, -0.1)]
        for offset, value in steps + tail:
            times.append(start + offset)
            values.append(value)
    return np.array(times) * NS, np.array(values)


def square(t, intervals, width=0.2 * NS):
    """1 inside each (start, stop) and 0 outside, with linear edges centred on the bounds."""
    y = np.zeros_like(t)
    for start, stop in intervals:
        y += np.clip((t - start) / width + 0.5, 0, 1) - np.clip((t - stop) / width + 0.5, 0, 1)
    return y


class Pulse:
    """One armed half cycle: set, blanking and reset delays in ns, as the circuit should give them."""

    def __init__(self, set_ns=0.8, blanking_ns=2.5, reset_ns=2.0):
        self.set_ns, self.blanking_ns, self.reset_ns = set_ns, blanking_ns, reset_ns


class LatchRun:
    """Columns of the latch bench with known edges, all in ns from each excursion's start.

    OUT rises 6.3 ns into an excursion, falls at 21 ns (the reset threshold), and rises
    and falls again on the second rise (29.5 and 36.5 ns). GATE follows INX during
    start-up with a 3 ns lag. pulses holds a Pulse or None for each armed half cycle;
    extra adds GATE low intervals (s), and ofs=False keeps OFS low throughout.
    """

    def __init__(self, level=1.0, pulses=(Pulse(), Pulse()), extra=(), ofs=True, seed=1):
        self.level = level
        self.t = uneven_time(STOP, 11601, seed)
        t = self.t
        self.vin = np.interp(t, *bench_input(level))
        inx_low = [(200.5, 230.5), (397.5, 450.5), (497.5, 550.5)]
        self.inx = level * (1 - square(t, [(a * NS, b * NS) for a, b in inx_low], 1 * NS))
        self.ready = level * square(t, [(309.5 * NS, 2 * STOP)], 1 * NS)
        self.vctl = np.full_like(t, level)

        out_high = [(306.3, 324), (329.5, 336.5)]
        gate_low = [(203.5 * NS, 233.5 * NS)] + list(extra)
        ofs_high = []
        for start, pulse in zip(ARMED, pulses):
            out_high += [(start / NS + 6.3, start / NS + 21), (start / NS + 29.5, start / NS + 36.5)]
            if pulse is None:
                continue
            fall = start + (6.3 + pulse.set_ns) * NS
            rise = start + (21 + pulse.reset_ns) * NS
            gate_low.append((fall, rise))
            ofs_high.append((fall + pulse.blanking_ns * NS, rise - 0.5 * NS))
        self.out = level * square(t, [(a * NS, b * NS) for a, b in out_high])
        self.gate = level * (1 - square(t, gate_low))
        self.ofs = level * square(t, ofs_high) if ofs else np.zeros_like(t)

    def columns(self):
        return self.t, self.vin, self.inx, self.ready, self.out, self.ofs, self.gate, self.vctl

    def write(self, folder, name):
        columns = [self.t, self.t, self.vin, self.inx, self.vctl, self.vctl, self.ready,
                   self.out, self.ofs, self.gate]
        write_wrdata(os.path.join(folder, f"latch_{name}.dat"), NAMES, columns)


def window_start(level, start):
    """Where IN rises through level / 2 on the fast edge of an excursion."""
    return start + 2 * NS * (0.5 * level + 0.1) / (level - 0.15)


# measure

def test_half_cycles_begin_where_in_rises_after_ready():
    run = LatchRun()
    halves = measure.latch_half_cycles(run.t, run.vin, run.ready, run.vctl)
    first, second = window_start(1.0, ARMED[0]), window_start(1.0, ARMED[1])
    assert halves == [pytest.approx((first, second), abs=1e-13), pytest.approx((second, STOP), abs=1e-13)]


def test_known_delays_of_each_half_cycle():
    run = LatchRun(pulses=(Pulse(0.7, 2.6, 1.9), Pulse(1.2, 1.8, 2.4)))
    early, halves = measure.latch_sequence(*run.columns())
    assert early == 0
    (count_a, set_a, blank_a, reset_a), (count_b, set_b, blank_b, reset_b) = halves
    assert (count_a, count_b) == (1, 1)
    assert set_a == pytest.approx(0.7, abs=1e-6)
    assert blank_a == pytest.approx([2.6], abs=1e-6)
    assert reset_a == pytest.approx([1.9], abs=1e-6)
    assert set_b == pytest.approx(1.2, abs=1e-6)
    assert blank_b == pytest.approx([1.8], abs=1e-6)
    assert reset_b == pytest.approx([2.4], abs=1e-6)


def test_second_pulse_on_the_second_rise_counts_two():
    extra = [(ARMED[0] + 30.5 * NS, ARMED[0] + 38 * NS)]
    early, halves = measure.latch_sequence(*LatchRun(extra=extra).columns())
    assert [half[0] for half in halves] == [2, 1]
    assert len(halves[0][2]) == 2 and len(halves[0][3]) == 2


def test_missing_pulse_reads_zero_and_the_whole_half_cycle():
    run = LatchRun(pulses=(Pulse(), None))
    _, halves = measure.latch_sequence(*run.columns())
    count, set_ns, blankings, resets = halves[1]
    begin = window_start(1.0, ARMED[1])
    assert count == 0
    assert set_ns == pytest.approx((STOP - ARMED[1]) / NS - 6.3, abs=1e-6)
    assert blankings == resets == [pytest.approx((STOP - begin) / NS, abs=1e-6)]


def test_pulse_on_the_second_rise_only_reads_a_late_set():
    extra = [(ARMED[0] + 30.3 * NS, ARMED[0] + 38 * NS)]
    _, halves = measure.latch_sequence(*LatchRun(pulses=(None, Pulse()), extra=extra).columns())
    count, set_ns, _, _ = halves[0]
    assert count == 1
    assert set_ns == pytest.approx(24.0, abs=1e-6)


def test_reset_that_ignores_out_reads_from_the_out_fall():
    # the latch holds on until IN drops below VCTL/2, 16 ns after OUT fell with OFS up
    run = LatchRun(pulses=(Pulse(reset_ns=16.0), Pulse()))
    _, halves = measure.latch_sequence(*run.columns())
    assert halves[0][3] == [pytest.approx(16.0, abs=1e-6)]


def test_reset_before_out_falls_reads_the_pulse_width():
    run = LatchRun(pulses=(Pulse(reset_ns=-5.0), Pulse()))
    _, halves = measure.latch_sequence(*run.columns())
    assert halves[0][3] == [pytest.approx(21 - 5.0 - 6.3 - 0.8, abs=1e-6)]


def test_missing_ofs_reads_blanking_to_the_end_of_the_half_cycle():
    run = LatchRun(ofs=False)
    _, halves = measure.latch_sequence(*run.columns())
    fall = ARMED[0] + 7.1 * NS
    end = window_start(1.0, ARMED[1])
    assert halves[0][2] == [pytest.approx((end - fall) / NS, abs=1e-6)]
    assert halves[0][3] == [pytest.approx(21 + 2.0 - 7.1, abs=1e-6)]


@pytest.mark.parametrize("interval", [(303.0, 305.0), (310.5, 322.0), (330.5, 336.0)])
def test_driver_pulse_before_the_first_armed_half_cycle(interval):
    # READY low with INX high, READY rising with OUT high, and the second rise once READY is up
    run = LatchRun(extra=[(interval[0] * NS, interval[1] * NS)])
    early, _ = measure.latch_sequence(*run.columns())
    assert early == 1


def test_gate_following_inx_is_no_pulse():
    run = LatchRun(extra=[(360 * NS, 370 * NS)])
    run.inx = np.where((run.t > 355 * NS) & (run.t < 375 * NS), 0.0, run.inx)
    early, _ = measure.latch_sequence(*run.columns())
    assert early == 1

    # with READY low, the same fall is the start-up device at work
    run.ready = np.where(run.t < 380 * NS, 0.0, run.ready)
    early, _ = measure.latch_sequence(*run.columns())
    assert early == 0


def test_bench_without_ready_or_half_cycle_fails():
    run = LatchRun()
    with pytest.raises(MeasureError, match="READY"):
        measure.latch_sequence(run.t, run.vin, run.inx, 0 * run.ready, run.out, run.ofs, run.gate, run.vctl)
    flat = np.where(run.t > 320 * NS, -0.1, run.vin)
    with pytest.raises(MeasureError, match="IN never rises"):
        measure.latch_sequence(run.t, flat, run.inx, run.ready, run.out, run.ofs, run.gate, run.vctl)


def test_nan_and_short_columns_fail():
    run = LatchRun()
    gate = run.gate.copy()
    gate[5000] = np.nan
    with pytest.raises(MeasureError):
        measure.latch_sequence(run.t, run.vin, run.inx, run.ready, run.out, run.ofs, gate, run.vctl)
    with pytest.raises(MeasureError):
        measure.latch_sequence(run.t, run.vin, run.inx, run.ready, run.out[:-1], run.ofs, run.gate, run.vctl)
    with pytest.raises(MeasureError):
        measure.latch_half_cycle(run.t, run.out, run.ofs, run.gate, run.vctl, 500 * NS, 600 * NS)


# post

def run_post(folder, capsys):
    code = post.main(["post", "latch", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    lines = []
    for line in out.splitlines():
        match = LINE.match(line)
        assert match, line
        lines.append((match.group(1), float(match.group(2))))
    return lines


@pytest.mark.parametrize("swap", [False, True])
def test_post_prints_the_extremes_of_both_levels(tmp_path, capsys, swap):
    low = LatchRun(1.0, pulses=(Pulse(0.9, 2.9, 2.2), Pulse(0.8, 2.8, 2.1)))
    high = LatchRun(1.6, pulses=(Pulse(0.3, 1.4, 1.0), Pulse(0.35, 1.5, 0.9)), seed=2)
    if swap:
        low, high = high, low
    low.write(tmp_path, "1v0")
    high.write(tmp_path, "1v6")
    code, out, err = run_post(tmp_path, capsys)
    assert code == 0, err
    lines = printed(out)
    assert [name for name, _ in lines] == FIGURES
    values = [value for _, value in lines]
    assert values[:3] == [1, 1, 0]
    assert values[3:] == pytest.approx([2.9, 1.4, 0.9, 2.2], abs=1e-5)


@pytest.mark.parametrize("swap", [False, True])
def test_post_pulse_counts_of_a_misbehaving_latch(tmp_path, capsys, swap):
    double = LatchRun(1.0, extra=[(ARMED[1] + 30.5 * NS, ARMED[1] + 38 * NS)])
    missing = LatchRun(1.6, pulses=(None, Pulse()))
    if swap:
        double, missing = missing, double
    double.write(tmp_path, "1v0")
    missing.write(tmp_path, "1v6")
    code, out, err = run_post(tmp_path, capsys)
    assert code == 0, err
    lines = printed(out)
    assert lines[0] == ("pulses_per_half_cycle", 2)
    assert lines[1] == ("pulses_per_half_cycle", 0)
    assert dict(lines)["set_to_gate_ns"] > 50


def test_post_startup_pulse_of_either_level(tmp_path, capsys):
    LatchRun(1.0).write(tmp_path, "1v0")
    LatchRun(1.6, extra=[(303 * NS, 305 * NS)]).write(tmp_path, "1v6")
    code, out, err = run_post(tmp_path, capsys)
    assert code == 0, err
    assert dict(printed(out))["startup_pulses"] == 1


def failed(code, out, err, reason):
    assert code == 1
    assert out == ""
    assert re.search(reason, err), err


def test_post_missing_level_file(tmp_path, capsys):
    LatchRun(1.0).write(tmp_path, "1v0")
    failed(*run_post(tmp_path, capsys), "latch_1v6.dat")


def test_post_missing_column(tmp_path, capsys):
    for name, level in (("1v0", 1.0), ("1v6", 1.6)):
        run = LatchRun(level)
        keep = [index for index, column in enumerate(NAMES) if column != "ofs"]
        columns = [run.t, run.t, run.vin, run.inx, run.vctl, run.vctl, run.ready, run.out, run.ofs, run.gate]
        write_wrdata(tmp_path / f"latch_{name}.dat", [NAMES[k] for k in keep], [columns[k] for k in keep])
    failed(*run_post(tmp_path, capsys), "ofs")


def test_post_garbled_line(tmp_path, capsys):
    LatchRun(1.0).write(tmp_path, "1v0")
    LatchRun(1.6).write(tmp_path, "1v6")
    path = tmp_path / "latch_1v6.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    failed(*run_post(tmp_path, capsys), "not a number")


# an extracted run at tt, kept at every sample next to an edge (tests/cases/latch)

def test_post_on_a_simulated_run(capsys):
    code, out, err = run_post(os.path.join(CASES, "latch"), capsys)
    assert code == 0, err
    lines = printed(out)
    assert [name for name, _ in lines] == FIGURES
    expected = [1, 1, 0, 2.88337, 1.47086, 0.816126, 2.1753]
    assert [value for _, value in lines] == pytest.approx(expected, abs=1e-4)
