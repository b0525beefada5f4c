import math

import numpy as np
import pytest

from conftest import OMEGA, PERIOD, bias_gap_run, bias_run, edge, offset_run, uneven_time
from vigrect import measure
from vigrect.measure import MeasureError

NS = 1e-9
US = 1e-6


def cycles(count, points_per_cycle=500, seed=1):
    return uneven_time(count * PERIOD, count * points_per_cycle + 1, seed)


# basics

def test_integral_on_uneven_steps():
    t = uneven_time(1.0, 2001)
    assert measure.integral(t, 3 * t**2) == pytest.approx(1.0 * 1.0 ** 3, rel=1e-5)
    assert measure.integral(t, np.full_like(t, 2.0)) == pytest.approx(2.0, rel=1e-12)


def test_mean_takes_partial_steps_at_the_span_ends():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.mean(t, y, 0.5, 3.5) == pytest.approx(2.0)
    assert measure.mean(t, y, 1.0, 3.0) == pytest.approx(2.0)


def test_span_outside_the_run_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.mean(t, t, -0.1, 0.5)
    with pytest.raises(MeasureError):
        measure.mean(t, t, 0.5, 1.1)


def test_crossings_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([-1.0, 1.0, 1.0, -3.0, 1.0])
    assert measure.crossings(t, y, 0.0, +1) == pytest.approx([0.5, 3.75])
    assert measure.crossings(t, y, 0.0, -1) == pytest.approx([2.25])
    assert measure.crossings(t, y, 0.0) == pytest.approx([0.5, 2.25, 3.75])


def test_series_refuses_nan_and_mismatch():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        measure.series(t, [0, 1, np.nan, 3, 4])
    with pytest.raises(MeasureError):
        measure.series(t, [0, 1, 2])
    with pytest.raises(MeasureError):
        measure.series(t[::-1], t)
    with pytest.raises(MeasureError):
        measure.series([0.0], [1.0])


def test_window_is_the_last_ten_cycles():
    t = cycles(25)
    start, stop = measure.window(t)
    assert stop == t[-1]
    assert stop - start == pytest.approx(10 * PERIOD)
    with pytest.raises(MeasureError):
        measure.window(cycles(9))


# steady state

def settling(t, v0, tau):
    return v0 * (1 - np.exp(-t / tau))


def test_steady_output_returns_window_mean():
    t = cycles(40)
    vout = settling(t, 1.2, 0.2 * US) + 1e-3 * np.sin(2 * OMEGA * t)
    assert measure.steady_output(t, vout) == pytest.approx(1.2, rel=1e-4)


@pytest.mark.parametrize("direction", [+1, -1])
def test_steady_output_fails_while_moving(direction):
    t = cycles(30)
    stop = t[-1]
    # 0.3% between the two ten-cycle means, rising or falling
    vout = 1.2 * (1 + direction * 0.003 * (t - stop + 15 * PERIOD) / (10 * PERIOD))
    with pytest.raises(MeasureError, match="not steady"):
        measure.steady_output(t, vout)


def test_steady_output_passes_a_small_drift():
    t = cycles(30)
    stop = t[-1]
    vout = 1.2 * (1 + 0.001 * (t - stop + 15 * PERIOD) / (10 * PERIOD))
    assert measure.steady_output(t, vout) == pytest.approx(1.2 * 1.001, rel=1e-6)


def test_steady_output_fails_on_dead_output_and_short_run():
    with pytest.raises(MeasureError):
        measure.steady_output(cycles(30), np.zeros(30 * 500 + 1))
    t = cycles(15)
    with pytest.raises(MeasureError, match="shorter"):
        measure.steady_output(t, np.full_like(t, 1.2))


# input peak

def uneven_sine(t, positive, negative):
    s = np.sin(OMEGA * t)
    return np.where(s > 0, positive * s, negative * s)


def test_input_peak_averages_both_half_cycles():
    t = cycles(12, 2000)
    start, stop = measure.window(t)
    vdiff = uneven_sine(t, 1.5, 1.3)
    # the window holds nine whole half cycles of each sign
    assert measure.input_peak(t, vdiff, start, stop) == pytest.approx(1.4, abs=1e-4)


def test_half_cycles_ignore_ringing_at_zero():
    t = cycles(12, 4000)
    start, stop = measure.window(t)
    vdiff = 1.5 * np.sin(OMEGA * t)
    # ringing of 20 mV around each zero crossing
    near = np.abs(vdiff) < 0.05
    vdiff = np.where(near, 0.02 * np.sin(400 * OMEGA * t), vdiff)
    assert len(measure.crossings(t, vdiff)) > 4 * 24
    halves = measure.half_cycles(t, vdiff, start, stop)
    assert len(halves) in (18, 19)
    assert all(end - begin == pytest.approx(PERIOD / 2, rel=0.05) for begin, end, _ in halves)
    signs = [sign for _, _, sign in halves]
    assert all(a == -b for a, b in zip(signs[:-1], signs[1:]))


