"""Reader of the adaptive switch-off loop: GB gate, sample delay NOR, StrongARM and history."""

import os
import sys
from collections import defaultdict

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel  # noqa: E402
import kit  # noqa: E402

# The devices sit in the two rows of layout/channel.py. Its track rows are packed from a
# first placement on a scratch cell, since placement in x does not depend on them. The
# sample-delay resistor and its MIM are drawn by the top cell along the top edge, so the
# GB pin stands one resistor length right of the D pin.

TRACK_GAP = 0.35
PAIR_DEVICE = "nfet_01v8"
PAIR_FINGER = 6.0  # XM1A, XM1B, XM2A, XM2B, XMD1, XMD2 in two fingers each
PAIR_GAP = 0.5
INTEGRATION_CAP = 4.2  # XCX, XCY
CAP_GAP = 1.5
CAP_CLEAR = 1.8
SAMPLE_RESISTOR = 60.0  # XRD


def column(block, net):
    """Reserve a met2 column in both rows from the net's track; returns its x."""
    x = kit.snap(max(block.prow.cursor, block.nrow.cursor))
    block.channel.reach[net].append(x)
    settings = block.settings
    for row in (block.prow, block.nrow):
        row.columns.append((x, net, settings.pin_width / 2))
        row.cursor = (x + settings.pin_width / 2 + channel.METAL_SPACE + settings.drop / 2
                      + settings.gate_column + 0.05)
    return x


def packed_settings(draw, **options):
    """Settings whose tracks hold the nets that draw(block) places, packed left edge first."""
    scratch = gdstk.Cell("scratch")
    block = channel.Block(scratch, channel.Settings(tracks=(), **options))
    block.channel.drops = defaultdict(list)
    block.channel.reach = defaultdict(list)
    draw(block)
    spans = {}
    for net in set(block.channel.drops) | set(block.channel.reach):
        xs = [x for x, _ in block.channel.drops[net]] + block.channel.reach[net]
        if xs:
            spans[net] = (min(xs) - 0.16, max(xs) + 0.16)
    rows = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for row in rows:
            if row[0] + TRACK_GAP < left:
                row[0] = right
                row[1].append(net)
                break
        else:
            rows.append([right, [net]])
    return channel.Settings(tracks=tuple(tuple(nets) for _, nets in rows), **options)


def tie_dummy(cell, fet):
    """Join a dummy's gate bar to both of its strips on met1."""
    bar = fet.gate[0]
    source, drain = fet.source[0], fet.drain[0]
    if bar[1] > fet.diff[3]:
        kit.box(cell, "met1", source[0], fet.diff[3] - 0.4, drain[2], bar[3])
    else:
        kit.box(cell, "met1", source[0], bar[1], drain[2], fet.diff[1] + 0.4)


