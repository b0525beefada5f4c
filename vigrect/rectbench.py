"""Run the rect bench on the netlist that signoff hands over, with probes found in that netlist."""

import os
import re
import sys

from vigrect import ngspice, post, sibling
from vigrect.netlist import NetlistError, mosfets, parse, read_lines
from vigrect.post import probe, switches
from vigrect.raw import read_raw

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TEMPLATE = os.path.join(ROOT, "benches", "rect.sp")
SAVES = "* saves"
TRAN = "tran 0.1n 5u "
NETS = ["v(acp)", "v(acn)", "v(vout)", "v(vctl)", "v(xdut.xada.gate)", "v(xdut.xadb.gate)", "v(xdut.ready)",
        "i(vacp)", "i(vload)", "i(vctlj)"]


def subcircuits(path):
    _, defined, _ = parse(read_lines(path, skip_title=False))
    return set(defined)


def deck(header, netlist):
    """The bench deck with the run's models and cells, leaving out the circuit files that it already has."""
    defined = subcircuits(netlist)
    lines = ["Vigrect whole rectifier, EMF stepped on from zero output", f".include {header}",
             f".include {netlist}"]
    for line in open(TEMPLATE).read().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            path = os.path.join(ROOT, match.group(1))
            if match.group(1).startswith("circuit/") and subcircuits(path) <= defined:
                continue
            line = f".include {path}"
        if line.strip() == SAVES:
            lines.append(SAVES)
            lines.append("{saves}")
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "{saves}" not in text:
        raise NetlistError(f"{TEMPLATE} has no '{SAVES}' line")
    return text


def save_lines(text, folder, terminals=True):
    """The bench's own nets, the switch probes and, with terminals, every kit MOSFET's terminals."""
    path = os.path.join(folder, "circuit.sp")
    with open(path, "w") as stream:
        stream.write(text.replace("{saves}", ""))
    devices = mosfets(read_lines(path, (ROOT,)))
    names = list(NETS)
    for side in ("xada", "xadb"):
        names += [probe(device) for device in switches(devices, side)]
    if terminals:
        nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
        names += [f"v({node})" for node in nodes if f"v({node})" not in names]
    return "\n".join(f".save {name}" for name in names)


def stop_time(vpk):
    """Transient length: READY, then 3 us for the loop to settle and two 10-cycle windows.

    READY rises later at the low peaks, since the output climbs more slowly there.
    """
    return "6u" if vpk < 1.35 else "5.5u"


def bench_text(folder, header, netlist, vpk):
    """The whole deck for one run, with its transient length and saves filled in."""
    text = deck(header, netlist)
    if TRAN not in text:
        raise NetlistError(f"{TEMPLATE} has no '{TRAN}' line")
    text = text.replace(TRAN, f"tran 0.1n {stop_time(vpk)} ")
    return text.replace("{saves}", save_lines(text, folder))


def run(folder, header, netlist, vpk):
    """Simulate one point; at the restart bench's peak the run goes on through its field gap."""
    from vigrect import restartbench

    if vpk == restartbench.VPK:
        text = restartbench.bench_text(folder, header, netlist, terminals=True)
    else:
        text = bench_text(folder, header, netlist, vpk)
    ngspice.run(folder, "run.sp", text, "rect.raw")


def plain_until(folder):
    """The end of the start from zero in a run's waveforms: the field's end where the run went on
    through the restart bench's gap, else None for the whole run."""
    from vigrect import restartbench

    with open(os.path.join(folder, "run.sp")) as stream:
        title = stream.readline()
    return restartbench.FIELD_OFF if restartbench.TITLE in title else None


def start_waves(folder):
    """A rect run's waveforms up to the end of its start from zero."""
    waves = read_raw(os.path.join(folder, "rect.raw"))
    until = plain_until(folder)
    return waves if until is None else waves.until(until)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError:
        sys.stderr.write("rect: SIGNOFF_DIR is not set\n")
        return 1
    # Every way out marks the run as over, so that a bench waiting on it stops waiting.
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        run(folder, header, netlist, float(os.environ["SIGNOFF_VPK"]))
    except Exception as error:
        sibling.mark(folder, False, error=post.reason(error))
        sys.stderr.write(f"rect: {post.reason(error)}\n")
        return 1
    printed, failures = post.collect("rect", folder)
    sibling.mark(folder, True, printed, "; ".join(failures))
    return post.show(printed, failures)


if __name__ == "__main__":
    sys.exit(main())
