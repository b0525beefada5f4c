"""Ramp bench: the ramped source, the deck, and its figures on synthetic runs."""

import os
import shutil

import numpy as np
import pytest

from conftest import CASES, PERIOD, RectRun, uneven_time, write_raw
from test_post import dense_reference
from test_rectbench import LEAVES, cells, header
from vigrect import rampbench, restartbench

US = 1e-6


def test_deck_ramps_the_emf_and_runs_past_the_ramp(tmp_path):
    text = rampbench.bench_text(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), 8 * US)
    assert text.splitlines()[0] == "Vigrect whole rectifier, " + rampbench.TITLE
    assert "VENV ENVELOPE 0 pwl(0 0 8e-06 1)" in text
    assert "BEMF SRCP COILA v={emf}*sin(2*pi*{fcarrier}*time)*v(envelope)" in text
    assert "VEMF" not in text and "benches/source.spice" not in text
    assert "tran 0.1n 18.5u 0 0.2n" in text
    saves = [line.split()[1] for line in text.splitlines() if line.startswith(".save")]
    assert "v(xdut.ready)" in saves and "v(xdut.xada.gate)" in saves
    assert "v(xdut.xbias.vp)" not in saves


def test_the_restart_deck_keeps_its_gap(tmp_path):
    text = restartbench.bench_text(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES))
    assert "VENV ENVELOPE 0 pwl(0 1 6e-06 1 6.05e-06 0 8.5e-06 0 8.55e-06 1)" in text


def ramp_run(folder, rect, cycles):
    t = uneven_time(cycles * PERIOD, cycles * 600 + 1, 5)
    vectors = rect.vectors(t)
    names = list(vectors)
    write_raw(os.path.join(folder, "rect.raw"), names, [vectors[name] for name in names])
    shutil.copy(os.path.join(CASES, "rect", "run.sp"), os.path.join(folder, "circuit.sp"))
    shutil.copy(os.path.join(CASES, "rect", "cells.spice"), folder)


def test_figures_of_a_settled_run(tmp_path):
    rect = RectRun(cycles=120, ready=3.0 * US)
    ramp_run(str(tmp_path), rect, 120)
    values = dict(rampbench.figures(str(tmp_path), 4 * US))
    assert list(values) == ["reverse_pct", "pulses_per_half_cycle", "vce_pct", "pce_pct", "vout_v", "steady",
                            "ready_us", "ready_vctl_v", "ready_field_pct"]
    expected = dense_reference(rect)
    assert values["vce_pct"] == pytest.approx(expected["vce_pct"], rel=1e-3)
    assert values["reverse_pct"] == pytest.approx(expected["reverse_pct"], rel=3e-2)
    assert values["pulses_per_half_cycle"] == 1
    assert values["steady"] == 1
    assert values["ready_us"] == pytest.approx(3.0, abs=2e-3)
    assert values["ready_vctl_v"] == pytest.approx(rect.vout(np.array([3.0 * US]))[0], rel=1e-2)
    assert values["ready_field_pct"] == pytest.approx(75.0, abs=0.1)


def test_a_run_whose_ready_never_rises_fails(tmp_path):
    rect = RectRun(cycles=120, ready=20 * US)
    ramp_run(str(tmp_path), rect, 120)
    with pytest.raises(ValueError):
        rampbench.figures(str(tmp_path), 4 * US)


def test_main_needs_the_ramp_time(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RAMP_US", raising=False)
    assert rampbench.main() == 1
    assert "SIGNOFF_RAMP_US" in capsys.readouterr().err
