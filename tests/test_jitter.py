import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from vigrect import jitter
from vigrect.netlist import NetlistError
from vigrect.raw import RawError

JITTER = os.path.join(CASES, "jitter")
POLE = os.path.join(JITTER, "noise_pole.dat")

# the single-pole case: flat 20 nV/sqrt(Hz) at the input, gain 3000, pole at 20 MHz
DENSITY = 20e-9
GAIN = 3000.0
POLE_HZ = 20e6


def pole_answer(low, high):
    """RMS input noise of the single-pole case over a band, referred through the gain at low."""
    integral = POLE_HZ * (math.atan(high / POLE_HZ) - math.atan(low / POLE_HZ))
    return DENSITY * math.sqrt(integral) * math.sqrt(1 + (low / POLE_HZ) ** 2)


def pole_spectra(pole_hz=POLE_HZ, density=DENSITY):
    frequency = 10 ** (np.arange(121) / 20 + 5)
    output = density * GAIN / np.sqrt(1 + (frequency / pole_hz) ** 2)
    return frequency, output, np.full_like(frequency, density)


# jitter from noise and slope

def test_jitter_is_noise_over_slope():
    assert jitter.jitter_ps(100.0, 5e6) == pytest.approx(20.0)
    assert jitter.jitter_ps(100.0, 10e6) == pytest.approx(10.0)
    assert jitter.jitter_ps(250.0, 2.5e6) == pytest.approx(100.0)


def test_jitter_takes_a_falling_slope_by_its_size():
    assert jitter.jitter_ps(100.0, -5e6) == pytest.approx(20.0)


@pytest.mark.parametrize("noise, slope", [(100.0, 0.0), (100.0, math.nan), (-1.0, 5e6), (math.inf, 5e6)])
def test_jitter_refuses_what_cannot_time_a_crossing(noise, slope):
    with pytest.raises(ValueError):
        jitter.jitter_ps(noise, slope)


# reading a noise table

def test_single_pole_file_gives_its_known_input_noise():
    noise, gain, bandwidth = jitter.input_noise(*jitter.read_noise(POLE))
    assert noise == pytest.approx(pole_answer(*jitter.BAND_HZ), rel=1e-3)
    assert noise == pytest.approx(112e-6, rel=0.01)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert bandwidth == pytest.approx(POLE_HZ, rel=0.02)


def test_input_noise_follows_density_and_bandwidth():
    base, _, _ = jitter.input_noise(*pole_spectra())
    louder, _, _ = jitter.input_noise(*pole_spectra(density=2 * DENSITY))
    wider, _, _ = jitter.input_noise(*pole_spectra(pole_hz=4 * POLE_HZ))
    assert louder == pytest.approx(2 * base, rel=1e-3)
    assert wider == pytest.approx(2 * base, rel=0.01)


def test_only_the_band_is_integrated():
    frequency, output, referred = pole_spectra()
    band = (1e5, 1e11)
    narrow = (1e6, 1e11)
    full, _, _ = jitter.input_noise(frequency, output, referred, band)
    high, _, _ = jitter.input_noise(frequency, output, referred, narrow)
    assert full == pytest.approx(pole_answer(*band), rel=1e-3)
    assert high < full


def test_swapped_spectra_are_refused():
    frequency, output, referred = jitter.read_noise(POLE)
    with pytest.raises(jitter.JitterError, match="amplify"):
        jitter.input_noise(frequency, referred, output)


def test_band_too_close_to_the_bandwidth_is_refused():
    with pytest.raises(jitter.JitterError, match="too close"):
        jitter.input_noise(*pole_spectra(pole_hz=5e9))


def test_gain_without_roll_off_is_refused():
    frequency, _, referred = pole_spectra()
    with pytest.raises(jitter.JitterError, match="roll off"):
        jitter.input_noise(frequency, GAIN * referred, referred)


def test_silent_devices_are_refused():
    frequency, output, referred = pole_spectra()
    with pytest.raises(jitter.JitterError):
        jitter.input_noise(frequency, np.zeros_like(output), referred)
    with pytest.raises(jitter.JitterError):
        jitter.input_noise(frequency, np.zeros_like(output), np.zeros_like(referred))


def test_sweep_short_of_the_band_is_refused():
    frequency, output, referred = pole_spectra()
    with pytest.raises(jitter.JitterError, match="cover"):
        jitter.input_noise(frequency[20:], output[20:], referred[20:])


def test_cut_noise_table_fails():
    with pytest.raises(RawError):
        jitter.read_noise(os.path.join(JITTER, "noise_cut.dat"))


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(OSError):
        jitter.read_noise(os.path.join(tmp_path, "jitter_noise.dat"))


