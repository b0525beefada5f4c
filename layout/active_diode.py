"""One active diode: the switch, the comparator, the compensation and the adaptive loop."""

import argparse
import importlib
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import pswitch  # noqa: E402
from reader import SAMPLE_RESISTOR  # noqa: E402

RING_GAP = 0.5
CELL_GAP = 2.0
CHANNEL_GAP = 2.0
TRUNK_SPACE = 0.8
STUB_WIDTH = 4.0
ESCAPE_WIDTH = 0.28
ESCAPE_OUT = 0.8
COLUMN_WIDTH = 0.5
COLUMN_PITCH = 1.1

# channel trunks from the cells upwards, GATE lowest to keep it short
# VADJ goes on top with only IB beside it, since an edge on a neighbour such as READY
# would step VADJ by its coupling over the 1.9 pF.
TRUNKS = [
    ("GATE", 2.0),
    ("OUT", 0.8),
    ("OFS", 0.8),
    ("IN", 1.5),
    ("WELL", 1.0),
    ("VCTL", 2.0),
    ("GND", 2.0),
    ("READY", 0.8),
    ("INX", 0.8),
    ("VOUT", 0.8),
    ("IB", 0.8),
    ("VADJ", 0.5),
]
PORTS = ["IN", "INX", "VOUT", "VCTL", "WELL", "IB", "READY", "VADJ", "GND"]
PROBES = ["OUT", "OFS", "GATE"]

# comparator SENSE is tied to VCTL
TOP_NET = {"SENSE": "VCTL"}

# pins of the loop cells that take the active diode's net names
RENAME = {
    "reader": {"UP": "LATE", "DN": "EARLY", "CLK": "SAMPLE"},
    "pump": {"UP": "LATE", "DN": "EARLY"},
}

# left to right: comparator, compensation, the switch next to its driver, then the loop
ORDER = ["comparator", "compensation"]
LOOP = ["reader", "pump"]

# reader outputs joined to the pump over the gap between them, innermost first
LOCAL = ["COARSE", "EARLY", "LATE"]
LOCAL_PITCH = 1.5
LOCAL_WIDTH = 0.3
LOCAL_CLEAR = 2.6

# loop pins that the top cell wires itself
OWN = LOCAL + ["SAMPLE", "D", "GB", "A3", "A3R"]

# resistors: the sample delay along the reader's top edge, the sequence delay above the channel
RESISTOR_GAP = 2.0
SAMPLE_CAP = 3.0  # XCD
SEQUENCE_RESISTOR = 500.0  # XRA3
RETURN_GAP = 1.5


def load(name, lib):
    """build() of layout/NAME.py: the cell and its pins as {net: (layer, rect)}."""
    cell, pins = importlib.import_module(name).build(lib)
    names = RENAME.get(name, {})
    return cell, {names.get(net, net): (layer, tuple(kit.snap(v) for v in rect))
                  for net, (layer, rect) in pins.items()}


def shift(rect, dx, dy):
    return tuple(kit.snap(v) for v in (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy))


def place(top, cell, x, y):
    """Place cell with its bounding box's lower left at (x, y); returns the offset."""
    (left, bottom), _ = cell.bounding_box()
    dx, dy = kit.snap(x - left), kit.snap(y - bottom)
    top.add(gdstk.Reference(cell, (dx, dy)))
    return dx, dy


def resistor(lib, top, name, x, y, length):
    """A res_high_po lying east from its west head's inner end at (x, y); returns the heads."""
    cell = lib.new_cell(name)
    heads = kit.res_high_po(cell, 0, 0, 0.35, length)
    top.add(gdstk.Reference(cell, (x, y), rotation=-math.pi / 2))
    return [shift((h[1], -h[2], h[3], -h[0]), x, y) for h in heads]


def side_of(rect, bbox):
    gaps = {
        "top": bbox[3] - rect[3],
        "left": rect[0] - bbox[0],
        "right": bbox[2] - rect[2],
        "bottom": rect[1] - bbox[1],
    }
    return min(gaps, key=gaps.get)


def bbox_of(cell, dx=0.0, dy=0.0):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return shift((x0, y0, x1, y1), dx, dy)