def test_half_cycle_sign_follows_the_input():
    t = cycles(12, 2000)
    start, stop = measure.window(t)
    for begin, end, sign in measure.half_cycles(t, np.sin(OMEGA * t), start, stop):
        middle = 0.5 * (begin + end)
        assert np.sign(np.sin(OMEGA * middle)) == sign


def test_input_peak_fails_on_flat_input():
    t = cycles(12)
    start, stop = measure.window(t)
    with pytest.raises(MeasureError):
        measure.input_peak(t, np.zeros_like(t), start, stop)
    with pytest.raises(MeasureError):
        measure.input_peak(t, np.full_like(t, 0.7), start, stop)


def test_vce():
    assert measure.vce_pct(1.2, 1.5) == pytest.approx(80.0)
    with pytest.raises(MeasureError):
        measure.vce_pct(1.2, 0.0)


# power

def test_power_of_sine_is_half_the_peak_product():
    t = cycles(12, 1000)
    start, stop = measure.window(t)
    v = 1.5 * np.sin(OMEGA * t)
    i = 2e-3 * np.sin(OMEGA * t)
    assert measure.power(t, v, i, start, stop) == pytest.approx(1.5e-3, rel=1e-4)
    # in quadrature: no real power
    q = 2e-3 * np.cos(OMEGA * t)
    assert abs(measure.power(t, v, q, start, stop)) < 1e-7


