"""The model over amplitude, load and carrier at one corner, written as CSV (make sweep)."""

import csv
import os
import sys

from vigrect import model, modelbench

PEAKS = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
LOADS = (500.0, 750.0, 1000.0, 1500.0, 2000.0)
CARRIERS = (6.78e6, 9.04e6, 11.3e6, 13.56e6)
LEVELS = (0.9, 1.1, 1.35, 1.6)
FIELDS = ("source", "corner", "sweep", "vpk_set_v", "load_ohm", "carrier_mhz", "emf_v", "vpk_measured_v",
          "vout_v", "vce_pct", "pce_pct", "reverse_pct", "controller_uw")


def points(source):
    """(sweep, vpk setting, fixture) for every point; load and carrier at the 1.5 V EMF."""
    for vpk in PEAKS:
        yield "amplitude", vpk, source
    for load in LOADS:
        yield "load", 1.5, model.Fixture(source.l2, source.r2, source.c2, load, source.cl, source.carrier)
    for carrier in CARRIERS:
        yield "carrier", 1.5, source.retuned(carrier)


def sweep(parameters, corner):
    rows = []
    for name, vpk, fixture in points(model.fixture()):
        emf = model.emf_for(vpk)
        row = {"source": "model", "corner": corner, "sweep": name, "vpk_set_v": vpk, "load_ohm": fixture.rl,
               "carrier_mhz": fixture.carrier / 1e6, "emf_v": emf}
        try:
            figures = model.simulate(parameters, fixture, emf, 0.85 * vpk).figures
            row.update({key: figures[key] for key in FIELDS if key in figures})
        except (model.ModelError, ValueError) as error:
            sys.stderr.write(f"sweep {corner} {name} {vpk} V {fixture.rl:.0f} Ohm: {error}\n")
        rows.append(row)
    return rows


def main():
    try:
        folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        corner = os.environ["SIGNOFF_CORNER"]
        parameters = modelbench.parameters(folder, header, netlist, list(LEVELS))
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"sweep: {error}\n")
        return 1
    rows = sweep(parameters, corner)
    out = os.path.join(model.ROOT, "build", "sweep")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{corner}.csv"), "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    done = [row for row in rows if "pce_pct" in row]
    print(f"points = {len(done)}")
    print(f"failed_points = {len(rows) - len(done)}")
    if done:
        print(f"pce_min_pct = {min(row['pce_pct'] for row in done):.6g}")
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())
