"""Sweep gm/ID, switch and inverter-delay tables from the kit into build/tables/."""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from vigrect.kit import header  # noqa: E402

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.55, 0.6, 0.7, 1.0, 2.0]),
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
WIDTH = 5.0
VDS = 0.6


def ngspice(deck, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def junctions(w):
    # single finger, 0.29 um diffusion each side
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def gmid_deck(corner, device, polarity, length, out):
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    return f"""gm/ID sweep {device} L={length}
{header(corner)}
XM1 d g 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}
Vd d 0 {sign * VDS}
Vg g 0 0
.control
set num_threads=1
save v(g) {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc Vg 0 {sign * 1.8} {sign * 0.01}
let vgs = abs(v(g))
let id = abs({probe}[id])
let gm = abs({probe}[gm])
let gds = abs({probe}[gds])
let cgg = abs({probe}[cgg])
set wr_singlescale
set wr_vecnames
wrdata {out} vgs id gm gds cgg
.endc
.end
"""


def switch_deck(corner, device, polarity, length, out):
    """On-resistance at 1.0 and 1.2 V drive, off leakage at 1.15 and 1.65 V, per um."""
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}[id]"
    return f"""switch table {device} L={length}
{header(corner)}
XM1 d g 0 0 {model} w=100 l={length} nf=10 {junctions(10).replace('=', '=')}
Vd d 0 {sign * 0.05}
Vg g 0 {sign * 1.0}
.control
set num_threads=1
save {probe}
op
let r10 = 0.05 / abs({probe})
echo "r10_ohm_um = $&r10" > {out}
alter Vg dc = {sign * 1.2}
op
let r12 = 0.05 / abs({probe})
echo "r12_ohm_um = $&r12" >> {out}
alter Vg dc = 0
alter Vd dc = {sign * 1.15}
op
let leak115 = abs({probe}) / 100
echo "leak115_a_um = $&leak115" >> {out}
alter Vd dc = {sign * 1.65}
op
let leak165 = abs({probe}) / 100
echo "leak165_a_um = $&leak165" >> {out}
.endc
.end
"""


def delay_deck(corner, supply, flavor, out):
    """Inverter chain with fanout 4, nfet 1 um / pfet 2 um at minimum length."""
    lp = 0.35 if flavor else 0.15
    stages = []
    for i in range(5):
        scale = 4 ** i
        wn, wp = 1.0 * scale, 2.0 * scale
        stages.append(
            f"XN{i} n{i + 1} n{i} 0 0 sky130_fd_pr__nfet_01v8{flavor} w={wn} l=0.15 {junctions(wn)}\n"
            f"XP{i} n{i + 1} n{i} vdd vdd sky130_fd_pr__pfet_01v8{flavor} w={wp} l={lp} {junctions(wp)}"
        )
    body = "\n".join(stages)
    half = supply / 2
    return f"""FO4 delay {corner} {supply} V
{header(corner)}
Vdd vdd 0 {supply}
Vin n0 0 pulse(0 {supply} 0.2n 50p 50p 10n 20n)
{body}
C5 n5 0 1p
.control
set num_threads=1
tran 2p 20n
meas tran tr trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1
meas tran tf trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1
let tfo4 = (tr + tf) / 2
echo "fo4_s = $&tfo4" > {out}
.endc
.end
"""


def read_pairs(path):
    values = {}
    with open(path) as f:
        for line in f:
            if "=" in line:
                key, value = line.split("=")
                values[key.strip()] = float(value)
    return values


def run(folder, jobs):
    os.makedirs(folder, exist_ok=True)
    work = []
    for corner in CORNERS:
        for device, (polarity, lengths) in DEVICES.items():
            for length in lengths:
                tag = f"{device}_{corner}_L{length}"
                work.append(("gmid", corner, device, polarity, length, tag))
                work.append(("switch", corner, device, polarity, length, tag))
        for flavor in ("", "_lvt"):
            for supply in (0.9, 1.2, 1.5):
                work.append(("delay", corner, flavor, None, supply, f"fo4{flavor}_{corner}_{supply}"))

    def one(item):
        kind, corner, device, polarity, length, tag = item
        out = f"{kind}_{tag}.txt"
        if kind == "gmid":
            deck = gmid_deck(corner, device, polarity, length, out)
        elif kind == "switch":
            deck = switch_deck(corner, device, polarity, length, out)
        else:
            deck = delay_deck(corner, length, device, out)
        ngspice(deck, folder, f"{kind}_{tag}")
        return item, os.path.join(folder, out)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, work))

    gmid_rows, switch_rows, delay_rows = [], [], []
    for (kind, corner, device, polarity, length, tag), path in results:
        if kind == "gmid":
            data = np.loadtxt(path, skiprows=1)
            for vgs, i_d, gm, gds, cgg in data[:, 1:6]:
                if i_d <= 0:
                    continue
                gmid_rows.append([device, corner, length, vgs, i_d / WIDTH, gm / i_d, gm / gds if gds else 0,
                                  gm / (2 * np.pi * cgg) if cgg else 0, cgg / WIDTH])
        elif kind == "switch":
            v = read_pairs(path)
            switch_rows.append([device, corner, length, v["r10_ohm_um"], v["r12_ohm_um"],
                                v["leak115_a_um"], v["leak165_a_um"]])
        else:
            delay_rows.append(["lvt" if device else "standard", corner, length, read_pairs(path)["fo4_s"] * 1e12])

    def write(name, head, rows):
        with open(os.path.join(folder, name), "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(head)
            w.writerows(rows)

    write("gmid.csv", ["device", "corner", "l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_per_um"],
          gmid_rows)
    write("switch.csv", ["device", "corner", "l_um", "ron_ohm_um_1v0", "ron_ohm_um_1v2", "leak_a_um_1v15",
                         "leak_a_um_1v65"], switch_rows)
    write("delay.csv", ["devices", "corner", "supply_v", "fo4_ps"], delay_rows)
    return gmid_rows


def plot(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = list(csv.DictReader(open(os.path.join(folder, "gmid.csv"))))
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for device, ax in zip(("nfet_01v8_lvt", "pfet_01v8_lvt"), axes):
        for length in DEVICES[device][1][:3]:
            sel = [r for r in rows if r["device"] == device and r["corner"] == "tt" and float(r["l_um"]) == length]
            x = [float(r["gm_id"]) for r in sel]
            y = [float(r["id_per_um"]) for r in sel]
            ax.semilogy(x, y, label=f"L {length} um")
        ax.set_title(f"{device}, tt, |VDS| {VDS} V", fontsize=9)
        ax.set_xlabel("gm/ID (1/V)")
        ax.set_ylabel("ID/W (A/um)")
        ax.set_xlim(2, 30)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--png", default="")
    args = parser.parse_args()
    run(args.out, args.jobs)
    if args.png:
        plot(args.out, args.png)


if __name__ == "__main__":
    main()