def test_pce():
    assert measure.pce_pct(1.44e-3, 1.8e-3) == pytest.approx(80.0)
    with pytest.raises(MeasureError):
        measure.pce_pct(1e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.pce_pct(1e-3, -1e-3)


# channel charge

def test_direction_comes_from_the_voltage_not_the_probe():
    vout = np.full(4, 1.0)
    vin = np.array([1.01, 0.99, 1.01, 0.99])
    # both read positive, as the pfet does with 10 mV either way round
    probe = np.array([14.7e-6, 15.0e-6, 14.7e-6, 15.0e-6])
    assert measure.directed_current(probe, vin, vout) == pytest.approx([14.7e-6, -15.0e-6, 14.7e-6, -15.0e-6])
    assert measure.directed_current(-probe, vin, vout) == pytest.approx([14.7e-6, -15.0e-6, 14.7e-6, -15.0e-6])


def pulse_train(t, parts):
    """Sum of rectangular current pulses (begin, end, amplitude)."""
    current = np.zeros_like(t)
    for begin, end, amplitude in parts:
        current += np.where((t >= begin) & (t < end), amplitude, 0.0)
    return current


def test_forward_and_reverse_charge():
    t = np.linspace(0, 100 * NS, 100001)
    current = pulse_train(t, [(10 * NS, 20 * NS, 1e-3), (20 * NS, 25 * NS, -0.1e-3)])
    forward, reverse = measure.charge(t, current, 0.0, t[-1])
    assert forward == pytest.approx(10e-12, rel=1e-3)
    assert reverse == pytest.approx(0.5e-12, rel=1e-3)
    assert measure.reverse_pct(forward, reverse) == pytest.approx(5.0, rel=2e-3)


def test_charge_splits_a_step_at_its_zero():
    forward, reverse = measure.charge(np.array([0.0, 1.0]), np.array([1.0, -1.0]), 0.0, 1.0)
    assert forward == pytest.approx(0.25)
    assert reverse == pytest.approx(0.25)
    forward, reverse = measure.charge(np.array([0.0, 1.0]), np.array([1.0, -3.0]), 0.0, 1.0)
    assert forward == pytest.approx(0.125)
    assert reverse == pytest.approx(1.125)


def test_reverse_pct_needs_forward_charge():
    with pytest.raises(MeasureError):
        measure.reverse_pct(0.0, 1e-12)


def test_gate_displacement_is_not_reverse_charge():
    t = np.linspace(0, 100 * NS, 200001)
    channel = pulse_train(t, [(10 * NS, 30 * NS, 5e-3), (30 * NS, 31 * NS, -1e-3)])
    # 2 pC out of VOUT through the gate capacitance at each gate edge, 0.1 ns long
    displacement = pulse_train(t, [(9.9 * NS, 10 * NS, 20e-3), (31 * NS, 31.1 * NS, -20e-3)])
    pin = channel + displacement

    forward, reverse = measure.charge(t, channel, 0.0, t[-1])
    assert measure.reverse_pct(forward, reverse) == pytest.approx(1.0, rel=2e-3)

    # what the pin would have read: the rising edge's 2 pC counted as reverse
    forward_pin, reverse_pin = measure.charge(t, pin, 0.0, t[-1])
    assert reverse_pin == pytest.approx(reverse + 2e-12, rel=1e-2)
    assert measure.reverse_pct(forward_pin, reverse_pin) > 2.5


def test_charge_sums_both_switches_with_probe_signs():
    t = np.linspace(0, 100 * NS, 100001)
    vout = np.full_like(t, 1.0)
    vin_a = 1.0 + pulse_train(t, [(10 * NS, 20 * NS, 0.1), (20 * NS, 22 * NS, -0.1)])
    vin_b = 1.0 + pulse_train(t, [(50 * NS, 60 * NS, 0.1), (60 * NS, 61 * NS, -0.1)])
    probe_a = np.abs(vin_a - vout) * 0.01
    probe_b = -np.abs(vin_b - vout) * 0.01
    a = measure.charge(t, measure.directed_current(probe_a, vin_a, vout), 0.0, t[-1])
    b = measure.charge(t, measure.directed_current(probe_b, vin_b, vout), 0.0, t[-1])
    assert a[0] + b[0] == pytest.approx(20e-12, rel=1e-3)
    assert a[1] + b[1] == pytest.approx(3e-12, rel=1e-3)


# controller power

def test_controller_includes_power_beyond_the_load():
    t = cycles(12)
    start, stop = measure.window(t)
    vout = 1.2 + 1e-3 * np.sin(2 * OMEGA * t)
    load = vout / 1e3
    load_power = measure.power(t, vout, load, start, stop)
    assert load_power == pytest.approx(1.44e-3, rel=1e-5)

    # the switches deliver the load current plus 50 uA of gate coupling and controller
    channel = load + 50e-6
    assert measure.controller_uw(t, vout, channel, load_power, start, stop) == pytest.approx(60.0, rel=1e-4)
    assert measure.controller_uw(t, vout, load, load_power, start, stop) == pytest.approx(0.0, abs=1e-6)


def test_controller_with_pulsed_channel_current():
    t = np.linspace(0, 10 * PERIOD, 20 * 1000 + 1)
    vout = np.full_like(t, 1.5)
    load = np.full_like(t, 1.5e-3)
    load_power = measure.power(t, vout, load, 0.0, t[-1])
    # each half cycle: a pulse over a fifth of it carrying the load's charge plus 0.2 pC
    duty = 0.2
    extra = 0.2e-12 / (duty * PERIOD / 2)
    phase = np.arange(len(t)) % 1000
    channel = np.where((phase >= 100) & (phase < 300), load / duty + extra, 0.0)
    expected = 1e6 * 1.5 * 0.2e-12 * 2 / PERIOD
    assert measure.controller_uw(t, vout, channel, load_power, 0.0, t[-1]) == pytest.approx(expected, rel=1e-3)


# start-up, ripple, overshoot

def test_t90_of_exponential_settling():
    t = uneven_time(5 * US, 50001)
    vout = settling(t, 1.2, 0.4 * US)
    assert measure.t90_us(t, vout, 1.2) == pytest.approx(0.4 * math.log(10), rel=1e-4)


def test_t90_takes_the_last_upward_crossing():
    t = np.linspace(0, 5 * US, 50001)
    vout = np.interp(t, [0, 1 * US, 2 * US, 3 * US, 5 * US], [0.0, 1.2, 0.5, 1.2, 1.2])
    assert measure.t90_us(t, vout, 1.2) == pytest.approx(2.0 + 0.58 / 0.7, rel=1e-4)


def test_t90_fails_when_never_reached():
    t = np.linspace(0, 5 * US, 5001)
    with pytest.raises(MeasureError):
        measure.t90_us(t, 0.8 * np.minimum(t / US, 1.0), 1.0)
    with pytest.raises(MeasureError):
        measure.t90_us(t, np.zeros_like(t), 0.0)


# restart after a field gap

def restart_output(t, plain, final, tau, gap_start=6 * US, back=8.5 * US):
    """Output rising to plain, falling through RL·CL in the gap, and rising to final after it."""
    before = plain * (1 - np.exp(-t / (0.5 * US)))
    fall = before[np.searchsorted(t, gap_start)] * np.exp(-(t - gap_start) / (0.47 * US))
    after = final * (1 - np.exp(-np.maximum(t - back, 0) / tau)) + fall[np.searchsorted(t, back)]
    return np.where(t < gap_start, before, np.where(t < back, fall, after))


def test_restart_time_from_the_return():
    t = uneven_time(19 * US, 190001)
    vout = restart_output(t, 1.0, 1.0, 0.6 * US)
    # the 5 mV left from the gap adds to the rise
    expected = 0.6 * math.log(1.0 / (1.0 - 0.9 + 1.0 * math.exp(-2.5 / 0.47)))
    assert measure.restart_us(t, vout, 1.0, 8.5 * US) == pytest.approx(expected, rel=2e-3)


def test_restart_is_judged_against_the_plain_start():
    # a steady stall at 0.7 V would pass against its own level, and must read the whole time
    t = uneven_time(19 * US, 190001)
    vout = restart_output(t, 1.0, 0.7, 0.3 * US)
    assert measure.restart_us(t, vout, 1.0, 8.5 * US) == pytest.approx(10.5, rel=1e-6)
    assert measure.restart_us(t, vout, 0.7, 8.5 * US) < 1.0


def test_restart_takes_the_last_crossing_and_reads_zero_when_never_low():
    t = np.linspace(0, 10 * US, 100001)
    vout = np.interp(t, [0, 2 * US, 3 * US, 4 * US, 10 * US], [1.0, 1.0, 0.5, 1.0, 1.0])
    assert measure.restart_us(t, vout, 1.0, 1 * US) == pytest.approx(2.0 + 0.8, rel=1e-4)
    assert measure.restart_us(t, vout, 1.0, 5 * US) == 0.0


def test_restart_fails_on_bad_input():
    t = np.linspace(0, 10 * US, 1001)
    vout = np.ones_like(t)
    with pytest.raises(MeasureError):
        measure.restart_us(t, vout, 0.0, 1 * US)
    with pytest.raises(MeasureError):
        measure.restart_us(t, vout, 1.0, 12 * US)
    vout[10] = np.nan
    with pytest.raises(MeasureError):
        measure.restart_us(t, vout, 1.0, 1 * US)


def test_ripple_is_peak_to_peak():
    t = cycles(12, 2000)
    start, stop = measure.window(t)
    vout = 1.2 + 3e-3 * np.sin(2 * OMEGA * t)
    assert measure.ripple_mv(t, vout, start, stop) == pytest.approx(6.0, rel=1e-3)


@pytest.mark.parametrize("order", [(30e-3, 50e-3), (50e-3, 30e-3)])
def test_overshoot_is_the_larger_of_the_switches(order):
    t = cycles(12, 2000)
    start, stop = measure.window(t)
    vout = np.full_like(t, 1.2)
    s = np.sin(OMEGA * t)
    vin_a = np.where(s > 0, (1.2 + order[0]) * s, 0.0)
    vin_b = np.where(s < 0, -(1.2 + order[1]) * s, 0.0)
    assert measure.overshoot_mv(t, vout, [vin_a, vin_b], start, stop) == pytest.approx(50.0, abs=0.1)


def test_overshoot_only_counts_the_window():
    t = cycles(12, 2000)
    start, stop = measure.window(t)
    vout = np.full_like(t, 1.2)
    vin = np.where(t < start - 1 * NS, 1.5, 1.21)
    assert measure.overshoot_mv(t, vout, [vin, vin], start, stop) == pytest.approx(10.0)


# device stress

def test_max_device_v_over_any_terminal_pair():
    zero = np.zeros(3)
    # d g s b; the worst pair changes from sample to sample
    first = [np.array([1.8, 0.0, 0.0]), np.array([0.0, -0.3, 0.0]), zero, zero]
    second = [np.array([1.0, 1.0, 1.0]), np.array([1.0, 1.0, -1.0]), zero, np.array([0.0, 0.0, 0.9])]
    assert measure.max_device_v([first, second]) == pytest.approx(2.0)
    assert measure.max_device_v([second, first]) == pytest.approx(2.0)
    assert measure.max_device_v([first]) == pytest.approx(1.8)


def test_max_device_v_fails_on_nan_or_nothing():
    with pytest.raises(MeasureError):
        measure.max_device_v([])
    with pytest.raises(MeasureError):
        measure.max_device_v([[np.array([0.0, np.nan])] * 4])


# pulses per half cycle

def gates_for(t, pulses):
    """Gate A and B, high at 1 V, low during each (begin, end, switch) pulse."""
    gate = {"a": np.ones_like(t), "b": np.ones_like(t)}
    for begin, end, switch in pulses:
        gate[switch] = np.where((t >= begin) & (t < end), 0.0, gate[switch])
    return gate["a"], gate["b"]


def regular_pulses(count):
    """One pulse of the right switch in each of count half cycles."""
    pulses = []
    for half in range(count):
        begin = half * PERIOD / 2 + 0.3 * PERIOD / 2
        pulses.append((begin, begin + 0.4 * PERIOD / 2, "a" if half % 2 == 0 else "b"))
    return pulses


def count_pulses(pulses):
    t = cycles(12, 4000)
    start, stop = measure.window(t)
    vdiff = np.sin(OMEGA * t)
    gate_a, gate_b = gates_for(t, pulses)
    return measure.pulses_per_half_cycle(t, vdiff, gate_a, gate_b, np.ones_like(t), start, stop)


def test_one_pulse_per_half_cycle():
    assert count_pulses(regular_pulses(24)) == 1


def test_two_pulses_in_one_half():
    pulses = regular_pulses(24)
    begin, end, switch = pulses[17]
    middle = 0.5 * (begin + end)
    pulses[17:18] = [(begin, middle - 1 * NS, switch), (middle + 1 * NS, end, switch)]
    assert count_pulses(pulses) == 2


def test_no_pulse_in_one_half():
    pulses = regular_pulses(24)
    del pulses[15]
    assert count_pulses(pulses) == 0


def test_pulse_of_the_wrong_switch():
    pulses = regular_pulses(24)
    begin, end, switch = pulses[16]
    pulses.append((begin + 2 * NS, begin + 4 * NS, "b" if switch == "a" else "a"))
    assert count_pulses(pulses) == 2


@pytest.mark.parametrize("first, second", [(14, 18), (18, 14)])
def test_tie_goes_to_the_larger_count(first, second):
    pulses = regular_pulses(24)
    begin, end, switch = pulses[first]
    middle = 0.5 * (begin + end)
    pulses[first] = (begin, middle - 1 * NS, switch)
    pulses.append((middle + 1 * NS, end, switch))
    pulses = [pulse for pulse in pulses if pulse != regular_pulses(24)[second]]
    assert count_pulses(pulses) == 2


def test_three_pulses_beat_a_missing_one():
    pulses = regular_pulses(24)
    begin, end, switch = pulses[16]
    third = (end - begin) / 3
    pulses[16:17] = [(begin + k * third, begin + (k + 0.5) * third, switch) for k in range(3)]
    del pulses[20]
    assert count_pulses(pulses) == 3


# switch-off lead

def switch_pulse(t, fall, off, zero, slope=-1e6, edge=2 * NS):
    """Gate low from fall, rising linearly through half supply at off; current zero at zero."""
    gate = np.clip((t - off) / edge + 0.5, 0.0, 1.0)
    gate = np.where(t < fall, 1.0, gate)
    current = np.where((t >= fall) & (t <= off + edge / 2), slope * (t - zero), 0.0)
    return gate, current


def test_lead_early_switch_off_is_positive():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 63 * NS)
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx([3.0], abs=1e-6)


