"""Restart bench: the gated source, the deck, and its figures on synthetic runs."""

import os
import shutil

import numpy as np
import pytest

from conftest import CASES, PERIOD, RectRun, uneven_time, write_raw
from test_post import dense_reference
from test_rectbench import LEAVES, cells, header
from vigrect import rectbench, restartbench, sibling
from vigrect.netlist import NetlistError

US = 1e-6


def test_source_is_gated_around_the_gap():
    text = restartbench.gated_source()
    assert "VEMF" not in text
    assert "BEMF SRCP COILA v={emf}*sin(2*pi*{fcarrier}*time)*v(envelope)" in text
    assert "VENV ENVELOPE 0 pwl(0 1 6e-06 1 6.05e-06 0 8.5e-06 0 8.55e-06 1)" in text
    assert text.count("C2 SRCP SRCN 91.8p") == 1


def test_source_without_a_sine_emf_fails(tmp_path, monkeypatch):
    source = tmp_path / "source.spice"
    source.write_text(open(restartbench.SOURCE).read().replace("sin(0 {emf}", "pulse(0 {emf}"))
    monkeypatch.setattr(restartbench, "SOURCE", str(source))
    with pytest.raises(NetlistError, match="sine EMF"):
        restartbench.gated_source()


def test_deck_runs_past_the_return_with_a_short_save_list(tmp_path):
    text = restartbench.bench_text(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES))
    assert "tran 0.1n 19u 0 0.2n" in text
    assert "benches/source.spice" not in text
    assert "BEMF" in text
    saves = [line.split()[1] for line in text.splitlines() if line.startswith(".save")]
    assert "@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]" in saves
    assert "v(vout)" in saves and "i(vacp)" in saves
    assert "v(xdut.xbias.vp)" not in saves


def restart_run(folder, back_to=1.0, cycles=258):
    """A rect run whose output collapses in the gap and comes back to back_to times its level."""
    rect = RectRun(cycles=cycles)
    t = uneven_time(cycles * PERIOD, cycles * 600 + 1, 5)
    vectors = rect.vectors(t)
    ripple = rect.ripple * np.sin(4 * np.pi * t / PERIOD)
    before = rect.v0 * (1 - np.exp(-t / rect.tau))
    fall = rect.v0 * np.exp(-(t - 6 * US) / (0.47 * US))
    left = rect.v0 * np.exp(-2.5 / 0.47)
    level = back_to * rect.v0
    after = level - (level - left) * np.exp(-(t - 8.5 * US) / (0.3 * US))
    vectors["v(vout)"] = np.where(t < 6 * US, before, np.where(t < 8.5 * US, fall, after)) + ripple
    names = list(vectors)
    write_raw(os.path.join(folder, "rect.raw"), names, [vectors[name] for name in names])
    shutil.copy(os.path.join(CASES, "rect", "run.sp"), os.path.join(folder, "circuit.sp"))
    shutil.copy(os.path.join(CASES, "rect", "cells.spice"), folder)
    return rect


def test_figures_of_a_restart(tmp_path):
    rect = restart_run(str(tmp_path))
    values = dict(restartbench.figures(str(tmp_path)))
    assert list(values) == ["t90_us", "vce_pct", "pce_pct", "reverse_pct", "vout_v", "plain_vout_v", "steady"]
    left = np.exp(-2.5 / 0.47)
    # the 1 mV ripple on a 0.4 mV/ns rise moves the crossing by up to 2.5 ns
    assert values["t90_us"] == pytest.approx(0.3 * np.log((1 - left) / 0.1), abs=3e-3)
    assert values["plain_vout_v"] == pytest.approx(rect.v0, rel=1e-4)
    assert values["steady"] == 1
    expected = dense_reference(rect)
    assert values["vce_pct"] == pytest.approx(expected["vce_pct"], rel=1e-3)
    assert values["pce_pct"] == pytest.approx(expected["pce_pct"], rel=1e-3)
    assert values["reverse_pct"] == pytest.approx(expected["reverse_pct"], rel=3e-2)


