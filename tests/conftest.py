"""Synthetic waveforms and file writers shared by the measurement tests."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

CARRIER = 13.56e6
PERIOD = 1 / CARRIER
OMEGA = 2 * math.pi * CARRIER
RAMP = 1e5
PROBE = "i(@m.xdut.{}.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id])"


# file writers

def write_raw(path, names, columns, binary=True, title="synthetic", append=False):
    """Raw file laid out as ngspice 45 writes it."""
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    points, count = data.shape
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        blob = ("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    else:
        body = []
        for point, row in enumerate(data):
            body.append(f" {point}\t{row[0]:.15e}")
            body += [f"\t{value:.15e}" for value in row[1:]]
            body.append("")
        blob = ("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode()
    with open(path, "ab" if append else "wb") as stream:
        stream.write(blob)


def write_wrdata(path, names, columns):
    """Table as wrdata writes it with wr_singlescale and wr_vecnames."""
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in data:
            stream.write(" " + "".join(f"{value:<16.8e}" for value in row) + "\n")


def uneven_time(stop, points, seed=1):
    """Sorted time axis from 0 to stop with jittered, unequal steps."""
    generator = np.random.default_rng(seed)
    base = np.linspace(0.0, stop, points)
    step = stop / (points - 1)
    jitter = generator.uniform(-0.4, 0.4, points) * step
    jitter[0] = jitter[-1] = 0.0
    return np.sort(base + jitter)


# comparator and bias benches

OFFSET_TIMES = [0, 0.6e-6, 0.62e-6, 1.82e-6, 1.84e-6, 1.94e-6, 1.96e-6, 2e-6, 3.2e-6, 3.22e-6, 3.3e-6]


def offset_stimulus(level):
    """The offset bench's IN at VOUT = level: arm, slow rise, arm, step, slow fall, arm."""
    values = [-0.1, -0.1, level - 0.06, level + 0.06, -0.1, -0.1, level + 0.13, level + 0.13,
              level + 0.01, -0.1, -0.1]
    return OFFSET_TIMES, values


def edge(t, when, width=1e-9):
    """0 before when, 1 after, with a linear edge of width."""
    return np.clip((t - when) / width, 0.0, 1.0)


def offset_run(set_at, reset_at, vout=1.0, clamp=None, dip=1.0, step=0.5e-9):
    """Offset bench columns (t, in, vout, cmp, vctl, ofs, gate) with set and reset thresholds.

    The thresholds are IN - VOUT in volts; reset_at None means the latch only resets
    when IN drops below VCTL/2. On the rising ramp the latch sets at set_at and, as in
    the circuit, OFS resets it once the blanking time is over. The comparator output
    dips at the reset by dip of the supply for 3 ns. Every edge takes 1 ns.
    With clamp, IN sticks at VOUT + clamp wherever the source is above that.
    """
    t = np.arange(0.0, 3.3e-6, step)
    vin = np.interp(t, *offset_stimulus(vout))
    if clamp is not None:
        vin = np.where((t > 0.62e-6) & (vin > vout + clamp) & (t < 3.22e-6), vout + clamp, vin)
    set_time = 0.62e-6 + (set_at + 0.06) / RAMP
    blank = 2.4e-9
    step_time = 1.96e-6
    if reset_at is None:
        reset_time = 3.22e-6
    else:
        reset_time = 2e-6 + (0.13 - reset_at) / RAMP

    fall_time = min(2e-6 + (0.13 - set_at) / RAMP, 3.22e-6)
    cmp = (edge(t, set_time) - edge(t, 1.84e-6) + edge(t, step_time)
           - dip * (edge(t, reset_time) - edge(t, reset_time + 3e-9)) - edge(t, fall_time))
    cmp = np.where(t < 20e-9, 1.0, cmp)
    low = (edge(t, set_time) - edge(t, set_time + blank)
           + edge(t, step_time) - edge(t, reset_time))
    gate = vout * (1.0 - np.clip(low, 0.0, 1.0))
    ofs = vout * (edge(t, set_time + blank) - edge(t, set_time + blank + 1e-9)
                  + edge(t, step_time + blank) - edge(t, reset_time))
    supply = np.full_like(t, vout)
    return t, vin, supply.copy(), vout * cmp, supply, ofs, gate


def bias_run(ramp_end, delay=0.5e-6, tau=0.2e-6, final=5e-6, stop=None, leak=0.0):
    """Bias bench columns: the reference starts delay after the ramp end and settles with tau."""
    stop = stop or ramp_end + 10e-6
    t = uneven_time(stop, 40001)
    vctl = np.minimum(t / ramp_end, 1.0)
    started = t - ramp_end - delay
    iref = np.where(started > 0, final * (1 - np.exp(-np.maximum(started, 0) / tau)), 0.0) + leak
    ready = np.where(started > 0, vctl, 0.0)
    return t, vctl, iref, ready


