"""Behavioural model of the rectifier: tank, bridge and load in time, each controller as thresholds and delays."""

import os
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp

from vigrect import measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCE = os.path.join(ROOT, "benches", "source.spice")
EMF = os.path.join(ROOT, "benches", "emf.spice")


class ModelError(ValueError):
    pass


# fixture

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Fixture:
    """Coil, tuning capacitor and load as the benches' source fixture has them."""
    l2: float
    r2: float
    c2: float
    rl: float
    cl: float
    carrier: float

    def retuned(self, carrier):
        """The same coil Q and C2 at another carrier, with L2 tuned to it."""
        scale = (self.carrier / carrier) ** 2
        return Fixture(self.l2 * scale, self.r2 * scale * carrier / self.carrier, self.c2, self.rl, self.cl, carrier)


def fixture(path=SOURCE):
    values = {}
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param" and "=" in line:
            name, value = line.split(None, 1)[1].split("=")
            values[name.strip().lower()] = spice_number(value.strip())
        elif words[0].upper() in ("L2", "R2", "C2", "RL", "CL"):
            values[words[0].lower()] = spice_number(words[3])
    try:
        return Fixture(values["l2"], values["r2"], values["c2"], values["rl"], values["cl"], values["fcarrier"])
    except KeyError as missing:
        raise ModelError(f"{path} has no {missing}") from None


def emf_for(vpk, path=EMF):
    """EMF amplitude for the loaded peak vpk, interpolated as benches/emf.spice does."""
    points = sorted((float(a), float(b)) for a, b in
                    re.findall(r"^\* vpk ([\d.]+) V: emf ([\d.]+) V", open(path).read(), re.M))
    if len(points) < 2:
        raise ModelError(f"{path} holds fewer than two EMF points")
    peaks, emfs = zip(*points)
    if vpk > peaks[-1]:
        return emfs[-1]
    return float(np.interp(vpk, peaks, emfs, left=np.nan)) if vpk >= peaks[0] else \
        emfs[0] + (emfs[1] - emfs[0]) / (peaks[1] - peaks[0]) * (vpk - peaks[0])


# parameters from block runs

@dataclass
class Table:
    """y against x, linear between the points and held at the ends."""
    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        if self.x.ndim != 1 or len(self.x) != len(self.y) or len(self.x) == 0:
            raise ModelError("a table needs equal, non-empty x and y")
        order = np.argsort(self.x)
        self.x, self.y = self.x[order], self.y[order]
        if not np.all(np.isfinite(self.y)):
            raise ModelError("a table holds NaN or infinity")

    def __call__(self, x):
        return np.interp(x, self.x, self.y)


@dataclass
class Controller:
    """One active diode's controller: thresholds, delays and blanking against VCTL.

    Thresholds are IN - VOUT in volts. The set and reset thresholds are the slow-ramp
    readings. The delays come from readings of IN - VOUT at the gate edge on ramps of a
    measured slope: on a rise at slope s the gate falls when IN - VOUT is on(s), so the
    on delay is (on(s) - set) / s, and likewise the off delay on a fall. Each level has
    its own slopes, since the bench's source resistances take part of the drop.
    """
    levels: np.ndarray
    set: np.ndarray
    reset: np.ndarray
    on_slopes: np.ndarray   # [level, edge]
    on: np.ndarray
    off_slopes: np.ndarray
    off: np.ndarray
    blanking: np.ndarray

    def __post_init__(self):
        for name in ("levels", "set", "reset", "blanking"):
            setattr(self, name, np.atleast_1d(np.asarray(getattr(self, name), dtype=float)))
        for name in ("on_slopes", "on", "off_slopes", "off"):
            value = np.asarray(getattr(self, name), dtype=float)
            setattr(self, name, value.reshape(len(self.levels), -1))
        for slopes, values in ((self.on_slopes, self.on), (self.off_slopes, self.off)):
            order = np.argsort(slopes, axis=1)
            slopes[:] = np.take_along_axis(slopes, order, axis=1)
            values[:] = np.take_along_axis(values, order, axis=1)

    def _level(self, values, vctl):
        return float(np.interp(vctl, self.levels, values))

    def set_threshold(self, vctl, shift=0.0):
        return self._level(self.set, vctl) + shift

    def reset_threshold(self, vctl, shift=0.0):
        return self._level(self.reset, vctl) + shift

    def blanking_time(self, vctl):
        return self._level(self.blanking, vctl)

    def on_delay(self, vctl, slope):
        delays = [np.interp(slope, s, (v - threshold) / s)
                  for s, v, threshold in zip(self.on_slopes, self.on, self.set)]
        return max(0.0, self._level(delays, vctl))

    def off_delay(self, vctl, slope):
        delays = [np.interp(slope, s, (threshold - v) / s)
                  for s, v, threshold in zip(self.off_slopes, self.off, self.reset)]
        return max(0.0, self._level(delays, vctl))