class Assembly:
    """Pins of the placed cells and the met2 columns that carry them up to the channel."""

    def __init__(self, top):
        self.top = top
        self.pins = []
        self.columns = {}
        self.risers = {}

    def add(self, net, layer, rect, bbox):
        self.pins.append((TOP_NET.get(net, net), layer, rect, bbox))

    def side_pins(self, bbox, side):
        return [p for p in self.pins if p[3] == bbox and side_of(p[2], bbox) == side]

    def route(self, trunk_rows):
        cells = []
        for pin in self.pins:
            if pin[3] not in cells:
                cells.append(pin[3])
        for bbox in cells:
            for side in ("left", "right"):
                self.escape(bbox, side, trunk_rows)
            for net, layer, rect, _ in self.side_pins(bbox, "top"):
                self.stub_up(net, layer, rect, trunk_rows[net][1])
            self.drop(bbox, trunk_rows)
        self.check()

    def stub_up(self, net, layer, rect, height):
        """Bring a top-edge pin to met2 and run it straight up."""
        if layer == "met1":
            kit.via_stack(self.top, rect, "met1", "met2")
        elif layer in ("met3", "met4"):
            kit.via_stack(self.top, (rect[0], rect[3] - 1.0, rect[2], rect[3]), "met2", layer)
        elif layer != "met2":
            raise ValueError(f"pin {net} on {layer}")
        mid = (rect[0] + rect[2]) / 2
        half = max(min(rect[2] - rect[0], STUB_WIDTH), COLUMN_WIDTH) / 2
        stub = kit.box(self.top, "met2", mid - half, rect[3] - 0.5, mid + half, height)
        self.columns.setdefault(net, []).append(stub)

    def escape(self, bbox, side, trunk_rows):
        """Side pins leave sideways and climb in columns beside the cell.

        The highest pin takes the column nearest the cell, so no escape crosses
        another pin's column.
        """
        pins = sorted(self.side_pins(bbox, side), key=lambda p: -(p[2][1] + p[2][3]))
        sign = -1 if side == "left" else 1
        edge = bbox[0] if side == "left" else bbox[2]
        out = edge + sign * ESCAPE_OUT
        for k, (net, layer, rect, _) in enumerate(pins):
            y = (rect[1] + rect[3]) / 2
            start = rect[2] if side == "left" else rect[0]
            column = edge + sign * (ESCAPE_OUT + 0.6 + k * COLUMN_PITCH)
            half = ESCAPE_WIDTH / 2
            if layer != "met2":
                wide = 0.3 if layer == "met3" else ESCAPE_WIDTH
                kit.box(self.top, layer, start, y - wide / 2, out, y + wide / 2)
                pad = (out - 0.2, y - 0.2, out + 0.2, y + 0.2)
                low, high = sorted((layer, "met2"), key=kit.STACK.index)
                kit.via_stack(self.top, pad, low, high)
                start = out
            kit.box(self.top, "met2", start, y - half, column, y + half)
            x0, x1 = sorted((column - sign * COLUMN_WIDTH, column))
            stub = kit.box(self.top, "met2", x0, y - half, x1, trunk_rows[net][1])
            self.columns.setdefault(net, []).append(stub)

    def drop(self, bbox, trunk_rows):
        """Bottom pins drop below the cell, pass east on met3 and climb on met4.

        The easternmost pin takes the highest track and the nearest met4 column,
        so no track crosses another pin's drop or column.
        """
        pins = sorted(self.side_pins(bbox, "bottom"), key=lambda p: -(p[2][0] + p[2][2]))
        right = len(self.side_pins(bbox, "right"))
        first = bbox[2] + ESCAPE_OUT + 0.6 + right * COLUMN_PITCH
        for k, (net, layer, rect, _) in enumerate(pins):
            y = bbox[1] - ESCAPE_OUT - k * COLUMN_PITCH
            x = (rect[0] + rect[2]) / 2
            half = 0.15
            column = first + k * COLUMN_PITCH
            if layer != "met3":
                kit.box(self.top, layer, x - half, y, x + half, rect[1] + 0.1)
                low, high = sorted((layer, "met3"), key=kit.STACK.index)
                kit.via_stack(self.top, (x - 0.2, y - 0.2, x + 0.2, y + 0.2), low, high)
            else:
                kit.box(self.top, "met3", x - half, y - 0.2, x + half, rect[1] + 0.1)
            kit.box(self.top, "met3", x - 0.2, y - 0.2, column + COLUMN_WIDTH, y + 0.2)
            kit.via_stack(self.top, (column, y - 0.2, column + COLUMN_WIDTH, y + 0.2),
                          "met3", "met4")
            low, high = trunk_rows[net]
            kit.box(self.top, "met4", column, y - 0.2, column + COLUMN_WIDTH, high)
            kit.via_stack(self.top, (column, low, column + COLUMN_WIDTH, high), "met3", "met4")
            self.risers.setdefault(net, []).append((column, column + COLUMN_WIDTH))

    def check(self):
        """Columns of different nets run side by side, so they must stay 0.3 um apart."""
        flat = [(net, c) for net, columns in self.columns.items() for c in columns]
        for i, (net, a) in enumerate(flat):
            for other, b in flat[i + 1:]:
                if net != other and a[0] < b[2] + 0.3 and b[0] < a[2] + 0.3:
                    raise ValueError(f"columns of {net} and {other} overlap")


