"""Comparator timing jitter, estimated from .noise at its switch-off trip point."""

import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from vigrect.netlist import NetlistError, parse, read_lines
from vigrect.raw import read_wrdata

CELLS = ("comparator", "bias")
DECK = "jitter.sp"
LOG = "jitter.log"
BIAS_FILE = "jitter_bias.dat"
NOISE_FILE = "jitter_noise.dat"

# The band starts at 100 kHz, because slower noise holds the trip point for tens of carrier
# cycles and acts there as a slow offset rather than as jitter. It ends at 100 GHz, which is
# checked to lie two decades or more above the comparator's bandwidth, so the comparator's own
# roll-off sets the band and the integral holds all of its output noise.
BAND_HZ = (1e5, 1e11)
POINTS_PER_DECADE = 20
BANDWIDTH_MARGIN = 100

# trip-point search on IN - VCTL: one sweep over the span, then around each finding in steps 20
# times finer, over 1.5 steps of the sweep before
COARSE_SPAN_V = (-0.05, 0.2)
SEARCH_STEPS_V = (1e-3, 50e-6, 2.5e-6, 125e-9)
SEARCH_HALF_WIDTH = 30

# OUT may sit this share of VCTL away from VCTL/2 at the bias point
CROSSING_TOLERANCE = 0.05

DECK_TEXT = """\
Vigrect comparator noise at its switch-off crossing
.include {header}
.include {netlist}

* bench supplies; the series resistors are kept quiet so that all noise comes from the kit devices
VCTLS VCTLS 0 {vctl}
RCTL VCTLS VCTL 1 noisy=0
* IN is VCTL plus the swept source, because ngspice passes $& values on with six digits only
VBASE BASE 0 {vctl}
VINS INS BASE dc 0 ac 1
RIN INS IN 1 noisy=0

* comparator and its reference
* WELL is tied to IN, where the bulk switch holds it while IN is above VOUT. Through the bulk
* switch itself the well floats on leakage at this bias, and the operating point then depended
* on the solver's history.
XBIAS VCTL IBA IBB READY 0 bias
* VADJ held at its preset, on IBA
XCMP IN VCTL OFS OUT VCTL IN IBA IBA 0 comparator
* the other comparator's reference diode on IBB
XLOAD IBB IBB 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* OFS asserted by the compensation's output inverter
XNOFS OFS 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOFS OFS 0 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUT load: CMPB inverter, its reset-stack gates, and the set-stack device
* While the switch conducts ONB is low, so the set device's channel sits at ground.
XNCMPB CMPB OUT 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCMPB CMPB OUT VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 0 CMPB 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 VCTL CMPB VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 0 OUT 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trip point, OUT rising through VCTL/2
* A failed measure leaves the start value, which parks IN far below the trip point.
let trip = {parked}
{search}
* The bias sits one fine step above the trip point. Where the transfer rises almost vertically
* through VCTL/2, its upper edge is the one well-defined operating point.
alter vins dc = trip + {last_step}

* bias point and noise
op
wrdata {bias_file} v(vctl) v(in) v(out)
noise v(out) vins dec {points} {low} {high}
setplot previous
wrdata {noise_file} onoise_spectrum inoise_spectrum
.endc
.end
"""


class JitterError(RuntimeError):
    pass


@dataclass(frozen=True)
class Noise:
    input_uv: float
    crossing_mv: float
    gain: float
    bandwidth_hz: float


def search(vctl):
    """Control lines of the trip-point search, one DC sweep a step size."""
    half = f"{vctl / 2:.6g}"
    coarse = SEARCH_STEPS_V[0]
    lines = [f"dc vins {COARSE_SPAN_V[0]:g} {COARSE_SPAN_V[1]:g} {coarse:g}",
             f"meas dc trip when v(out)={half} rise=1"]
    for step in SEARCH_STEPS_V[1:]:
        width = SEARCH_HALF_WIDTH * step
        lines += [f"let low = trip - {width:g}", f"let high = trip + {width:g}",
                  f"dc vins $&low $&high {step:g}", f"meas dc trip when v(out)={half} rise=1"]
    return "\n".join(lines)


def deck(header, netlist, vctl):
    """The noise deck for one supply level, on the models and cells of one run."""
    _, defined, _ = parse(read_lines(netlist, skip_title=False))
    missing = [name for name in CELLS if name not in defined]
    if missing:
        raise NetlistError(f"{netlist} does not define {', '.join(missing)}")
    if not 0 < vctl < 2:
        raise ValueError(f"VCTL {vctl} V is outside the devices' range")
    return DECK_TEXT.format(
        header=header, netlist=netlist, vctl=f"{vctl:.6g}",
        parked=f"{COARSE_SPAN_V[0]:g}", search=search(vctl), last_step=f"{SEARCH_STEPS_V[-1]:g}",
        bias_file=BIAS_FILE, noise_file=NOISE_FILE,
        points=POINTS_PER_DECADE, low=f"{BAND_HZ[0]:g}", high=f"{BAND_HZ[1]:g}")


