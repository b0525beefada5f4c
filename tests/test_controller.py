import os
import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, write_raw
from vigrect import controller, measure
from vigrect.measure import MeasureError
from vigrect.raw import RawError

NS = 1e-9
HALF = 0.5


def step(t, when, width):
    """0 before when, 1 after, a linear edge of width centred on when."""
    return np.clip((t - when) / width + 0.5, 0.0, 1.0)


# input ramp at a gate edge

def rising(slope=1e8, delay=2 * NS, bend=0.03):
    """IN - VOUT rising through zero at 10 ns, GATE falling through VCTL/2 delay later.

    Once the gate starts to move, IN - VOUT drops by bend, as the switch takes the input.
    """
    t = np.arange(0.0, 40 * NS, 0.01 * NS)
    when = 10 * NS + delay
    difference = slope * (t - 10 * NS) - bend * (t > when - 0.3 * NS)
    vctl = np.full_like(t, 1.3)
    gate = vctl * (1 - step(t, when, 0.6 * NS))
    return t, difference, gate, vctl


def falling(slope=1e7, start=0.09, delay=11 * NS, jump=0.005):
    """IN - VOUT falling from start at 10 ns, GATE rising through VCTL/2 delay later."""
    t = np.arange(0.0, 40 * NS, 0.01 * NS)
    when = 10 * NS + delay
    difference = start - slope * np.maximum(t - 10 * NS, 0) + jump * (t > when - 0.5 * NS)
    vctl = np.full_like(t, 1.3)
    gate = vctl * step(t, when, 0.6 * NS)
    return t, difference, gate, vctl


@pytest.mark.parametrize("slope, delay, expected", [(1e8, 2 * NS, 200.0), (4e7, 3 * NS, 120.0)])
def test_rising_ramp_is_extrapolated_to_the_gate_edge(slope, delay, expected):
    t, difference, gate, vctl = rising(slope, delay)
    found, value = measure.ramp_at_gate_mv(t, difference, gate, vctl, 0, 40 * NS, +1, 0.8 * NS, NS)
    assert found == pytest.approx(slope, rel=1e-6)
    assert value == pytest.approx(expected, abs=1e-6)


def test_falling_ramp_reads_below_zero_after_the_crossing():
    t, difference, gate, vctl = falling(slope=1e7, start=0.09, delay=11 * NS)
    found, value = measure.ramp_at_gate_mv(t, difference, gate, vctl, 10 * NS, 40 * NS, -1, 1.2 * NS, 2 * NS)
    assert found == pytest.approx(-1e7, rel=1e-6)
    assert value == pytest.approx(-20.0, abs=1e-6)


def test_ramp_reading_wants_the_edge_of_its_own_direction():
    t, difference, gate, vctl = falling()
    with pytest.raises(MeasureError, match="never falls"):
        measure.ramp_at_gate_mv(t, difference, gate, vctl, 10 * NS, 40 * NS, +1, 0.8 * NS, NS)
    t, difference, gate, vctl = rising()
    with pytest.raises(MeasureError, match="never rises"):
        measure.ramp_at_gate_mv(t, difference, gate, vctl, 0, 40 * NS, -1, 1.2 * NS, 2 * NS)


def test_ramp_reading_refuses_a_clamped_input():
    t, difference, gate, vctl = rising(slope=1e8, delay=3 * NS)
    clamped = np.minimum(difference, 0.17)
    with pytest.raises(MeasureError, match="no straight ramp"):
        measure.ramp_at_gate_mv(t, clamped, gate, vctl, 0, 40 * NS, +1, 0.8 * NS, NS)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.ramp_at_gate_mv(t, np.minimum(difference, 0.0), gate, vctl, 0, 40 * NS, +1, 0.8 * NS, NS)


def test_ramp_reading_refuses_an_input_moving_the_wrong_way():
    t, difference, gate, vctl = rising()
    with pytest.raises(MeasureError, match="does not rise"):
        measure.ramp_at_gate_mv(t, -difference, gate, vctl, 0, 40 * NS, +1, 0.8 * NS, NS)


def test_ramp_reading_needs_ramp_before_the_edge():
    t, difference, gate, vctl = rising(delay=2 * NS)
    with pytest.raises(MeasureError, match="too soon"):
        measure.ramp_at_gate_mv(t, difference, gate, vctl, 11 * NS, 40 * NS, +1, 0.8 * NS, NS)


