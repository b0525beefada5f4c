"""Model bench: the transistor run, the parameters from block readings and the shared nominal ones."""

import os

import numpy as np
import pytest

from test_rectbench import LEAVES, cells, header
from vigrect import model, modelbench


def test_precharged_deck_charges_the_output(tmp_path):
    text = modelbench.precharged_text(header(tmp_path), cells(tmp_path, LEAVES), 1.234, "3u")
    assert ".ic v(vout)=1.2340 v(vctl)=1.2340" in text
    assert "tran 0.1n 3u " in text
    assert modelbench.PRECHARGED_SAVES in text
    assert text.index(".ic") < text.index(".control")


def test_deck_from_zero_has_no_initial_condition(tmp_path):
    text = modelbench.precharged_text(header(tmp_path), cells(tmp_path, LEAVES), None, "5u")
    assert ".ic" not in text
    assert "tran 0.1n 5u " in text


def reading(set_mv, reset_mv, on, off, blanking_ns):
    return {"offset_set_mv": set_mv, "offset_reset_mv": reset_mv, "on_mv": on, "off_mv": off,
            "blanking_ns": blanking_ns}


def test_parameters_from_readings_with_their_own_slopes():
    tables = {"level": [0.5, 1.0, 1.5, 2.0], "switch_ohm": [100, 20, 10, 8], "nmos_ohm": [50, 5, 3, 2],
              "leakage_a": [1e-9, 2e-9, 3e-9, 4e-9]}
    readings = {
        1.6: {"static_ua": 80.0, "pulse_charge_pc": 8.0,
              "a": reading(2.0, 50.0, {1e8: 200.0, 4e7: 100.0}, {9e6: -5.0, 2.7e6: 25.0}, 1.5),
              "b": reading(4.0, 52.0, {1e8: 200.0, 4e7: 100.0}, {9e6: -5.0, 2.7e6: 25.0}, 1.5)},
        1.0: {"static_ua": 60.0, "pulse_charge_pc": 4.0,
              "a": reading(3.0, 55.0, {1e8: 300.0, 4.01e7: 150.0}, {1.05e7: -20.0, 3.1e6: 20.0}, 3.0),
              "b": reading(3.0, 55.0, {1e8: 300.0, 4.01e7: 150.0}, {1.05e7: -20.0, 3.1e6: 20.0}, 3.0)},
    }
    parameters = modelbench.build(tables, readings)
    a, b = parameters.controllers
    assert a.set_threshold(1.0) == pytest.approx(3e-3)
    assert b.set_threshold(1.6) == pytest.approx(4e-3)
    # (300 - 3) mV at 100 mV/ns
    assert a.on_delay(1.0, 1e8) == pytest.approx(2.97e-9)
    # (55 + 20) mV at 10.5 mV/ns
    assert a.off_delay(1.0, 1.05e7) == pytest.approx(75e-3 / 1.05e7)
    assert a.blanking_time(1.3) == pytest.approx(2.25e-9)
    assert parameters.static(1.3) == pytest.approx(70e-6)
    assert parameters.pulse_charge(0.5) == pytest.approx(2e-12)
    assert parameters.switch(1.0) == pytest.approx(20)


def test_readings_without_a_level_fail():
    with pytest.raises((KeyError, ValueError, model.ModelError)):
        modelbench.build({"level": [1.0], "switch_ohm": [1], "nmos_ohm": [1], "leakage_a": [0]}, {})


def test_transistor_run_not_steady_at_3us_is_judged_at_4us_on_one_longer_run(tmp_path, monkeypatch):
    decks = []

    def run(folder, deck, text, product):
        decks.append(text)
        return product

    def waves(path):
        stop = 3e-6 if "tran 0.1n 3u " in decks[-1] else 5e-6
        t = np.arange(0.0, stop + 0.05e-9, 0.1e-9)
        # settles with 0.4 us: moves 0.8% between the last two 10-cycle windows at 3 us, 0.07% at 4 us
        vout = 1.0 - np.exp(-t / 0.4e-6)
        vin = 1.2 * np.sin(2 * np.pi * 13.56e6 * t)
        return {"time": t, "vout": vout, "i(vload)": vout / 1e3, "acp": vin, "acn": 0 * vin,
                "i(vacp)": vin * 2e-3}

    monkeypatch.setattr(modelbench.ngspice, "run", run)
    monkeypatch.setattr(modelbench, "read_raw", waves)
    _, stop = modelbench.transistor_pce(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), 1.0)
    assert stop == pytest.approx(4e-6)
    assert len(decks) == 2 and "tran 0.1n 5u " in decks[1]


def sample_header(folder, switch="1", sample=1):
    """A header as signoff writes it for a sample: its number in the comment and its seed."""
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as stream:
        stream.write(f"* tt vpk=1.5 sample {sample}\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n"
                     f".option seed={sample} \n.temp 27\n")
    return path


