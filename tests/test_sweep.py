"""The sweep's order of points and its search for the EMF of a loaded peak."""

import types

import pytest

from vigrect import model, sweep


def test_sides_run_outward_from_the_nominal_fixture():
    source = model.fixture()
    found = {name: (below, above) for name, below, above in sweep.sides(source)}
    below, above = found["load"]
    assert [f.rl for f in below] == [750.0, 500.0]
    assert [f.rl for f in above] == [1500.0, 2000.0]
    below, above = found["carrier"]
    assert [f.carrier for f in below] == [11.3e6, 9.04e6, 6.78e6]
    assert above == []


def test_extrapolated_carries_the_line_on():
    assert sweep.extrapolated([], 1.0) is None
    assert sweep.extrapolated([(1.0, 0.5)], 2.0) == 0.5
    assert sweep.extrapolated([(1.0, 0.5), (2.0, 0.7)], 3.0) == pytest.approx(0.9)


def fake_simulate(peak_of_emf):
    def simulate(parameters, fixture, emf, vout_start):
        return types.SimpleNamespace(figures={"vpk_measured_v": peak_of_emf(emf)})
    return simulate


def test_at_peak_finds_the_emf_of_a_curved_peak(monkeypatch):
    monkeypatch.setattr(model, "simulate", fake_simulate(lambda emf: 3.0 * emf + 2.0 * emf ** 2))
    result, emf = sweep.at_peak(None, None, 1.5, 0.2)
    assert abs(result.figures["vpk_measured_v"] / 1.5 - 1) <= sweep.PEAK_TOLERANCE


def test_at_peak_fails_when_the_peak_is_never_reached(monkeypatch):
    monkeypatch.setattr(model, "simulate", fake_simulate(lambda emf: min(1.0, emf)))
    with pytest.raises(model.ModelError):
        sweep.at_peak(None, None, 1.5, 0.5)