def crossing_mv(path, vctl):
    """IN - VCTL at the bias point, after checking that OUT sits at VCTL/2 there."""
    waves = read_wrdata(path)
    supply, vin, out = (float(waves[name][0]) for name in ("v(vctl)", "v(in)", "v(out)"))
    if abs(supply - vctl) > CROSSING_TOLERANCE * vctl:
        raise JitterError(f"{path}: VCTL is {supply:.4g} V, {vctl:.4g} V expected")
    if abs(out - supply / 2) > CROSSING_TOLERANCE * supply:
        raise JitterError(f"{path}: no crossing found, OUT is {out:.4g} V with VCTL at {supply:.4g} V")
    return 1e3 * (vin - supply)


def bandwidth_hz(frequency, gain):
    """First frequency where the gain falls 3 dB below its value at the lowest frequency."""
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise JitterError("the gain does not roll off within the sweep")
    k = below[0]
    share = (gain[k - 1] - gain[0] / math.sqrt(2)) / (gain[k - 1] - gain[k])
    return float(math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1])))


def input_noise(frequency, output, referred, band=BAND_HZ):
    """Integrated output noise over the band, over the low-frequency gain.

    Returns (rms input noise in volts, low-frequency gain, bandwidth in Hz). The spectra are in
    V/sqrt(Hz), output at OUT and referred to the input, so their ratio is the gain.
    """
    frequency, output, referred = (np.asarray(column, dtype=float) for column in (frequency, output, referred))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError("the noise sweep needs at least two rising, positive frequencies")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise JitterError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the band")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred))):
        raise JitterError("the noise spectra are not finite")
    if np.any(output < 0) or np.any(referred <= 0):
        raise JitterError("the noise spectra hold zero or negative densities")

    gain = output / referred
    if gain[0] <= 1:
        raise JitterError(f"the comparator does not amplify at its crossing (gain {gain[0]:.3g})")
    bandwidth = bandwidth_hz(frequency, gain)
    if band[1] < BANDWIDTH_MARGIN * bandwidth:
        raise JitterError(f"the band ends at {band[1]:.3g} Hz, too close to the bandwidth of {bandwidth:.3g} Hz")

    # trapezoids in log frequency follow the log-spaced sweep
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    power = np.trapezoid(output[inside] ** 2 * frequency[inside], np.log(frequency[inside]))
    if not (np.isfinite(power) and power > 0):
        raise JitterError(f"integrated output noise is {power:.3g} V^2")
    return float(math.sqrt(power) / gain[0]), float(gain[0]), bandwidth


def read_noise(path):
    """Frequency, output and input-referred spectra from the deck's noise table."""
    waves = read_wrdata(path)
    return tuple(waves[name] for name in ("frequency", "onoise_spectrum", "inoise_spectrum"))


def crossing_noise(folder, header, netlist, vctl):
    """Run the noise deck in folder and return the input noise with its bias and gain."""
    for name in (BIAS_FILE, NOISE_FILE):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, DECK), "w") as stream:
        stream.write(deck(header, netlist, vctl))
    with open(os.path.join(folder, LOG), "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, LOG)) as log:
        text = log.read()
    if done.returncode != 0 or "aborted" in text:
        raise JitterError(f"ngspice failed in {folder} (exit {done.returncode}), see {LOG}")
    if re.search(r"^\s*meas\b.*\bfailed!", text, re.M):
        raise JitterError(f"the trip point of OUT at VCTL/2 was not found, see {LOG}")
    for name in (BIAS_FILE, NOISE_FILE):
        if not os.path.exists(os.path.join(folder, name)):
            raise JitterError(f"ngspice wrote no {name} in {folder}, see {LOG}")

    offset = crossing_mv(os.path.join(folder, BIAS_FILE), vctl)
    noise, gain, bandwidth = input_noise(*read_noise(os.path.join(folder, NOISE_FILE)))
    return Noise(float(1e6 * noise), float(offset), gain, bandwidth)


def input_noise_uv(folder, header, netlist, vctl):
    """RMS input-referred noise of the comparator at its switch-off crossing, in microvolts."""
    return crossing_noise(folder, header, netlist, vctl).input_uv


def jitter_ps(noise_uv, slope_v_per_s):
    """RMS timing jitter in picoseconds: input noise over the slope of IN - VOUT."""
    if not (math.isfinite(noise_uv) and noise_uv >= 0):
        raise ValueError(f"input noise {noise_uv} uV is not a finite, non-negative number")
    if not (math.isfinite(slope_v_per_s) and slope_v_per_s != 0):
        raise ValueError(f"slope {slope_v_per_s} V/s cannot time a crossing")
    return 1e-6 * noise_uv / abs(slope_v_per_s) * 1e12
