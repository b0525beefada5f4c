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


# Load and carrier points are taken at the nominal 1.5 V loaded peak: with the EMF of the
# 1 kOhm fixture held, 2 kOhm lifts the output to 2.2 V, past the devices' rating, and
# 6.78 MHz drops the peak to 0.92 V, where the controller does not run. Each point starts
# from the EMFs of its neighbours nearer the nominal fixture (1 kOhm, 13.56 MHz), carried on
# in a straight line, and so follows the operating branch outward: started from the nominal
# EMF at 500 Ohm and ss_cold, the model settles in the stalled state (VOUT 0.76 V at a
# 1.5 V peak; doc/failures.rst).
# Secant steps on the EMF, at most PEAK_TRIES model runs, until within PEAK_TOLERANCE.
NOMINAL = 1.5
PEAK_TRIES = 6
PEAK_TOLERANCE = 0.005


def sides(source):
    """(sweep, [fixtures below], [fixtures above]), each side in order of distance from the source."""
    def load(rl):
        return model.Fixture(source.l2, source.r2, source.c2, rl, source.cl, source.carrier)
    yield ("load", [load(rl) for rl in sorted((rl for rl in LOADS if rl < source.rl), reverse=True)],
           [load(rl) for rl in sorted(rl for rl in LOADS if rl > source.rl)])
    yield ("carrier", [source.retuned(f) for f in sorted((f for f in CARRIERS if f < source.carrier), reverse=True)],
           [source.retuned(f) for f in sorted(f for f in CARRIERS if f > source.carrier)])


def position(name, fixture):
    """Where a fixture lies along its sweep: the load's conductance, or the carrier's period,
    along which the EMF for a fixed peak runs close to a straight line."""
    return 1 / fixture.rl if name == "load" else 1 / fixture.carrier


def extrapolated(found, x):
    """First EMF of a point: the straight line through the last two points found, or the last."""
    if not found:
        return None
    if len(found) == 1:
        return found[-1][1]
    (x0, e0), (x1, e1) = found[-2:]
    return e1 + (e1 - e0) * (x - x1) / (x1 - x0)


def at_peak(parameters, fixture, vpk, emf):
    """The model run whose loaded peak is vpk, and its EMF, by secant steps from emf."""
    tried = []
    for _ in range(PEAK_TRIES):
        result = model.simulate(parameters, fixture, emf, 0.85 * vpk)
        measured = result.figures["vpk_measured_v"]
        if abs(measured / vpk - 1) <= PEAK_TOLERANCE:
            return result, emf
        tried.append((emf, measured))
        if len(tried) < 2 or tried[-1][1] == tried[-2][1]:
            emf *= vpk / measured
        else:
            (e0, m0), (e1, m1) = tried[-2:]
            emf = e1 + (vpk - m1) * (e1 - e0) / (m1 - m0)
    raise model.ModelError(f"loaded peak {measured:.4g} V after {PEAK_TRIES} runs, set {vpk} V")


def row_of(corner, name, vpk, fixture, emf):
    return {"source": "model", "corner": corner, "sweep": name, "vpk_set_v": vpk, "load_ohm": fixture.rl,
            "carrier_mhz": fixture.carrier / 1e6, "emf_v": emf}


def failed(corner, name, vpk, fixture, error):
    sys.stderr.write(f"sweep {corner} {name} {vpk} V {fixture.rl:.0f} Ohm {fixture.carrier / 1e6:.4g} MHz: {error}\n")


def sweep(parameters, corner):
    rows = []
    source = model.fixture()
    for vpk in PEAKS:
        row = row_of(corner, "amplitude", vpk, source, model.emf_for(vpk))
        try:
            figures = model.simulate(parameters, source, row["emf_v"], 0.85 * vpk).figures
            row.update({key: figures[key] for key in FIELDS if key in figures})
        except (model.ModelError, ValueError) as error:
            failed(corner, "amplitude", vpk, source, error)
        rows.append(row)
    try:
        nominal, nominal_emf = at_peak(parameters, source, NOMINAL, model.emf_for(NOMINAL))
    except (model.ModelError, ValueError) as error:
        failed(corner, "nominal", NOMINAL, source, error)
        nominal = None
    for name, below, above in sides(source):
        row = row_of(corner, name, NOMINAL, source, nominal_emf if nominal else model.emf_for(NOMINAL))
        if nominal:
            row.update({key: nominal.figures[key] for key in FIELDS if key in nominal.figures})
        rows.append(row)
        for side in (below, above):
            found = [(position(name, source), nominal_emf)] if nominal else []
            for fixture in side:
                guess = extrapolated(found, position(name, fixture))
                row = row_of(corner, name, NOMINAL, fixture, guess)
                if guess is None:
                    failed(corner, name, NOMINAL, fixture, "not run: the branch was lost nearer the nominal point")
                    found = []
                else:
                    try:
                        result, emf = at_peak(parameters, fixture, NOMINAL, guess)
                        row.update({key: result.figures[key] for key in FIELDS if key in result.figures})
                        row["emf_v"] = emf
                        found.append((position(name, fixture), emf))
                    except (model.ModelError, ValueError) as error:
                        failed(corner, name, NOMINAL, fixture, error)
                        found = []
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
