"""The power switch: one pfet_01v8_lvt of 50 fingers in its own n-well."""


import gdstk

import kit

W = 1000
L = 0.55
NF = 50

GATE_BUS = 1.3
RING_GAP = 0.6
BANDS = 4
BAND_GAP = 1.0
SIDE_BUS = 4.0


def build(lib):
    """Draw the switch into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("pswitch")
    fet = kit.mosfet(cell, 0, 0, "pfet_01v8_lvt", W, L, nf=NF, gate="both")
    x0, y0, x1, y1 = fet.diff

    # gate bars, widened on met1 and doubled on met2
    top, bottom = fet.gate
    gate_bars = [
        (top[0], top[1], top[2], top[3] + GATE_BUS),
        (bottom[0], bottom[1] - GATE_BUS, bottom[2], bottom[3]),
    ]
    for bar in gate_bars:
        kit.box(cell, "met1", *bar)
        kit.via_stack(cell, bar, "met1", "met2")

    # n-well and its tap ring
    inner = (x0 - RING_GAP - 0.3, gate_bars[1][1] - RING_GAP, x1 + RING_GAP + 0.3,
             gate_bars[0][3] + RING_GAP)
    outer = kit.grow(inner, kit.TAP_WIDTH)
    kit.tap_ring(cell, outer, "n")
    well = kit.box(cell, "nwell", *kit.grow(outer, 0.18))

    # gate ring on met2 just outside the tap ring, fed from either side
    ring_out = kit.grow(outer, 0.5 + 1.0)
    ring_in = kit.grow(outer, 0.5)
    gate_ring = [
        kit.box(cell, "met2", ring_out[0], ring_out[1], ring_in[0], ring_out[3]),
        kit.box(cell, "met2", ring_in[2], ring_out[1], ring_out[2], ring_out[3]),
    ]
    for bar in gate_bars:
        kit.box(cell, "met2", ring_out[0], bar[1], ring_out[2], bar[3])

    # Source and drain bands. Their width is set by resistance, not by
    # electromigration, because the 15 mA peaks average a few mA. Two 4 um bands
    # of met2 under met3 for each terminal and a 4 um met3 side bus add roughly
    # 0.2 Ohm per terminal to the 20 Ohm channel.
    span = (y1 - 0.3) - (y0 + 0.3)
    height = (span - (BANDS - 1) * BAND_GAP) / BANDS
    band_rows = []
    for i in range(BANDS):
        low = y0 + 0.3 + i * (height + BAND_GAP)
        band_rows.append((kit.snap(low), kit.snap(low + height)))
    left_bus = kit.box(cell, "met3", ring_out[0] - 1.0 - SIDE_BUS, y0, ring_out[0] - 1.0, y1)
    right_bus = kit.box(cell, "met3", ring_out[2] + 1.0, y0, ring_out[2] + 1.0 + SIDE_BUS, y1)
    for i, (low, high) in enumerate(band_rows):
        vout = i % 2 == 0
        strips = fet.source if vout else fet.drain
        for strip in strips:
            kit.via_stack(cell, (strip[0], low, strip[2], high), "met1", "met2")
        band = (x0, low, x1, high)
        kit.via_stack(cell, band, "met2", "met3")
        if vout:
            kit.box(cell, "met3", left_bus[2], low, x1, high)
        else:
            kit.box(cell, "met3", x0, low, right_bus[0], high)

    # pins on met2 at the top edge; IN and VOUT also on their met3 buses
    edge = ring_out[3]
    in_bus = kit.box(cell, "met3", right_bus[0], y1, right_bus[2], edge)
    in_pin = kit.via_stack(cell, (in_bus[0], edge - 1.0, in_bus[2], edge), "met2", "met3")
    well_pin = (kit.snap((x0 + x1) / 2 - 0.5), outer[3] - kit.TAP_WIDTH,
                kit.snap((x0 + x1) / 2 + 0.5), edge)
    kit.via_stack(cell, (well_pin[0], well_pin[1], well_pin[2], outer[3]), "met1", "met2")
    kit.box(cell, "met2", *well_pin)

    pins = {
        "VOUT": ("met3", left_bus),
        "IN_BUS": ("met3", right_bus),
        "IN": ("met2", in_pin),
        "GATE": ("met2", gate_ring[1]),
        "GATE_WEST": ("met2", gate_ring[0]),
        "WELL": ("met2", well_pin),
        "nwell": ("nwell", well),
    }
    return cell, pins