def test_ramp_reading_without_an_edge_in_the_window():
    t, difference, gate, vctl = rising(delay=2 * NS)
    with pytest.raises(MeasureError, match="never falls"):
        measure.ramp_at_gate_mv(t, difference, gate, vctl, 13 * NS, 40 * NS, +1, 0.8 * NS, NS)
    with pytest.raises(MeasureError):
        measure.ramp_at_gate_mv(t, difference, np.full_like(t, np.nan), vctl, 0, 40 * NS, +1, 0.8 * NS, NS)


# blanking

def two_pulses(ofs_late=False):
    """GATE low 10 to 30 ns and 50 to 70 ns; OFS up 2.5 ns and 4 ns after each fall."""
    t = np.arange(0.0, 90 * NS, 0.01 * NS)
    vctl = np.full_like(t, 1.0)
    low = step(t, 10 * NS, 0.5 * NS) - step(t, 30 * NS, 0.5 * NS) + step(t, 50 * NS, 0.5 * NS) \
        - step(t, 70 * NS, 0.5 * NS)
    second = 75 * NS if ofs_late else 54 * NS
    ofs = step(t, 12.5 * NS, 0.3 * NS) - step(t, 30 * NS, 0.3 * NS) + step(t, second, 0.3 * NS) \
        - step(t, 80 * NS, 0.3 * NS)
    return t, vctl * (1 - low), vctl * ofs, vctl


def test_blanking_of_each_pulse():
    t, gate, ofs, vctl = two_pulses()
    assert measure.blanking_ns(t, gate, ofs, vctl, 0, 40 * NS) == pytest.approx(2.5, abs=1e-6)
    assert measure.blanking_ns(t, gate, ofs, vctl, 40 * NS, 90 * NS) == pytest.approx(4.0, abs=1e-6)


def test_blanking_needs_ofs_while_the_gate_is_low():
    t, gate, ofs, vctl = two_pulses(ofs_late=True)
    with pytest.raises(MeasureError, match="OFS"):
        measure.blanking_ns(t, gate, ofs, vctl, 40 * NS, 90 * NS)
    with pytest.raises(MeasureError, match="GATE never falls"):
        measure.blanking_ns(t, vctl, ofs, vctl, 0, 40 * NS)


# charge

def test_excess_charge_over_a_baseline():
    t = np.sort(np.concatenate((np.linspace(0, 100 * NS, 301), [40 * NS, 40.5 * NS, 41 * NS])))
    current = 70e-6 + 10e-3 * np.clip(1 - np.abs(t - 40.5 * NS) / (0.5 * NS), 0, 1)
    assert measure.excess_charge(t, current, 70e-6, 20 * NS, 80 * NS) == pytest.approx(5e-12, rel=1e-9)
    assert measure.excess_charge(t, current, 0.0, 20 * NS, 80 * NS) == pytest.approx(5e-12 + 60 * NS * 70e-6,
                                                                                     rel=1e-9)
    with pytest.raises(MeasureError):
        measure.excess_charge(t, current, 70e-6, 20 * NS, 120 * NS)


# stimulus

def source(stimulus, name, t):
    times, values = zip(*stimulus.points[name])
    return np.interp(t, times, values)


