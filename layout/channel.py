"""Two device rows around a met1 track channel, with rings, rails and pin risers."""

from dataclasses import dataclass, field

import kit

# The pfets sit in one row above a routing channel and the nfets in one row below it.
# Signal nets run along the channel on met1 tracks and every device pin drops to its
# track on met2. Drops of different nets never share a column, so they cannot meet
# whatever the track order. Pins are met2 risers to the top edge.

METAL_SPACE = 0.14


@dataclass(frozen=True)
class Settings:
    """What one cell's channel needs to know: its nets and its sizes.

    tracks lists the channel rows top to bottom, and nets in one row must not overlap
    in x. power holds the upper and lower rail nets. Pins of direct nets are left for
    the cell to wire. Multi-finger drains on a plated net get a met2 plate in
    Row.plates instead of a drop.
    """

    tracks: tuple
    power: tuple = ("VCTL", "GND")
    direct: tuple = ()
    plated: tuple = ()
    supply_pins: dict = field(default_factory=lambda: {"GND": 0.3, "VCTL": 1.3})
    track_height: float = 0.26
    track_space: float = 0.20
    row_height: float = 10.0
    channel_gap: float = 1.55
    device_gap: float = 0.30
    gate_column: float = 0.35
    drop: float = 0.26
    pin_width: float = 0.60
    first_ring: float = 2.5

    @property
    def area_margin(self):
        return self.gate_column + 0.27

    @property
    def ring_reach(self):
        return 0.30 + kit.TAP_WIDTH


class Row:
    """One device row; up is +1 for the pfets above the channel, -1 for the nfets below."""

    def __init__(self, cell, base, up, device, settings):
        self.cell = cell
        self.base = base
        self.up = up
        self.device = device
        self.settings = settings
        self.cursor = settings.first_ring + settings.ring_reach + settings.area_margin
        self.columns = []
        self.segments = [[]]
        self.kinds = [device]
        self.plates = []

    def right(self):
        return max(fet.diff[2] for fet in self.segments[-1]) + 0.10


class Channel:
    """Track heights of the routing channel and the drops gathered for each net."""

    def __init__(self, top, settings):
        self.settings = settings
        self.y = {}
        level = top
        for row in settings.tracks:
            for net in row:
                self.y[net] = kit.snap(level - settings.track_height / 2)
            level -= settings.track_height + settings.track_space
        self.bottom = kit.snap(level + settings.track_space)
        self.drops = {net: [] for net in self.y}
        self.reach = {net: [] for net in self.y}


