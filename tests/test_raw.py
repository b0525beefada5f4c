import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, write_raw, write_wrdata
from vigrect import kit
from vigrect.netlist import deck_mosfets
from vigrect.raw import RawError, canonical, read_raw, read_wrdata

NAMES = ["time", "v(acp)", "v(xdut.xada.gate)", "i(vacp)", "i(@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id])"]


def columns(points=50):
    t = np.linspace(0, 1e-7, points)
    return [t, np.sin(1e8 * t), 1.2 - t * 1e6, 1e-3 * np.cos(1e8 * t), -2e-5 * t / t[-1]]


# names

@pytest.mark.parametrize("name, expected", [
    ("acp", "v(acp)"), ("V(ACP)", "v(acp)"), ("v( acp )", "v(acp)"),
    ("xdut.xada.gate", "v(xdut.xada.gate)"),
    ("vacp#branch", "i(vacp)"), ("I(VACP)", "i(vacp)"),
    ("@m.x1[id]", "i(@m.x1[id])"), ("i(@m.x1[id])", "i(@m.x1[id])"),
    ("time", "time"), ("TIME", "time"),
])
def test_canonical_names(name, expected):
    assert canonical(name) == expected


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "rect.raw"
    data = columns()
    write_raw(path, NAMES, data, binary=binary)
    waves = read_raw(path)
    assert waves.names == NAMES
    assert waves.plotname == "Transient Analysis"
    for name, column in zip(NAMES, data):
        assert np.allclose(waves[name], column, rtol=1e-14, atol=0)
    assert waves["ACP"] is waves["v(acp)"]
    assert waves["vacp#branch"] is waves["i(vacp)"]
    assert waves["@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"] is waves[NAMES[4]]
    assert np.array_equal(waves.voltage("0"), np.zeros(50))
    assert np.array_equal(waves.voltage("GND"), np.zeros(50))


def test_plain_names_of_older_raw_files(tmp_path):
    path = tmp_path / "old.raw"
    write_raw(path, ["time", "acp", "vacp#branch", "@m.x1[id]"], columns()[:4])
    waves = read_raw(path)
    assert np.array_equal(waves["v(acp)"], waves["acp"])
    assert np.array_equal(waves["i(vacp)"], columns()[2])
    assert np.array_equal(waves["i(@m.x1[id])"], columns()[3])


def test_raw_with_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, NAMES, columns(50))
    write_raw(path, NAMES[:2], columns(20)[:2], binary=False, append=True)
    assert len(read_raw(path)) == 50
    assert len(read_raw(path, 1)) == 20
    with pytest.raises(RawError, match="no plot 2"):
        read_raw(path, 2)


def test_raw_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")


def test_raw_missing_vector(tmp_path):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns())
    waves = read_raw(path)
    assert "vout" not in waves
    with pytest.raises(RawError, match="no vector vout"):
        waves["vout"]
    # a node is not a branch current of the same name
    with pytest.raises(RawError):
        waves["i(acp)"]


def test_raw_cut_short(tmp_path):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns())
    blob = path.read_bytes()
    path.write_bytes(blob[:-8])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_raw_ascii_cut_short(tmp_path):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns(), binary=False)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-20]) + "\n")
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    ("No. Points: 50", "No. Points: fifty"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("\t2\tv(xdut.xada.gate)", "\t7\tv(xdut.xada.gate)"),
    ("Flags: real", "garbled header"),
    ("Binary:", "Data:"),
])
def test_raw_garbled_header(tmp_path, old, new):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns())
    blob = path.read_bytes()
    assert old.encode() in blob
    path.write_bytes(blob.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawError):
        read_raw(path)


def test_raw_garbled_ascii_value(tmp_path):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns(), binary=False)
    lines = path.read_text().splitlines()
    start = lines.index("Values:")
    lines[start + 9] = "\t1.0e-0x3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RawError, match="convert"):
        read_raw(path)


def test_raw_trailing_garbage(tmp_path):
    path = tmp_path / "rect.raw"
    write_raw(path, NAMES, columns())
    with open(path, "ab") as stream:
        stream.write(b"garbage")
    with pytest.raises(RawError, match="after the data"):
        read_raw(path)


def test_raw_complex_is_refused(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, NAMES, columns())
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(RawError, match="complex"):
        read_raw(path)


