"""Compensation block of the active diode: latches, blanking, offset control and driver."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel  # noqa: E402
import kit  # noqa: E402

# The rows break once for the blanking resistor, which stands across the channel with
# its MIM over the nfets beside it. The output devices sit at the right end with their
# drains under one met2 plate that is also the GATE pin.

SETTINGS = channel.Settings(
    tracks=(
        ("IN", "SA_M", "ARB_M", "ARM_M2", "BLR", "OFSB", "RB_P1", "UP"),
        ("INHI", "ARM_M1", "DEL", "OFS", "OUT"),
        ("READY", "SETA", "ARMB", "BLA", "ONB"),
        ("ARM", "DN"),
        ("READYL",),
        ("ON", "CMPB"),
        ("READYB", "ONB_S"),
        ("INLO", "UP_M"),
        ("OFN_M", "RB_P2", "RB_S"),
        ("RB",),
    ),
    power=("VCTL", "GND"),
    # wired by build() itself, not through the channel
    direct=("GATE", "INX"),
    plated=("GATE",),
    supply_pins={"GND": 0.3, "VCTL": 1.3},
)
RING_REACH = SETTINGS.ring_reach
PIN_WIDTH = SETTINGS.pin_width
RESISTOR_GAP = 3.0
WELL_SPACE = 1.27 + 2 * 0.18


def build(lib):
    """Draw the block into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("compensation")
    block = channel.Block(cell, SETTINGS)
    prow, nrow = block.prow, block.nrow
    pfet, nfet, group, riser = block.pfet, block.nfet, block.group, block.riser

    # input level detector
    riser("IN")
    pfet(("VCTL", "IN", "INLO"), w=1.68, l=0.5)  # XPDET
    nfet(("GND", "IN", "INLO"), w=0.42, l=0.5)  # XNDET
    group()
    pfet(("VCTL", "INLO", "INHI"), w=1, l=0.35)  # XPINH
    nfet(("GND", "INLO", "INHI"), w=1, l=0.15)  # XNINH

    # READY buffers
    group()
    riser("READY")
    pfet(("VCTL", "READY", "READYB"), w=1, l=0.35)  # XPRDY
    nfet(("GND", "READY", "READYB"), w=0.5, l=0.15)  # XNRDY
    group()
    pfet(("VCTL", "READYB", "READYL"), w=4, l=0.35)  # XPRDL
    nfet(("GND", "READYB", "READYL"), w=2, l=0.15)  # XNRDL

    # arming latch
    group()
    pfet(("SA_M", "INHI", "SETA"), w=1, l=0.35)  # XPSAA
    pfet(("VCTL", "READYB", "SA_M"), w=1, l=0.35)  # XPSAB
    nfet(("GND", "INHI", "SETA"), w=0.5, l=0.15)  # XNSAA
    nfet(("GND", "READYB", "SETA"), w=0.5, l=0.15)  # XNSAB
    group()
    pfet(("ARB_M", "SETA", "ARMB"), w=1, l=0.35)  # XPARBA
    pfet(("VCTL", "ARM", "ARB_M"), w=1, l=0.35)  # XPARBB
    nfet(("GND", "SETA", "ARMB"), w=0.5, l=0.15)  # XNARBA
    nfet(("GND", "ARM", "ARMB"), w=0.5, l=0.15)  # XNARBB
    group()
    pfet(("ARM_M2", "READYB", "ARM_M1"), w=1, l=0.35)  # XPARMB
    pfet(("VCTL", "ARMB", "ARM_M2"), w=1, l=0.35)  # XPARMC
    pfet(("ARM_M1", "ON", "ARM"), w=1, l=0.35)  # XPARMA
    nfet(("GND", "READYB", "ARM"), w=0.5, l=0.15)  # XNARMB
    nfet(("GND", "ARMB", "ARM"), w=0.5, l=0.15)  # XNARMC
    nfet(("GND", "ON", "ARM"), w=0.5, l=0.15)  # XNARMA

    # break in both rows for the blanking resistor
    gap = max(prow.right(), nrow.right()) + RING_REACH
    block.split(gap + RESISTOR_GAP)

    # blanking: OFS = ON and ON delayed by the RC
    pfet(("VCTL", "ON", "BLA"), w=1, l=0.35)  # XPBL1
    nfet(("GND", "ON", "BLA"), w=2, l=0.15)  # XNBL1
    pfet(("VCTL", "BLR", "DEL"), w=2, l=0.35)  # XPBL2
    nfet(("GND", "BLR", "DEL"), w=0.5, l=0.15)  # XNBL2
    pfet(("VCTL", "ON", "OFSB"), w=1, l=0.35)  # XPOFNA
    pfet(("VCTL", "DEL", "OFSB"), w=1, l=0.35)  # XPOFNB
    nfet(("OFN_M", "ON", "OFSB"), w=1, l=0.15)  # XNOFNA
    nfet(("GND", "DEL", "OFN_M"), w=1, l=0.15)  # XNOFNB
    group()
    pfet(("VCTL", "OFSB", "OFS"), w=2, l=0.35)  # XPOFS
    nfet(("GND", "OFSB", "OFS"), w=1, l=0.15)  # XNOFS

    # ON inverter and latch keeper, kept beside their blanking and arming loads
    group()
    pfet(("VCTL", "ONB", "ON"), w=3, l=0.35)  # XPON
    nfet(("GND", "ONB", "ON"), w=1.5, l=0.15)  # XNON
    pfet(("VCTL", "ON", "ONB"), w=0.42, l=1)  # XPKP
    nfet(("GND", "ON", "ONB"), w=0.42, l=1)  # XNKP
    group()
    riser("OFS")

    # reset: RB = not (OFS and CMPB, or INLO, or READYB)
    pfet(("VCTL", "OFS", "RB_P1"), w=2, l=0.35)  # XPR1
    pfet(("RB_P1", "INLO", "RB_P2"), w=2, l=0.35)  # XPR3
    pfet(("RB_P2", "READYB", "RB"), w=2, l=0.35)  # XPR4
    pfet(("VCTL", "CMPB", "RB_P1"), w=2, l=0.35)  # XPR2
    nfet(("GND", "INLO", "RB"), w=0.5, l=0.15)  # XNR3
    nfet(("GND", "READYB", "RB"), w=0.5, l=0.15)  # XNR4
    nfet(("RB_S", "OFS", "RB"), w=4, l=0.15)  # XNR1
    nfet(("GND", "CMPB", "RB_S"), w=4, l=0.15)  # XNR2

    # comparator output: inverter and set stack
    group()
    riser("OUT")
    pfet(("VCTL", "OUT", "CMPB"), w=2, l=0.35)  # XPCMPB
    nfet(("GND", "OUT", "CMPB"), w=1, l=0.15)  # XNCMPB

    # on latch: set stack and reset pull-up
    group()
    nfet(("ONB_S", "OUT", "ONB"), w=6, l=0.15)  # XNS1
    nfet(("GND", "ARM", "ONB_S"), w=6, l=0.15)  # XNS2
    nfet(("GND", "ONB_S", "GND"), w=4, l=1)  # XCNS
    pfet(("VCTL", "RB", "ONB"), w=12, l=0.35, nf=2)  # XPRS

    # pre-drivers: UP = not (ONB and READYL), DN = not ONB
    group()
    pfet(("VCTL", "ONB", "UP"), w=8, l=0.35)  # XPUPA
    pfet(("VCTL", "READYL", "UP"), w=8, l=0.35)  # XPUPB
    nfet(("UP_M", "ONB", "UP"), w=12, l=0.15, nf=2)  # XNUPA
    nfet(("GND", "READYL", "UP_M"), w=12, l=0.15, nf=2)  # XNUPB
    pfet(("VCTL", "ONB", "DN"), w=36, l=0.35, nf=4)  # XPDN
    nfet(("GND", "ONB", "DN"), w=8, l=0.15)  # XNDN

    # output devices
    group()
    pfet(("VCTL", "UP", "GATE"), w=80, l=0.35, nf=8)  # XMPG
    nfet(("GND", "DN", "GATE"), w=120, l=0.15, nf=12)  # XMNG

    # start-up device, in its own n-well at GATE
    block.split(block.right() + RING_REACH + WELL_SPACE, rows=[prow])
    start_up = pfet(("GATE", "READYL", "INX"), w=10, l=0.35)  # XMSU

    # implants, wells, tap rings and rails
    upper_rings, gnd_rings = block.rings()
    *vctl_rings, start_up_ring = upper_rings
    top_edge, bottom_edge = block.rails(upper_end=vctl_rings[-1][2])

    # GATE: drain plates joined across the channel and carried up to the top edge
    up_plate, down_plate = prow.plates[0], nrow.plates[0]
    kit.box(cell, "met2", max(up_plate[0], down_plate[0]), down_plate[3],
            min(up_plate[2], down_plate[2]), up_plate[1])
    gate_pin = kit.box(cell, "met2", up_plate[0], up_plate[3], up_plate[2], top_edge)

    # start-up drain and body bridged to the GATE riser, source straight up as INX
    # (kit calls the left strip the source; here it is the drain, at GATE)
    gate_strip, inx_strip = start_up.source[0], start_up.drain[0]
    kit.via_stack(cell, gate_strip, "met1", "met2")
    kit.via_stack(cell, inx_strip, "met1", "met2")
    bridge = kit.snap(gate_strip[3] + 0.40)
    kit.box(cell, "met2", gate_pin[2] - 0.5, bridge, gate_strip[2] + 0.045, bridge + 0.60)
    kit.box(cell, "met2", gate_strip[0] - 0.045, gate_strip[3], gate_strip[2] + 0.045,
            bridge + 0.60)
    ring_side = start_up_ring[0]
    kit.via_stack(cell, (ring_side, bridge, ring_side + kit.TAP_WIDTH, bridge + 0.60),
                  "met1", "met2")
    middle = (inx_strip[0] + inx_strip[2]) / 2
    inx_pin = kit.box(cell, "met2", middle - PIN_WIDTH / 2, inx_strip[1],
                      middle + PIN_WIDTH / 2, top_edge)

    # blanking RC: resistor upright in the break, MIM over the nfets to its right
    resistor_x = kit.snap(gap + RESISTOR_GAP / 2 - 0.175)
    bottom_head, top_head = kit.res_high_po(cell, resistor_x, nrow.base - 0.5, 0.35, 13.0)  # XRBL
    kit.via_stack(cell, bottom_head, "met1", "met2")
    for head, net in ((bottom_head, "BLA"), (top_head, "BLR")):
        centre = kit.snap((head[0] + head[2]) / 2), kit.snap((head[1] + head[3]) / 2)
        block.channel.drops[net].append(centre)
    mim_x = kit.snap(gap + RESISTOR_GAP + 0.5)
    mim_y = kit.snap(gnd_rings[-1][1] + kit.TAP_WIDTH + 0.50)
    top_plate, bottom_plate = kit.mim(cell, mim_x, mim_y, 7.07, 7.07)  # XCBL
    kit.box(cell, "met3", bottom_plate[0], bottom_edge + 0.05, bottom_plate[2], bottom_plate[1])
    kit.via_stack(cell, (bottom_plate[0], bottom_edge + 0.05, bottom_plate[2],
                         bottom_edge + 0.60), "met1", "met3")
    head_x = (top_head[0] + top_head[2]) / 2
    kit.box(cell, "met4", head_x - 0.5, top_plate[3] - 1.0, mim_x + 1.0, top_plate[3])
    kit.box(cell, "met4", head_x - 0.5, top_plate[3] - 1.0, head_x + 0.5, top_head[3])
    kit.via_stack(cell, top_head, "met1", "met4")

    # pins: supplies at the left edge, signals where their tracks pass
    pins = block.pins()
    pins["GATE"] = ("met2", gate_pin)
    pins["INX"] = ("met2", inx_pin)

    block.finish(pins)
    return cell, pins
