"""Readings of the adaptive switch-off loop in the rect bench: READY, settling and first openings."""

import numpy as np
import pytest

from conftest import PERIOD
from vigrect import measure

WINDOWS = 20 * PERIOD


def ready_wave(t, rises, falls=()):
    """READY at 1 V: high after each rise, low after each fall."""
    ready = np.zeros_like(t)
    for when in sorted([(r, 1.0) for r in rises] + [(f, 0.0) for f in falls]):
        ready = np.where(t >= when[0], when[1], ready)
    return ready


def test_ready_rise_is_the_last_rise():
    t = np.linspace(0, 5e-6, 50001)
    ready = ready_wave(t, [0.2e-6, 1.0e-6], [0.5e-6])
    assert measure.ready_rise(t, ready, np.ones_like(t)) == pytest.approx(1.0e-6, abs=1e-9)


def test_ready_that_never_rises_fails():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.ready_rise(t, np.zeros_like(t), np.ones_like(t))


def test_ready_low_at_the_end_fails():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(measure.MeasureError, match="low at the end"):
        measure.ready_rise(t, ready_wave(t, [1e-6], [4e-6]), np.ones_like(t))


def settling_pulses(ready, first_lead, final_lead, count, step):
    """Pulses every half period from READY, the lead walking from first_lead towards final_lead by step ns."""
    pulses, lead = [], first_lead
    for k in range(count):
        pulses.append((ready + (k + 0.5) * PERIOD / 2, lead))
        lead = min(lead + step, final_lead) if final_lead > lead else max(lead - step, final_lead)
    return pulses


@pytest.mark.parametrize("first, final", [(-3.0, 0.7), (2.5, 0.7)])
def test_settle_time_of_a_walking_lead(first, final):
    # 0.1 ns a pulse: the lead comes within 0.3 ns of its end after (|first - final| - 0.3) / 0.1 pulses
    ready = 1e-6
    pulses = settling_pulses(ready, first, final, 200, 0.1)
    walked = int(np.ceil(round((abs(first - final) - 0.3) / 0.1, 6)))
    last_off = pulses[walked - 1][0]
    stop = ready + 200 * PERIOD / 2
    assert measure.settle_us(pulses, ready, final, stop) == pytest.approx(1e6 * (last_off - ready), rel=1e-9)


def test_settle_time_is_zero_when_every_lead_is_final():
    pulses = settling_pulses(1e-6, 0.7, 0.7, 100, 0.1)
    assert measure.settle_us(pulses, 1e-6, 0.7, 1e-6 + 5e-6) == 0.0


def test_settle_ignores_pulses_before_ready_and_counts_unread_leads():
    ready = 1e-6
    pulses = [(0.5e-6, -9.0), (1.2e-6, np.nan)] + [(1.3e-6 + k * 1e-8, 0.7) for k in range(50)]
    assert measure.settle_us(pulses, ready, 0.7, ready + 5e-6) == pytest.approx(0.2, rel=1e-9)


def test_settle_in_either_order_of_pulses():
    ready = 1e-6
    pulses = settling_pulses(ready, -2.0, 0.7, 100, 0.2)
    assert measure.settle_us(pulses[::-1], ready, 0.7, ready + 5e-6) == \
        measure.settle_us(pulses, ready, 0.7, ready + 5e-6)


def test_settle_needs_three_us_and_two_windows_after_ready():
    ready = 1e-6
    pulses = settling_pulses(ready, 0.7, 0.7, 10, 0.1)
    with pytest.raises(measure.MeasureError, match="too soon"):
        measure.settle_us(pulses, ready, 0.7, ready + 3e-6 + WINDOWS - 1e-9)
    assert measure.settle_us(pulses, ready, 0.7, ready + 3e-6 + WINDOWS + 1e-9) == 0.0


def test_settle_without_pulses_or_final_fails():
    with pytest.raises(measure.MeasureError, match="no switch pulse"):
        measure.settle_us([(0.5e-6, 0.7)], 1e-6, 0.7, 6e-6)
    with pytest.raises(measure.MeasureError, match="final lead"):
        measure.settle_us([(1.5e-6, 0.7)], 1e-6, np.nan, 6e-6)


def opening_run(count=50, kick=None, late_side=None):
    """Two inputs with one switch-off each per half period, IN - VOUT after it a falling ramp from 20 mV.

    kick = (pulse index, mV) lifts that opening's difference by a 2 ns bump.
    """
    t = np.linspace(0, (count + 2) * PERIOD / 2, 200001)
    vout = np.full_like(t, 1.0)
    gates = [np.full_like(t, 1.0), np.full_like(t, 1.0)]
    inputs = [np.zeros_like(t), np.zeros_like(t)]
    for k in range(count):
        side = k % 2
        rise = (k + 1) * PERIOD / 2
        on = (t > rise - 10e-9) & (t < rise)
        gates[side] = np.where(on, 0.0, gates[side])
        after = (t >= rise - 10e-9) & (t < rise + 20e-9)
        difference = 0.020 - 10e6 * (t - rise)
        if kick and kick[0] == k:
            difference = difference + 1e-3 * kick[1] * np.exp(-((t - rise - 3e-9) / 1e-9) ** 2)
        inputs[side] = np.where(after, 1.0 + difference, inputs[side])
    return t, inputs, vout, gates, np.full_like(t, 1.0)


def test_first_opening_reads_the_ramp_start():
    t, inputs, vout, gates, vctl = opening_run()
    # the difference is largest at the gate's rise through VCTL/2, which falls between samples
    assert measure.first_opening_mv(t, inputs, vout, gates, vctl, 0.0) == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("index, counted", [(10, True), (39, True), (40, False)])
def test_first_opening_counts_forty_pulses_of_both_sides(index, counted):
    t, inputs, vout, gates, vctl = opening_run(kick=(index, 100.0))
    reading = measure.first_opening_mv(t, inputs, vout, gates, vctl, 0.0)
    if counted:
        assert reading > 80.0
    else:
        assert reading == pytest.approx(20.0, abs=0.2)


def test_first_opening_starts_after_the_given_time():
    t, inputs, vout, gates, vctl = opening_run(count=60, kick=(3, 100.0))
    assert measure.first_opening_mv(t, inputs, vout, gates, vctl, 6 * PERIOD / 2) == pytest.approx(20.0, abs=0.2)


def test_first_opening_needs_forty_pulses():
    t, inputs, vout, gates, vctl = opening_run(count=30)
    with pytest.raises(measure.MeasureError, match="fewer than 40"):
        measure.first_opening_mv(t, inputs, vout, gates, vctl, 0.0)


def test_first_opening_refuses_a_garbled_wave():
    t, inputs, vout, gates, vctl = opening_run()
    inputs[0][100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.first_opening_mv(t, inputs, vout, gates, vctl, 0.0)
