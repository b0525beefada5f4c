"""Drawing helpers for SKY130 layouts with gdstk.

Coordinates are in um and snap to the 5 nm manufacturing grid. A rectangle is
a tuple (x0, y0, x1, y1).
"""

import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "polyres": (66, 13),
    "rpm": (86, 20),
}

LABEL_LAYERS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# cut size, cut spacing, enclosure below, enclosure above
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}

STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (snap(rect[0] - dx), snap(rect[1] - dy), snap(rect[2] + dx), snap(rect[3] + dy))


def label(cell, text, x, y, layer="met1"):
    number, texttype = LABEL_LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cut_array(cell, cut, rect, margin_x, margin_y):
    """Fill rect with cuts kept margin_x and margin_y inside it; returns the cut count."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    x0, y0, x1, y1 = rect
    counts = []
    starts = []
    for low, high, margin in ((x0, x1, margin_x), (y0, y1, margin_y)):
        room = high - low - 2 * margin
        count = int(math.floor((room + space) / pitch + 1e-6))
        if count < 1:
            return 0
        slack = (room - count * size - (count - 1) * space) / 2
        counts.append(count)
        starts.append(snap(low) + snap(margin) + snap_down(slack))
    for i in range(counts[0]):
        for j in range(counts[1]):
            cx = starts[0] + i * pitch
            cy = starts[1] + j * pitch
            box(cell, cut, cx, cy, cx + size, cy + size)
    return counts[0] * counts[1]


def fit(rect, cut, enclosure):
    """Grow rect about its centre so that it holds at least one cut."""
    need = CUTS[cut][0] + 2 * enclosure
    x0, y0, x1, y1 = rect
    if x1 - x0 < need:
        mid = (x0 + x1) / 2
        x0, x1 = mid - need / 2, mid + need / 2
    if y1 - y0 < need:
        mid = (y0 + y1) / 2
        y0, y1 = mid - need / 2, mid + need / 2
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def via_stack(cell, rect, bottom, top):
    """Metal from layer bottom to layer top over rect, with as many cuts as fit.

    bottom and top are names in STACK. Every metal is drawn as rect, grown where
    a cut or the minimum area needs it; returns the rectangle finally drawn.
    """
    low = STACK.index(bottom)
    high = STACK.index(top)
    for level in range(low, high):
        cut = CUT_ABOVE[STACK[level]]
        enclosure = max(CUTS[cut][2], CUTS[cut][3])
        rect = fit(rect, cut, enclosure)
    for level in range(low, high + 1):
        name = STACK[level]
        x0, y0, x1, y1 = rect
        area = (x1 - x0) * (y1 - y0)
        if area < MIN_AREA[name]:
            extra = MIN_AREA[name] / (x1 - x0) - (y1 - y0)
            rect = (x0, snap(y0 - extra / 2 - GRID), x1, snap(y1 + extra / 2 + GRID))
    for level in range(low, high + 1):
        box(cell, STACK[level], *rect)
    for level in range(low, high):
        cut = CUT_ABOVE[STACK[level]]
        enclosure = max(CUTS[cut][2], CUTS[cut][3])
        cut_array(cell, cut, rect, enclosure, enclosure)
    return rect


# Transistors

SD_LENGTH = 0.29
GATE_GAP = 0.16
POLY_ENDCAP = 0.13


class Mosfet:
    """Pin geometry of a drawn transistor.

    source and drain hold the met1 strips of each terminal, gate the met1 gate
    bars, and bbox the outline of diffusion, poly and met1.
    """

    def __init__(self):
        self.source = []
        self.drain = []
        self.gate = []
        self.diff = None
        self.bbox = None


def mosfet(cell, x, y, device, w, l, nf=1, gate="top", well=False, sd=SD_LENGTH):
    """Draw a MOSFET with nf vertical fingers; (x, y) is the diffusion's lower left.

    device is nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt; w is the
    total width. Regions alternate source and drain from the left, so an even nf
    has source at both ends. gate is "top", "bottom" or "both" for the side(s)
    that carry the poly bar with its li and met1 gate bar. well draws an n-well
    of minimum enclosure around a pfet.
    """
    finger = snap(w / nf)
    if abs(finger * nf - w) > 1e-6:
        raise ValueError(f"w {w} does not split into {nf} fingers on grid")
    if finger < 0.36:
        raise ValueError("finger narrower than one contact")
    pitch = snap(sd + l)
    length = (nf + 1) * sd + nf * l
    x0, y0 = snap(x), snap(y)
    x1, y1 = snap(x0 + length), snap(y0 + finger)
    fet = Mosfet()
    fet.diff = box(cell, "diff", x0, y0, x1, y1)

    pmos = device.startswith("pfet")
    box(cell, "psdm" if pmos else "nsdm", *grow(fet.diff, 0.125))
    if device.endswith("lvt"):
        box(cell, "lvtn", *grow(fet.diff, 0.18))
    if pmos and well:
        box(cell, "nwell", *grow(fet.diff, 0.18))

    # source and drain strips
    for i in range(nf + 1):
        left = x0 + i * pitch
        mid = left + sd / 2
        strip = (snap(mid - 0.085), y0, snap(mid - 0.085) + 0.17, y1)
        cut_array(cell, "licon", strip, 0.0, 0.08)
        box(cell, "li", *strip)
        cut_array(cell, "mcon", strip, 0.0, 0.08)
        metal = box(cell, "met1", strip[0] - 0.03, y0, strip[2] + 0.03, y1)
        (fet.source if i % 2 == 0 else fet.drain).append(metal)

    # gates and their bars
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
    bar_height = 0.33
    gate_low = y0 - POLY_ENDCAP
    gate_high = y1 + POLY_ENDCAP
    if "top" in sides:
        gate_high = y1 + GATE_GAP + bar_height
    if "bottom" in sides:
        gate_low = y0 - GATE_GAP - bar_height
    for i in range(nf):
        left = x0 + i * pitch + sd
        box(cell, "poly", left, gate_low, left + l, gate_high)
    first = x0 + sd
    last = x0 + (nf - 1) * pitch + sd + l
    if last - first < 0.27:
        mid = (first + last) / 2
        first, last = mid - 0.135, mid + 0.135
    for side in sides:
        if side == "top":
            bar = (first, y1 + GATE_GAP, last, y1 + GATE_GAP + bar_height)
        else:
            bar = (first, y0 - GATE_GAP - bar_height, last, y0 - GATE_GAP)
        bar = box(cell, "poly", *bar)
        contacts = (bar[0], bar[1] + 0.08, bar[2], bar[3] - 0.08)
        cut_array(cell, "licon", contacts, 0.05, 0.0)
        box(cell, "npc", *grow(contacts, 0.1, 0.1))
        strip = box(cell, "li", bar[0] - 0.03, contacts[1], bar[2] + 0.03, contacts[3])
        cut_array(cell, "mcon", strip, 0.06, 0.0)
        fet.gate.append(box(cell, "met1", strip[0], strip[1] - 0.06, strip[2], strip[3] + 0.06))

    shapes = [fet.diff] + fet.gate + fet.source + fet.drain
    fet.bbox = (
        min(s[0] for s in shapes), min(min(s[1] for s in shapes), gate_low),
        max(s[2] for s in shapes), max(max(s[3] for s in shapes), gate_high),
    )
    return fet


def strap(cell, strips, y0, y1, layer="met2"):
    """Join met1 strips with one bar on met2 (or met3) between y0 and y1, with vias."""
    for strip in strips:
        via_stack(cell, (strip[0], y0, strip[2], y1), "met1", layer)
    return box(cell, layer, min(s[0] for s in strips), y0, max(s[2] for s in strips), y1)


# Taps

TAP_WIDTH = 0.41


def tap_strip(cell, rect, kind, well=False):
    """A substrate (kind "p") or n-well (kind "n") tap over rect, up to met1.

    Returns the met1 rectangle. well draws the n-well around an n tap.
    """
    rect = box(cell, "tap", *rect)
    box(cell, "psdm" if kind == "p" else "nsdm", *grow(rect, 0.125))
    if kind == "n" and well:
        box(cell, "nwell", *grow(rect, 0.18))
    long_x = rect[2] - rect[0] >= rect[3] - rect[1]
    margin = (0.12, 0.06) if long_x else (0.06, 0.12)
    cut_array(cell, "licon", rect, *margin)
    box(cell, "li", *rect)
    cut_array(cell, "mcon", rect, *((0.06, 0.03) if long_x else (0.03, 0.06)))
    return box(cell, "met1", *rect)


def tap_ring(cell, outer, kind, width=TAP_WIDTH, well=False):
    """A closed tap ring whose outer edge is outer; returns the inner edge."""
    x0, y0, x1, y1 = outer
    tap_strip(cell, (x0, y0, x1, y0 + width), kind)
    tap_strip(cell, (x0, y1 - width, x1, y1), kind)
    tap_strip(cell, (x0, y0 + width, x0 + width, y1 - width), kind)
    tap_strip(cell, (x1 - width, y0 + width, x1, y1 - width), kind)
    if kind == "n" and well:
        box(cell, "nwell", *grow(outer, 0.18))
    return (x0 + width, y0 + width, x1 - width, y1 - width)


# Capacitor

def mim(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w by l um with its lower left corner at (x, y).

    The bottom plate is met3 and the top plate comes out on met4 through via3.
    Returns (top, bottom): the met4 and met3 rectangles. Unrelated met3 must
    stay 1.34 um from the capm edge.
    """
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = box(cell, "met3", *grow(capm, 0.14))
    cut_array(cell, "via3", capm, 0.2, 0.2)
    top = box(cell, "met4", *grow(capm, -0.1))
    return top, bottom


