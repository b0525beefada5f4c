"""Measurements on simulated waveforms: arrays in, numbers out."""

import numpy as np


class MeasureError(ValueError):
    pass


CARRIER_HZ = 13.56e6
PERIOD = 1 / CARRIER_HZ


# waveform basics

def series(t, *ys):
    """Checked float arrays: one time axis, equal lengths, all finite."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("time axis needs at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time axis goes backwards")
    out = [t]
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise MeasureError(f"waveform of {y.shape} points against {t.shape} time points")
        if not np.all(np.isfinite(y)):
            raise MeasureError("waveform holds NaN or infinity")
        out.append(y)
    return out


def at(t, y, when):
    """Linear interpolation of y at the times when."""
    return np.interp(when, t, y)


def span(t, ys, start, stop):
    """Samples within [start, stop], with interpolated end points."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(
            f"span {start:.4g} to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = [np.concatenate(([at(t, y, start)], y[inside], [at(t, y, stop)])) for y in ys]
    return times, values


def integral(t, y):
    """Trapezoidal integral on a non-uniform time axis."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def mean(t, y, start, stop):
    t, y = series(t, y)
    times, (values,) = span(t, [y], start, stop)
    return integral(times, values) / (stop - start)


def crossings(t, y, level=0.0, direction=0):
    """Interpolated times where y crosses level: +1 upward, -1 downward, 0 both."""
    above = y >= level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    if direction > 0:
        edges = up
    elif direction < 0:
        edges = down
    else:
        edges = up | down
    index = np.nonzero(edges)[0]
    y0 = y[index]
    y1 = y[index + 1]
    t0 = t[index]
    t1 = t[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def with_zeros(t, y):
    """The same piecewise-linear waveform with its zero crossings added as samples."""
    index = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)[0]
    if len(index) == 0:
        return t, y
    zeros = t[index] - y[index] * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    times = np.insert(t, index + 1, zeros)
    values = np.insert(y, index + 1, 0.0)
    return times, values


def window(t, cycles=10, period=PERIOD):
    """The last cycles carrier periods of the run."""
    stop = float(t[-1])
    start = stop - cycles * period
    if start < t[0]:
        raise MeasureError(f"run of {t[-1] - t[0]:.4g} s is shorter than {cycles} cycles")
    return start, stop


# rect: output level and input peak

def steady_output(t, vout, period=PERIOD, cycles=10, tolerance=0.002):
    """Mean output over the window, refused if it moved by tolerance since the cycles before."""
    t, vout = series(t, vout)
    start, stop = window(t, cycles, period)
    before = start - cycles * period
    if before < t[0]:
        raise MeasureError(f"run is shorter than {2 * cycles} cycles, so steady state cannot be judged")
    now = mean(t, vout, start, stop)
    earlier = mean(t, vout, before, start)
    if not abs(now - earlier) < tolerance * abs(now):
        raise MeasureError(
            f"output not steady: mean {now:.6g} V over the window, {earlier:.6g} V over the cycles before")
    return now


def half_cycles(t, vdiff, start, stop, hysteresis=0.1):
    """Complete half cycles (begin, end, sign) between zero crossings of vdiff.

    A crossing only counts once vdiff has gone past a tenth of its peak on the other
    side, so ringing around zero during the dead time does not split a half cycle.
    """
    t, vdiff = series(t, vdiff)
    times, (values,) = span(t, [vdiff], start, stop)
    band = hysteresis * np.max(np.abs(values))
    if band <= 0:
        raise MeasureError("input difference is zero over the window")
    state = np.where(values > band, 1, np.where(values < -band, -1, 0))
    marked = np.nonzero(state)[0]
    if len(marked) == 0:
        raise MeasureError("no half cycle in the window")
    filled = state[marked]
    flips = marked[1:][filled[1:] != filled[:-1]]
    zeros = crossings(times, values, 0.0)
    bounds = []
    for index in flips:
        earlier = zeros[zeros <= times[index]]
        if len(earlier) == 0:
            raise MeasureError("half cycle without a zero crossing")
        bounds.append((earlier[-1], state[index]))
    halves = [(begin, end, int(sign)) for (begin, sign), (end, _) in zip(bounds[:-1], bounds[1:])]
    if len(halves) < 2:
        raise MeasureError("fewer than two complete half cycles in the window")
    return halves


def input_peak(t, vdiff, start, stop):
    """Mean of the peaks of |vdiff| in each complete half cycle."""
    t, vdiff = series(t, vdiff)
    peaks = []
    for begin, end, _ in half_cycles(t, vdiff, start, stop):
        inside = (t >= begin) & (t <= end)
        peaks.append(np.max(np.abs(vdiff[inside])))
    return float(np.mean(peaks))


def vce_pct(vout_mean, vpk):
    if not vpk > 0:
        raise MeasureError(f"input peak {vpk} V is not positive")
    return 100 * vout_mean / vpk


# rect: power and charge

def power(t, v, i, start, stop):
    """Mean of v * i over [start, stop]."""
    t, v, i = series(t, v, i)
    return mean(t, v * i, start, stop)


def pce_pct(load_power, input_power):
    if not input_power > 0:
        raise MeasureError(f"input power {input_power:.4g} W is not positive")
    return 100 * load_power / input_power


def directed_current(probe, vin, vout):
    """Channel current from IN to VOUT.

    The BSIM4 probe swaps drain and source with the voltage, so its own sign means
    nothing and the direction comes from the voltage across the switch.
    """
    probe, vin, vout = (np.asarray(x, dtype=float) for x in (probe, vin, vout))
    return np.abs(probe) * np.sign(vin - vout)


def charge(t, current, start, stop):
    """Forward and reverse charge of a current over [start, stop], both positive."""
    t, current = series(t, current)
    times, (values,) = span(t, [current], start, stop)
    times, values = with_zeros(times, values)
    forward = integral(times, np.maximum(values, 0.0))
    reverse = -integral(times, np.minimum(values, 0.0))
    return forward, reverse


def reverse_pct(forward, reverse):
    if not forward > 0:
        raise MeasureError(f"forward charge {forward:.4g} C is not positive")
    return 100 * reverse / forward


def controller_uw(t, vout, channel_current, load_power, start, stop):
    """Power through the switches that does not reach the load, in uW."""
    return 1e6 * (power(t, vout, channel_current, start, stop) - load_power)


# rect: start-up and output

def t90_us(t, vout, final):
    """Last upward crossing of 90% of the final output, in us."""
    t, vout = series(t, vout)
    if not final > 0:
        raise MeasureError(f"final output {final} V is not positive")
    times = crossings(t, vout, 0.9 * final, +1)
    if len(times) == 0:
        raise MeasureError("output never rises through 90% of its final value")
    return 1e6 * float(times[-1])


def restart_us(t, vout, final, after):
    """Time from after to the last upward crossing of 90% of final, in us.

    final is the output that a start from zero reaches, not this run's own level, so an
    output that stalls low cannot pass. An output still below 90% at the end reads the
    whole time from after to the end.
    """
    t, vout = series(t, vout)
    if not final > 0:
        raise MeasureError(f"final output {final} V is not positive")
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"{after:.4g} s lies outside the run")
    level = 0.9 * final
    if not vout[-1] >= level:
        return 1e6 * (t[-1] - after)
    times = crossings(t, vout, level, +1)
    times = times[times > after]
    return 1e6 * (float(times[-1]) - after) if len(times) else 0.0


def ripple_mv(t, vout, start, stop):
    t, vout = series(t, vout)
    _, (values,) = span(t, [vout], start, stop)
    return 1e3 * float(np.max(values) - np.min(values))


def overshoot_mv(t, vout, inputs, start, stop):
    """Largest input above the output over [start, stop], in mV."""
    t, vout, *inputs = series(t, vout, *inputs)
    _, values = span(t, [vout, *inputs], start, stop)
    return 1e3 * float(max(np.max(vin - values[0]) for vin in values[1:]))


def max_device_v(devices):
    """Largest voltage between any two terminals; devices holds lists of terminal arrays."""
    if not devices:
        raise MeasureError("no device to check")
    worst = 0.0
    for terminals in devices:
        stack = np.vstack(terminals)
        if not np.all(np.isfinite(stack)):
            raise MeasureError("device terminal voltage holds NaN or infinity")
        worst = max(worst, float(np.max(stack.max(axis=0) - stack.min(axis=0))))
    return worst


# rect: gate pulses

def gate_pulses(t, gate, vctl):
    """Gate pulses as (fall, rise) times through vctl / 2; an unfinished pulse has rise NaN."""
    level = gate - 0.5 * vctl
    falls = crossings(t, level, 0.0, -1)
    rises = crossings(t, level, 0.0, +1)
    pulses = []
    for fall in falls:
        later = rises[rises > fall]
        pulses.append((float(fall), float(later[0]) if len(later) else np.nan))
    return pulses


def pulses_per_half_cycle(t, vdiff, gate_a, gate_b, vctl, start, stop):
    """Pulse count farthest from one over the complete half cycles of the window.

    Switch A should fire once while ACP is above ACN, and B once in the other half.
    A pulse of the wrong switch makes that half count at least two.
    """
    t, vdiff, gate_a, gate_b, vctl = series(t, vdiff, gate_a, gate_b, vctl)
    falls_a = np.array([fall for fall, _ in gate_pulses(t, gate_a, vctl)])
    falls_b = np.array([fall for fall, _ in gate_pulses(t, gate_b, vctl)])
    counts = []
    for begin, end, sign in half_cycles(t, vdiff, start, stop):
        own, other = (falls_a, falls_b) if sign > 0 else (falls_b, falls_a)
        count = int(np.sum((own >= begin) & (own < end)))
        if np.any((other >= begin) & (other < end)):
            count = max(count, 2)
        counts.append(count)
    return max(counts, key=lambda count: (abs(count - 1), count))


# rect: switch-off timing

def current_zero(t, current, gate, vctl, fall, rise, fit=1e-9, guard=0.3e-9):
    """Time at which the directed channel current of one pulse reaches zero.

    If the current turns negative after its peak and before the gate is back at
    vctl / 2, that crossing is the zero. Otherwise the current over the fit interval
    ending guard before the gate has risen by a tenth of vctl from its low is
    extrapolated along a straight line. A pulse that never carries forward current
    reads its zero at the gate fall.

    The guard keeps the driver's turn-off edge out of the fit: the current kicks up
    by about 1 mA in the 0.2 ns before the gate moves.
    """
    times, (values, gates) = span(t, [current, gate], fall, rise)
    peak = int(np.argmax(values))
    if values[peak] <= 0:
        return fall
    downs = crossings(times[peak:], values[peak:], 0.0, -1)
    if len(downs):
        return float(downs[0])

    level = np.min(gates) + 0.1 * at(t, vctl, rise)
    ups = crossings(times, gates - level, 0.0, +1)
    end = (float(ups[-1]) if len(ups) else rise) - guard
    begin = end - fit
    if begin < t[0]:
        raise MeasureError("fit interval starts before the run")
    fit_times, (fit_values,) = span(t, [current], begin, end)
    slope, offset = np.polyfit(fit_times - end, fit_values, 1)
    if not slope < 0:
        raise MeasureError(f"current not falling before switch-off at {rise * 1e6:.4f} us")
    return end - offset / slope


def switch_leads_ns(t, current, gate, vctl, start, stop, fit=1e-9):
    """Current zero minus gate rise, in ns, for each pulse of one switch that ends in [start, stop]."""
    t, current, gate, vctl = series(t, current, gate, vctl)
    leads = []
    for fall, rise in gate_pulses(t, gate, vctl):
        if np.isnan(rise) or not start <= rise <= stop:
            continue
        zero = current_zero(t, current, gate, vctl, fall, rise, fit)
        leads.append(1e9 * (zero - rise))
    return leads


def lead_ns(leads):
    """Latest switch-off: the smallest lead of all pulses."""
    leads = list(leads)
    if not leads:
        raise MeasureError("no switch pulse in the window")
    return min(leads)


def lead_max_ns(leads):
    """Earliest switch-off: the largest lead of all pulses."""
    leads = list(leads)
    if not leads:
        raise MeasureError("no switch pulse in the window")
    return max(leads)


# adaptive switch-off loop

def ready_rise(t, ready, vctl):
    """Last rise of READY through vctl / 2, after which it must stay high to the end."""
    t, ready, vctl = series(t, ready, vctl)
    rises = crossings(t, ready - 0.5 * vctl, 0.0, +1)
    if len(rises) == 0:
        raise MeasureError("READY never rises")
    if not ready[-1] > 0.5 * vctl[-1]:
        raise MeasureError("READY is low at the end of the run")
    return float(rises[-1])


def handback(t, vctl, lowb, ready, start, margin=0.05):
    """Level (V), timer (us), hand-back (us) and lowest held level (V) on a falling VCTL.

    After start, with VCTL falling, the level is VCTL where LOWB first falls through VCTL / 2,
    the timer runs from there to READY's first fall, and the hand-back lasts until READY rises
    again. LOWB may chatter near the level; the lowest held level is the highest VCTL more
    than margin under the level at which LOWB reads high again, or the run's last VCTL if it
    never does, so that a detector that lets go at low VCTL shows.
    """
    t, vctl, lowb, ready = series(t, vctl, lowb, ready)
    after = t >= start
    t, vctl, lowb, ready = t[after], vctl[after], lowb[after], ready[after]
    if not ready[0] > 0.5 * vctl[0]:
        raise MeasureError("READY is low when VCTL starts to fall")
    if not lowb[0] > 0.5 * vctl[0]:
        raise MeasureError("the level reads low before VCTL starts to fall")
    falls = crossings(t, lowb - 0.5 * vctl, 0.0, -1)
    if len(falls) == 0:
        raise MeasureError("the level is never crossed")
    crossed = float(falls[0])
    level = float(at(t, vctl, crossed))
    below = (t > crossed) & (vctl < level - margin) & (lowb > 0.5 * vctl)
    held = float(vctl[below].max()) if np.any(below) else float(vctl[-1])
    downs = crossings(t, ready - 0.5 * vctl, 0.0, -1)
    downs = downs[downs > crossed]
    if len(downs) == 0:
        raise MeasureError("READY never falls after the level is crossed")
    ups = crossings(t, ready - 0.5 * vctl, 0.0, +1)
    ups = ups[ups > downs[0]]
    if len(ups) == 0:
        raise MeasureError("READY never returns after the hand-back")
    return level, 1e6 * (downs[0] - crossed), 1e6 * (ups[0] - downs[0]), held


def pulse_leads(t, current, gate, vctl, start, stop, fit=1e-9):
    """(gate rise, lead in ns) of each pulse of one switch that ends in [start, stop].

    A pulse whose current zero cannot be read gets a lead of NaN, so that a caller
    counts it as unsettled rather than dropping it.
    """
    t, current, gate, vctl = series(t, current, gate, vctl)
    pulses = []
    for fall, rise in gate_pulses(t, gate, vctl):
        if np.isnan(rise) or not start <= rise <= stop:
            continue
        try:
            lead = 1e9 * (current_zero(t, current, gate, vctl, fall, rise, fit) - rise)
        except MeasureError:
            lead = np.nan
        pulses.append((rise, lead))
    return pulses


def settle_us(pulses, ready, final, stop, tolerance=0.3, hold=3e-6, cycles=10, period=PERIOD):
    """Time from READY rising to the last pulse whose lead is off the final mean by more than tolerance ns.

    The run must go on for hold plus two windows of cycles past READY, so that a loop
    that settles late can fail. A lead that could not be read counts as off.
    """
    if stop - ready < hold + 2 * cycles * period:
        raise MeasureError(f"run ends {1e6 * (stop - ready):.3g} us after READY, too soon to judge settling")
    if not np.isfinite(final):
        raise MeasureError("final lead is not a number")
    after = sorted((rise, lead) for rise, lead in pulses if rise >= ready)
    if not after:
        raise MeasureError("no switch pulse after READY")
    off = [rise for rise, lead in after if not abs(lead - final) <= tolerance]
    return 1e6 * (off[-1] - ready) if off else 0.0


def first_opening_mv(t, inputs, vout, gates, vctl, after, count=40, span_after=15e-9):
    """Largest IN - VOUT after a switch-off, over the first count pulses of both sides after a time.

    Each opening is read from its gate's rise through vctl / 2 for span_after, or to
    that gate's next fall if sooner.
    """
    t, vout, vctl = series(t, vout, vctl)
    openings = []
    for vin, gate in zip(inputs, gates):
        _, vin, gate = series(t, vin, gate)
        pulses = gate_pulses(t, gate, vctl)
        falls = np.array([fall for fall, _ in pulses])
        for _, rise in pulses:
            if np.isnan(rise) or rise < after:
                continue
            later = falls[falls > rise]
            end = min(rise + span_after, later[0] if len(later) else t[-1])
            openings.append((rise, end, vin))
    openings.sort(key=lambda opening: opening[0])
    if len(openings) < count:
        raise MeasureError(f"{len(openings)} switch-offs after {1e6 * after:.3g} us, fewer than {count}")
    largest = -np.inf
    for rise, end, vin in openings[:count]:
        times, (difference,) = span(t, [vin - vout], rise, end)
        largest = max(largest, float(np.max(difference)))
    return 1e3 * largest


# offset

def crossing_reading(t, difference, output, half, begin, end, direction, rate, settle=20e-9, guard=2e-9):
    """Time and IN - VOUT where the comparator output first crosses half supply in [begin, end].

    IN - VOUT is read guard before the crossing and moved on by the ramp over guard.
    Near VCTL 1.6 V the latch sets and the switch starts to conduct while OUT is still
    below half supply, and its current through the bench's 1 Ohm sources lifts
    IN - VOUT by up to 9 mV just at the crossing.

    A reading is refused when IN - VOUT moved by less than half the ramp over the
    settle time before it. That is the mark of an input clamped to VOUT by the
    switch, and its reading would sit near zero whatever the threshold.
    """
    times = crossings(t, output - half, 0.0, direction)
    times = times[(times >= begin) & (times <= end)]
    edge = "upward" if direction > 0 else "downward"
    if len(times) == 0:
        raise MeasureError(f"comparator output never crosses half supply {edge}")
    when = float(times[0]) - guard
    if when - settle < t[0]:
        raise MeasureError("comparator crossing too close to the start of the run")
    sign = 1 if direction > 0 else -1
    moved = sign * (at(t, difference, when) - at(t, difference, when - settle))
    if moved < 0.5 * rate * settle:
        raise MeasureError(
            f"IN - VOUT stalls before the {edge} crossing (moved {1e3 * moved:.3f} mV in "
            f"{1e9 * settle:.0f} ns): input clamped")
    return when + guard, float(at(t, difference, when)) + sign * rate * guard


def offset_set_mv(t, vin, vout, cmp, vctl, rate=1e5):
    """Set threshold of the comparator, as IN - VOUT in mV.

    The reading is the first upward crossing of the comparator output after IN has
    first been at its low, which arms the latch. rate is the bench's ramp rate in
    V/s, used to refuse a clamped input (see crossing_reading). The bench drives IN
    through 1 Ohm so that this never happens.
    """
    t, vin, vout, cmp, vctl = series(t, vin, vout, cmp, vctl)
    low = float(np.min(vin))
    if not float(np.max(vin)) > low:
        raise MeasureError("input never ramps up")
    start = t[np.nonzero(vin <= low + 0.1 * (float(np.max(vin)) - low))[0][0]]
    _, value = crossing_reading(t, vin - vout, cmp, 0.5 * vctl, start, t[-1], +1, rate)
    return 1e3 * value


def offset_reset_mv(t, vin, vout, gate, vctl, rate=1e5, settle=20e-9, guard=2e-9):
    """Reset threshold of the latch, as IN - VOUT in mV where GATE rises through VCTL/2.

    The falling ramp starts where IN is highest, and the first rise of GATE after
    that is the reset. A rise on a step far faster than the ramp is the unconditional
    reset as IN drops below VCTL/2, so the threshold was never met on the ramp; a
    rise on a stalled input is refused as a clamp. The comparator output cannot
    mark the reset, because the reset is self-timed and that output may dip only
    part of the way.

    The reading is taken guard before the crossing. As the gate starts to rise, the
    switch current through the bench's 1 Ohm sources dies away, and IN - VOUT jumps
    by a few mV.
    """
    t, vin, vout, gate, vctl = series(t, vin, vout, gate, vctl)
    difference = vin - vout
    top = t[int(np.argmax(vin))]
    rises = crossings(t, gate - 0.5 * vctl, 0.0, +1)
    rises = rises[(rises > top) & (rises - guard - settle >= t[0])]
    if len(rises) == 0:
        raise MeasureError("GATE never rises through half supply after the falling ramp starts")
    when = float(rises[0]) - guard
    moved = float(at(t, difference, when) - at(t, difference, when - settle))
    ramp = rate * settle
    if moved < -3 * ramp:
        raise MeasureError("GATE rises only on a step of IN, not on the falling input ramp")
    if moved > -0.5 * ramp:
        raise MeasureError(
            f"IN - VOUT stalls before GATE rises (moved {1e3 * moved:.3f} mV in "
            f"{1e9 * settle:.0f} ns): input clamped")
    return 1e3 * float(at(t, difference, when))


def largest(values):
    """The value of largest magnitude, keeping its sign; the first on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    return max(values, key=abs)


