import os

import pytest

from conftest import CASES
from vigrect.netlist import Mosfet, NetlistError, deck_mosfets, mosfets, read_lines, strip_comment, tokens

CASE = os.path.join(CASES, "netlist")


def test_flattened_nodes_of_the_case_deck():
    devices = deck_mosfets(os.path.join(CASE, "run.sp"), (CASE,))
    assert devices == [
        Mosfet("xdut.xpair.xm1", "sky130_fd_pr__nfet_01v8", ("xdut.net1", "a", "xdut.xpair.tail", "0")),
        Mosfet("xdut.xpair.xm2", "sky130_fd_pr__nfet_01v8", ("xdut.net1", "b", "xdut.xpair.tail", "0")),
        Mosfet("xdut.xpair.xt", "sky130_fd_pr__nfet_01v8_lvt", ("xdut.xpair.tail", "xdut.xpair.bias", "0", "0")),
        Mosfet("xdut.xload.xm3", "sky130_fd_pr__pfet_01v8", ("out", "xdut.net1", "sup", "sup")),
    ]


def test_rect_case_deck():
    devices = deck_mosfets(os.path.join(CASES, "rect", "run.sp"), (os.path.join(CASES, "rect"),))
    nodes = {device.name: device.nodes for device in devices}
    assert nodes["xdut.xada.xsw.xm1"] == ("acp", "xdut.xada.gate", "vout", "xdut.wella")
    assert nodes["xdut.xadb.xsw.xm1"] == ("acn", "xdut.xadb.gate", "vout", "xdut.wellb")
    assert nodes["xdut.xnl.xm1"] == ("acn", "acp", "0", "0")
    assert len(devices) == 4


def test_comments():
    assert strip_comment("XM1 a b c d nfet $ note") == "XM1 a b c d nfet"
    assert strip_comment("VSUP SUP 0 1.8 ; supply") == "VSUP SUP 0 1.8"
    assert strip_comment("R1 a$b c 1k") == "R1 a$b c 1k"
    assert strip_comment("$ whole line") == ""


def test_tokens_keep_parameters_whole():
    assert tokens("X1 a b sub w = {2 * wn} l=0.15") == ["X1", "a", "b", "sub", "w={2 * wn}", "l=0.15"]


def deck(tmp_path, text, name="run.sp", title="* test deck\n"):
    path = tmp_path / name
    path.write_text(title + text)
    return path


def test_title_line_is_not_a_device(tmp_path):
    path = deck(tmp_path, "XM1 d g s b sky130_fd_pr__nfet_01v8\n", title="XM9 a b c d sky130_fd_pr__nfet_01v8\n")
    assert [device.name for device in deck_mosfets(path)] == ["xm1"]


def test_global_and_ground_nodes(tmp_path):
    path = deck(tmp_path, """.global VDD
.subckt inv A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8
XN Y A GND 0 sky130_fd_pr__nfet_01v8
.ends
X1 IN OUT inv
""")
    assert [device.nodes for device in deck_mosfets(path)] == [("out", "in", "vdd", "vdd"),
                                                              ("out", "in", "0", "0")]


def test_missing_include_fails(tmp_path):
    path = deck(tmp_path, ".include cells_missing.spice\nXM1 d g s b sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(NetlistError, match="cells_missing.spice"):
        deck_mosfets(path, (str(tmp_path),))


def test_include_found_in_the_current_folder(tmp_path, monkeypatch):
    run = tmp_path / "run"
    root = tmp_path / "root"
    (root / "circuit").mkdir(parents=True)
    run.mkdir()
    (root / "circuit" / "cell.spice").write_text(".subckt cell A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8\n.ends\n")
    path = deck(run, ".include circuit/cell.spice\nX1 N cell\n")
    monkeypatch.chdir(root)
    assert deck_mosfets(path, (str(run), os.getcwd()))[0].nodes == ("n", "n", "0", "0")
    with pytest.raises(NetlistError):
        deck_mosfets(path, (str(run),))


def test_kit_model_includes_are_skipped(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = deck(tmp_path, f".include {tmp_path}/nokit/sky130A/models/all.spice\n"
                          ".lib /somewhere/sky130.lib.spice tt\n"
                          "XM1 d g s b sky130_fd_pr__nfet_01v8\n")
    assert len(deck_mosfets(path)) == 1


def test_continuation_before_any_line_fails(tmp_path):
    path = deck(tmp_path, "+ w=1\n")
    with pytest.raises(NetlistError, match="continuation"):
        read_lines(path)


@pytest.mark.parametrize("text, reason", [
    ("X1 a b missing_cell\n", "unknown subcircuit"),
    ("XM1 d g s sky130_fd_pr__nfet_01v8 w=1\n", "3 nodes"),
    (".subckt two A B\n.ends\nX1 a two\n", "1 nodes for two"),
    (".subckt open A\nR1 A 0 1k\n", "no .ends"),
    (".ends\n", ".ends without"),
    ("X1 sky130_fd_pr__nfet_01v8\n", "no subcircuit"),
])
def test_bad_netlists_fail(tmp_path, text, reason):
    path = deck(tmp_path, text)
    with pytest.raises(NetlistError, match=reason):
        deck_mosfets(path)


def test_recursive_subcircuit_fails():
    lines = [".subckt loop A", "X1 A loop", ".ends", "X1 n loop"]
    with pytest.raises(NetlistError, match="deep"):
        mosfets(lines)


def test_self_include_fails(tmp_path):
    path = deck(tmp_path, ".include run.sp\n")
    with pytest.raises(NetlistError, match="deep"):
        read_lines(path, (str(tmp_path),))