GAP_SUPPLY = ([0, 1e-6, 3.5e-6, 6e-6, 6.5e-6, 14e-6], [0.0, 1.0, 1.0, 0.005, 0.79, 0.79])


def bias_gap_run(start_delay=0.2e-6, ready_delay=0.4e-6, tau=0.1e-6, final=4e-6):
    """Bias bench columns of the supply collapse: up, down, back to 0.79 V at 6.5 us.

    The current is 5 uA while the supply is up and starts again start_delay after the
    return, settling at final with tau. READY holds 0.25 V through the collapse, falls
    as the supply comes back and rises ready_delay after the return.
    """
    t = uneven_time(14e-6, 28001)
    vctl = np.interp(t, *GAP_SUPPLY)
    since = t - 6.5e-6 - start_delay
    iref = np.where((t > 1.5e-6) & (t < 3.5e-6), 5e-6, 0.0)
    iref = np.where(since > 0, final * (1 - np.exp(-np.maximum(since, 0) / tau)), iref)
    ready = np.where((t > 1.5e-6) & (t < 3.5e-6), vctl, 0.0)
    ready = np.where((t >= 3.5e-6) & (t < 6.2e-6), 0.25, ready)
    ready = np.where(t > 6.5e-6 + ready_delay, vctl, ready)
    return t, vctl, iref, ready


# synthetic rectifier run

class RectRun:
    """Known rectifier waveforms: sine input, settled output with ripple, one pulse per half cycle.

    Each switch turns on where its input passes VOUT's settled level and stays on
    for late seconds after its input falls back through it, so some reverse current
    flows. late_b sets switch B apart from A.
    """

    def __init__(self, vp=1.5, v0=1.2, tau=0.2e-6, ripple=1e-3, late=0.3e-9, late_b=None,
                 conductance=0.05, rin=600.0, rload=1e3, ictl=100e-6, edge=1e-9, cycles=85, ready=1.2e-6):
        self.vp, self.v0, self.tau, self.ripple, self.late = vp, v0, tau, ripple, late
        self.conductance, self.rin, self.rload, self.ictl, self.edge = conductance, rin, rload, ictl, edge
        self.cycles = cycles
        self.ready = ready
        angle = math.asin(v0 / vp)
        self.fall = angle / OMEGA
        self.rise = {"a": (math.pi - angle) / OMEGA + late,
                     "b": (math.pi - angle) / OMEGA + (late if late_b is None else late_b)}

    def vdiff(self, t):
        return self.vp * np.sin(OMEGA * t)

    def vout(self, t):
        return self.v0 * (1 - np.exp(-t / self.tau)) + self.ripple * np.sin(2 * OMEGA * t)

    def inputs(self, t):
        vdiff = self.vdiff(t)
        return np.maximum(vdiff, 0.0), np.maximum(-vdiff, 0.0)

    def switch(self, t, which):
        """Gate voltage and directed channel current of switch A or B.

        The channel conducts in proportion to how far the gate is pulled down, so the
        current has no steps.
        """
        local = np.mod(t - (0.0 if which == "a" else PERIOD / 2), PERIOD)
        down = np.clip((local - self.fall) / self.edge + 0.5, 0.0, 1.0)
        up = np.clip((local - self.rise[which]) / self.edge + 0.5, 0.0, 1.0)
        low = down * (1 - up)
        vin = self.inputs(t)[0 if which == "a" else 1]
        vout = self.vout(t)
        return vout * (1 - low), self.conductance * low * (vin - vout)

    def vectors(self, t):
        acp, acn = self.inputs(t)
        vout = self.vout(t)
        gate_a, current_a = self.switch(t, "a")
        gate_b, current_b = self.switch(t, "b")
        return {
            "time": t,
            "v(acp)": acp,
            "v(acn)": acn,
            "v(vout)": vout,
            "v(vctl)": vout,
            "v(xdut.xada.gate)": gate_a,
            "v(xdut.xadb.gate)": gate_b,
            "v(xdut.ready)": vout * edge(t, self.ready, 2e-9),
            "v(xdut.wella)": np.maximum(acp, vout),
            "v(xdut.wellb)": np.maximum(acn, vout),
            "i(vacp)": self.vdiff(t) / self.rin,
            "i(vload)": vout / self.rload,
            "i(vctlj)": np.full_like(t, self.ictl),
            PROBE.format("xada"): np.abs(current_a),
            PROBE.format("xadb"): -np.abs(current_b),
        }

    def write(self, folder, drop=(), change=None, points_per_cycle=600, seed=3, case="rect"):
        t = uneven_time(self.cycles * PERIOD, self.cycles * points_per_cycle + 1, seed)
        vectors = self.vectors(t)
        if change:
            change(vectors)
        names = [name for name in vectors if name not in drop]
        write_raw(os.path.join(folder, "rect.raw"), names, [vectors[name] for name in names])
        for name in ("run.sp", "cells.spice"):
            shutil.copy(os.path.join(CASES, case, name), folder)
        return vectors


@pytest.fixture
def rect_run():
    return RectRun()