# bias start-up

def bias_start(t, vctl, iref, ready, ramp_end, tail=0.05, band=0.1, low=2e-6, high=10e-6):
    """Settling time after the supply ramp (us), final reference current (uA) and final READY (V).

    The final current is the mean over the last tail of the run. A reference whose
    final current lies outside low to high never started (or runs away), and its
    settling time reads the whole run after the ramp, so that it fails as a figure
    rather than passing as settled at once on its own leakage.
    """
    t, vctl, iref, ready = series(t, vctl, iref, ready)
    begin = t[-1] - tail * (t[-1] - t[0])
    if not ramp_end < begin:
        raise MeasureError(f"run ends too soon after the ramp end at {ramp_end * 1e6:.4g} us")
    final = mean(t, iref, begin, t[-1])
    whole = 1e6 * (t[-1] - ramp_end)
    if not low <= final <= high:
        return whole, 1e6 * final, float(ready[-1])

    limit = band * abs(final)
    after = t > ramp_end
    times = np.concatenate(([ramp_end], t[after]))
    values = np.concatenate(([at(t, iref, ramp_end)], iref[after]))
    outside = np.nonzero(np.abs(values - final) > limit)[0]
    if len(outside) == 0:
        return 0.0, 1e6 * final, float(ready[-1])
    last = outside[-1]
    if last == len(values) - 1:
        return whole, 1e6 * final, float(ready[-1])
    edge = final + limit if values[last] > final else final - limit
    t0, t1 = times[last], times[last + 1]
    y0, y1 = values[last], values[last + 1]
    entered = t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return 1e6 * (entered - ramp_end), 1e6 * final, float(ready[-1])