def test_lead_late_switch_off_is_negative():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 56 * NS)
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx([-4.0], abs=1e-6)


def test_lead_fit_uses_the_interval_before_the_gate_rises():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 63 * NS)
    # once the gate starts rising the channel pinches off and the current drops faster
    rising = t > 59.5 * NS
    current = np.where(rising & (current > 0), current * 0.2, current)
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx([3.0], abs=1e-3)


def test_lead_fit_skips_the_kick_just_before_the_gate_moves():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 63 * NS, edge=0.4 * NS)
    # the driver's edge lifts the current by 1 mA in the 0.2 ns before the gate reaches 10%
    kick = (t > 59.62 * NS) & (t < 60.2 * NS)
    current = np.where(kick, current + 1e-3, current)
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx([3.0], abs=1e-3)


def test_lead_fit_follows_the_gate_low_level_and_supply():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 62 * NS)
    vctl = np.full_like(t, 1.6)
    # gate low at 0.2 V on a 1.6 V supply: 10% up (0.36 V) at 59 + 0.8 / 7 ns,
    # half supply at 59 + 6 / 7 ns; the current drops faster from 59.3 ns on
    gate = 0.2 + 1.4 * gate
    current = np.where(t > 59.3 * NS, 0.2 * current, current)
    leads = measure.switch_leads_ns(t, current, gate, vctl, 0.0, t[-1])
    assert leads == pytest.approx([62 - 59 - 6 / 7], abs=1e-3)