@dataclass
class Loop:
    """Adaptive switch-off compensation of one active diode.

    A time sample_delay after each switch-off the reader takes the sign of IN - VOUT
    against its own offset. A late reading (below the offset) moves VADJ up one step and
    an early one down, coarse while this reading and the two before it agree. The reset
    threshold moves with VADJ by reset_slope (V/V), read at each controller level.
    """
    levels: np.ndarray
    reset_slope: np.ndarray
    sample_delay: np.ndarray
    start: float
    low: float
    high: float
    fine: tuple               # (up, down), V of VADJ
    coarse: tuple
    offset: float = 0.0       # IN - VOUT at which the reading turns from late to early, V

    def __post_init__(self):
        for name in ("levels", "reset_slope", "sample_delay"):
            setattr(self, name, np.atleast_1d(np.asarray(getattr(self, name), dtype=float)))
        if not self.low <= self.start <= self.high:
            raise ModelError(f"VADJ start {self.start:.4g} V outside {self.low:.4g} to {self.high:.4g} V")
        if min(self.fine + self.coarse) <= 0:
            raise ModelError("VADJ steps must be positive")

    def slope(self, vctl):
        return float(np.interp(vctl, self.levels, self.reset_slope))

    def delay(self, vctl):
        return float(np.interp(vctl, self.levels, self.sample_delay))

    def step(self, vadj, late, history):
        """VADJ after one reading, with history the readings before it (latest last)."""
        coarse = len(history) >= 2 and history[-1] == late and history[-2] == late
        up, down = self.coarse if coarse else self.fine
        return float(np.clip(vadj + up if late else vadj - down, self.low, self.high))


@dataclass
class Parameters:
    switch: Table           # on-resistance against VSG, Ohm
    nmos: Table             # on-resistance against VGS, Ohm
    leakage: Table          # off-state switch current against VSD, A
    static: Table           # controller and reference current against VCTL, A
    pulse_charge: Table     # charge per gate pulse against VCTL, C
    controllers: tuple      # (A, B)
    shifts: tuple = (0.0, 0.0)   # extra offset of each comparator, V
    loops: tuple = (None, None)  # adaptive compensation of each side, or a fixed offset with None


# the model

IDLE, WAIT_ON, ON, WAIT_OFF, LOCKED = range(5)


@dataclass
class Diode:
    sign: int
    controller: Controller
    shift: float
    loop: Loop = None
    state: int = IDLE
    due: float = np.inf       # time of the next timed action
    ofs: bool = False
    slope_at_reset: list = field(default_factory=list)
    vadj: float = np.nan
    reading_due: float = np.inf
    readings: list = field(default_factory=list)   # (time, late, VADJ after the step)

    def __post_init__(self):
        if self.loop is not None:
            self.vadj = self.loop.start

    def next_time(self):
        return min(self.due, self.reading_due)

    def reset_threshold(self, vctl):
        threshold = self.controller.reset_threshold(vctl, self.shift)
        if self.loop is not None:
            threshold += self.loop.slope(vctl) * (self.vadj - self.loop.start)
        return threshold

    def opened(self, t, vctl):
        """The switch has just opened: the reader samples a delay later."""
        if self.loop is not None:
            self.reading_due = t + self.loop.delay(vctl)


@dataclass
class Result:
    t: np.ndarray
    vdiff: np.ndarray
    vout: np.ndarray
    terminal: np.ndarray      # into ACP from the fixture
    channel_a: np.ndarray     # switch channel currents, input to VOUT positive
    channel_b: np.ndarray
    controller_current: np.ndarray
    slopes_at_reset: list
    figures: dict