def test_schedule_ramps_and_arming():
    stimulus, plan = controller.schedule([1.0, 1.6])
    for windows in plan:
        level = windows["level"]
        begin, stop = windows["static"]
        probe = np.linspace(begin, stop, 11)
        assert np.allclose(source(stimulus, "vouts", probe), level)
        assert np.all(source(stimulus, "vina", probe) == controller.LOW)
        assert np.all(source(stimulus, "vinb", probe) == controller.LOW)
        assert begin > windows["b"]["reset"][1] + controller.ARM
        for diode, other in (("a", "b"), ("b", "a")):
            sections = windows[diode]
            first, last = sections["set"][0], sections["reset"][1]
            # both diodes take the same stimulus at once
            grid = np.linspace(first, last, 2001)
            assert np.array_equal(source(stimulus, f"vin{other}", grid), source(stimulus, f"vin{diode}", grid))

            begin, end = sections["set"]
            assert source(stimulus, f"vin{diode}", begin + controller.ARM - 1e-9) == controller.LOW
            ramp = source(stimulus, f"vin{diode}", np.array([end - 500e-9, end])) - level
            assert ramp[1] == pytest.approx(controller.SET_TO)
            assert (ramp[1] - ramp[0]) / 500e-9 == pytest.approx(1e5)

            begin, end = sections["reset"]
            ramp = source(stimulus, f"vin{diode}", np.array([end - 400e-9, end])) - level
            assert ramp[1] == pytest.approx(controller.RESET_TO)
            assert (ramp[0] - ramp[1]) / 400e-9 == pytest.approx(1e5)

            for edge in sections["edges"]:
                start, top = edge["on"]
                held = np.linspace(start - controller.ARM + 1e-9, start, 50)
                assert np.all(source(stimulus, f"vin{diode}", held) == controller.LOW)
                up = source(stimulus, f"vin{diode}", np.array([start, top]))
                assert (up[1] - up[0]) / (top - start) == pytest.approx(edge["rising"])
                fall, bottom = edge["off"]
                down = source(stimulus, f"vin{diode}", np.array([fall, bottom])) - level
                assert down[0] == pytest.approx(controller.PLATEAU)
                assert (down[0] - down[1]) / (bottom - fall) == pytest.approx(edge["falling"])
                assert fall - top > controller.BLANK_HOLD
    assert stimulus.now > plan[-1]["b"]["reset"][1]


def test_schedule_refuses_no_level_or_a_wild_one():
    with pytest.raises(ValueError):
        controller.schedule([])
    with pytest.raises(ValueError):
        controller.schedule([1.3, 13])


# deck

def header(folder):
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as stream:
        stream.write("* models\n.temp 27\n")
    return path


def cells():
    return os.path.join(CASES, "controller", "cells.spice")


def test_deck_probes_the_switch_fingers_found_by_connection(tmp_path):
    text = controller.deck(str(tmp_path), header(tmp_path), cells(), [1.3])
    saves = [line.split()[1] for line in text.splitlines() if line.startswith("save @")]
    assert saves == [f"@m.xad{diode}.{finger}.msky130_fd_pr__pfet_01v8_lvt[id]"
                     for diode in ("a", "b") for finger in ("x0", "x3", "x9")]
    assert "set num_threads=1" in text
    assert "method=gear" in text
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [os.path.join(str(tmp_path), "header.spice"), cells()]


def test_deck_adds_the_schematic_levels_that_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(controller.ROOT, "circuit", f"{name}.spice")).read()
                               for name in ("pswitch", "comparator", "compensation", "reader", "pump", "bulk_switch", "bias")))
    text = controller.deck(str(tmp_path), header(tmp_path), str(netlist), [1.3])
    assert ".include " + os.path.join(controller.ROOT, "circuit", "active_diode.spice") in text
    assert ".include " + os.path.join(controller.ROOT, "circuit", "bias.spice") not in text
    saves = [line.split()[1] for line in text.splitlines() if line.startswith("save @")]
    assert saves == [f"@m.xad{diode}.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]" for diode in ("a", "b")]


def test_deck_without_a_switch_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(cells()).read().replace("IN gate VOUT WELL", "IN gate WELL WELL")
                       .replace("VOUT gate IN WELL", "WELL gate IN WELL"))
    with pytest.raises(ValueError, match="no switch device between ina and vout"):
        controller.deck(str(tmp_path), header(tmp_path), str(netlist), [1.3])


def test_missing_header_or_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        controller.run(str(tmp_path), str(tmp_path / "nothing.spice"), cells(), [1.3])
    with pytest.raises(FileNotFoundError):
        controller.run(str(tmp_path), header(tmp_path), str(tmp_path / "nothing.spice"), [1.3])


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        controller.run(str(tmp_path), header(tmp_path), cells(), [1.3])


# readings of a whole run

DIODE_VALUES = {
    "a": {"set": 3e-3, "reset": 48e-3, "on": {1e8: 0.21, 4e7: 0.125}, "off": {1.2e7: -9e-3, 3.6e6: 27e-3},
          "blanking": 1.7 * NS},
    "b": {"set": -4e-3, "reset": 55e-3, "on": {1e8: 0.19, 4e7: 0.118}, "off": {1.2e7: -5e-3, 3.6e6: 31e-3},
          "blanking": 2.3 * NS},
}


