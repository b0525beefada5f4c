"""Stall bench readings on synthetic runs: a settled output, a stalled one still moving, and a garbled file."""

import os

import numpy as np
import pytest

from conftest import OMEGA, PERIOD, uneven_time, write_raw
from vigrect import stallbench


def fake_run(vout_of_t, vpk=1.2, cycles=55, broken=False):
    """Stand-in for ngspice: writes rect.raw with a sine input and the given output."""
    def run(folder, deck, text, product):
        assert ".ic v(vout)=0.9900" in text
        t = uneven_time(cycles * PERIOD, cycles * 400 + 1)
        vdiff = vpk * np.sin(OMEGA * t)
        columns = [t, np.maximum(vdiff, 0), np.maximum(-vdiff, 0), vout_of_t(t)]
        if broken:
            columns[3][5] = np.nan
        path = os.path.join(folder, product)
        write_raw(path, ["time", "v(acp)", "v(acn)", "v(vout)"], columns)
        return path
    return run


def header_and_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt active_diode IN INX VOUT VCTL WELL IB READY VADJ GND\n"
                       ".ends active_diode\n")
    return str(header), str(netlist)


def test_settled_output(tmp_path, monkeypatch):
    monkeypatch.setattr(stallbench.ngspice, "run", fake_run(lambda t: np.full_like(t, 1.0)))
    vout, vce, steady = stallbench.run(str(tmp_path), *header_and_netlist(tmp_path))
    assert steady == 1
    assert vout == pytest.approx(1.0, rel=1e-6)
    assert vce == pytest.approx(100 / 1.2, rel=2e-3)


def test_output_still_falling_prints_failing_figures(tmp_path, monkeypatch):
    # a slow sag of 2% a window: not steady, read all the same over the last window
    sag = 0.02 / (10 * PERIOD)
    monkeypatch.setattr(stallbench.ngspice, "run", fake_run(lambda t: 0.99 - sag * t))
    vout, vce, steady = stallbench.run(str(tmp_path), *header_and_netlist(tmp_path))
    assert steady == 0
    assert vout == pytest.approx(0.99 - sag * 50 * PERIOD, rel=1e-3)


def test_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stallbench.ngspice, "run", fake_run(lambda t: np.full_like(t, 1.0), broken=True))
    with pytest.raises(ValueError):
        stallbench.run(str(tmp_path), *header_and_netlist(tmp_path))