class Rectifier:
    """Coil and C2 driving the bridge and the load.

    State: coil current i (into ACP), v = v(ACP) - v(ACN) across C2, and VOUT.

        L2 di/dt = e(t) - R2 i - v
        C2 dv/dt = i - i_bridge
        CL dVOUT/dt = i_A + i_B - leakage - VOUT/RL - I_ctrl(VOUT)

    While switch A conducts, the branch ACP - switch A - VOUT - load - MN1 - ACN carries
    i_A = (v - VOUT) / (Rp(VOUT) + Rn(v)), and its comparator sees IN - VOUT = i_A Rp.
    The off switch of the other side leaks Ileak(VOUT) from VOUT into its grounded input.
    B is the mirror image with -v. Controller current is the static current plus one
    gate pulse's charge per switch edge pair, as an average at the carrier rate.
    """

    def __init__(self, parameters, source, emf):
        self.p = parameters
        self.f = source
        self.emf = emf
        self.omega = 2 * np.pi * source.carrier
        self.diodes = [Diode(+1, parameters.controllers[0], parameters.shifts[0], parameters.loops[0]),
                       Diode(-1, parameters.controllers[1], parameters.shifts[1], parameters.loops[1])]

    # branch currents

    def branch(self, y, diode):
        """Channel current of one switch (input to VOUT positive) and its IN - VOUT."""
        v, vout = y[1], y[2]
        own = diode.sign * v
        if diode.state in (ON, WAIT_OFF):
            resistance = self.p.switch(vout) + self.p.nmos(np.maximum(own, 0.0))
            current = (own - vout) / resistance
            return current, current * self.p.switch(vout)
        leak = self.p.leakage(np.maximum(vout - np.maximum(own, 0.0), 0.0))
        return -leak, own - vout

    def controller_current(self, vout):
        return self.p.static(vout) + 2 * self.f.carrier * self.p.pulse_charge(vout)

    def derivative(self, t, y):
        i, v, vout = y
        current_a, _ = self.branch(y, self.diodes[0])
        current_b, _ = self.branch(y, self.diodes[1])
        into_acp = (current_a if self.diodes[0].state in (ON, WAIT_OFF) else 0.0) \
            - (current_b if self.diodes[1].state in (ON, WAIT_OFF) else 0.0)
        di = (self.emf * np.sin(self.omega * t) - self.f.r2 * i - v) / self.f.l2
        dv = (i - into_acp) / self.f.c2
        dvout = (current_a + current_b - vout / self.f.rl - self.controller_current(vout)) / self.f.cl
        return np.array([di, dv, dvout])

    def difference_slope(self, t, y, diode):
        """d(IN - VOUT)/dt of one side, by a small step of the state."""
        step = 1e-12
        ahead = y + step * self.derivative(t, y)
        return (self.branch(ahead, diode)[1] - self.branch(y, diode)[1]) / step

    # events of one side in its present state

    def events(self, diode):
        vctl_half = lambda y: 0.5 * y[2]
        found = []
        if diode.state == IDLE:
            def crossing(t, y, d=diode):
                return self.branch(y, d)[1] - d.controller.set_threshold(y[2], d.shift)
            crossing.direction = +1
            found.append(("set", crossing))
        if diode.state in (ON, WAIT_OFF, WAIT_ON):
            def low(t, y, d=diode):
                return d.sign * y[1] - vctl_half(y)
            low.direction = -1
            found.append(("unconditional", low))
        if diode.state == ON and diode.ofs:
            def crossing(t, y, d=diode):
                return self.branch(y, d)[1] - d.reset_threshold(y[2])
            crossing.direction = -1
            found.append(("reset", crossing))
        if diode.state == LOCKED:
            def low(t, y, d=diode):
                return d.sign * y[1] - vctl_half(y)
            low.direction = -1
            found.append(("arm", low))
        for _, function in found:
            function.terminal = True
        return found

    def act(self, diode, kind, t, y):
        c = diode.controller
        vout = y[2]
        if kind == "set":
            slope = max(self.difference_slope(t, y, diode), 1e6)
            diode.state, diode.due = WAIT_ON, t + c.on_delay(vout, slope)
        elif kind == "reset":
            slope = max(-self.difference_slope(t, y, diode), 1e5)
            diode.slope_at_reset.append(slope)
            diode.state, diode.due = WAIT_OFF, t + c.off_delay(vout, slope)
        elif kind in ("unconditional",):
            if diode.state in (ON, WAIT_OFF):
                diode.opened(t, vout)
            diode.state, diode.due, diode.ofs = LOCKED, np.inf, False
        elif kind == "read":
            _, difference = self.branch(y, diode)
            late = bool(difference < diode.loop.offset)
            history = [reading for _, reading, _ in diode.readings]
            diode.vadj = diode.loop.step(diode.vadj, late, history)
            diode.readings.append((t, late, diode.vadj))
            diode.reading_due = np.inf
        elif kind == "arm":
            diode.state, diode.due = IDLE, np.inf
        elif kind == "due":
            if diode.state == WAIT_ON:
                diode.state, diode.ofs = ON, False
                diode.due = t + c.blanking_time(vout)
            elif diode.state == ON and not diode.ofs:
                diode.ofs, diode.due = True, np.inf
                # already below the reset threshold when blanking ends: the pulse ends early
                _, difference = self.branch(y, diode)
                if difference < diode.reset_threshold(vout):
                    slope = max(-self.difference_slope(t, y, diode), 1e5)
                    diode.state, diode.due = WAIT_OFF, t + c.off_delay(vout, slope)
            elif diode.state == WAIT_OFF:
                diode.state, diode.due, diode.ofs = LOCKED, np.inf, False
                diode.opened(t, vout)

    # integration

    def run(self, vout_start, cycles_max=200, check_every=10, step=0.1e-9):
        period = 1 / self.f.carrier
        t, y = 0.0, np.array([0.0, 0.0, float(vout_start)])
        samples = []
        cycles = 0
        steady = None
        while cycles < cycles_max:
            stop = (cycles + check_every) * period
            while t < stop:
                due = min(d.next_time() for d in self.diodes)
                end = min(stop, due)
                found = [(d, kind, fn) for d in self.diodes for kind, fn in self.events(d)]
                sol = solve_ivp(self.derivative, (t, end), y, method="RK45", dense_output=True,
                                events=[fn for _, _, fn in found] or None, rtol=1e-5,
                                atol=[1e-7, 1e-6, 1e-6], max_step=1e-9)
                if sol.status < 0:
                    raise ModelError(f"integration failed at {t:.4g} s: {sol.message}")
                fired = [(sol.t_events[k][0], k) for k in range(len(found)) if len(sol.t_events[k])]
                hit = min(fired) if fired else None
                if hit is not None:
                    t_new, y_new = float(hit[0]), sol.y_events[hit[1]][0]
                else:
                    t_new, y_new = float(sol.t[-1]), sol.y[:, -1]
                grid = np.arange(np.floor(t / step + 1) * step, t_new, step)
                if len(grid):
                    self._record(samples, grid, sol.sol(grid))
                self._record(samples, np.array([t_new]), y_new[:, None])
                t, y = t_new, y_new
                if hit is not None:
                    diode, kind, _ = found[hit[1]]
                    self.act(diode, kind, t, y)
                else:
                    for diode in self.diodes:
                        if diode.reading_due <= t + 1e-18:
                            self.act(diode, "read", t, y)
                        if diode.due <= t + 1e-18:
                            self.act(diode, "due", t, y)
                self._record(samples, np.array([t]), y[:, None])
            cycles += check_every
            if cycles >= 2 * check_every:
                result = self._result(samples)
                try:
                    measure.steady_output(result.t, result.vout, period)
                    steady = result
                    break
                except measure.MeasureError:
                    continue
        if steady is None:
            raise ModelError(f"output not steady within {cycles_max} cycles")
        return steady

    def _record(self, samples, times, states):
        a = [self.branch(states[:, k], self.diodes[0])[0] for k in range(len(times))]
        b = [self.branch(states[:, k], self.diodes[1])[0] for k in range(len(times))]
        on_a = self.diodes[0].state in (ON, WAIT_OFF)
        on_b = self.diodes[1].state in (ON, WAIT_OFF)
        for k, when in enumerate(times):
            into = (a[k] if on_a else 0.0) - (b[k] if on_b else 0.0)
            samples.append((when, states[1, k], states[2, k], into, a[k], b[k],
                            self.controller_current(states[2, k])))

    def _result(self, samples):
        columns = np.array(samples).T
        return Result(*columns, slopes_at_reset=self.diodes[0].slope_at_reset + self.diodes[1].slope_at_reset,
                      figures={})