@pytest.mark.parametrize("zeros", [(63, 56), (56, 63)])
def test_lead_picks_the_latest_switch_off_of_both_switches(zeros):
    t = np.linspace(0, 100 * NS, 20001)
    vctl = np.ones_like(t)
    gate_a, current_a = switch_pulse(t, 20 * NS, 60 * NS, zeros[0] * NS)
    gate_b, current_b = switch_pulse(t, 20 * NS, 60 * NS, zeros[1] * NS)
    leads = (measure.switch_leads_ns(t, current_a, gate_a, vctl, 0.0, t[-1])
             + measure.switch_leads_ns(t, current_b, gate_b, vctl, 0.0, t[-1]))
    assert measure.lead_ns(leads) == pytest.approx(-4.0, abs=1e-6)


@pytest.mark.parametrize("order", [(2.0, -1.5), (-1.5, 2.0)])
def test_lead_picks_the_latest_pulse_of_one_switch(order):
    t = np.linspace(0, 200 * NS, 40001)
    gate_1, current_1 = switch_pulse(t, 20 * NS, 60 * NS, (60 + order[0]) * NS)
    gate_2, current_2 = switch_pulse(t, 120 * NS, 160 * NS, (160 + order[1]) * NS)
    gate = np.where(t < 100 * NS, gate_1, gate_2)
    current = current_1 + current_2
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx(list(order), abs=1e-6)
    assert measure.lead_ns(leads) == pytest.approx(-1.5, abs=1e-6)