def draw(block):
    """Every transistor of circuit/reader.spice, left to right; returns the dummies and the
    columns of X and Y."""
    pfet, nfet, riser = block.pfet, block.nfet, block.riser
    far_end = []

    def group():
        block.group()
        if far_end and "GB" not in block.risers and block.prow.cursor >= far_end[0] - 2.0:
            riser("GB")

    # clock input
    riser("READY")
    pfet(("VCTL", "READY", "READYB"), w=1, l=0.35)  # XPRDY
    nfet(("GND", "READY", "READYB"), w=0.5, l=0.15)  # XNRDY

    # ready gate
    group()
    riser("GATE")
    pfet(("VCTL", "GATE", "ARMED_P"), w=0.42, l=0.35)  # XPARMA
    pfet(("ARMED_P", "READYB", "ARMED"), w=0.42, l=0.35)  # XPARMB
    pfet(("VCTL", "GB", "ARMED"), w=0.42, l=1)  # XPKEEP
    nfet(("GND", "READYB", "ARMED"), w=0.5, l=0.15)  # XNARM
    group()
    pfet(("VCTL", "GATE", "GB"), w=2, l=0.35)  # XPGBA
    pfet(("VCTL", "ARMED", "GB"), w=2, l=0.35)  # XPGBB
    nfet(("GB", "GATE", "GB_N"), w=1, l=0.15)  # XNGBA
    nfet(("GB_N", "ARMED", "GND"), w=1, l=0.15)  # XNGBB

    # sample delay NOR
    group()
    riser("D")
    far_end.append(block.risers["D"] + SAMPLE_RESISTOR + kit.RES_HEAD)
    pfet(("VCTL", "GB", "CLK_P"), w=2, l=0.35)  # XPCKG
    pfet(("CLK_P", "D", "CLK"), w=2, l=0.35)  # XPCKD
    nfet(("GND", "GB", "CLK"), w=1, l=0.15)  # XNCKG
    nfet(("GND", "D", "CLK"), w=2, l=0.15)  # XNCKD
    group()
    riser("CLK")

    # strongarm: tail, then the input pair as dummy, M1, M2, M2, M1, dummy
    nfet(("GND", "CLK", "TAIL"), w=4, l=0.15)  # XMT
    pfet(("VCTL", "CLK", "X"), w=2, l=0.35)  # XPCX
    pfet(("VCTL", "CLK", "Y"), w=2, l=0.35)  # XPCY

    # the pair is standard Vt, so it has its own ring without lvtn
    group()
    block.split(block.nrow.right() + block.settings.ring_reach + PAIR_GAP,
                rows=[block.nrow], device=PAIR_DEVICE)
    riser("IN")
    riser("VOUT")
    dummies = [nfet(("GND", "GND", "GND"), w=2 * PAIR_FINGER, l=0.5, nf=2)]  # XMD1
    nfet(("TAIL", "IN", "X"), w=2 * PAIR_FINGER, l=0.5, nf=2)  # XM1A
    nfet(("TAIL", "VOUT", "Y"), w=2 * PAIR_FINGER, l=0.5, nf=2)  # XM2A
    nfet(("TAIL", "VOUT", "Y"), w=2 * PAIR_FINGER, l=0.5, nf=2)  # XM2B
    nfet(("TAIL", "IN", "X"), w=2 * PAIR_FINGER, l=0.5, nf=2)  # XM1B
    dummies.append(nfet(("GND", "GND", "GND"), w=2 * PAIR_FINGER, l=0.5, nf=2))  # XMD2
    pfet(("VCTL", "CLK", "OP"), w=1, l=0.35)  # XPCP
    pfet(("VCTL", "CLK", "ON"), w=1, l=0.35)  # XPCN
    pfet(("VCTL", "ON", "OP"), w=1, l=0.35)  # XM5
    pfet(("VCTL", "OP", "ON"), w=1, l=0.35)  # XM6
    block.split(block.nrow.right() + block.settings.ring_reach + PAIR_GAP, rows=[block.nrow])
    group()
    nfet(("X", "ON", "OP"), w=4, l=0.15)  # XM3
    nfet(("Y", "OP", "ON"), w=4, l=0.15)  # XM4

    # integration MIMs, reached from their tracks on these columns
    group()
    integration = [column(block, "X"), column(block, "Y")]

    # outputs
    group()
    pfet(("VCTL", "ON", "UP"), w=2, l=0.35)  # XPUP
    nfet(("GND", "ON", "UP"), w=1, l=0.15)  # XNUP
    group()
    pfet(("VCTL", "OP", "DN"), w=2, l=0.35)  # XPDN
    nfet(("GND", "OP", "DN"), w=1, l=0.15)  # XNDN
    group()
    pfet(("VCTL", "OP", "VALID"), w=1, l=0.35)  # XPVALA
    pfet(("VCTL", "ON", "VALID"), w=1, l=0.35)  # XPVALB
    nfet(("VALID_N", "OP", "VALID"), w=0.5, l=0.15)  # XNVALA
    nfet(("GND", "ON", "VALID_N"), w=0.5, l=0.15)  # XNVALB

    # coarse, next to the latch to keep CLK short
    group()
    pfet(("VCTL", "UP", "CP"), w=1, l=0.35)  # XPCA1
    pfet(("VCTL", "H1", "CP"), w=1, l=0.35)  # XPCA2
    pfet(("VCTL", "H2", "CP"), w=1, l=0.35)  # XPCA3
    pfet(("CP", "DN", "COARSEB"), w=1, l=0.35)  # XPCB1
    pfet(("CP", "H1B", "COARSEB"), w=1, l=0.35)  # XPCB2
    pfet(("CP", "H2B", "COARSEB"), w=1, l=0.35)  # XPCB3
    pfet(("VCTL", "CLK", "COARSEB"), w=0.5, l=0.35)  # XPCE
    nfet(("CA1", "UP", "COARSEB"), w=1, l=0.15)  # XNCA1
    nfet(("CA2", "H1", "CA1"), w=1, l=0.15)  # XNCA2
    nfet(("CE", "H2", "CA2"), w=1, l=0.15)  # XNCA3
    nfet(("CB1", "DN", "COARSEB"), w=1, l=0.15)  # XNCB1
    nfet(("CB2", "H1B", "CB1"), w=1, l=0.15)  # XNCB2
    nfet(("CE", "H2B", "CB2"), w=1, l=0.15)  # XNCB3
    nfet(("GND", "CLK", "CE"), w=1, l=0.15)  # XNCE
    group()
    pfet(("VCTL", "COARSEB", "COARSE"), w=2, l=0.35)  # XPCO
    nfet(("GND", "COARSEB", "COARSE"), w=1, l=0.15)  # XNCO
    group()
    riser("UP")
    riser("DN")
    riser("COARSE")

    # history clock
    group()
    pfet(("VCTL", "GB", "FCLKB"), w=1, l=0.35)  # XPFCBA
    pfet(("VCTL", "VALID", "FCLKB"), w=1, l=0.35)  # XPFCBB
    nfet(("FCLKB_N", "GB", "FCLKB"), w=0.5, l=0.15)  # XNFCBA
    nfet(("GND", "VALID", "FCLKB_N"), w=0.5, l=0.15)  # XNFCBB
    group()
    pfet(("VCTL", "FCLKB", "FCLK"), w=1, l=0.35)  # XPFC
    nfet(("GND", "FCLKB", "FCLK"), w=0.5, l=0.15)  # XNFC

    # first history stage
    group()
    pfet(("UP", "FCLK", "M1"), w=0.42, l=0.35)  # XPTD1
    nfet(("UP", "FCLKB", "M1"), w=0.42, l=0.15)  # XNTD1
    group()
    pfet(("VCTL", "M1", "M1B_P"), w=1, l=0.35)  # XPMB1A
    pfet(("M1B_P", "READYB", "M1B"), w=1, l=0.35)  # XPMB1B
    nfet(("GND", "M1", "M1B"), w=0.5, l=0.15)  # XNMB1A
    nfet(("GND", "READYB", "M1B"), w=0.5, l=0.15)  # XNMB1B
    group()
    pfet(("VCTL", "M1B", "M1F"), w=0.42, l=0.5)  # XPMF1
    nfet(("GND", "M1B", "M1F"), w=0.42, l=0.5)  # XNMF1
    pfet(("M1F", "FCLKB", "M1"), w=0.42, l=0.35)  # XPTM1
    nfet(("M1F", "FCLK", "M1"), w=0.42, l=0.15)  # XNTM1
    group()
    pfet(("M1B", "FCLKB", "S1"), w=0.42, l=0.35)  # XPTS1
    nfet(("M1B", "FCLK", "S1"), w=0.42, l=0.15)  # XNTS1
    group()
    pfet(("VCTL", "S1", "H1"), w=1, l=0.35)  # XPSB1A
    pfet(("VCTL", "READY", "H1"), w=1, l=0.35)  # XPSB1B
    nfet(("H1_N", "S1", "H1"), w=0.5, l=0.15)  # XNSB1A
    nfet(("GND", "READY", "H1_N"), w=0.5, l=0.15)  # XNSB1B
    group()
    pfet(("VCTL", "H1", "H1B"), w=1, l=0.35)  # XPSF1
    nfet(("GND", "H1", "H1B"), w=0.5, l=0.15)  # XNSF1
    pfet(("H1B", "FCLK", "S1"), w=0.42, l=0.35)  # XPTF1
    nfet(("H1B", "FCLKB", "S1"), w=0.42, l=0.15)  # XNTF1

    # second history stage
    group()
    pfet(("H1", "FCLK", "M2"), w=0.42, l=0.35)  # XPTD2
    nfet(("H1", "FCLKB", "M2"), w=0.42, l=0.15)  # XNTD2
    group()
    pfet(("VCTL", "M2", "M2B"), w=1, l=0.35)  # XPMB2A
    pfet(("VCTL", "READY", "M2B"), w=1, l=0.35)  # XPMB2B
    nfet(("M2B_N", "M2", "M2B"), w=0.5, l=0.15)  # XNMB2A
    nfet(("GND", "READY", "M2B_N"), w=0.5, l=0.15)  # XNMB2B
    group()
    pfet(("VCTL", "M2B", "M2F"), w=0.42, l=0.5)  # XPMF2
    nfet(("GND", "M2B", "M2F"), w=0.42, l=0.5)  # XNMF2
    pfet(("M2F", "FCLKB", "M2"), w=0.42, l=0.35)  # XPTM2
    nfet(("M2F", "FCLK", "M2"), w=0.42, l=0.15)  # XNTM2
    group()
    pfet(("M2B", "FCLKB", "S2"), w=0.42, l=0.35)  # XPTS2
    nfet(("M2B", "FCLK", "S2"), w=0.42, l=0.15)  # XNTS2
    group()
    pfet(("VCTL", "S2", "H2_P"), w=1, l=0.35)  # XPSB2A
    pfet(("H2_P", "READYB", "H2"), w=1, l=0.35)  # XPSB2B
    nfet(("GND", "S2", "H2"), w=0.5, l=0.15)  # XNSB2A
    nfet(("GND", "READYB", "H2"), w=0.5, l=0.15)  # XNSB2B
    group()
    pfet(("VCTL", "H2", "H2B"), w=1, l=0.35)  # XPSF2
    nfet(("GND", "H2", "H2B"), w=0.5, l=0.15)  # XNSF2
    pfet(("H2B", "FCLK", "S2"), w=0.42, l=0.35)  # XPTF2
    nfet(("H2B", "FCLKB", "S2"), w=0.42, l=0.15)  # XNTF2
    group()
    return dummies, integration