def test_table_with_nan_fails(tmp_path):
    path = os.path.join(tmp_path, "jitter_noise.dat")
    text = open(POLE).read().splitlines()
    words = text[10].split()
    text[10] = " " + "  ".join([words[0], "nan", words[2]])
    with open(path, "w") as stream:
        stream.write("\n".join(text) + "\n")
    with pytest.raises(RawError):
        jitter.input_noise(*jitter.read_noise(path))


# bias point

def test_crossing_is_read_from_the_bias_table():
    offset = jitter.crossing_mv(os.path.join(JITTER, "bias_tt_1v0.dat"), 1.0)
    assert offset == pytest.approx(1e3 * (1.0584881921 - 0.99996387271), abs=1e-6)


def test_bias_without_a_crossing_fails():
    with pytest.raises(jitter.JitterError, match="no crossing"):
        jitter.crossing_mv(os.path.join(JITTER, "bias_no_crossing.dat"), 1.0)


def test_bias_at_another_supply_fails():
    with pytest.raises(jitter.JitterError, match="expected"):
        jitter.crossing_mv(os.path.join(JITTER, "bias_tt_1v0.dat"), 1.6)


def test_missing_bias_table_fails(tmp_path):
    with pytest.raises(OSError):
        jitter.crossing_mv(os.path.join(tmp_path, "jitter_bias.dat"), 1.0)


# deck

def write_cells(folder, names):
    text = "* cells\n" + "".join(open(os.path.join(ROOT, "circuit", f"{name}.spice")).read() for name in names)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def test_deck_runs_the_search_and_noise_on_one_thread(tmp_path):
    netlist = write_cells(tmp_path, ["comparator", "bias"])
    text = jitter.deck("/kit/header.spice", netlist, 1.6)
    lines = text.splitlines()
    assert lines[1:3] == [".include /kit/header.spice", f".include {netlist}"]
    assert "set num_threads=1" in lines
    assert "klu" not in text.lower()
    assert lines.count("meas dc trip when v(out)=0.8 rise=1") == len(jitter.SEARCH_STEPS_V)
    assert "alter vins dc = trip + 1.25e-07" in lines
    assert "noise v(out) vins dec 20 100000 1e+11" in lines


def test_deck_needs_the_comparator_and_its_reference(tmp_path):
    with pytest.raises(NetlistError, match="bias"):
        jitter.deck("header.spice", write_cells(tmp_path, ["comparator"]), 1.0)


# one call, with ngspice stood in for by a writer of known tables

def fake_ngspice(bias=None, noise=None, log=""):
    def run(command, cwd, stdout, stderr):
        assert command == ["ngspice", "-b", jitter.DECK]
        stdout.write(log)
        for source, name in ((bias, jitter.BIAS_FILE), (noise, jitter.NOISE_FILE)):
            if source:
                shutil.copy(source, os.path.join(cwd, name))
        return subprocess.CompletedProcess(command, 0)
    return run


def test_call_returns_the_known_noise(tmp_path, monkeypatch):
    netlist = write_cells(tmp_path, ["comparator", "bias"])
    monkeypatch.setattr(jitter.subprocess, "run", fake_ngspice(os.path.join(JITTER, "bias_tt_1v0.dat"), POLE))
    assert jitter.input_noise_uv(str(tmp_path), "header.spice", netlist, 1.0) == pytest.approx(
        1e6 * pole_answer(*jitter.BAND_HZ), rel=1e-3)


@pytest.mark.parametrize("bias, noise, log, message", [
    ("bias_tt_1v0.dat", None, "", "no jitter_noise.dat"),
    (None, "noise_pole.dat", "", "no jitter_bias.dat"),
    ("bias_tt_1v0.dat", "noise_pole.dat", "noise simulation(s) aborted\n", "ngspice failed"),
    ("bias_tt_1v0.dat", "noise_pole.dat", " meas dc trip when v(out)=0.5 rise=1 failed!\n", "trip point"),
])
def test_call_fails_on_a_failed_run(tmp_path, monkeypatch, bias, noise, log, message):
    netlist = write_cells(tmp_path, ["comparator", "bias"])
    for name in (jitter.BIAS_FILE, jitter.NOISE_FILE):
        shutil.copy(POLE, os.path.join(tmp_path, name))
    monkeypatch.setattr(jitter.subprocess, "run", fake_ngspice(
        bias and os.path.join(JITTER, bias), noise and os.path.join(JITTER, noise), log))
    with pytest.raises(jitter.JitterError, match=message):
        jitter.input_noise_uv(str(tmp_path), "header.spice", netlist, 1.0)
