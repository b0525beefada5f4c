import numpy as np
import pytest

from vigrect import measure, model
from vigrect.measure import MeasureError
from vigrect.model import ModelError


# measurement code on waveforms of known efficiency and reverse charge

def branch_readings(amplitude=1.5, vout=1.3, resistance=20.0, late=0.0, load_scale=1.0, sign=1.0):
    t, v, terminal, side_a, side_b, load, answers = model.resistive_branch(amplitude, vout, resistance, late)
    start, stop = measure.window(t)
    load_power = measure.power(t, np.full_like(t, vout), load_scale * load, start, stop)
    input_power = measure.power(t, v, sign * terminal, start, stop)
    forward_a, reverse_a = measure.charge(t, sign * side_a, start, stop)
    forward_b, reverse_b = measure.charge(t, sign * side_b, start, stop)
    readings = {"pce_pct": measure.pce_pct(load_power, input_power),
                "reverse_pct": measure.reverse_pct(forward_a + forward_b, reverse_a + reverse_b)}
    return readings, answers


@pytest.mark.parametrize("late", [0.0, 0.05, 0.15])
def test_known_efficiency_and_reverse_charge_read_back(late):
    readings, answers = branch_readings(late=late)
    assert readings["pce_pct"] == pytest.approx(answers["pce_pct"], abs=0.1)
    assert readings["reverse_pct"] == pytest.approx(answers["reverse_pct"], abs=0.1)


def test_answers_differ_between_cases():
    _, early = branch_readings(late=0.0)
    _, late = branch_readings(late=0.15)
    assert late["reverse_pct"] > early["reverse_pct"] + 3
    assert late["pce_pct"] < early["pce_pct"]


def test_a_factor_of_2_in_the_load_is_seen():
    readings, answers = branch_readings(load_scale=2.0)
    assert abs(readings["pce_pct"] - answers["pce_pct"]) > 50


def test_a_swapped_current_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        branch_readings(sign=-1.0, late=0.05)


def test_a_swapped_switch_current_is_seen():
    t, v, terminal, side_a, side_b, load, answers = model.resistive_branch(1.5, 1.3, 20.0, 0.05)
    start, stop = measure.window(t)
    forward, reverse = measure.charge(t, -side_a, start, stop)
    assert abs(measure.reverse_pct(forward, reverse) - answers["reverse_pct"]) > 50


# fixture and EMF

def test_fixture_from_the_source_deck():
    source = model.fixture()
    assert source.l2 == pytest.approx(1.5e-6)
    assert source.c2 == pytest.approx(91.8e-12)
    assert source.rl == pytest.approx(1e3)
    assert source.cl == pytest.approx(470e-12)
    assert source.carrier == pytest.approx(13.56e6)
    # Q of 20 at the carrier
    assert 2 * np.pi * source.carrier * source.l2 / source.r2 == pytest.approx(20, rel=0.01)


def test_retuned_coil_keeps_resonance_and_q():
    source = model.fixture()
    half = source.retuned(6.78e6)
    assert 1 / (2 * np.pi * np.sqrt(half.l2 * half.c2)) == pytest.approx(
        1 / (2 * np.pi * np.sqrt(source.l2 * source.c2)) / 2, rel=1e-6)
    assert half.l2 == pytest.approx(4 * source.l2)
    assert 2 * np.pi * half.carrier * half.l2 / half.r2 == pytest.approx(
        2 * np.pi * source.carrier * source.l2 / source.r2)


def test_fixture_without_a_part_fails(tmp_path):
    path = tmp_path / "source.spice"
    path.write_text(".param fcarrier=13.56e6\nL2 A B 1.5u\nR2 B C 6.39\nC2 A C 91.8p\nRL L 0 1k\n")
    with pytest.raises(ModelError, match="cl"):
        model.fixture(path)


