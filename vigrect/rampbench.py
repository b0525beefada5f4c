"""Ramp bench: the rect deck from zero output with the EMF rising linearly to its setting, then held."""

import os
import sys

from vigrect import measure, ngspice, restartbench
from vigrect.raw import read_raw

# A tag that approaches a reader sees its field grow over microseconds. The rows bind once the
# field is complete, so the run goes on for AFTER past the ramp's end and reads its last 10
# cycles, whether the output is steady there or not.
AFTER = 10.5e-6
TITLE = "EMF ramped from zero to its setting"


def bench_text(folder, header, netlist, ramp):
    """The rect deck with the EMF multiplied by min(t / ramp, 1), run to AFTER past the ramp's end."""
    return restartbench.enveloped_deck(folder, header, netlist, [(0, 0), (ramp, 1)], ramp + AFTER, TITLE)


def figures(folder, ramp):
    """READY's rise and the last window's figures, read whether the output is steady or not."""
    waves = read_raw(os.path.join(folder, "rect.raw"))
    t, vctl = waves["time"], waves["vctl"]
    ready = measure.ready_rise(t, waves["xdut.ready"], vctl)
    start, stop = measure.window(t)
    pulses = measure.pulses_per_half_cycle(t, waves["acp"] - waves["acn"], waves["xdut.xada.gate"],
                                           waves["xdut.xadb.gate"], vctl, start, stop)
    last = restartbench.last_window(folder, waves)
    return [("reverse_pct", last["reverse_pct"]), ("pulses_per_half_cycle", pulses)] + [
        (name, last[name]) for name in ("vce_pct", "pce_pct", "vout_v", "steady")] + [
        ("ready_us", 1e6 * ready),
        ("ready_vctl_v", measure.at(t, vctl, ready)),
        ("ready_field_pct", 100 * min(ready / ramp, 1.0)),
    ]


def run(folder, header, netlist, ramp):
    ngspice.run(folder, "run.sp", bench_text(folder, header, netlist, ramp), "rect.raw")
    return figures(folder, ramp)


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        ramp = 1e-6 * float(os.environ["SIGNOFF_RAMP_US"])
    except (KeyError, ValueError) as error:
        sys.stderr.write(f"ramp: {error} is not set or not a number\n")
        return 1
    return ngspice.report("ramp", lambda: run(folder, header, netlist, ramp))


if __name__ == "__main__":
    sys.exit(main())