def test_lead_counts_only_pulses_ending_in_the_window():
    t = np.linspace(0, 200 * NS, 40001)
    gate_1, current_1 = switch_pulse(t, 20 * NS, 60 * NS, 50 * NS)
    gate_2, current_2 = switch_pulse(t, 120 * NS, 160 * NS, 162 * NS)
    gate = np.where(t < 100 * NS, gate_1, gate_2)
    leads = measure.switch_leads_ns(t, current_1 + current_2, gate, np.ones_like(t), 100 * NS, t[-1])
    assert leads == pytest.approx([2.0], abs=1e-6)


def test_lead_fails_without_pulses_or_falling_current():
    with pytest.raises(MeasureError):
        measure.lead_ns([])
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 10 * NS, slope=+1e6)
    with pytest.raises(MeasureError, match="not falling"):
        measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])


def test_pulse_without_forward_current_reads_its_whole_width():
    t = np.linspace(0, 100 * NS, 20001)
    gate, current = switch_pulse(t, 20 * NS, 60 * NS, 10 * NS)
    leads = measure.switch_leads_ns(t, current, gate, np.ones_like(t), 0.0, t[-1])
    assert leads == pytest.approx([-40.0], abs=0.01)


# comparator offset

def offset_readings(run):
    t, vin, vout, cmp, vctl, ofs, gate = run
    return (measure.offset_set_mv(t, vin, vout, cmp, vctl),
            measure.offset_reset_mv(t, vin, vout, gate, vctl))


def test_offset_set_and_reset_thresholds():
    set_mv, reset_mv = offset_readings(offset_run(5e-3, 50e-3))
    assert set_mv == pytest.approx(5.0 + 0.05, abs=1e-3)
    assert reset_mv == pytest.approx(50.0 + 0.15, abs=1e-3)


def test_offset_negative_set_threshold_at_other_level():
    set_mv, reset_mv = offset_readings(offset_run(-7e-3, 40e-3, vout=1.6))
    assert set_mv == pytest.approx(-7.0 + 0.05, abs=1e-3)
    assert reset_mv == pytest.approx(40.0 + 0.15, abs=1e-3)


@pytest.mark.parametrize("offset", [30e-3, -30e-3])
def test_offset_of_30_mv_is_read_on_both_ramps(offset):
    set_mv, reset_mv = offset_readings(offset_run(offset, offset + 50e-3))
    assert set_mv == pytest.approx(1e3 * offset + 0.05, abs=1e-3)
    assert reset_mv == pytest.approx(1e3 * offset + 50.0 + 0.15, abs=1e-3)


def test_offset_set_ignores_the_switch_current_step_at_the_crossing():
    # the latch sets before OUT reaches half supply, and the switch current lifts IN by 9 mV
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    crossing = measure.crossings(t, cmp - 0.5 * vctl, 0.0, +1)[0]
    vin = vin + 9e-3 * (edge(t, crossing - 0.4e-9, 0.2e-9) - edge(t, crossing + 2e-9, 0.2e-9))
    assert measure.offset_set_mv(t, vin, vout, cmp, vctl) == pytest.approx(5.05, abs=1e-3)


def test_offset_reset_is_read_on_gate_when_out_dips_part_way():
    # the self-timed reset lets OUT dip to 0.7 of the supply only
    set_mv, reset_mv = offset_readings(offset_run(5e-3, 50e-3, dip=0.3))
    assert set_mv == pytest.approx(5.05, abs=1e-3)
    assert reset_mv == pytest.approx(50.15, abs=1e-3)


def test_offset_reset_passes_over_the_rise_on_the_rising_ramp():
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    rises = measure.crossings(t, gate - 0.5 * vctl, 0.0, +1)
    assert len(rises) == 2
    assert measure.offset_reset_mv(t, vin, vout, gate, vctl) == pytest.approx(50.15, abs=1e-3)


def test_offset_reset_fails_when_only_the_unconditional_reset_acts():
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, None)
    with pytest.raises(MeasureError, match="step of IN"):
        measure.offset_reset_mv(t, vin, vout, gate, vctl)