def test_emf_between_and_at_the_found_points(tmp_path):
    path = tmp_path / "emf.spice"
    path.write_text("* vpk 1.2 V: emf 0.4 V gave 1.2 V\n* vpk 1.8 V: emf 0.7 V gave 1.8 V\n")
    assert model.emf_for(1.2, path) == pytest.approx(0.4)
    assert model.emf_for(1.5, path) == pytest.approx(0.55)
    assert model.emf_for(1.0, path) == pytest.approx(0.3)


def test_emf_file_without_points_fails(tmp_path):
    path = tmp_path / "emf.spice"
    path.write_text("* nothing found\n")
    with pytest.raises(ModelError, match="fewer than two"):
        model.emf_for(1.2, path)


# controller timing

def controller(set_mv=3.0, reset_mv=55.0, on_ns=(1.8, 1.5), off_ns=(2.5, 2.3), blank_ns=3.0):
    on_slopes = [40e6, 100e6]
    off_slopes = [3e6, 10e6]
    on = [1e-3 * set_mv + s * 1e-9 * d for s, d in zip(on_slopes, on_ns)]
    off = [1e-3 * reset_mv - s * 1e-9 * d for s, d in zip(off_slopes, off_ns)]
    return model.Controller(levels=[0.9, 1.6], set=[1e-3 * set_mv] * 2, reset=[1e-3 * reset_mv] * 2,
                            on_slopes=[on_slopes, on_slopes], on=[on, on],
                            off_slopes=[off_slopes, off_slopes], off=[off, off],
                            blanking=[1e-9 * blank_ns] * 2)


def test_controller_delays_from_slope_readings():
    c = controller()
    assert c.on_delay(1.2, 40e6) == pytest.approx(1.8e-9)
    assert c.on_delay(1.2, 100e6) == pytest.approx(1.5e-9)
    assert c.on_delay(1.2, 70e6) == pytest.approx(1.65e-9)
    assert c.off_delay(1.2, 3e6) == pytest.approx(2.5e-9)
    assert c.off_delay(1.2, 10e6) == pytest.approx(2.3e-9)
    assert c.set_threshold(1.2, shift=2e-3) == pytest.approx(5e-3)
    assert c.reset_threshold(1.2) == pytest.approx(55e-3)


def parameters(late_ns=2.4, static_ua=40.0, reset_mv=55.0):
    levels = np.linspace(0.3, 2.0, 18)
    c = controller(off_ns=(late_ns, late_ns), reset_mv=reset_mv)
    return model.Parameters(
        switch=model.Table(levels, 9.0 / np.maximum(levels - 0.4, 0.05)),
        nmos=model.Table(levels, 1.5 / np.maximum(levels - 0.45, 0.02)),
        leakage=model.Table(levels, 1e-8 * levels),
        static=model.Table(levels, np.full_like(levels, 1e-6 * static_ua)),
        pulse_charge=model.Table(levels, 4.4e-12 * levels),
        controllers=(c, c))


def test_model_reaches_steady_state_with_one_pulse_a_half_cycle():
    source = model.fixture()
    result = model.simulate(parameters(), source, 0.47731, 1.3)
    f = result.figures
    assert 70 < f["pce_pct"] < 90
    assert 80 < f["vce_pct"] < 95
    assert f["reverse_pct"] < 1
    # power into the terminals covers the load, the controller and the branch losses
    start, stop = measure.window(result.t)
    load = measure.power(result.t, result.vout, result.vout / source.rl, start, stop)
    controller_power = 1e-6 * f["controller_uw"]
    into = measure.power(result.t, result.vdiff, result.terminal, start, stop)
    assert load + controller_power < into


def test_later_switch_off_gives_more_reverse_charge():
    source = model.fixture()
    on_time = model.simulate(parameters(late_ns=2.4), source, 0.35735, 1.0).figures
    late = model.simulate(parameters(late_ns=9.0), source, 0.35735, 1.0).figures
    assert late["reverse_pct"] > on_time["reverse_pct"] + 0.5