def pin_columns(x, l, nf, nets, settings):
    """The drops a device at x would need, as (x, net, half width)."""
    source, gate, drain = nets
    stripes = [x + kit.SD_LENGTH / 2 + i * (kit.SD_LENGTH + l) for i in range(nf + 1)]
    columns = []
    if gate not in settings.power:
        columns.append((x - settings.gate_column, gate))
    if nf == 1:
        columns += [(stripes[0], source), (stripes[1], drain)]
    elif drain not in settings.plated:
        drains = stripes[1::2]
        columns.append((drains[len(drains) // 2], drain))
    skip = settings.power + settings.direct
    return [(cx, net, settings.drop / 2) for cx, net in columns if net not in skip]


def clashes(columns, others):
    """Drops of one net may overlap; any other pair needs metal spacing."""
    for x, net, half in columns:
        for other_x, other_net, other_half in others:
            distance = abs(x - other_x)
            if net == other_net and distance <= 0.20:
                continue
            if distance < half + other_half + METAL_SPACE:
                return True
    return False


def drop_from_strip(row, channel, strip, net):
    """Via from a source or drain strip to a met2 drop at its channel end."""
    cx = kit.snap((strip[0] + strip[2]) / 2)
    edge = row.base
    kit.box(row.cell, "met1", cx - 0.13, edge, cx + 0.13, edge + row.up * 0.32)
    kit.box(row.cell, "via", cx - 0.075, edge + row.up * 0.085, cx + 0.075, edge + row.up * 0.235)
    channel.drops[net].append((cx, edge + row.up * 0.32))
    row.columns.append((cx, net, channel.settings.drop / 2))


def place(row, other, channel, rail, nets, w, l, nf=1):
    """Place one transistor at the cursor, moved right until its drops clear the other row's.

    The transistor is of its segment's device type.
    """
    settings = channel.settings
    source, gate, drain = nets
    x = kit.snap(row.cursor)
    while clashes(pin_columns(x, l, nf, nets, settings), other.columns):
        x = kit.snap(x + 0.05)
    finger = w / nf
    if finger > settings.row_height:
        raise ValueError(f"{w} um in {nf} fingers is taller than the {settings.row_height} um row")
    y = row.base if row.up > 0 else row.base - finger
    side = "bottom" if row.up > 0 else "top"
    fet = kit.mosfet(row.cell, x, y, row.kinds[-1], w, l, nf=nf, gate=side)
    cell = row.cell

    # gate bar out to a column left of the diffusion
    if gate not in settings.power:
        bar = fet.gate[0]
        gx = kit.snap(x - settings.gate_column)
        mid = kit.snap((bar[1] + bar[3]) / 2)
        kit.box(cell, "met1", gx - 0.16, bar[1], bar[0], bar[3])
        kit.box(cell, "via", gx - 0.075, mid - 0.075, gx + 0.075, mid + 0.075)
        channel.drops[gate].append((gx, mid + row.up * 0.16))
        row.columns.append((gx, gate, settings.drop / 2))

    # power up to the rail, signals down to the channel
    far = 3 if row.up > 0 else 1
    if nf == 1:
        roles = [(fet.source[0], source), (fet.drain[0], drain)]
    else:
        roles = [(strip, source) for strip in fet.source]
        if drain in settings.power:
            roles += [(strip, drain) for strip in fet.drain]
    for strip, net in roles:
        if net in settings.power:
            kit.box(cell, "met1", strip[0], strip[far], strip[2], rail)
        elif net not in settings.direct:
            drop_from_strip(row, channel, strip, net)

    if nf > 1 and drain in settings.plated:
        for strip in fet.drain:
            kit.via_stack(cell, strip, "met1", "met2")
        plate = (fet.drain[0][0] - 0.045, fet.diff[1], fet.drain[-1][2] + 0.045, fet.diff[3])
        row.plates.append(kit.box(cell, "met2", *plate))
    elif nf > 1 and drain not in settings.power:
        band = sorted((row.base, row.base + row.up * 0.32))
        kit.strap(cell, fet.drain, band[0], band[1], "met2")
        middle = fet.drain[len(fet.drain) // 2]
        cx = kit.snap((middle[0] + middle[2]) / 2)
        channel.drops[drain].append((cx, row.base + row.up * 0.16))
        row.columns.append((cx, drain, settings.drop / 2))

    row.cursor = fet.diff[2] + settings.device_gap + settings.gate_column
    row.segments[-1].append(fet)
    return fet


def draw_tracks(cell, channel):
    """Met1 tracks, the met2 drops onto them and their vias; returns each track's span."""
    height = channel.settings.track_height
    half = channel.settings.drop / 2
    spans = {}
    for net, drops in channel.drops.items():
        xs = [x for x, _ in drops] + channel.reach[net]
        if not xs:
            continue
        y = channel.y[net]
        left, right = min(xs) - 0.16, max(xs) + 0.16
        kit.box(cell, "met1", left, y - height / 2, right, y + height / 2)
        vias = []
        for x, start in drops:
            end = y - 0.16 if start > y else y + 0.16
            kit.box(cell, "met2", x - half, start, x + half, end)
            # overlapping drops of one net share a via
            if all(abs(x - other) > 0.32 for other in vias):
                kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                vias.append(x)
        spans[net] = (left, right)
    for row in channel.settings.tracks:
        ranges = sorted((spans[net], net) for net in row if net in spans)
        for (first, name), (second, other) in zip(ranges, ranges[1:]):
            if second[0] - first[1] < 0.3:
                raise ValueError(f"tracks {name} {first} and {other} {second} overlap")
    return spans


class Block:
    """A cell drawn as a pfet row over the channel over an nfet row.

    Devices go in from left to right with pfet() and nfet(). Then rings(), rails(),
    pins() and finish() are called in that order. Whatever the cell draws itself
    goes between them.
    """

    def __init__(self, cell, settings, pdevice="pfet_01v8_lvt", ndevice="nfet_01v8_lvt"):
        self.cell = cell
        self.settings = settings
        self.channel = Channel(0.0, settings)
        p_base = settings.channel_gap
        n_base = self.channel.bottom - settings.channel_gap
        self.prow = Row(cell, p_base, +1, pdevice, settings)
        self.nrow = Row(cell, n_base, -1, ndevice, settings)
        self.upper_rail = kit.snap(p_base + settings.row_height + 0.30 + settings.ring_reach
                                   + 0.40)
        self.lower_rail = kit.snap(n_base - settings.row_height - 0.30 - settings.ring_reach
                                   - 0.40)
        self.risers = {}
        self.outer = None
        self.top_edge = self.bottom_edge = None

    def pfet(self, nets, w, l, nf=1):
        """nets are (left strip, gate, right strip); power strips run to the rail."""
        return place(self.prow, self.nrow, self.channel, self.upper_rail, nets, w, l, nf)

    def nfet(self, nets, w, l, nf=1):
        return place(self.nrow, self.prow, self.channel, self.lower_rail, nets, w, l, nf)

    def right(self):
        """Right end of the last devices in either row."""
        return max(self.prow.right(), self.nrow.right())

    def group(self):
        """Align both cursors, so the next devices start side by side."""
        self.prow.cursor = self.nrow.cursor = max(self.prow.cursor, self.nrow.cursor)

    def riser(self, net):
        """Reserve a column in both rows for a met2 pin from the net's track to the top edge."""
        settings = self.settings
        x = kit.snap(max(self.prow.cursor, self.nrow.cursor))
        self.risers[net] = x
        self.channel.reach[net].append(x)
        for row in (self.prow, self.nrow):
            row.columns.append((x, net, settings.pin_width / 2))
            row.cursor = (x + settings.pin_width / 2 + METAL_SPACE + settings.drop / 2
                          + settings.gate_column + 0.05)

    def split(self, start, rows=None, device=None):
        """New ring segments in rows (both by default), their rings no further left than start.

        device gives the new segments another transistor type than their row's.
        """
        for row in rows or (self.prow, self.nrow):
            row.segments.append([])
            row.kinds.append(device or row.device)
            row.cursor = start + self.settings.ring_reach + self.settings.area_margin

    def rings(self):
        """Implants and a tap ring around every row segment; returns (upper, lower) outer edges."""
        settings = self.settings
        outer = []
        for row in (self.prow, self.nrow):
            pmos = row.device.startswith("pfet")
            edges = []
            for fets, kind in zip(row.segments, row.kinds):
                left = min(fet.diff[0] for fet in fets) - settings.area_margin
                right = max(fet.diff[2] for fet in fets) + 0.10
                low, high = sorted((row.base - row.up * 0.65,
                                    row.base + row.up * (settings.row_height + 0.30)))
                area = (kit.snap(left), kit.snap(low), kit.snap(right), kit.snap(high))
                kit.box(self.cell, "psdm" if pmos else "nsdm", *area)
                if kind.endswith("lvt"):
                    kit.box(self.cell, "lvtn", *area)
                ring = kit.grow(area, settings.ring_reach)
                kit.tap_ring(self.cell, ring, "n" if pmos else "p", well=pmos)
                edges.append(ring)
            outer.append(edges)
        self.outer = tuple(outer)
        return self.outer

    def rails(self, upper_end=None, lower_end=None):
        """Met1 rails over the outer ring strips from x = 0; returns (top edge, bottom edge).

        Each rail runs to the right edge of its row's last ring unless an end is given.
        """
        upper, lower = self.outer
        self.top_edge = kit.snap(upper[-1][3] + 0.60)
        self.bottom_edge = kit.snap(lower[0][1] - 0.60)
        if upper_end is None:
            upper_end = upper[-1][2]
        if lower_end is None:
            lower_end = lower[-1][2]
        kit.box(self.cell, "met1", 0, self.top_edge - 0.60 - kit.TAP_WIDTH, upper_end,
                self.top_edge)
        kit.box(self.cell, "met1", 0, self.bottom_edge, lower_end,
                self.bottom_edge + 0.60 + kit.TAP_WIDTH)
        return self.top_edge, self.bottom_edge

    def pins(self):
        """Supply pins at the left edge and the signal risers, as {net: (layer, rect)}."""
        width = self.settings.pin_width
        pins = {}
        for net, left in self.settings.supply_pins.items():
            low = self.bottom_edge if net == self.settings.power[1] else self.top_edge - 0.60
            kit.via_stack(self.cell, (left, low, left + width, low + 0.60), "met1", "met2")
            pins[net] = ("met2", kit.box(self.cell, "met2", left, low, left + width,
                                         self.top_edge))
        for net, x in self.risers.items():
            y = self.channel.y[net]
            kit.box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            rect = (x - width / 2, y - 0.16, x + width / 2, self.top_edge)
            pins[net] = ("met2", kit.box(self.cell, "met2", *rect))
        return pins

    def finish(self, pins):
        """Draw the channel and label every pin near its top end; returns the track spans."""
        spans = draw_tracks(self.cell, self.channel)
        for net, (layer, rect) in pins.items():
            kit.label(self.cell, net, (rect[0] + rect[2]) / 2, rect[3] - 0.3, layer)
        return spans