class Run:
    """A controller run with known thresholds and delays, on the schedule of the real deck.

    IN - VOUT follows the sources exactly, but IN is held where the switch turned on and
    jumps by 5 mV as it turns off. The supply gives the static current, a charge at each
    gate edge, and the switch leakage, less the channel current into VOUT.
    """

    WIDTH = 0.6 * NS

    def __init__(self, levels=(1.0,), static=70e-6, leak=1e-6, fall_charge=2e-12, rise_charge=3.5e-12,
                 extra_b=0.0, stuck=None, ready=True):
        self.levels = list(levels)
        self.stimulus, self.plan = controller.schedule(self.levels)
        self.static, self.leak = static, leak
        self.fall_charge = fall_charge
        self.rise_charge = {"a": rise_charge, "b": rise_charge + extra_b}
        self.stuck = stuck
        self.ready = ready

    def events(self, diode, windows):
        """(gate pulses, OFS pulses, OUT pulses, input holds) of one diode at one level."""
        values = DIODE_VALUES[diode]
        level = windows["level"]
        sections = windows[diode]
        gates, offsets, outs, holds = [], [], [], []

        begin, end = sections["set"]
        start = end - (controller.SET_TO - controller.SET_FROM) / controller.RATE
        outs.append((start + (values["set"] - controller.SET_FROM) / controller.RATE, end + 1 * NS))

        for edge in sections["edges"]:
            start, top = edge["on"]
            zero = start + (level - controller.LOW) / edge["rising"]
            on = zero + values["on"][edge["rising"]] / edge["rising"]
            fall, bottom = edge["off"]
            off = fall + (controller.PLATEAU - values["off"][edge["falling"]]) / edge["falling"]
            if self.stuck == (diode, edge["falling"]):
                off = bottom + 1 * NS
            gates.append((on, off))
            offsets.append((on + values["blanking"], off))
            holds.append((on, fall, level + values["on"][edge["rising"]], off, bottom))

        begin, end = sections["reset"]
        on = begin + controller.ARM + (level - controller.LOW) / controller.STEEP + 2 * NS
        start = end - (controller.RESET_FROM - controller.RESET_TO) / controller.RATE
        off = start + (controller.RESET_FROM - values["reset"]) / controller.RATE
        gates.append((on, off))
        offsets.append((on + values["blanking"], off))
        return gates, offsets, outs, holds

    def time_axis(self, marks):
        coarse = np.arange(0.0, self.stimulus.now, 1 * NS)
        fine = [np.arange(mark - 8 * NS, mark + 8 * NS, 0.01 * NS) for mark in marks]
        t = np.unique(np.concatenate([coarse, *fine, [self.stimulus.now]]))
        return t[(t >= 0) & (t <= self.stimulus.now)]

    def vectors(self):
        events = {diode: [self.events(diode, windows) for windows in self.plan] for diode in ("a", "b")}
        marks = [time for name in self.stimulus.points for time, _ in self.stimulus.points[name]]
        for diode in events:
            for gates, offsets, outs, _ in events[diode]:
                marks += [time for pulse in gates + offsets + outs for time in pulse]
        t = self.time_axis(marks)
        vout = source(self.stimulus, "vouts", t)
        supply = np.full_like(t, self.static)
        vectors = {"time": t, "v(vouta)": vout, "v(vctla)": vout, "v(voutb)": vout, "v(vctlb)": vout,
                   "v(ready)": vout if self.ready else 0.1 * vout}
        for diode in ("a", "b"):
            vin = source(self.stimulus, f"vin{diode}", t)
            low = np.zeros_like(t)
            ofs = np.zeros_like(t)
            out = np.zeros_like(t)
            for gates, offsets, outs, holds in events[diode]:
                for on, hold_end, limit, off, bottom in holds:
                    vin = np.where((t > on) & (t < hold_end), np.minimum(vin, limit), vin)
                    vin = vin + 0.005 * ((t > off - 0.3 * NS) & (t < bottom))
                for fall, rise in gates:
                    low += step(t, fall, self.WIDTH) - step(t, rise, self.WIDTH)
                    for when, charge in ((fall, self.fall_charge), (rise, self.rise_charge[diode])):
                        supply += charge / NS * np.clip(1 - np.abs(t - when) / NS, 0, 1)
                for rise, fall in offsets:
                    ofs += step(t, rise, 0.3 * NS) - step(t, fall, 0.3 * NS)
                for rise, fall in outs:
                    out += step(t, rise, 0.3 * NS) - step(t, fall, 0.3 * NS)
            gate = vout * (1 - low)
            channel = np.where(low > 0.5, np.abs(vin - vout) / 10.0, self.leak)
            supply -= channel * np.sign(vin - vout)
            vectors.update({f"v(in{diode})": vin, f"v(xad{diode}.gate)": gate,
                            f"v(xad{diode}.ofs)": vout * ofs, f"v(xad{diode}.out)": vout * out,
                            f"channel_{diode}": channel})
        vectors["i(voutsa)"] = -0.75 * supply
        vectors["i(voutsb)"] = -0.25 * supply
        return vectors

    def write(self, folder, drop=()):
        vectors = self.vectors()
        names = [name for name in vectors if name not in drop]
        write_raw(os.path.join(folder, controller.RAW), names, [vectors[name] for name in names])