def test_table_with_nan_fails():
    with pytest.raises(ModelError, match="NaN"):
        model.Table([1.0, 2.0], [1.0, np.nan])


# adaptive switch-off compensation

def loop(start=0.45, fine=(1e-3, 1e-3), coarse=(4e-3, 4e-3), slope=1.0, delay_ns=2.2, offset=0.0,
         low=0.2, high=0.9):
    return model.Loop(levels=[0.9, 1.6], reset_slope=[slope] * 2, sample_delay=[1e-9 * delay_ns] * 2,
                      start=start, low=low, high=high, fine=fine, coarse=coarse, offset=offset)


def test_loop_step_is_coarse_after_three_agreeing_readings():
    adjust = loop(fine=(1e-3, 2e-3), coarse=(5e-3, 7e-3))
    assert adjust.step(0.5, True, []) == pytest.approx(0.501)
    assert adjust.step(0.5, True, [True]) == pytest.approx(0.501)
    assert adjust.step(0.5, True, [True, True]) == pytest.approx(0.505)
    assert adjust.step(0.5, False, [False, False]) == pytest.approx(0.493)
    assert adjust.step(0.5, False, [True, True]) == pytest.approx(0.498)
    assert adjust.step(0.5, True, [False, True]) == pytest.approx(0.501)


def test_loop_holds_within_its_range():
    adjust = loop(low=0.4, high=0.6)
    assert adjust.step(0.599, True, [True, True]) == pytest.approx(0.6)
    assert adjust.step(0.401, False, [False, False]) == pytest.approx(0.4)


def test_loop_with_a_bad_start_or_step_fails():
    with pytest.raises(ModelError, match="outside"):
        loop(start=0.1)
    with pytest.raises(ModelError, match="positive"):
        loop(fine=(1e-3, 0.0))


def loop_parameters(reset_mv, adjust):
    base = parameters(late_ns=2.4, reset_mv=reset_mv)
    base.loops = (adjust, adjust)
    return base


@pytest.mark.parametrize("reset_mv", [0.0, 60.0])
def test_loop_settles_where_the_reading_changes_sign(reset_mv):
    # With a 2.4 ns off delay a reset threshold of 0 opens the switch late and one of 60 mV
    # early (1.2 V peak). The loop must raise VADJ and the threshold from the first and lower
    # them from the second, and end dithering between readings of both signs.
    source = model.fixture()
    rectifier = model.Rectifier(loop_parameters(reset_mv, loop(slope=1.0)), source, 0.35735)
    rectifier.run(1.0, cycles_max=200)
    readings = rectifier.diodes[0].readings
    assert len(readings) > 20
    final = np.mean([vadj for _, _, vadj in readings[-10:]])
    if reset_mv < 30:
        assert final > 0.45 + 0.01
    else:
        assert final < 0.45 - 0.01
    assert {late for _, late, _ in readings[-10:]} == {True, False}


def test_loop_removes_the_reverse_charge_of_a_late_controller():
    source = model.fixture()
    fixed = model.simulate(parameters(reset_mv=0.0), source, 0.35735, 1.0).figures
    adaptive = model.simulate(loop_parameters(0.0, loop(slope=1.0)), source, 0.35735, 1.0).figures
    assert fixed["reverse_pct"] > 1.0
    assert adaptive["reverse_pct"] < 0.5 * fixed["reverse_pct"]


def test_reader_offset_moves_the_settled_point():
    # a positive reader offset reads "late" for longer, so the loop settles with a larger VADJ
    source = model.fixture()
    finals = []
    for offset in (0.0, 0.01):
        rectifier = model.Rectifier(loop_parameters(20.0, loop(offset=offset)), source, 0.35735)
        rectifier.run(1.0, cycles_max=200)
        finals.append(np.mean([vadj for _, _, vadj in rectifier.diodes[0].readings[-20:]]))
    assert finals[1] > finals[0] + 0.002