def test_offset_clamped_input_fails():
    # the switch holds IN 0.2 mV above VOUT while the comparator sets at +5 mV
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3, clamp=0.2e-3)
    with pytest.raises(MeasureError, match="clamped"):
        measure.offset_set_mv(t, vin, vout, cmp, vctl)
    with pytest.raises(MeasureError, match="clamped"):
        measure.offset_reset_mv(t, vin, vout, gate, vctl)


def test_offset_fails_when_comparator_never_sets():
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    cmp = np.where(t < 20 * NS, cmp, 0.0)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.offset_set_mv(t, vin, vout, cmp, vctl)


def test_offset_fails_when_gate_never_rises():
    t, vin, vout, cmp, vctl, ofs, gate = offset_run(5e-3, 50e-3)
    with pytest.raises(MeasureError, match="GATE never rises"):
        measure.offset_reset_mv(t, vin, vout, np.zeros_like(t), vctl)


@pytest.mark.parametrize("values, expected", [([5.0, -7.0], -7.0), ([-7.0, 5.0], -7.0),
                                              ([9.0, -2.0], 9.0), ([-2.0, 9.0], 9.0)])
def test_largest_keeps_the_sign(values, expected):
    assert measure.largest(values) == expected


# bias start-up

def test_bias_start_time_and_current():
    t_start, iref, ready = measure.bias_start(*bias_run(1 * US), 1 * US)
    assert t_start == pytest.approx(0.5 + 0.2 * math.log(10), rel=1e-3)
    assert iref == pytest.approx(5.0, rel=1e-4)


def test_bias_already_settled_at_ramp_end_reads_zero():
    t = uneven_time(110 * US, 40001)
    vctl = np.minimum(t / (100 * US), 1.0)
    iref = 4e-6 * np.minimum(t / (50 * US), 1.0)
    t_start, iref_ua, ready = measure.bias_start(t, vctl, iref, vctl, 100 * US)
    assert t_start == 0.0
    assert ready == pytest.approx(1.0)
    assert iref_ua == pytest.approx(4.0, rel=1e-6)


def test_bias_settling_from_above():
    t = uneven_time(11 * US, 40001)
    vctl = np.minimum(t / US, 1.0)
    iref = np.where(t > US, 5e-6 * (1 + 3 * np.exp(-(t - US) / (0.3 * US))), 0.0)
    t_start, _, _ = measure.bias_start(t, vctl, iref, vctl, 1 * US)
    assert t_start == pytest.approx(0.3 * math.log(30), rel=1e-3)


def test_bias_takes_the_last_entry_into_the_band():
    t, vctl, iref, ready = bias_run(1 * US, delay=0.0, tau=0.05 * US)
    dip = (t > 3 * US) & (t < 3.2 * US)
    iref = np.where(dip, 3e-6, iref)
    t_start, _, _ = measure.bias_start(t, vctl, iref, ready, 1 * US)
    assert t_start == pytest.approx(2.2, abs=1e-3)


def test_bias_reference_that_never_starts_reads_the_whole_run():
    # leakage alone sits within 10% of itself from the start, and must not read as settled
    t, vctl, iref, ready = bias_run(1 * US, leak=1e-9, final=0.0)
    t_start, iref_ua, ready_v = measure.bias_start(t, vctl, iref, 0 * ready, 1 * US)
    assert t_start == pytest.approx(10.0)
    assert iref_ua == pytest.approx(1e-3, rel=1e-6)
    assert ready_v == 0.0


def test_bias_high_current_and_low_ready_are_reported():
    t_start, iref_ua, _ = measure.bias_start(*bias_run(1 * US, final=12e-6), 1 * US)
    assert t_start == pytest.approx(10.0)
    assert iref_ua == pytest.approx(12.0, rel=1e-4)
    t, vctl, iref, ready = bias_run(1 * US)
    _, _, ready_v = measure.bias_start(t, vctl, iref, 0.4 * vctl, 1 * US)
    assert ready_v == pytest.approx(0.4)


def test_bias_still_outside_its_band_at_the_end_reads_the_whole_run():
    t, vctl, iref, ready = bias_run(1 * US)
    iref = np.where(t > 10.9 * US, 2.5e-6, iref)
    t_start, _, _ = measure.bias_start(t, vctl, iref, ready, 1 * US)
    assert t_start == pytest.approx(10.0)


def test_bias_fails_when_run_ends_at_the_ramp():
    t, vctl, iref, ready = bias_run(1 * US, stop=1.02 * US)
    with pytest.raises(MeasureError, match="too soon"):
        measure.bias_start(t, vctl, iref, ready, 1 * US)


def test_bias_fails_on_nan():
    t, vctl, iref, ready = bias_run(1 * US)
    iref[100] = np.nan
    with pytest.raises(MeasureError):
        measure.bias_start(t, vctl, iref, ready, 1 * US)