def ready_current_ua(t, vctl, iref, ready, after):
    """Reference current (uA) where READY last rises through vctl / 2 after a time.

    READY already above vctl / 2 at that time and never falling below it rose there. A
    READY that is low at the end never rose, and the final current stands in, so that
    the READY row rather than this one fails.
    """
    t, vctl, iref, ready = series(t, vctl, iref, ready)
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"{after:.4g} s lies outside the run")
    difference = ready - 0.5 * vctl
    if not difference[-1] > 0:
        return 1e6 * float(iref[-1])
    rises = crossings(t, difference, 0.0, +1)
    rises = rises[rises > after]
    when = float(rises[-1]) if len(rises) else after
    return 1e6 * float(at(t, iref, when))


def farthest(values, target):
    """The value farthest from target; the first on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    return max(values, key=lambda value: abs(value - target))


# latch sequence

def times_within(times, begin, end):
    return times[(times >= begin) & (times < end)]


def first_or(times, default):
    return float(times[0]) if len(times) else default


def latch_half_cycles(t, vin, ready, vctl):
    """Stimulus half cycles (begin, end) once READY is up.

    Each begins where IN rises through VCTL/2 and ends at the next such rise, the
    last at the end of the run. The stimulus arms the latch before each of them.
    """
    t, vin, ready, vctl = series(t, vin, ready, vctl)
    half = 0.5 * vctl
    readies = crossings(t, ready - half, 0.0, +1)
    if len(readies) == 0:
        raise MeasureError("READY never rises through VCTL/2")
    rises = crossings(t, vin - half, 0.0, +1)
    rises = rises[rises > readies[0]]
    if len(rises) == 0:
        raise MeasureError("IN never rises through VCTL/2 after READY")
    bounds = [float(rise) for rise in rises] + [float(t[-1])]
    return list(zip(bounds[:-1], bounds[1:]))


def startup_pulses(t, inx, ready, gate, vctl, stop):
    """Driver pulses before stop: GATE falls through VCTL/2, less those that follow INX.

    While READY is low GATE follows INX through the start-up device, so a fall with
    both READY and INX low is not a driver pulse.
    """
    t, inx, ready, gate, vctl = series(t, inx, ready, gate, vctl)
    half = 0.5 * vctl
    falls = crossings(t, gate - half, 0.0, -1)
    falls = falls[falls < stop]
    following = (at(t, ready - half, falls) < 0) & (at(t, inx - half, falls) < 0)
    return int(np.sum(~following))


def latch_half_cycle(t, out, ofs, gate, vctl, begin, end):
    """Gate pulses and delays (ns) of one half cycle: count, set, blanking list, reset list.

    Every edge is a crossing of VCTL/2. Set runs from the first OUT rise to the first
    GATE fall, blanking from each GATE fall to the next OFS rise, and reset from the
    first OUT fall after that OFS rise to the GATE rise that ends the pulse. An edge
    that never comes reads as the end of the half cycle, and a missing start edge
    as its beginning (the GATE fall for reset), so a latch that misbehaves reads long
    delays rather than none.
    """
    t, out, ofs, gate, vctl = series(t, out, ofs, gate, vctl)
    if not t[0] <= begin < end <= t[-1]:
        raise MeasureError(f"half cycle {begin:.4g} to {end:.4g} s lies outside the run")
    half = 0.5 * vctl
    out_rises = times_within(crossings(t, out - half, 0.0, +1), begin, end)
    out_falls = times_within(crossings(t, out - half, 0.0, -1), begin, end)
    ofs_rises = times_within(crossings(t, ofs - half, 0.0, +1), begin, end)
    gate_falls = times_within(crossings(t, gate - half, 0.0, -1), begin, end)
    gate_rises = times_within(crossings(t, gate - half, 0.0, +1), begin, end)

    trigger = first_or(out_rises, begin)
    set_ns = 1e9 * (first_or(gate_falls[gate_falls >= trigger], end) - trigger)

    if len(gate_falls) == 0:
        whole = 1e9 * (end - begin)
        return 0, set_ns, [whole], [whole]

    blankings, resets = [], []
    for fall in gate_falls:
        rise = first_or(gate_rises[gate_rises > fall], end)
        ofs_rise = first_or(ofs_rises[ofs_rises > fall], end)
        blankings.append(1e9 * (ofs_rise - fall))
        cause = first_or(out_falls[(out_falls > ofs_rise) & (out_falls <= rise)], fall)
        resets.append(1e9 * (rise - cause))
    return len(gate_falls), set_ns, blankings, resets


def latch_sequence(t, vin, inx, ready, out, ofs, gate, vctl):
    """Driver pulses before the first armed half cycle, and each half cycle's pulses and delays."""
    halves = latch_half_cycles(t, vin, ready, vctl)
    early = startup_pulses(t, inx, ready, gate, vctl, halves[0][0])
    return early, [latch_half_cycle(t, out, ofs, gate, vctl, begin, end) for begin, end in halves]


