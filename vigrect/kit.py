"""Corner headers for plain ngspice runs, written the way signoff writes its decks."""

import os
import sys

CORNERS = {
    "tt": dict(process="tt", temp=27, res="typical", cap="typical"),
    "ss_cold": dict(process="ss", temp=0, res="high", cap="high"),
    "ff_hot": dict(process="ff", temp=70, res="low", cap="low"),
    # crossings run once outside CI
    "ss_hot": dict(process="ss", temp=70, res="high", cap="high"),
    "ff_cold": dict(process="ff", temp=0, res="low", cap="low"),
    "sf": dict(process="sf", temp=27, res="typical", cap="typical"),
    "fs": dict(process="fs", temp=27, res="typical", cap="typical"),
}


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"no SKY130 model library at {path}")
    return path


def header(corner, mismatch=False, seed=1):
    """Model includes, temperature and seed for one corner."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    c = CORNERS[corner]
    lib = combined()
    p = c["process"]
    res = "nom" if c["res"] == "typical" else c["res"]
    cap = "nom" if c["cap"] == "typical" else c["cap"]
    lines = [
        f"* models at {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{p}.spice",
        f".include {lib}/continuous/parameters_res_{res}.spice",
        f".include {lib}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{p}.spice",
        f".include {lib}/corners/{p}/specialized_cells.spice",
        f".include {lib}/rescap/res_{c['res']}__cap_{c['cap']}.spice",
        f".include {lib}/rescap/res_{c['res']}__cap_{c['cap']}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m vigrect.kit CORNER")
    sys.stdout.write(header(sys.argv[1]))