def test_a_sample_is_told_by_its_mismatch_switch(tmp_path):
    assert modelbench.mismatch_switch(sample_header(tmp_path)) is True
    assert modelbench.mismatch_switch(sample_header(tmp_path, "0")) is False
    with pytest.raises(RuntimeError, match="MC_MM_SWITCH"):
        modelbench.mismatch_switch(header(tmp_path))


def nominal():
    tables = {"level": [0.5, 1.0, 1.5, 2.0], "switch_ohm": [100, 20, 10, 8], "nmos_ohm": [50, 5, 3, 2],
              "leakage_a": [1e-9, 2e-9, 3e-9, 4e-9]}
    readings = {1.3: {"static_ua": 70.0, "pulse_charge_pc": 6.0,
                      "a": reading(2.0, 50.0, {1e8: 200.0, 4e7: 100.0}, {9e6: -5.0, 2.7e6: 25.0}, 1.5),
                      "b": reading(4.0, 52.0, {1e8: 210.0, 4e7: 110.0}, {9e6: -4.0, 2.7e6: 26.0}, 1.5)}}
    built = modelbench.build(tables, readings)
    side = model.Loop(levels=[1.3], reset_slope=[0.5], sample_delay=[2e-9], start=0.0, low=-1.3, high=1.3,
                      fine=(1e-3, 1e-3), coarse=(4e-3, 4e-3), offset=1e-3)
    built.loops = (side, side)
    return built


def test_a_sample_carries_its_thresholds_with_the_nominal_delays():
    base = nominal()
    readings = {"a": {"offset_set_mv": 7.0, "offset_reset_mv": 45.0, "offset_mv": -3.0},
                "b": {"offset_set_mv": 4.0, "offset_reset_mv": 60.0, "offset_mv": 5.5}}
    carried = modelbench.carried(base, readings)
    a, b = carried.controllers
    assert a.set_threshold(1.3) == pytest.approx(7e-3)
    assert b.set_threshold(1.3) == pytest.approx(4e-3)
    for mine, theirs in zip(carried.controllers, base.controllers):
        assert mine.on_delay(1.3, 1e8) == pytest.approx(theirs.on_delay(1.3, 1e8))
        assert mine.off_delay(1.3, 9e6) == pytest.approx(theirs.off_delay(1.3, 9e6))
        assert mine.blanking_time(1.3) == pytest.approx(theirs.blanking_time(1.3))
    assert a.reset[0] == pytest.approx(45e-3) and b.reset[0] == pytest.approx(60e-3)
    assert [side.offset for side in carried.loops] == pytest.approx([-3e-3, 5.5e-3])
    assert carried.static(1.3) == base.static(1.3)
    # the nominal parameters are left as they were
    assert base.controllers[0].set_threshold(1.3) == pytest.approx(2e-3)
    assert [side.offset for side in base.loops] == pytest.approx([1e-3, 1e-3])


def test_nominal_parameters_are_made_once_without_mismatch_and_shared(tmp_path, monkeypatch):
    made = []

    def parameters(folder, header_path, netlist, levels):
        made.append((folder, open(header_path).read()))
        return nominal()

    monkeypatch.setattr(modelbench, "parameters", parameters)
    netlist = cells(tmp_path, LEAVES)
    values = []
    for name, switch, sample in (("tt_vpk_1.5_sample_1", "1", 1), ("tt_vpk_1.5_sample_2", "1", 2),
                                 ("tt_vpk_1.5", "0", 1)):
        folder = tmp_path / "model_offsets" / name
        folder.mkdir(parents=True)
        values.append(modelbench.nominal_parameters(str(folder), sample_header(folder, switch, sample), netlist,
                                                    [1.29]))
    assert len(made) == 1
    folder, text = made[0]
    assert folder == str(tmp_path / "model_offsets" / "nominal_tt_vpk_1.5")
    assert text == ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.temp 27\n"
    assert all(value.static(1.3) == values[0].static(1.3) for value in values)

    # another circuit makes them again
    with open(netlist, "a") as stream:
        stream.write("* changed\nR1 a b 1\n")
    folder = tmp_path / "model_offsets" / "tt_vpk_1.5_sample_3"
    folder.mkdir()
    modelbench.nominal_parameters(str(folder), sample_header(folder), netlist, [1.29])
    assert len(made) == 2


def test_failed_nominal_parameters_fail_every_run_of_the_point(tmp_path, monkeypatch):
    calls = []

    def parameters(*arguments):
        calls.append(1)
        raise RuntimeError("ngspice failed on run.sp")

    monkeypatch.setattr(modelbench, "parameters", parameters)
    netlist = cells(tmp_path, LEAVES)
    for name in ("ss_cold_vpk_1.2_sample_1", "ss_cold_vpk_1.2_sample_2"):
        folder = tmp_path / name
        folder.mkdir()
        with pytest.raises(RuntimeError, match="nominal parameters in .*nominal_ss_cold_vpk_1.2: ngspice failed"):
            modelbench.nominal_parameters(str(folder), sample_header(folder), netlist, [1.03])
    assert len(calls) == 1