def build(lib):
    top = lib.new_cell("active_diode")
    assembly = Assembly(top)
    switch, switch_pins = pswitch.build(lib)
    switch_box = bbox_of(switch)
    origins = {}
    boxes = {}

    def row_of(names, x):
        """Place cells left to right from x, bottoms aligned with the switch; returns the next x."""
        for name in names:
            cell, pins = load(name, lib)
            columns = sum(side_of(rect, bbox_of(cell)) == "left"
                          for net, (_, rect) in pins.items()
                          if TOP_NET.get(net, net) in dict(TRUNKS))
            x += ESCAPE_OUT + 0.6 + columns * COLUMN_PITCH + CELL_GAP
            dx, dy = place(top, cell, x, switch_box[1])
            bbox = bbox_of(cell, dx, dy)
            boxes[name] = bbox
            origins[name] = {net: shift(rect, dx, dy) for net, (_, rect) in pins.items()}
            for net, (layer, rect) in pins.items():
                rect = shift(rect, dx, dy)
                if TOP_NET.get(net, net) not in dict(TRUNKS):
                    if net not in OWN:
                        print(f"{name}: pin {net} is not joined at the top")
                    continue
                assembly.add(net, layer, rect, bbox)
            beside = (len(assembly.side_pins(bbox, "right"))
                      + len(assembly.side_pins(bbox, "bottom")))
            x = bbox[2] + ESCAPE_OUT + 0.6 + beside * COLUMN_PITCH
        return x

    x = row_of(ORDER, 0.0)

    # switch with its substrate ring
    dx = kit.snap(x + CELL_GAP + 2.0 - switch_box[0])
    top.add(gdstk.Reference(switch, (dx, 0)))
    switch_pins = {net: (layer, shift(rect, dx, 0)) for net, (layer, rect) in switch_pins.items()}
    switch_box = shift(switch_box, dx, 0)
    ring = kit.grow(kit.grow(switch_pins["nwell"][1], RING_GAP), kit.TAP_WIDTH)
    kit.tap_ring(top, ring, "p")
    ground = (ring[0] + 4.0, ring[3] - kit.TAP_WIDTH, ring[0] + 5.0, ring[3])
    assembly.add("GND", "met1", ground, switch_box)
    for net in ("IN", "WELL"):
        layer, rect = switch_pins[net]
        assembly.add(net, layer, rect, switch_box)
    layer, rect = switch_pins["GATE_WEST"]
    assembly.add("GATE", layer, rect, switch_box)
    beside = (len(assembly.side_pins(switch_box, "right"))
              + len(assembly.side_pins(switch_box, "bottom")))
    x = max(ring[2], switch_box[2] + ESCAPE_OUT + 0.6 + beside * COLUMN_PITCH)

    # the loop right of the switch
    row_of(LOOP, x)

    # VOUT from the switch's west bus up to its trunk on met4
    bus = switch_pins["VOUT"][1]
    vout_column = (kit.snap(bus[2] - 1.0), kit.snap(bus[2] - 0.3))
    kit.via_stack(top, (vout_column[0], bus[3] - 1.0, vout_column[1], bus[3]), "met3", "met4")
    assembly.risers.setdefault("VOUT", []).append(vout_column)

    reader_pins, pump_pins = origins["reader"], origins["pump"]
    cell_top = max(boxes["reader"][3], boxes["pump"][3])

    # reader outputs to the pump: met2 up from each pin, met3 across above the sample resistor
    for k, net in enumerate(LOCAL):
        level = kit.snap(cell_top + LOCAL_CLEAR + k * LOCAL_PITCH)
        ends = []
        for pins in (reader_pins, pump_pins):
            pin = pins[net]
            kit.box(top, "met2", pin[0], pin[3] - 0.5, pin[2], level + LOCAL_WIDTH)
            kit.via_stack(top, (pin[0], level, pin[2], level + LOCAL_WIDTH), "met2", "met3")
            ends.append(pin)
        strap = kit.box(top, "met3", ends[0][0], level, ends[1][2], level + LOCAL_WIDTH)
        kit.label(top, net, (strap[0] + strap[2]) / 2, level + LOCAL_WIDTH / 2, "met3")

    # SAMPLE is only probed, at the reader's own pin
    pin = reader_pins["SAMPLE"]
    kit.box(top, "met2", pin[0], pin[3] - 1.0, pin[2], pin[3])
    kit.label(top, "SAMPLE", (pin[0] + pin[2]) / 2, pin[3] - 0.5, "met2")

    # sample delay along the reader's top edge, D head on the D pin, GB head past the GB pin
    level = kit.snap(boxes["reader"][3] + 1.45)
    d_pin, gb_pin = reader_pins["D"], reader_pins["GB"]
    d_x = (d_pin[0] + d_pin[2]) / 2
    d_head, gb_head = resistor(lib, top, "reader_delay", kit.snap(d_x + kit.RES_HEAD / 2), level,
                               SAMPLE_RESISTOR)
    kit.via_stack(top, d_head, "met1", "met4")
    kit.box(top, "met2", d_pin[0], d_pin[3] - 0.5, d_pin[2], d_head[3])
    kit.via_stack(top, gb_head, "met1", "met2")
    kit.box(top, "met2", gb_pin[0], gb_pin[3] - 0.5, gb_pin[2], gb_head[3])
    kit.box(top, "met2", gb_pin[0], gb_head[1], gb_head[2], gb_head[3])

    # XCD over the reader's pfets right under the D head, its plate on the reader's GND pin
    cap_low = kit.snap(boxes["reader"][3] - SAMPLE_CAP - 1.5)
    plate_top, plate = kit.mim(top, kit.snap(d_x - SAMPLE_CAP / 2), cap_low, SAMPLE_CAP,
                               SAMPLE_CAP)  # XCD
    kit.box(top, "met4", d_head[0], plate_top[3] - 0.5, d_head[2], d_head[3])
    ground = reader_pins["GND"]
    kit.via_stack(top, (ground[0], plate[1], ground[2], plate[1] + 0.6), "met2", "met3")
    kit.box(top, "met3", ground[0], plate[1], plate[0] + 0.5, plate[1] + 0.6)

    # channel above every cell
    level = top.bounding_box()[1][1] + CHANNEL_GAP
    trunk_rows = {}
    for net, width in TRUNKS:
        trunk_rows[net] = (kit.snap(level), kit.snap(level + width))
        level += width + TRUNK_SPACE
    assembly.route(trunk_rows)
    for net, (low, high) in trunk_rows.items():
        columns = assembly.columns.get(net, [])
        risers = assembly.risers.get(net, [])
        if not columns and not risers:
            continue
        west = min([c[0] for c in columns] + [r[0] for r in risers])
        east = max([c[2] for c in columns] + [r[1] for r in risers])
        trunk = kit.box(top, "met3", west, low, max(east, west + 2.0), high)
        for column in columns:
            kit.via_stack(top, (column[0], low, column[2], high), "met2", "met3")
        if (net in PORTS or net in PROBES) and net != "IN":
            kit.label(top, net, trunk[0] + 0.5, (low + high) / 2, "met3")
    low, high = trunk_rows["VOUT"]
    kit.box(top, "met4", vout_column[0], bus[3] - 1.0, vout_column[1], high)
    kit.via_stack(top, (vout_column[0], low, vout_column[1], high), "met3", "met4")

    # sequence delay above the channel, lying west from its A3 head over the pump's A3 pin.
    # XNA3 stays in the pump and A3R comes back on met4: XNA3 holds A3R at ground while
    # the delay runs, so A3R's wire does not set the delay, whereas a long A2 would.
    level = kit.snap(level + RESISTOR_GAP)
    a3_pin, a3r_pin = pump_pins["A3"], pump_pins["A3R"]
    a3_x = (a3_pin[0] + a3_pin[2]) / 2
    a3r_head, a3_head = resistor(lib, top, "pump_delay",
                                 kit.snap(a3_x - kit.RES_HEAD / 2 - SEQUENCE_RESISTOR), level,
                                 SEQUENCE_RESISTOR)
    kit.via_stack(top, a3_head, "met1", "met2")
    kit.box(top, "met2", a3_pin[0], a3_pin[3] - 0.5, a3_pin[2], a3_head[3])
    kit.via_stack(top, a3r_head, "met1", "met4")
    back = kit.snap(level + RETURN_GAP)
    kit.box(top, "met4", a3r_head[0], a3r_head[1], a3r_head[2], back + 0.3)
    kit.box(top, "met4", a3r_head[0], back, a3r_pin[2], back + 0.3)
    # A3R turns up to met4 above the pump, clear of XCADJ's edge
    turn = kit.snap(cell_top + 1.0)
    kit.box(top, "met2", a3r_pin[0], a3r_pin[3] - 0.5, a3r_pin[2], turn + 0.6)
    kit.via_stack(top, (a3r_pin[0], turn, a3r_pin[2], turn + 0.6), "met2", "met4")
    kit.box(top, "met4", a3r_pin[0], turn, a3r_pin[2], back + 0.3)

    # the switch current leaves on the switch's met3 buses, run down to the block's edge
    floor = top.bounding_box()[0][1]
    for net, pin in (("IN", "IN_BUS"), ("VOUT", "VOUT")):
        bus = switch_pins[pin][1]
        foot = kit.box(top, "met3", bus[0], floor, bus[2], bus[1] + 2.0)
        kit.label(top, net, (foot[0] + foot[2]) / 2, bus[1] + 1.0, "met3")
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/active_diode.gds")
    args = parser.parse_args()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    build(lib)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    lib.write_gds(args.out)


if __name__ == "__main__":
    main()