def test_raw_nan_vector_fails_on_use(tmp_path):
    path = tmp_path / "rect.raw"
    data = columns()
    data[1][7] = np.nan
    write_raw(path, NAMES, data)
    waves = read_raw(path)
    with pytest.raises(RawError, match="NaN"):
        waves["acp"]
    assert np.array_equal(waves["i(vacp)"], data[3])


# wrdata tables

WRDATA = ["time", "v(in)", "v(vout)", "v(vctl)", "v(cmp)", "v(ofs)", "v(gate)"]


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "offset_1v0.dat"
    t = np.linspace(0, 1e-6, 11)
    data = [t] + [np.full_like(t, k) + t * 1e6 for k in range(1, 7)]
    write_wrdata(path, WRDATA, data)
    waves = read_wrdata(path)
    assert waves.names == WRDATA
    assert np.allclose(waves["in"], data[1], rtol=1e-8)
    assert np.allclose(waves["V(GATE)"], data[6], rtol=1e-8)


def test_wrdata_repeated_time_column(tmp_path):
    path = tmp_path / "bias.dat"
    t = np.linspace(0, 1e-6, 5)
    write_wrdata(path, ["time", "time", "i(viref)"], [t, t, 5e-6 + 0 * t])
    waves = read_wrdata(path)
    assert np.allclose(waves["time"], t)
    assert np.allclose(waves["viref#branch"], 5e-6)


@pytest.mark.parametrize("line, reason", [
    (" 1.0e-7  0.5  abc", "not a number"),
    (" 1.0e-7  0.5", "2 fields"),
    (" 1.0e-7  0.5  0.7  0.9", "4 fields"),
])
def test_wrdata_garbled_line(tmp_path, line, reason):
    path = tmp_path / "bad.dat"
    path.write_text(" time  v(in)  v(vout)\n 0  0.1  0.2\n" + line + "\n 2e-7  0.3  0.4\n")
    with pytest.raises(RawError, match=reason):
        read_wrdata(path)


def test_wrdata_empty_or_header_only(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(RawError, match="empty"):
        read_wrdata(path)
    path.write_text(" time  v(in)\n")
    with pytest.raises(RawError, match="no data"):
        read_wrdata(path)


def test_wrdata_nan_fails_on_use(tmp_path):
    path = tmp_path / "nan.dat"
    path.write_text(" time  v(in)  v(vout)\n 0  0.1  0.2\n 1e-7  nan  0.4\n")
    waves = read_wrdata(path)
    with pytest.raises(RawError, match="NaN"):
        waves["in"]
    assert np.allclose(waves["vout"], [0.2, 0.4])


# a raw file written by ngspice

def test_ngspice_raw_names(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(CASES, "naming", name), tmp_path)
    (tmp_path / "header.spice").write_text(kit.header("tt"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    waves = read_raw(tmp_path / "rect.raw")
    for name in ("v(acp)", "v(acn)", "v(vout)", "v(vctl)", "v(xdut.xada.gate)", "v(xdut.wella)",
                 "i(vacp)", "i(vload)", "i(vctlj)",
                 "i(@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id])",
                 "i(@m.xdut.xadb.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id])"):
        assert name in waves.names
    assert np.array_equal(waves["ACP"], waves["v(acp)"])
    assert np.array_equal(waves["vload#branch"], waves["i(vload)"])
    probe = waves["@m.xdut.xada.xsw.xm1.msky130_fd_pr__pfet_01v8_lvt[id]"]
    assert np.max(np.abs(probe)) > 1e-6

    # the load ammeter carries v(loadp) / 1k into the load
    assert np.allclose(waves["i(vload)"], waves["loadp"] / 1e3, rtol=1e-6, atol=1e-12)
    assert np.max(waves["vout"]) > 0.1

    # every kit MOSFET terminal of the flattened netlist is a vector of the file
    devices = deck_mosfets(tmp_path / "run.sp", (str(tmp_path),))
    assert sorted(device.name for device in devices) == [
        "xdut.xada.xsw.xm1", "xdut.xadb.xsw.xm1", "xdut.xnl.xm1", "xdut.xnl.xm2"]
    for device in devices:
        for node in device.nodes:
            assert len(waves.voltage(node)) == len(waves)

    ascii = read_raw(tmp_path / "rect_ascii.raw")
    assert ascii.names == waves.names
    for name in waves.names:
        assert np.allclose(ascii[name], waves[name], rtol=1e-12, atol=0)