def test_a_stall_after_the_gap_fails_the_start_up(tmp_path):
    rect = restart_run(str(tmp_path), back_to=0.7)
    values = dict(restartbench.figures(str(tmp_path)))
    assert values["t90_us"] == pytest.approx(1e6 * (rect.cycles * PERIOD) - 8.5, rel=1e-6)
    assert values["vout_v"] == pytest.approx(0.7 * rect.v0, rel=1e-3)
    assert values["plain_vout_v"] == pytest.approx(rect.v0, rel=1e-4)


def test_a_run_that_stops_in_the_gap_fails(tmp_path):
    restart_run(str(tmp_path), cycles=100)
    with pytest.raises(ValueError):
        restartbench.figures(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    restart_run(str(tmp_path))
    path = tmp_path / "rect.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(ValueError):
        restartbench.figures(str(tmp_path))


def points(tmp_path):
    """The rect and restart folders of one point in one spec folder, with the same models and cells."""
    rect = tmp_path / "spec" / "rect" / "tt_vpk_1.2"
    mine = tmp_path / "spec" / "restart" / "tt_vpk_1.2"
    for folder in (rect, mine):
        folder.mkdir(parents=True)
        header(str(folder))
        cells(str(folder), LEAVES)
    return rect, mine


def test_the_rect_run_at_the_point_is_read_and_not_run_again(tmp_path, monkeypatch):
    rect, mine = points(tmp_path)
    restart_run(str(rect))
    shutil.copy(rect / "cells.spice", mine / "cells.spice")
    sibling.mark(str(rect), True, [("pce_pct", 70.0)])

    def run(*arguments):
        raise AssertionError("simulated again")

    monkeypatch.setattr(restartbench.ngspice, "run", run)
    values = dict(restartbench.run(str(mine), os.path.join(mine, "header.spice"), os.path.join(mine, "cells.spice")))
    assert values["steady"] == 1
    assert not os.path.exists(mine / "run.sp")


def test_a_rect_run_without_waveforms_fails_the_restart(tmp_path):
    rect, mine = points(tmp_path)
    sibling.mark(str(rect), False, error="ngspice failed on run.sp")
    with pytest.raises(RuntimeError, match="wrote no waveforms: ngspice failed"):
        restartbench.run(str(mine), os.path.join(mine, "header.spice"), os.path.join(mine, "cells.spice"))


def test_the_rect_run_at_the_restart_peak_goes_on_through_the_gap(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(rectbench.ngspice, "run", lambda folder, deck, text, product: decks.append(text))
    rectbench.run(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), restartbench.VPK)
    assert "tran 0.1n 19u 0 0.2n" in decks[0] and "BEMF" in decks[0]
    (tmp_path / "run.sp").write_text(decks[0])
    assert rectbench.plain_until(str(tmp_path)) == restartbench.FIELD_OFF
    # the rect bench saves every device terminal, for its stress row
    assert "v(xdut.xbias.vp)" in [line.split()[1] for line in decks[0].splitlines() if line.startswith(".save")]
    assert rectbench.stop_time(restartbench.VPK) == f"{1e6 * restartbench.FIELD_OFF:g}u"
    rectbench.run(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), 1.5)
    assert "tran 0.1n 5.5u " in decks[1] and "BEMF" not in decks[1]
    (tmp_path / "run.sp").write_text(decks[1])
    assert rectbench.plain_until(str(tmp_path)) is None


def test_the_rect_figures_of_a_run_through_the_gap_are_those_of_its_start(tmp_path):
    """The start from zero is read up to the field's end, before the output collapses."""
    rect = restart_run(str(tmp_path))
    (tmp_path / "run.sp").write_text(f"Vigrect whole rectifier, {restartbench.TITLE}\n")
    waves = rectbench.start_waves(str(tmp_path))
    assert waves["time"][-1] == pytest.approx(restartbench.FIELD_OFF, rel=1e-3)
    assert waves["vout"][-1] > 0.9 * rect.v0


def test_a_rect_run_that_fails_is_marked_over(tmp_path, monkeypatch):
    """A bench waiting on the rect run stops waiting whichever way the run fails."""
    def run(*arguments):
        raise KeyError("no vector v(vout)")

    monkeypatch.setattr(rectbench, "run", run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VPK", "1.2")):
        monkeypatch.setenv(name, value)
    assert rectbench.main() == 1
    done = sibling.wait(str(tmp_path), polls=1)
    assert done["raw"] is False and "v(vout)" in done["error"]