def figures(result, rl, period):
    """The rect bench's figures on the model's waveforms, through the same measurement code."""
    t = result.t
    start, stop = measure.window(t, period=period)
    vout_mean = measure.steady_output(t, result.vout, period)
    vpk = measure.input_peak(t, result.vdiff, start, stop)
    load_power = measure.power(t, result.vout, result.vout / rl, start, stop)
    input_power = measure.power(t, result.vdiff, result.terminal, start, stop)
    forward_a, reverse_a = measure.charge(t, result.channel_a, start, stop)
    forward_b, reverse_b = measure.charge(t, result.channel_b, start, stop)
    controller = measure.power(t, result.vout, result.controller_current, start, stop)
    slopes = result.slopes_at_reset[-20:]
    return {
        "vce_pct": measure.vce_pct(vout_mean, vpk),
        "pce_pct": measure.pce_pct(load_power, input_power),
        "reverse_pct": measure.reverse_pct(forward_a + forward_b, reverse_a + reverse_b),
        "vout_v": vout_mean,
        "vpk_measured_v": vpk,
        "controller_uw": 1e6 * controller,
        "reset_slope_mv_per_ns": 1e-6 * float(np.mean(slopes)) if slopes else float("nan"),
    }


def simulate(parameters, source, emf, vout_start, cycles_max=200):
    rectifier = Rectifier(parameters, source, emf)
    result = rectifier.run(vout_start, cycles_max)
    result.figures = figures(result, source.rl, 1 / source.carrier)
    return result


