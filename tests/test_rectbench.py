import os

import pytest

from conftest import CASES, ROOT
from vigrect import rectbench
from vigrect.netlist import NetlistError

LEAVES = ["nlower", "pswitch", "comparator", "compensation", "reader", "pump", "bulk_switch", "bias", "handback"]


def cells(folder, names, extra=""):
    """A cells file as signoff writes it: the circuit files of the named leaves, plus extra text."""
    text = "* cells\n"
    for name in names:
        text += open(os.path.join(ROOT, "circuit", f"{name}.spice")).read() + "\n"
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as stream:
        stream.write(text + extra)
    return path


def header(folder):
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as stream:
        stream.write("* models\n.temp 27\n")
    return path


def included(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


def test_deck_keeps_the_levels_above_and_drops_the_leaves(tmp_path):
    text = rectbench.deck(header(tmp_path), cells(tmp_path, LEAVES))
    names = [os.path.relpath(path, ROOT) for path in included(text)[2:]]
    assert names == ["circuit/active_diode.spice", "circuit/vigrect.spice", "benches/emf.spice",
                     "benches/source.spice"]


def test_deck_drops_a_drawn_active_diode_that_the_netlist_holds(tmp_path):
    extracted = ".subckt active_diode IN INX VOUT VCTL WELL IB READY VADJ GND\n.ends active_diode\n"
    text = rectbench.deck(header(tmp_path), cells(tmp_path, ["nlower", "bulk_switch", "bias"], extracted))
    names = [os.path.relpath(path, ROOT) for path in included(text)[2:]]
    assert "circuit/active_diode.spice" not in names
    assert "circuit/vigrect.spice" in names


def test_bench_saves_switch_probes_and_every_terminal(tmp_path):
    text = rectbench.bench_text(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), 1.5)
    saves = [line.split()[1] for line in text.splitlines() if line.startswith(".save")]
    assert "@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]" in saves
    assert "@m.xdut.xadb.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]" in saves
    assert "v(xdut.xada.xcomp.onb)" in saves
    assert "v(xdut.xbias.vp)" in saves
    assert len(saves) == len(set(saves))
    assert "tran 0.1n 5.5u 0 0.2n" in text


@pytest.mark.parametrize("vpk, stop", [(1.0, "6u"), (1.2, "6u"), (1.5, "5.5u"), (1.8, "5.5u")])
def test_low_peaks_run_longer(tmp_path, vpk, stop):
    text = rectbench.bench_text(str(tmp_path), header(tmp_path), cells(tmp_path, LEAVES), vpk)
    assert f"tran 0.1n {stop} 0 0.2n" in text


def case_active_diode(case):
    """The active diode of a test case, with the ports of the real block."""
    text = open(os.path.join(CASES, case, "cells.spice")).read()
    body = text.split(".subckt active_diode IN VOUT WELL\n")[1]
    return ".subckt active_diode IN INX VOUT VCTL WELL IB READY VADJ GND\n" + body


def test_bench_finds_renumbered_switch_fingers(tmp_path):
    netlist = cells(tmp_path, LEAVES, case_active_diode("rect_extracted"))
    text = rectbench.bench_text(str(tmp_path), header(tmp_path), netlist, 1.2)
    probes = [line.split()[1] for line in text.splitlines() if line.startswith(".save @")]
    assert probes == [f"@m.xdut.{side}.{finger}.msky130_fd_pr__pfet_01v8_lvt[id]"
                      for side in ("xada", "xadb") for finger in ("x0", "x5", "x12")]


def test_bench_fails_without_a_switch(tmp_path):
    netlist = cells(tmp_path, LEAVES, case_active_diode("rect_noswitch"))
    with pytest.raises(NetlistError, match="no switch device"):
        rectbench.bench_text(str(tmp_path), header(tmp_path), netlist, 1.2)


def test_template_without_a_saves_line_fails(tmp_path, monkeypatch):
    template = tmp_path / "rect.sp"
    template.write_text(open(rectbench.TEMPLATE).read().replace("* saves\n", ""))
    monkeypatch.setattr(rectbench, "TEMPLATE", str(template))
    with pytest.raises(NetlistError, match="saves"):
        rectbench.deck(header(tmp_path), cells(tmp_path, LEAVES))