def build(lib):
    """Draw the reader into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("reader")
    block = channel.Block(cell, packed_settings(draw))
    dummies, integration = draw(block)
    for dummy in dummies:
        tie_dummy(cell, dummy)
    block.rings()
    _, bottom_edge = block.rails()

    # XCX and XCY over the following nfets on one grounded plate, X on the lower tab
    y = block.channel.y
    cap_left = kit.snap(integration[-1] + CAP_CLEAR)
    low = kit.snap(bottom_edge + 1.05)
    plate = (cap_left - 0.14, bottom_edge + 0.05,
             cap_left + 2 * INTEGRATION_CAP + CAP_GAP + 0.14, low + INTEGRATION_CAP + 0.14)
    kit.box(cell, "met3", *plate)
    kit.via_stack(cell, (plate[0], bottom_edge + 0.05, plate[2], bottom_edge + 0.6),
                  "met1", "met3")
    tabs = [kit.snap(low + INTEGRATION_CAP / 2), kit.snap(low + INTEGRATION_CAP + 0.8)]
    for k, (net, x) in enumerate(zip(("X", "Y"), integration)):
        left = kit.snap(cap_left + k * (INTEGRATION_CAP + CAP_GAP))
        top, _ = kit.mim(cell, left, low, INTEGRATION_CAP, INTEGRATION_CAP)  # XCX, XCY
        tab = tabs[k]
        kit.box(cell, "via", x - 0.075, y[net] - 0.075, x + 0.075, y[net] + 0.075)
        kit.box(cell, "met2", x - 0.16, tab - 0.25, x + 0.16, y[net] + 0.16)
        kit.via_stack(cell, (x - 0.25, tab - 0.25, x + 0.25, tab + 0.25), "met2", "met4")
        kit.box(cell, "met4", x - 0.25, tab - 0.25, top[0] + 0.5, tab + 0.25)
        kit.box(cell, "met4", top[0], min(tab - 0.25, top[3] - 0.5), top[0] + 0.5,
                max(tab + 0.25, top[3]))
    pins = block.pins()
    block.finish(pins)
    return cell, pins