def test_ready_current_where_ready_rises():
    t, vctl, iref, ready = bias_gap_run(ready_delay=0.5 * US)
    expected = 4.0 * (1 - math.exp(-(0.5 - 0.2) / 0.1))
    assert measure.ready_current_ua(t, vctl, iref, ready, 6 * US) == pytest.approx(expected, rel=1e-3)


def test_ready_current_of_a_ready_that_rises_with_the_core_half_on():
    t, vctl, iref, ready = bias_gap_run(ready_delay=0.22 * US)
    expected = 4.0 * (1 - math.exp(-(0.22 - 0.2) / 0.1))
    assert measure.ready_current_ua(t, vctl, iref, ready, 6 * US) == pytest.approx(expected, rel=1e-2)


def test_ready_high_through_the_return_rose_there():
    # READY kept its charge above VCTL/2 through the collapse and never fell
    t, vctl, iref, ready = bias_gap_run()
    ready = np.where(t > 3.4 * US, np.maximum(ready, 0.6 * vctl), ready)
    assert measure.ready_current_ua(t, vctl, iref, ready, 6 * US) == pytest.approx(0.0, abs=1e-9)


def test_ready_low_at_the_end_takes_the_final_current():
    t, vctl, iref, ready = bias_gap_run()
    ready = np.where(t > 7 * US, 0.0, ready)
    assert measure.ready_current_ua(t, vctl, iref, ready, 6 * US) == pytest.approx(4.0, rel=1e-6)


def test_ready_current_fails_on_bad_input():
    t, vctl, iref, ready = bias_gap_run()
    with pytest.raises(MeasureError):
        measure.ready_current_ua(t, vctl, iref, ready, 20 * US)
    iref[50] = np.nan
    with pytest.raises(MeasureError):
        measure.ready_current_ua(t, vctl, iref, ready, 6 * US)


@pytest.mark.parametrize("values, expected", [([4.0, 7.0], 7.0), ([7.0, 4.0], 7.0),
                                              ([3.0, 6.5], 3.0), ([6.5, 3.0], 3.0)])
def test_farthest_from_target(values, expected):
    assert measure.farthest(values, 5.0) == expected


# hand-back bench: VCTL falls at 10 mV/us from 1.1 V after 3 us

def handback_run(level=0.85, timer=3.0, back=0.5, lets_go=None):
    """A falling VCTL, LOWB low below level (high again below lets_go), READY low for back us timer us after."""
    t = uneven_time(73 * US, 73001)
    vctl = np.where(t < 3 * US, 1.1, 1.1 - 0.01 * (t - 3 * US) / US)
    low = vctl < level
    if lets_go is not None:
        low &= vctl > lets_go
    lowb = np.where(low, 0.0, vctl)
    crossed = 3 * US + (1.1 - level) / 0.01 * US
    fall = crossed + timer * US
    ready = np.where((t > fall) & (t < fall + back * US), 0.0, vctl)
    return t, vctl, lowb, ready


def test_handback_level_timer_and_hand_back():
    level, timer, back, held = measure.handback(*handback_run(), 3 * US)
    assert level == pytest.approx(0.85, abs=1e-4)
    assert timer == pytest.approx(3.0, abs=2e-3)
    assert back == pytest.approx(0.5, abs=2e-3)
    assert held == pytest.approx(0.4, abs=1e-4)


def test_handback_detector_that_lets_go_shows():
    *_, held = measure.handback(*handback_run(lets_go=0.55), 3 * US)
    assert held == pytest.approx(0.55, abs=2e-3)


def test_handback_chatter_at_the_level_is_not_a_let_go():
    t, vctl, lowb, ready = handback_run()
    near = (vctl < 0.85) & (vctl > 0.83) & (np.arange(len(t)) % 2 == 0)
    lowb = np.where(near, vctl, lowb)
    *_, held = measure.handback(t, vctl, lowb, ready, 3 * US)
    assert held == pytest.approx(0.4, abs=1e-4)


def test_handback_that_never_hands_back_fails():
    t, vctl, lowb, _ = handback_run()
    with pytest.raises(MeasureError, match="READY never falls"):
        measure.handback(t, vctl, lowb, vctl, 3 * US)


def test_handback_that_never_returns_fails():
    t, vctl, lowb, ready = handback_run(back=100)
    with pytest.raises(MeasureError, match="never returns"):
        measure.handback(t, vctl, lowb, ready, 3 * US)


def test_handback_level_never_crossed_fails():
    t, vctl, _, ready = handback_run()
    with pytest.raises(MeasureError, match="never crossed"):
        measure.handback(t, vctl, vctl, ready, 3 * US)
