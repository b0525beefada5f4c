"""Compensation block of the active diode: latches, blanking, offset control and driver."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

# We put the pfets in one row above a routing channel and the nfets in one row below
# it. Signal nets run along the channel on met1 tracks and every device pin drops to
# its track on met2. Drops of different nets never share a column, so they cannot meet
# whatever the track order. The rows break once for the blanking resistor, which stands
# across the channel with its MIM over the nfets beside it. The output devices sit at
# the right end with their drains under one met2 plate that is also the GATE pin.
# Every pin is a met2 riser to the top edge, where the top cell picks it up.

# Channel rows, top to bottom. Nets in one row must not overlap in x (checked).
TRACKS = [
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
]
TRACK_HEIGHT = 0.26
TRACK_SPACE = 0.20

POWER = ("VCTL", "GND")
# wired by build() itself, not through the channel
DIRECT = ("GATE", "INX")
ROW_HEIGHT = 10.0
CHANNEL_GAP = 1.55
DEVICE_GAP = 0.30
GATE_COLUMN = 0.35
AREA_MARGIN = GATE_COLUMN + 0.27
RING_REACH = 0.30 + kit.TAP_WIDTH
DROP = 0.26
PIN_WIDTH = 0.60
SUPPLY_PINS = {"GND": 0.3, "VCTL": 1.3}
FIRST_RING = 2.5
RESISTOR_GAP = 3.0
WELL_SPACE = 1.27 + 2 * 0.18


class Row:
    """One device row; up is +1 for the pfets above the channel, -1 for the nfets below."""

    def __init__(self, cell, base, up, device):
        self.cell = cell
        self.base = base
        self.up = up
        self.device = device
        self.cursor = FIRST_RING + RING_REACH + AREA_MARGIN
        self.columns = []
        self.segments = [[]]
        self.plates = []

    def right(self):
        return max(fet.diff[2] for fet in self.segments[-1]) + 0.10


class Channel:
    """Track heights of the routing channel and the drops gathered for each net."""

    def __init__(self, top):
        self.y = {}
        level = top
        for row in TRACKS:
            for net in row:
                self.y[net] = kit.snap(level - TRACK_HEIGHT / 2)
            level -= TRACK_HEIGHT + TRACK_SPACE
        self.bottom = kit.snap(level + TRACK_SPACE)
        self.drops = {net: [] for net in self.y}
        self.reach = {net: [] for net in self.y}


def pin_columns(x, l, nf, nets):
    """The drops a device at x would need, as (x, net, half width)."""
    source, gate, drain = nets
    stripes = [x + kit.SD_LENGTH / 2 + i * (kit.SD_LENGTH + l) for i in range(nf + 1)]
    columns = []
    if gate not in POWER:
        columns.append((x - GATE_COLUMN, gate))
    if nf == 1:
        columns += [(stripes[0], source), (stripes[1], drain)]
    elif drain != "GATE":
        drains = stripes[1::2]
        columns.append((drains[len(drains) // 2], drain))
    return [(cx, net, DROP / 2) for cx, net in columns if net not in POWER + DIRECT]


def clashes(columns, others):
    """Drops of one net may overlap; any other pair needs metal spacing."""
    for x, net, half in columns:
        for other_x, other_net, other_half in others:
            distance = abs(x - other_x)
            if net == other_net and distance <= 0.20:
                continue
            if distance < half + other_half + 0.14:
                return True
    return False


def drop_from_strip(row, channel, strip, net):
    """Via from a source or drain strip to a met2 drop at its channel end."""
    cx = kit.snap((strip[0] + strip[2]) / 2)
    edge = row.base
    kit.box(row.cell, "met1", cx - 0.13, edge, cx + 0.13, edge + row.up * 0.32)
    kit.box(row.cell, "via", cx - 0.075, edge + row.up * 0.085, cx + 0.075, edge + row.up * 0.235)
    channel.drops[net].append((cx, edge + row.up * 0.32))
    row.columns.append((cx, net, DROP / 2))


def place(row, other, channel, rail, nets, w, l, nf=1):
    """Place one transistor at the cursor, moved right until its drops clear the other row's."""
    source, gate, drain = nets
    x = kit.snap(row.cursor)
    while clashes(pin_columns(x, l, nf, nets), other.columns):
        x = kit.snap(x + 0.05)
    finger = w / nf
    if finger > ROW_HEIGHT:
        raise ValueError(f"{w} um in {nf} fingers is taller than the {ROW_HEIGHT} um row")
    y = row.base if row.up > 0 else row.base - finger
    side = "bottom" if row.up > 0 else "top"
    fet = kit.mosfet(row.cell, x, y, row.device, w, l, nf=nf, gate=side)
    cell = row.cell

    # gate: bar carried out to a column left of the diffusion
    if gate not in POWER:
        bar = fet.gate[0]
        gx = kit.snap(x - GATE_COLUMN)
        mid = kit.snap((bar[1] + bar[3]) / 2)
        kit.box(cell, "met1", gx - 0.16, bar[1], bar[0], bar[3])
        kit.box(cell, "via", gx - 0.075, mid - 0.075, gx + 0.075, mid + 0.075)
        channel.drops[gate].append((gx, mid + row.up * 0.16))
        row.columns.append((gx, gate, DROP / 2))

    # sources and drains: power up to the rail, signals down to the channel
    far = 3 if row.up > 0 else 1
    if nf == 1:
        roles = [(fet.source[0], source), (fet.drain[0], drain)]
    else:
        roles = [(strip, source) for strip in fet.source]
    for strip, net in roles:
        if net in POWER:
            kit.box(cell, "met1", strip[0], strip[far], strip[2], rail)
        elif net not in DIRECT:
            drop_from_strip(row, channel, strip, net)

    if nf > 1 and drain == "GATE":
        for strip in fet.drain:
            kit.via_stack(cell, strip, "met1", "met2")
        plate = (fet.drain[0][0] - 0.045, fet.diff[1], fet.drain[-1][2] + 0.045, fet.diff[3])
        row.plates.append(kit.box(cell, "met2", *plate))
    elif nf > 1:
        band = sorted((row.base, row.base + row.up * 0.32))
        kit.strap(cell, fet.drain, band[0], band[1], "met2")
        middle = fet.drain[len(fet.drain) // 2]
        cx = kit.snap((middle[0] + middle[2]) / 2)
        channel.drops[drain].append((cx, row.base + row.up * 0.16))
        row.columns.append((cx, drain, DROP / 2))

    row.cursor = fet.diff[2] + DEVICE_GAP + GATE_COLUMN
    row.segments[-1].append(fet)
    return fet


def draw_tracks(cell, channel):
    """Met1 tracks, the met2 drops onto them and their vias; returns each track's span."""
    spans = {}
    for net, drops in channel.drops.items():
        xs = [x for x, _ in drops] + channel.reach[net]
        if not xs:
            continue
        y = channel.y[net]
        left, right = min(xs) - 0.16, max(xs) + 0.16
        kit.box(cell, "met1", left, y - TRACK_HEIGHT / 2, right, y + TRACK_HEIGHT / 2)
        vias = []
        for x, start in drops:
            end = y - 0.16 if start > y else y + 0.16
            kit.box(cell, "met2", x - DROP / 2, start, x + DROP / 2, end)
            # overlapping drops of one net share a via
            if all(abs(x - other) > 0.32 for other in vias):
                kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                vias.append(x)
        spans[net] = (left, right)
    for row in TRACKS:
        ranges = sorted((spans[net], net) for net in row if net in spans)
        for (first, name), (second, other) in zip(ranges, ranges[1:]):
            if second[0] - first[1] < 0.3:
                raise ValueError(f"tracks {name} {first} and {other} {second} overlap")
    return spans


def build(lib):
    """Draw the block into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("compensation")
    channel = Channel(0.0)
    p_base = CHANNEL_GAP
    n_base = channel.bottom - CHANNEL_GAP
    prow = Row(cell, p_base, +1, "pfet_01v8_lvt")
    nrow = Row(cell, n_base, -1, "nfet_01v8_lvt")
    vctl_rail = kit.snap(p_base + ROW_HEIGHT + 0.30 + RING_REACH + 0.40)
    gnd_rail = kit.snap(n_base - ROW_HEIGHT - 0.30 - RING_REACH - 0.40)
    risers = {}

    def group():
        prow.cursor = nrow.cursor = max(prow.cursor, nrow.cursor)

    def riser(net):
        x = kit.snap(max(prow.cursor, nrow.cursor))
        risers[net] = x
        channel.reach[net].append(x)
        for row in (prow, nrow):
            row.columns.append((x, net, PIN_WIDTH / 2))
            row.cursor = x + PIN_WIDTH / 2 + 0.14 + DROP / 2 + GATE_COLUMN + 0.05

    # nets are (left strip, gate, right strip); supply strips run to the rail
    def pfet(nets, w, l, nf=1):
        return place(prow, nrow, channel, vctl_rail, nets, w, l, nf)

    def nfet(nets, w, l, nf=1):
        return place(nrow, prow, channel, gnd_rail, nets, w, l, nf)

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
    for row in (prow, nrow):
        row.segments.append([])
        row.cursor = gap + RESISTOR_GAP + RING_REACH + AREA_MARGIN

    # blanking: OFS = ON and ON delayed by the RC
    pfet(("VCTL", "ON", "BLA"), w=1, l=0.35)  # XPBL1
    nfet(("GND", "ON", "BLA"), w=0.5, l=0.15)  # XNBL1
    pfet(("VCTL", "BLR", "DEL"), w=2, l=0.35)  # XPBL2
    nfet(("GND", "BLR", "DEL"), w=0.5, l=0.15)  # XNBL2
    pfet(("VCTL", "ON", "OFSB"), w=1, l=0.35)  # XPOFNA
    pfet(("VCTL", "DEL", "OFSB"), w=1, l=0.35)  # XPOFNB
    nfet(("OFN_M", "ON", "OFSB"), w=0.5, l=0.15)  # XNOFNA
    nfet(("GND", "DEL", "OFN_M"), w=0.5, l=0.15)  # XNOFNB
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
    nfet(("RB_S", "OFS", "RB"), w=2, l=0.15)  # XNR1
    nfet(("GND", "CMPB", "RB_S"), w=2, l=0.15)  # XNR2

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
    nfet(("UP_M", "ONB", "UP"), w=8, l=0.15)  # XNUPA
    nfet(("GND", "READYL", "UP_M"), w=8, l=0.15)  # XNUPB
    pfet(("VCTL", "ONB", "DN"), w=36, l=0.35, nf=4)  # XPDN
    nfet(("GND", "ONB", "DN"), w=8, l=0.15)  # XNDN

    # output devices
    group()
    pfet(("VCTL", "UP", "GATE"), w=80, l=0.35, nf=8)  # XMPG
    nfet(("GND", "DN", "GATE"), w=120, l=0.15, nf=12)  # XMNG

    # start-up device, in its own n-well at GATE
    prow.cursor = max(prow.right(), nrow.right()) + 2 * RING_REACH + WELL_SPACE + AREA_MARGIN
    prow.segments.append([])
    start_up = pfet(("GATE", "READYL", "INX"), w=10, l=0.35)  # XMSU

    # implants, wells and tap rings, one ring per row segment
    rings = {}
    for row, pmos in ((prow, True), (nrow, False)):
        rings[row] = []
        for fets in row.segments:
            left = min(fet.diff[0] for fet in fets) - AREA_MARGIN
            right = max(fet.diff[2] for fet in fets) + 0.10
            low, high = sorted((row.base - row.up * 0.65, row.base + row.up * (ROW_HEIGHT + 0.30)))
            area = (kit.snap(left), kit.snap(low), kit.snap(right), kit.snap(high))
            kit.box(cell, "psdm" if pmos else "nsdm", *area)
            kit.box(cell, "lvtn", *area)
            outer = kit.grow(area, RING_REACH)
            kit.tap_ring(cell, outer, "n" if pmos else "p", well=pmos)
            rings[row].append(outer)
    *vctl_rings, start_up_ring = rings[prow]
    gnd_rings = rings[nrow]

    # supply rails over the outer ring strips
    top_edge = kit.snap(start_up_ring[3] + 0.60)
    bottom_edge = kit.snap(gnd_rings[0][1] - 0.60)
    kit.box(cell, "met1", 0, top_edge - 0.60 - kit.TAP_WIDTH, vctl_rings[-1][2], top_edge)
    kit.box(cell, "met1", 0, bottom_edge, gnd_rings[-1][2], bottom_edge + 0.60 + kit.TAP_WIDTH)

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
    bottom_head, top_head = kit.res_high_po(cell, resistor_x, n_base - 0.5, 0.35, 8.0)  # XRBL
    kit.via_stack(cell, bottom_head, "met1", "met2")
    for head, net in ((bottom_head, "BLA"), (top_head, "BLR")):
        centre = kit.snap((head[0] + head[2]) / 2), kit.snap((head[1] + head[3]) / 2)
        channel.drops[net].append(centre)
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
    pins = {}
    for net, left in SUPPLY_PINS.items():
        low = bottom_edge if net == "GND" else top_edge - 0.60
        kit.via_stack(cell, (left, low, left + PIN_WIDTH, low + 0.60), "met1", "met2")
        pins[net] = ("met2", kit.box(cell, "met2", left, low, left + PIN_WIDTH, top_edge))
    for net, x in risers.items():
        y = channel.y[net]
        kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect = (x - PIN_WIDTH / 2, y - 0.16, x + PIN_WIDTH / 2, top_edge)
        pins[net] = ("met2", kit.box(cell, "met2", *rect))
    pins["GATE"] = ("met2", gate_pin)
    pins["INX"] = ("met2", inx_pin)

    draw_tracks(cell, channel)
    for net, (layer, rect) in pins.items():
        kit.label(cell, net, (rect[0] + rect[2]) / 2, rect[3] - 0.3, layer)
    return cell, pins
