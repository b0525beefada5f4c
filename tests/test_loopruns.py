"""Readings of the loop's block runs: forced pulses, the reader's offset and the VADJ steps."""

import numpy as np
import pytest

from vigrect import controller, loop
from vigrect.measure import MeasureError


def readings(holds, offset_mv):
    """Pulses held at holds that a reader with offset_mv reads without noise."""
    return [{"hold": h, "late": 1e3 * h < offset_mv, "vadj": (0.5, 0.5)} for h in holds]


@pytest.mark.parametrize("offset_mv", [-13.1, -6.3, -0.4, 2.2, 9.5])
def test_reader_offset_within_half_a_level_step(offset_mv):
    pulses = readings(loop.offset_holds(), offset_mv)
    assert loop.reader_offset_mv(pulses) == pytest.approx(offset_mv, abs=2.51)


def test_reader_offset_does_not_depend_on_pulse_order():
    pulses = readings(loop.offset_holds(), 3.4)
    assert loop.reader_offset_mv(pulses) == loop.reader_offset_mv(pulses[::-1])


def test_reader_offset_beyond_the_levels_reads_past_the_limit(capsys):
    assert loop.reader_offset_mv(readings(loop.offset_holds(), 30.0)) == pytest.approx(17.5)
    assert "every reading late" in capsys.readouterr().err
    assert loop.reader_offset_mv(readings(loop.offset_holds(), -30.0)) == pytest.approx(-17.5)
    assert "every reading early" in capsys.readouterr().err


def stepped(fine, coarse, down_fine, down_coarse, flip=None):
    """Step pulses with VADJ moved as the loop would, optionally with one reading flipped."""
    pulses, vadj = [], 0.5
    moves = [fine, fine] + [coarse] * (loop.RUN - 2) + [-down_fine, -down_fine] + [-down_coarse] * (loop.RUN - 2)
    for index, (hold, move) in enumerate(zip(loop.step_holds(), moves)):
        late = hold < 0
        if index == flip:
            late = not late
        pulses.append({"hold": hold, "late": late, "vadj": (vadj, vadj + 1e-3 * move)})
        vadj += 1e-3 * move
    return pulses


def test_steps_are_read_with_their_signs():
    steps = loop.steps_mv(stepped(0.8, 2.9, 1.1, 3.6))
    assert steps == pytest.approx((0.8, 2.9, -1.1, -3.6))


def test_a_loop_running_the_wrong_way_reads_the_wrong_signs():
    fine_late, coarse_late, fine_early, coarse_early = loop.steps_mv(stepped(-0.8, -2.9, -1.1, -3.6))
    assert fine_late < 0 < fine_early and coarse_late < 0 < coarse_early


def test_a_reading_against_the_forced_side_still_reads_the_move():
    steps = loop.steps_mv(stepped(0.8, 2.9, 1.1, 3.6, flip=1))
    assert steps[0] == pytest.approx(0.8)


def test_vc_slope_from_forced_levels():
    dv = np.array(loop.DV)
    values = 1e3 * (0.055 + 0.8 * dv)
    assert loop.vc_slope(values) == pytest.approx(0.8)


def test_vc_falling_with_vadj_fails():
    dv = np.array(loop.DV)
    with pytest.raises(MeasureError, match="does not rise"):
        loop.vc_slope(1e3 * (0.055 - 0.8 * dv))


def pulse_waves(late, hold=-0.04, sample_delay=2.2e-9, vctl=1.0):
    """One forced pulse: GATE rises at 100 ns, SAMPLE after sample_delay, the reading after it."""
    t = np.linspace(0, 200e-9, 20001)
    ones = np.ones_like(t)
    decided = t > 100e-9 + sample_delay + 0.3e-9
    waves = {"time": t, "v(vctla)": vctl * ones,
             "v(xada.gate)": vctl * (t > 100e-9),
             "v(xada.sample)": vctl * (t > 100e-9 + sample_delay),
             "v(xada.late)": vctl * (decided & late),
             "v(xada.early)": vctl * (decided & (not late)),
             "v(xada.coarse)": 0 * t,
             "v(vadja)": 0.5 + 1e-3 * (t > 103e-9) + 0.02 * (t > 150e-9),
             "v(iba)": 0.6 + 0.02 * (t > 150e-9)}
    return waves, (hold, 60e-9, 90e-9, 130e-9)


def test_forced_pulse_reads_delay_reading_and_step():
    waves, args = pulse_waves(True)
    reading = loop.forced_pulse(waves, "a", *args)
    assert reading["late"] is True
    assert reading["sample_ns"] == pytest.approx(2.2, abs=0.02)
    assert reading["vadj"][1] - reading["vadj"][0] == pytest.approx(1e-3)
    assert loop.forced_pulse(pulse_waves(False)[0], "a", *args)["late"] is False


def test_forced_pulse_without_a_reading_fails():
    waves, args = pulse_waves(True)
    waves["v(xada.late)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no single reading"):
        loop.forced_pulse(waves, "a", *args)


def test_forced_pulse_without_an_opening_fails():
    waves, args = pulse_waves(True)
    waves["v(xada.gate)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="does not open"):
        loop.forced_pulse(waves, "a", *args)


def test_report_prints_each_figure(capsys):
    from vigrect import ngspice
    assert ngspice.report("loop", lambda: [("step_late_mv", 1.25), ("drift_steps", 0.5)]) == 0
    assert capsys.readouterr().out == "step_late_mv = 1.25\ndrift_steps = 0.5\n"


def test_report_fails_on_a_value_that_is_not_a_number(capsys):
    from vigrect import ngspice
    assert ngspice.report("loop", lambda: [("step_late_mv", float("nan"))]) == 1
    assert "step_late_mv is nan" in capsys.readouterr().err


def test_report_fails_when_the_bench_raises(capsys):
    from vigrect import ngspice

    def broken():
        raise MeasureError("no sample edge")
    assert ngspice.report("loop", broken) == 1
    assert "loop: no sample edge" in capsys.readouterr().err


def test_mismatch_run_reads_the_reset_ramp_before_any_other_pulse():
    stimulus, entry = loop.mismatch_schedule(1.3)
    reset_begin, reset_end = entry["reset"]
    set_begin, set_end = entry["set"]
    first_hold = entry["offset"][0][1]
    assert reset_begin == pytest.approx(controller.SETTLE)
    assert reset_end < set_begin < set_end < first_hold
    assert [hold for hold, *_ in entry["offset"]] == loop.offset_holds()
    # the ramps run at the controller bench's rate over its spans
    assert reset_end - reset_begin > (0.09 - 0.02) / 1e5
    assert set_end - set_begin > 0.05 / 1e5
    assert stimulus.now > first_hold


def test_mismatch_deck_saves_the_comparator_output(tmp_path):
    from test_rectbench import cells, header

    stimulus, _ = loop.mismatch_schedule(1.0)
    text = loop.deck(header(tmp_path), cells(tmp_path, ["bulk_switch", "bias"]), stimulus, True, loop.MISMATCH_RAW,
                     inner=loop.MISMATCH_INNER)
    assert "save v(xada.out)" in text and "save v(xadb.gate)" in text
    assert f"write {loop.MISMATCH_RAW}" in text
    assert "EADJA VADJA DVS IBA 0 1" in text and "VDV DVS 0 pwl( 0 0 )" in text.replace("\n+", "")