def test_readings_of_a_known_run(tmp_path):
    Run().write(str(tmp_path))
    readings = controller.read(str(tmp_path), [1.0])
    assert list(readings) == [1.0]
    entry = readings[1.0]
    assert entry["static_ua"] == pytest.approx(70.0, abs=1e-6)
    assert entry["pulse_charge_pc"] == pytest.approx(5.5, abs=2e-3)
    for diode, values in DIODE_VALUES.items():
        got = entry[diode]
        assert got["offset_set_mv"] == pytest.approx(1e3 * values["set"], abs=0.01)
        assert got["offset_reset_mv"] == pytest.approx(1e3 * values["reset"] + 0.2, abs=0.01)
        assert got["on_mv"] == pytest.approx({slope: 1e3 * value for slope, value in values["on"].items()},
                                             abs=1e-3)
        assert got["off_mv"] == pytest.approx({slope: 1e3 * value for slope, value in values["off"].items()},
                                              abs=1e-3)
        assert got["blanking_ns"] == pytest.approx(1e9 * values["blanking"], abs=1e-3)


def test_readings_at_each_level_of_a_walk(tmp_path):
    Run(levels=(0.9, 1.6), rise_charge=5e-12, extra_b=2e-12).write(str(tmp_path))
    readings = controller.read(str(tmp_path), [0.9, 1.6])
    assert list(readings) == [0.9, 1.6]
    for entry in readings.values():
        assert entry["pulse_charge_pc"] == pytest.approx(8.0, abs=2e-3)
        assert entry["b"]["on_mv"][1e8] == pytest.approx(190.0, abs=1e-3)


def test_figures_name_every_reading(tmp_path):
    Run().write(str(tmp_path))
    lines = dict(controller.figures(controller.read(str(tmp_path), [1.0])))
    assert lines["on_mv_a_1v0_0"] == pytest.approx(210.0, abs=1e-3)
    assert lines["on_mv_a_1v0_0_slope"] == pytest.approx(100.0)
    assert lines["off_mv_b_1v0_1"] == pytest.approx(31.0, abs=1e-3)
    assert lines["off_mv_b_1v0_1_slope"] == pytest.approx(3.6)
    assert len(lines) == 2 + 2 * (3 + 2 * 4)
    assert all(re.fullmatch(r"\w+", name) for name in lines)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        controller.read(str(tmp_path), [1.0])
    Run().write(str(tmp_path), drop=("v(xadb.ofs)",))
    with pytest.raises(RawError):
        controller.read(str(tmp_path), [1.0])
    with open(os.path.join(str(tmp_path), controller.RAW), "r+b") as stream:
        stream.truncate(2000)
    with pytest.raises(RawError):
        controller.read(str(tmp_path), [1.0])


def test_a_reading_that_cannot_be_taken_names_itself(tmp_path):
    Run(stuck=("b", 3.6e6)).write(str(tmp_path))
    with pytest.raises(MeasureError, match=r"at VOUT 1 V: diode b, off_mv: GATE never rises"):
        controller.read(str(tmp_path), [1.0])


def test_a_reference_that_never_started_fails(tmp_path):
    Run(ready=False).write(str(tmp_path))
    with pytest.raises(MeasureError, match="READY"):
        controller.read(str(tmp_path), [1.0])


def test_command_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert controller.main(["controller", "1.3"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