# controller timing

def ramp_at_gate_mv(t, difference, gate, vctl, begin, end, sign, guard, fit):
    """Slope (V/s) and IN - VOUT (mV) of an input ramp where GATE first crosses VCTL/2.

    sign is +1 for a rising input, which sets the latch and pulls GATE down, and -1
    for a falling input, which resets it and lets GATE rise. The ramp is fitted over
    fit seconds ending guard before the crossing and extrapolated to it, because the
    switch current through the bench's source resistances bends IN - VOUT as soon as
    the gate moves. The value is the ramp's own level at the crossing, so the edge's
    delay after IN = VOUT is the value over the slope.
    """
    t, difference, gate, vctl = series(t, difference, gate, vctl)
    edge = "falls" if sign > 0 else "rises"
    times = crossings(t, gate - 0.5 * vctl, 0.0, -sign)
    times = times[(times >= begin) & (times <= end)]
    if len(times) == 0:
        raise MeasureError(
            f"GATE never {edge} through half supply between {begin * 1e6:.4f} and {end * 1e6:.4f} us")
    when = float(times[0])
    stop = when - guard
    start = stop - fit
    if start < begin:
        raise MeasureError(f"GATE {edge} at {when * 1e6:.4f} us, too soon after the ramp starts to fit it")
    fit_times, (fit_values,) = span(t, [difference], start, stop)
    slope, offset = np.polyfit(fit_times - stop, fit_values, 1)
    if not sign * slope > 0:
        raise MeasureError(f"IN - VOUT does not {'rise' if sign > 0 else 'fall'} before GATE {edge}")
    worst = float(np.max(np.abs(fit_values - (offset + slope * (fit_times - stop)))))
    if worst > 0.1 * abs(slope) * fit:
        raise MeasureError(
            f"IN - VOUT is no straight ramp before GATE {edge} at {when * 1e6:.4f} us "
            f"(off the line by {1e3 * worst:.3f} mV)")
    return float(slope), 1e3 * float(offset + slope * guard)