# waveforms with closed-form answers, for the measurement code

def resistive_branch(amplitude, vout, resistance, late=0.0, carrier=13.56e6, cycles=30, points=4000):
    """A sine feeding a fixed output through an ideal diode and a resistor, in each half cycle.

    The diode conducts from the angle t1 where the sine passes VOUT and, when late is
    above zero, stays on for late radians after the angle pi - t1 where its current
    returns to zero, so the branch then carries current back. Over one conduction

        integral of i   = (A (cos t1 - cos t2) - V (t2 - t1)) / R
        integral of v i = (A^2 ((t2 - t1) / 2 - (sin 2 t2 - sin 2 t1) / 4) - A V (cos t1 - cos t2)) / R

    in radians, with t2 = pi - t1 + late. Returns the waveforms (time, v, terminal current
    into the positive input, switch currents of both sides, load current) and the answers.
    """
    t1 = np.arcsin(vout / amplitude)
    t2 = np.pi - t1 + late
    omega = 2 * np.pi * carrier
    t = np.linspace(0.0, cycles / carrier, cycles * points + 1)
    phase = np.mod(omega * t, 2 * np.pi)
    v = amplitude * np.sin(omega * t)
    positive = (phase >= t1) & (phase <= t2)
    negative = (phase >= np.pi + t1) & (phase <= np.pi + t2)
    side_a = np.where(positive, (v - vout) / resistance, 0.0)
    side_b = np.where(negative, (-v - vout) / resistance, 0.0)

    def charge(start, stop):
        return (amplitude * (np.cos(start) - np.cos(stop)) - vout * (stop - start)) / resistance

    energy = (amplitude ** 2 * ((t2 - t1) / 2 - (np.sin(2 * t2) - np.sin(2 * t1)) / 4)
              - amplitude * vout * (np.cos(t1) - np.cos(t2))) / resistance
    forward = charge(t1, np.pi - t1)
    reverse = -charge(np.pi - t1, t2)
    answers = {"pce_pct": 100 * vout * charge(t1, t2) / energy, "reverse_pct": 100 * reverse / forward}
    return t, v, side_a - side_b, side_a, side_b, side_a + side_b, answers