# Resistor

RES_HEAD = 2.08


def res_high_po(cell, x, y, w, l):
    """sky130_fd_pr__res_high_po of w by l um, body upright from (x, y) to (x + w, y + l).

    Each end carries a 2 um contact slot that Magic reads as the terminal, and
    the body lies on the substrate (GND). Returns (bottom, top) met1 rectangles.
    """
    poly = box(cell, "poly", x, y - RES_HEAD, x + w, y + l + RES_HEAD)
    box(cell, "polyres", x, y, x + w, y + l)
    implant = grow(poly, 0.2)
    if implant[2] - implant[0] < 1.27:
        mid = (implant[0] + implant[2]) / 2
        implant = (snap(mid - 0.635), implant[1], snap(mid + 0.635), implant[3])
    box(cell, "rpm", *implant)
    box(cell, "psdm", *implant)
    box(cell, "npc", *grow(poly, 0.095))
    ends = []
    for low in (poly[1], snap(y + l)):
        head = (poly[0], low, poly[2], low + RES_HEAD)
        slot_x = snap((poly[0] + poly[2]) / 2 - 0.095)
        slot_y = low + (0.0 if low > y else RES_HEAD - 2.0)
        box(cell, "licon", slot_x, slot_y, slot_x + 0.19, slot_y + 2.0)
        ends.append(via_stack(cell, head, "li", "met1"))
    return ends[0], ends[1]