def blanking_ns(t, gate, ofs, vctl, begin, end):
    """Time from GATE falling through VCTL/2 to OFS rising through it, for the first pulse in [begin, end]."""
    t, gate, ofs, vctl = series(t, gate, ofs, vctl)
    falls = crossings(t, gate - 0.5 * vctl, 0.0, -1)
    falls = falls[(falls >= begin) & (falls <= end)]
    if len(falls) == 0:
        raise MeasureError(
            f"GATE never falls through half supply between {begin * 1e6:.4f} and {end * 1e6:.4f} us")
    fall = float(falls[0])
    rises = crossings(t, gate - 0.5 * vctl, 0.0, +1)
    later = rises[rises > fall]
    back = float(later[0]) if len(later) else t[-1]
    ups = crossings(t, ofs - 0.5 * vctl, 0.0, +1)
    ups = ups[(ups > fall) & (ups <= back)]
    if len(ups) == 0:
        raise MeasureError(f"OFS does not rise while GATE is low after {fall * 1e6:.4f} us")
    return 1e9 * (float(ups[0]) - fall)


def excess_charge(t, current, baseline, start, stop):
    """Charge of current above a constant baseline over [start, stop], in C."""
    t, current = series(t, current)
    times, (values,) = span(t, [current], start, stop)
    return integral(times, values - baseline)
