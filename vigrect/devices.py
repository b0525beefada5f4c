"""Switch and NMOS on-resistance and switch leakage for the model, from one DC sweep of the blocks."""


import numpy as np

from vigrect import ngspice
from vigrect.raw import read_wrdata

# Each device sees the swept level V: the switch's VSG with 10 mV across it, the NMOS's VGS
# with 10 mV across it, and the off switch's VSD with its gate at its source.
DECK = """switch and NMOS resistance, switch leakage
.include {header}
.include {netlist}

VS S 0 1.0

* switch on, gate grounded
VAON S SON 0
XSWON DON SON 0 SON pswitch
BDON DON 0 V=V(S)-0.01

* switch off, full VSD
VAOFF S SOFF 0
XSWOFF 0 SOFF SOFF SOFF pswitch

* MN1 of the lower half, gate at V
VAN DN 0 0.01
XNL S DN 0 nlower

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VS {start} {stop} {step}
wrdata devices.dat v(s) i(vaon) i(vaoff) i(van)
.endc
.end
"""

DROP = 0.01


def run(folder, header, netlist, start=0.3, stop=2.0, step=0.05):
    """Tables of switch resistance (Ohm), NMOS resistance (Ohm) and leakage (A) against the level."""
    text = DECK.format(header=header, netlist=netlist, start=start, stop=stop, step=step)
    return tables(read_wrdata(ngspice.run(folder, "devices.sp", text, "devices.dat")))


def tables(waves):
    level = waves["v(s)"]
    switch_current = waves["i(vaon)"]
    nmos_current = -waves["i(van)"]
    if np.any(switch_current <= 0) or np.any(nmos_current <= 0):
        raise ValueError("a device carries no current, or current the wrong way, with 10 mV across it")
    return {
        "level": level,
        "switch_ohm": DROP / switch_current,
        "nmos_ohm": DROP / nmos_current,
        "leakage_a": np.maximum(waves["i(vaoff)"], 0.0),
    }
