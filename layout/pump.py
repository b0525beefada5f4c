"""Charge pump of the adaptive loop: sequencer, sharing capacitors, transfers and VADJ's MIM."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel  # noqa: E402
import kit  # noqa: E402
from reader import column, packed_settings  # noqa: E402

# XCADJ lies over the devices left of the IB and VADJ pins, which is allowed because the
# rows use no met3. The small MIMs stand in a bay right of the rows on one grounded
# met3 plate, each reached from its own track through a met2 column. The 500 um
# resistor between A3 and A3R is drawn by the top cell, straight above its channel, so
# the delay chain sits just left of the preset and the LATE, EARLY and COARSE pins come
# first, next to the reader.

WELL_SPACE = 1.27 + 2 * 0.18
BAY_PITCH = 1.0
CAP_GAP = 1.2

# net, side of the square MIM to GND
SHARING = [
    ("SHU", 1.0),  # XCSHU
    ("SHD", 1.5),  # XCSHD
    ("SHUC", 2.6),  # XCSHUC
    ("SHDC", 3.0),  # XCSHDC
    ("A1", 2.0),  # XCA1
    ("A3", 1.0),  # XCA3
]
ADJUST = 31.0  # XCADJ


def draw(block):
    """Every transistor of circuit/pump.spice; returns the VADJ well column and the bay columns."""
    pfet, nfet, group, riser = block.pfet, block.nfet, block.group, block.riser
    prow = block.prow

    # pins from the reader first, in the mirror of the reader's order
    riser("COARSE")
    riser("DN")
    riser("UP")

    # input inverters
    riser("READY")
    pfet(("VCTL", "READY", "READYB"), w=0.42, l=0.35)  # XPRB
    nfet(("GND", "READY", "READYB"), w=0.42, l=0.15)  # XNRB
    group()
    pfet(("VCTL", "READYB", "READYD"), w=0.42, l=0.35)  # XPRD
    nfet(("GND", "READYB", "READYD"), w=0.42, l=0.15)  # XNRD
    group()
    pfet(("VCTL", "COARSE", "COARSEB"), w=0.42, l=0.35)  # XPCB
    nfet(("GND", "COARSE", "COARSEB"), w=0.42, l=0.15)  # XNCB

    # trigger
    group()
    pfet(("VCTL", "UP", "TRIG_M"), w=1.68, l=0.35)  # XPTA
    pfet(("TRIG_M", "DN", "TRIGB"), w=1.68, l=0.35)  # XPTB
    nfet(("GND", "UP", "TRIGB"), w=0.42, l=0.15)  # XNTA
    nfet(("GND", "DN", "TRIGB"), w=0.42, l=0.15)  # XNTB
    group()
    pfet(("VCTL", "TRIGB", "TRIG"), w=0.42, l=0.35)  # XPTR
    nfet(("GND", "TRIGB", "TRIG"), w=0.42, l=0.15)  # XNTR

    # transfer gates
    group()
    pfet(("VCTL", "UP", "XFERUB"), w=0.42, l=0.35)  # XPXU0
    pfet(("VCTL", "A2B", "XFERUB"), w=0.42, l=0.35)  # XPXU1
    pfet(("VCTL", "A5", "XFERUB"), w=0.42, l=0.35)  # XPXU2
    nfet(("XFERU_N", "A2B", "XFERUB"), w=0.42, l=0.15)  # XNXU0
    nfet(("XFERU_M", "A5", "XFERU_N"), w=0.42, l=0.15)  # XNXU1
    nfet(("GND", "UP", "XFERU_M"), w=0.42, l=0.15)  # XNXU2
    group()
    pfet(("VCTL", "DN", "XFERDB"), w=0.42, l=0.35)  # XPXD0
    pfet(("VCTL", "A2B", "XFERDB"), w=0.42, l=0.35)  # XPXD1
    pfet(("VCTL", "A5", "XFERDB"), w=0.42, l=0.35)  # XPXD2
    nfet(("XFERD_N", "A2B", "XFERDB"), w=0.42, l=0.15)  # XNXD0
    nfet(("XFERD_M", "A5", "XFERD_N"), w=0.42, l=0.15)  # XNXD1
    nfet(("GND", "DN", "XFERD_M"), w=0.42, l=0.15)  # XNXD2
    group()
    pfet(("VCTL", "XFERDB", "XFERD"), w=0.42, l=0.35)  # XPXDI
    nfet(("GND", "XFERDB", "XFERD"), w=0.42, l=0.15)  # XNXDI
    group()
    pfet(("VCTL", "XFERD", "XFERDCB"), w=0.42, l=0.35)  # XPXC1
    pfet(("VCTL", "COARSE", "XFERDCB"), w=0.42, l=0.35)  # XPXC2
    nfet(("XFERC_M", "XFERD", "XFERDCB"), w=0.42, l=0.15)  # XNXC1
    nfet(("GND", "COARSE", "XFERC_M"), w=0.42, l=0.15)  # XNXC2

    # precharge and resets, held while TRIG is low
    group()
    pfet(("VCTL", "TRIG", "SHU"), w=2, l=0.5)  # XPPRE
    pfet(("VCTL", "TRIG", "SHUC"), w=2, l=0.5)  # XPPREC
    nfet(("GND", "TRIGB", "SHD"), w=0.5, l=0.15)  # XNRSD
    nfet(("GND", "TRIGB", "SHDC"), w=0.5, l=0.15)  # XNRSDC
    group()
    pfet(("SHU", "COARSEB", "SHUC"), w=1, l=0.35)  # XPCU
    nfet(("SHU", "COARSE", "SHUC"), w=0.5, l=0.15)  # XNCU
    group()
    pfet(("SHU", "XFERUB", "VADJ"), w=2, l=1)  # XPXU

    # first delay
    group()
    pfet(("VCTL", "TRIG", "A1"), w=0.42, l=0.35)  # XPA1
    nfet(("GND", "TRIG", "A1"), w=0.42, l=2)  # XNA1
    group()
    pfet(("VCTL", "A1", "A2"), w=0.42, l=0.35)  # XPA2
    nfet(("GND", "A1", "A2"), w=0.42, l=2)  # XNA2
    group()
    pfet(("VCTL", "A2", "A2A"), w=0.42, l=0.35)  # XPA2A
    nfet(("GND", "A2", "A2A"), w=0.42, l=0.15)  # XNA2A
    group()
    pfet(("VCTL", "A2A", "A2B"), w=0.42, l=0.35)  # XPA2B
    nfet(("GND", "A2A", "A2B"), w=0.42, l=0.15)  # XNA2B

    # second delay, its resistor head right above the A3 pin
    group()
    riser("A3R")
    riser("A3")
    pfet(("VCTL", "A2", "A3"), w=2, l=0.35)  # XPA3
    nfet(("GND", "A2", "A3R"), w=1, l=0.15)  # XNA3
    group()
    pfet(("VCTL", "A3", "A4"), w=0.42, l=0.35)  # XPA4
    nfet(("GND", "A3", "A4"), w=0.42, l=2)  # XNA4
    group()
    pfet(("VCTL", "A4", "A5"), w=0.42, l=0.35)  # XPA5
    nfet(("GND", "A4", "A5"), w=0.42, l=0.15)  # XNA5

    # preset, beside the pins that XCADJ reaches
    group()
    riser("IB")
    riser("VADJ")
    pfet(("IB", "READYD", "VADJ"), w=10, l=0.5)  # XPPS
    nfet(("IB", "READYB", "VADJ"), w=2, l=0.15)  # XNPS

    # DN transfers in their own n-well at VADJ
    block.split(block.right() + block.settings.ring_reach + WELL_SPACE, rows=[prow])
    well = column(block, "VADJ")
    pfet(("SHD", "XFERDB", "VADJ"), w=4, l=1)  # XPXD
    pfet(("SHDC", "XFERDCB", "VADJ"), w=4, l=1)  # XPXDC

    # bay columns of the sharing MIMs
    first = kit.snap(block.right() + block.settings.ring_reach + 1.5)
    bay = []
    for k, (net, _) in enumerate(SHARING):
        x = kit.snap(first + k * BAY_PITCH)
        block.channel.reach[net].append(x)
        bay.append(x)
    return well, bay


def build(lib):
    """Draw the pump into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("pump")
    block = channel.Block(cell, packed_settings(draw))
    well, bay = draw(block)
    upper, lower = block.rings()
    y = block.channel.y

    # sharing MIMs stacked on one grounded plate, right of their columns
    cap_left = kit.snap(bay[-1] + 0.25 + 1.6)
    widest = max(side for _, side in SHARING)
    bottom = kit.snap(block.lower_rail + 0.2)
    plate = (cap_left - 0.14, bottom, cap_left + widest + 0.14,
             bottom + sum(side for _, side in SHARING) + CAP_GAP * len(SHARING) + 0.5)
    top_edge, bottom_edge = block.rails(upper_end=upper[-2][2], lower_end=plate[2])
    plate = (plate[0], bottom_edge + 0.05) + plate[2:]
    kit.box(cell, "met3", *plate)
    kit.via_stack(cell, (plate[0], bottom_edge + 0.05, plate[2], bottom_edge + 0.6),
                  "met1", "met3")
    level = bottom_edge + 0.05 + 1.0
    for (net, side), x in zip(SHARING, bay):
        top, _ = kit.mim(cell, cap_left, level, side, side)
        middle = kit.snap(level + side / 2)
        kit.box(cell, "via", x - 0.075, y[net] - 0.075, x + 0.075, y[net] + 0.075)
        kit.box(cell, "met2", x - 0.16, min(y[net], middle) - 0.16, x + 0.16,
                max(y[net], middle) + 0.16)
        kit.via_stack(cell, (x - 0.25, middle - 0.25, x + 0.25, middle + 0.25), "met2", "met4")
        kit.box(cell, "met4", x - 0.25, middle - 0.25, top[0] + 0.3, middle + 0.25)
        level += side + CAP_GAP

    # VADJ well ring joined to its track
    ring = upper[-1]
    kit.box(cell, "via", well - 0.075, y["VADJ"] - 0.075, well + 0.075, y["VADJ"] + 0.075)
    kit.box(cell, "met2", well - 0.16, y["VADJ"] - 0.16, well + 0.16, ring[1] + kit.TAP_WIDTH)
    kit.via_stack(cell, (well - 0.16, ring[1], well + 0.16, ring[1] + kit.TAP_WIDTH),
                  "met1", "met2")

    pins = block.pins()

    # XCADJ over the rows left of the IB and VADJ pins: IB on the plate, VADJ on top
    ib, vadj = pins["IB"][1], pins["VADJ"][1]
    right = kit.snap(ib[0] - 1.6)
    low = kit.snap(bottom_edge + 0.2)
    top, plate = kit.mim(cell, right - ADJUST, low, ADJUST, ADJUST)  # XCADJ
    tab = kit.snap(ib[1] + 1.0)
    kit.box(cell, "met3", plate[2] - 0.1, tab, ib[2], tab + 0.6)
    kit.via_stack(cell, (ib[0], tab, ib[2], tab + 0.6), "met2", "met3")
    tab = kit.snap(low + ADJUST - 3.0)
    kit.box(cell, "met4", top[2] - 0.1, tab, vadj[2], tab + 0.6)
    kit.via_stack(cell, (vadj[0], tab, vadj[2], tab + 0.6), "met2", "met4")

    block.finish(pins)
    return cell, pins
