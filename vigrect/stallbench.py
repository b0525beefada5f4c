"""Stall bench: the whole rectifier from an output charged to 0.99 V with the tank empty."""

import os
import sys

from vigrect import measure, ngspice
from vigrect.modelbench import precharged_text
from vigrect.raw import read_raw

# The fixed offset held this start at 0.65 to 0.69 V at ss_cold and 1.2 V peak, while the
# start from zero reached 1.00 V. Both states are steady well within 4 us. A stall below the
# hand-back level is handed back to the bridge after about 3 us and the controller then starts
# again, so the run goes on to 10 us, where a start that has recovered is steady again.
CHARGED = 0.99
STOP = "10u"


def run(folder, header, netlist):
    """Final output and VCE over the last window, and whether the output is steady there.

    An output still moving is read all the same, so that a stalled or wandering
    rectifier prints failing figures.
    """
    waves = read_raw(ngspice.run(folder, "stall.sp", precharged_text(header, netlist, CHARGED, STOP), "rect.raw"))
    t = waves["time"]
    start, end = measure.window(t)
    vpk = measure.input_peak(t, waves["acp"] - waves["acn"], start, end)
    try:
        vout, steady = measure.steady_output(t, waves["vout"]), 1
    except measure.MeasureError:
        vout, steady = measure.mean(t, waves["vout"], start, end), 0
    return vout, measure.vce_pct(vout, vpk), steady


def main():
    try:
        vout, vce, steady = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                os.environ["SIGNOFF_NETLIST"])
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"stall: {' '.join(str(error).split())}\n")
        return 1
    print(f"vout_v = {vout:.6g}")
    print(f"vce_pct = {vce:.6g}")
    print(f"steady = {steady}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
