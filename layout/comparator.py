"""The comparator: common-centroid input row, loads, OA floor, offset and output stages."""

from collections import namedtuple

import gdstk

import kit

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"

Size = namedtuple("Size", "w l nf")

GAP = 0.6          # between islands of one row
RING_GAP = 0.45    # diffusion to the inner edge of a tap ring
TOP_GAP = 0.65     # diffusion to a tap past the gate bar
BAND_GAP = 0.4     # substrate tap to n-well
TRACK = 0.32       # met2 track over one via1
JOG = 0.37         # met2 wire that also carries a via2 landing


def finger(size):
    return size.w / size.nf


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def mid_x(strip):
    return (strip[0] + strip[2]) / 2


class Drawing:
    """Wiring on top of kit: tracks, jogs, via landings and strip extensions."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        return kit.box(self.cell, layer, x0, y0, x1, y1)

    def place(self, x, top, device, size, gate="top"):
        """A transistor whose diffusion top edge is at top."""
        return kit.mosfet(self.cell, x, top - finger(size), device, size.w, size.l,
                          nf=size.nf, gate=gate)

    def via(self, x, y, bottom="met1", top="met2", shape="square"):
        """A via stack centred on (x, y); shape is square, wide or tall."""
        half_x, half_y = {"square": (0.16, 0.16), "wide": (0.33, 0.185),
                          "tall": (0.185, 0.33)}[shape]
        return kit.via_stack(self.cell, (x - half_x, y - half_y, x + half_x, y + half_y),
                             bottom, top)

    def hwire(self, layer, y, x0, x1, width=TRACK):
        x0, x1 = sorted((x0, x1))
        return self.box(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=TRACK):
        y0, y1 = sorted((y0, y1))
        return self.box(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def track(self, strips, y):
        """Join met1 strips with a met2 track centred on y."""
        return kit.strap(self.cell, strips, y - TRACK / 2, y + TRACK / 2)

    def join_bars(self, fets):
        for left, right in zip(fets, fets[1:]):
            a, b = left.gate[0], right.gate[0]
            self.box("met1", a[2] - 0.1, a[1], b[0] + 0.1, a[3])

    def to_bar(self, fet, strip):
        """Tie a strip to its own gate bar (diode connection)."""
        gate = fet.gate[0]
        x0 = min(strip[0], gate[2] - 0.2)
        x1 = max(strip[2], gate[0] + 0.2)
        if gate[1] > strip[3]:
            self.box("met1", x0, strip[3] - 0.2, x1, gate[3])
        else:
            self.box("met1", x0, gate[1], x1, strip[1] + 0.2)

    def extend(self, strip, y):
        """Run a met1 strip on to y, away from its gate bar."""
        if y < strip[1]:
            self.box("met1", strip[0], y, strip[2], strip[1] + 0.1)
        else:
            self.box("met1", strip[0], strip[3] - 0.1, strip[2], y)

    def gate_down(self, fet, y):
        """Drop a bottom gate bar on met1 to a met2 track at y."""
        x = centre(fet.gate[0])[0]
        self.box("met1", x - 0.13, y, x + 0.13, fet.gate[0][1] + 0.05)
        self.via(x, y)
        return x

    def strip_down(self, strip, y, side=1):
        """Drop an end strip on met1 beside its gate bar to a met2 track at y."""
        if side > 0:
            x0, x1 = strip[2] - 0.01, strip[2] + 0.25
        else:
            x0, x1 = strip[0] - 0.25, strip[0] + 0.01
        self.box("met1", x0, y, x1, strip[3] - 0.05)
        self.via((x0 + x1) / 2, y)
        return (x0 + x1) / 2

    def implants(self, fets, kind):
        """One implant and one lvtn shape over a row, so that island gaps stay clean."""
        outline = (min(f.diff[0] for f in fets), min(f.diff[1] for f in fets),
                   max(f.diff[2] for f in fets), max(f.diff[3] for f in fets))
        self.box(kind, *kit.grow(outline, 0.125))
        self.box("lvtn", *kit.grow(outline, 0.18))


def build(lib):
    """Draw the comparator into lib; returns (cell, pins), pins mapping a net to (layer, rect)."""
    cell = lib.new_cell("comparator")
    d = Drawing(cell)

    # input row in the WELL n-well: dummy, MA11, MB11 MA12 MB11, MA11, dummy
    ma11 = Size(16, 1, 4)
    mb11 = Size(16, 1, 4)
    ma12 = Size(8, 1, 2)
    unit = Size(finger(ma11), ma11.l, 1)
    half_a = Size(ma11.w / 2, ma11.l, ma11.nf // 2)
    middle_size = Size(mb11.w + ma12.w, ma11.l, mb11.nf + ma12.nf)
    assert finger(mb11) == finger(ma12) == unit.w and half_a.nf % 2 == 0
    top_p1 = unit.w
    inputs = []
    x = 0.0
    for size in (unit, half_a, middle_size, half_a, unit):
        inputs.append(d.place(x, top_p1, PFET, size))
        x = inputs[-1].diff[2] + GAP
    dummy_left, a_left, middle, a_right, dummy_right = inputs
    d.implants(inputs, "psdm")
    d.join_bars([a_left, middle, a_right])

    # middle island strips run SENSE OB SENSE GA SENSE OB SENSE
    drains = middle.drain
    ga_strip = drains[len(drains) // 2]
    ob_strips = drains[:len(drains) // 2] + drains[len(drains) // 2 + 1:]
    d.extend(ga_strip, middle.gate[0][1] + 0.1)

    y_in, y_oa_p1, y_sense, y_ob_p1 = 0.36, 1.36, 2.36, 3.36
    in_track = d.track(a_left.source + a_right.source, y_in)
    d.track(a_left.drain + a_right.drain, y_oa_p1)
    d.track(ob_strips, y_ob_p1)
    sense_track = d.track(middle.source, y_sense)

    ring_p1_inner = (dummy_left.diff[0] - RING_GAP, -RING_GAP,
                     dummy_right.diff[2] + RING_GAP, top_p1 + TOP_GAP)
    ring_p1 = kit.grow(ring_p1_inner, kit.TAP_WIDTH)
    kit.tap_ring(cell, ring_p1, "n", well=True)
    well_p1 = kit.grow(ring_p1, 0.18)
    for dummy in (dummy_left, dummy_right):
        d.box("met1", dummy.source[0][0], dummy.diff[3] - 0.4, dummy.drain[0][2],
              dummy.gate[0][3])
    d.box("met1", ring_p1_inner[0] - 0.1, 1.8, dummy_left.source[0][2], 2.2)
    d.box("met1", dummy_right.drain[0][0], 1.8, ring_p1_inner[2] + 0.1, 2.2)

    # mirror row: MOI on VADJ, loads OB MLB GND MLA OA MLA GND MLB OB, then GA MSA GND MREF IB
    moi = Size(4.1, 2, 2)
    mla = Size(3, 2, 2)
    mlb = Size(3, 2, 2)
    mref = Size(2, 2, 1)
    msa = Size(2, 2, 1)
    assert mla == mlb and mla.nf == 2 and mref.w == msa.w and mref.l == msa.l
    loads_size = Size(mla.w + mlb.w, mla.l, mla.nf + mlb.nf)
    mirror_size = Size(mref.w + msa.w, mref.l, 2)
    ring_n_top = well_p1[1] - BAND_GAP
    top_n1 = ring_n_top - kit.TAP_WIDTH - TOP_GAP
    loads_width = loads_size.nf * (loads_size.l + kit.SD_LENGTH) + kit.SD_LENGTH
    moi_width = moi.nf * (moi.l + kit.SD_LENGTH) + kit.SD_LENGTH
    x_n = mid_x(middle.diff) - loads_width / 2 - GAP - moi_width
    mirror_row = []
    x = x_n
    for size in (moi, loads_size, mirror_size):
        mirror_row.append(d.place(x, top_n1, NFET, size))
        x = mirror_row[-1].diff[2] + GAP
    offset_sink, loads, mirror = mirror_row
    d.implants(mirror_row, "nsdm")
    d.join_bars([loads, mirror])
    d.to_bar(mirror, mirror.source[1])

    y_n1 = top_n1 - 0.44
    d.track(loads.source[0:1] + loads.source[2:3], y_n1)
    d.track(offset_sink.source, y_n1)

    tap_top = min(f.diff[1] for f in mirror_row) - BAND_GAP
    tap_bottom = tap_top - kit.TAP_WIDTH
    top_n2 = tap_bottom - BAND_GAP

    # lower row, gates at the bottom: floor diodes, quad, MOS, MFA, MPN, MON
    mf2 = Size(12, 1, 3)
    mf1 = Size(12, 1, 3)
    ma13 = Size(0.5, 0.5, 1)
    ma23 = Size(0.5, 0.5, 1)
    mb23 = Size(0.5, 0.5, 1)
    mb13 = Size(0.5, 0.5, 1)
    mos = Size(0.42, 0.15, 1)
    mfa = Size(2, 0.15, 1)
    mpn = Size(3, 0.15, 2)
    mon = Size(1, 0.15, 1)
    # MOS drops OA on met1 beside its bar, so it keeps a wider gap on its left
    lower = []
    x = x_n
    for size, extra in ((mf2, 0), (mf1, 0), (ma13, 0), (ma23, 0), (mb23, 0), (mb13, 0),
                        (mos, 0.3), (mfa, 0), (mpn, 0), (mon, 0)):
        lower.append(d.place(x + extra, top_n2, NFET, size, gate="bottom"))
        x = lower[-1].diff[2] + GAP
    floor2, floor1, ma13_fet, ma23_fet, mb23_fet, mb13_fet, switch, follower, push, inverter \
        = lower
    d.implants(lower, "nsdm")

    # substrate ring with a tap between the rows
    ring_n_inner = (min(f.diff[0] for f in lower + mirror_row) - RING_GAP,
                    min(f.gate[0][1] for f in lower) - 0.2 - RING_GAP,
                    max(f.diff[2] for f in lower + mirror_row) + RING_GAP,
                    ring_n_top - kit.TAP_WIDTH)
    ring_n = kit.grow(ring_n_inner, kit.TAP_WIDTH)
    kit.tap_ring(cell, ring_n, "p")
    middle_tap = kit.tap_strip(cell, (ring_n_inner[0] + 0.3, tap_bottom,
                                      ring_n_inner[2] - 0.3, tap_top), "p")
    for x0, x1 in ((ring_n_inner[0], middle_tap[0]), (middle_tap[2], ring_n_inner[2])):
        d.box("met1", x0 - 0.1, tap_bottom, x1 + 0.1, tap_top)
        d.box("psdm", x0 - 0.1, tap_bottom - 0.125, x1 + 0.1, tap_top + 0.125)
    for fet in mirror_row:
        for strip in fet.drain:
            d.extend(strip, tap_top - 0.1)
    for strip in floor2.source + [f.source[0] for f in lower[2:6]] + push.source \
            + inverter.source:
        d.extend(strip, tap_bottom + 0.1)

    # floor diodes: MF2 GND to VF2, MF1 VF2 to VF
    for fet in (floor2, floor1):
        for strip in fet.drain:
            d.to_bar(fet, strip)
    d.track(floor2.drain + floor1.source, top_n2 - 0.79)

    # quad: ground on the left strip, drain on the right
    y_oa, y_ob = top_n2 - 1.44, top_n2 - 2.24
    y_ox, y_ofs = top_n2 - 2.9, top_n2 - 3.4
    y_vf = centre(floor1.gate[0])[1]
    d.to_bar(ma13_fet, ma13_fet.drain[0])
    d.to_bar(mb13_fet, mb13_fet.drain[0])
    oa_left = d.gate_down(ma13_fet, y_oa)
    d.gate_down(ma23_fet, y_ob)
    d.strip_down(ma23_fet.drain[0], y_oa)
    d.gate_down(mb23_fet, y_oa)
    d.strip_down(mb23_fet.drain[0], y_ob)
    ob_right = d.gate_down(mb13_fet, y_ob)

    # offset switch: OA left, OX right, OFS gate
    d.strip_down(switch.source[0], y_oa, side=-1)
    ox_right = d.strip_down(switch.drain[0], y_ox)
    ofs_left = d.gate_down(switch, y_ofs)

    # floor follower: OA source, VCTL drain, VF gate
    d.via(mid_x(follower.source[0]), y_oa)
    vf_right = d.gate_down(follower, y_vf)
    vctl_x = mid_x(follower.drain[0])
    d.via(vctl_x, top_n2 - 0.35, "met1", "met3", "tall")

    # push-pull nfet: OA gate lifted on met2, OP drains
    push_gate = centre(push.gate[0])
    oa_right = push_gate[0] + 0.3
    d.via(oa_right, push_gate[1])
    d.vwire("met2", oa_right, push_gate[1], y_oa)
    y_op = top_n2 - 0.79
    op_track = d.track(push.drain, y_op)

    # output nfet: OP gate, OUT drain
    inverter_gate = centre(inverter.gate[0])
    d.via(*inverter_gate)
    d.vwire("met2", inverter_gate[0], inverter_gate[1], y_op)
    out_x = mid_x(inverter.drain[0])
    d.via(out_x, top_n2 - 0.16)

    d.via(centre(floor1.gate[0])[0], y_vf)

    # VCTL n-well: MQ, MFP, MQL at the left, MPP and MOP under the output nfets
    mq = Size(10, 0.35, 4)
    mfp = Size(1, 1, 1)
    mql = Size(3.2, 1, 2)
    mpp = Size(1, 0.35, 1)
    mop = Size(2, 0.35, 1)
    ring_p2_top = ring_n[1] - BAND_GAP - 0.18
    top_p2 = ring_p2_top - kit.TAP_WIDTH - TOP_GAP
    x = x_n + 0.53
    limiter = d.place(x, top_p2, PFET, mq)
    floor_source = d.place(limiter.diff[2] + GAP, top_p2, PFET, mfp)
    limiter_cap = d.place(floor_source.diff[2] + GAP, top_p2, PFET, mql)
    output_p = d.place(inverter.diff[0] + 0.595, top_p2, PFET, mop)
    push_p = d.place(output_p.diff[0] - GAP - (2 * kit.SD_LENGTH + mpp.l), top_p2, PFET, mpp)
    uppers = [limiter, floor_source, limiter_cap, push_p, output_p]
    d.implants(uppers, "psdm")
    ring_p2_inner = (min(f.diff[0] for f in uppers) - RING_GAP,
                     min(f.diff[1] for f in uppers) - RING_GAP,
                     max(f.diff[2] for f in uppers) + RING_GAP, ring_p2_top - kit.TAP_WIDTH)
    ring_p2 = kit.grow(ring_p2_inner, kit.TAP_WIDTH)
    kit.tap_ring(cell, ring_p2, "n", well=True)
    well_p2 = kit.grow(ring_p2, 0.18)
    for strip in [floor_source.drain[0]] + limiter_cap.source + push_p.source + output_p.source:
        d.extend(strip, ring_p2_inner[1] - 0.1)

    # GA along the bars, QM and OX tracks
    d.join_bars([floor_source, limiter_cap])
    bar = limiter_cap.gate[0]
    d.box("met1", bar[2] - 0.1, bar[1], push_p.gate[0][0] + 0.1, bar[3])
    y_bar_p2 = centre(bar)[1]
    d.track(limiter.source + limiter_cap.drain, top_p2 - 0.84)
    y_ox_p2 = top_p2 - 1.44
    d.track(limiter.drain, y_ox_p2)

    # VF from the MFP drain over to the MQ bar
    vf_x = mid_x(floor_source.source[0])
    mq_gate_x = limiter.gate[0][2] - 0.03 - mq.l / 2
    d.via(vf_x, top_p2 - 0.2)
    d.via(mq_gate_x, y_bar_p2)
    d.vwire("met2", vf_x, top_p2 - 0.2, y_bar_p2)
    d.hwire("met2", y_bar_p2, mq_gate_x, vf_x, JOG)

    # OP from the MPP drain to the MOP bar, OUT off the MOP drain
    op_x = mid_x(push_p.drain[0])
    mop_gate_x = centre(output_p.gate[0])[0]
    y_op_p2 = top_p2 - 0.45
    d.via(op_x, y_op_p2)
    d.via(mop_gate_x, y_bar_p2)
    d.hwire("met2", y_op_p2, op_x, mop_gate_x, JOG)
    d.vwire("met2", mop_gate_x, y_op_p2, y_bar_p2)
    out_v = mid_x(output_p.drain[0])
    d.via(out_v, top_p2 - 1.35, "met1", "met3", "tall")

    # met3 verticals between the rows
    ga_v = mid_x(mirror.source[0])
    d.via(ga_v, centre(a_right.gate[0])[1], "met1", "met3", "wide")
    d.via(ga_v, top_n1 - 1.0, "met1", "met3", "tall")
    d.via(ga_v, y_bar_p2, "met1", "met3", "wide")
    d.vwire("met3", ga_v, centre(a_right.gate[0])[1], y_bar_p2, 0.3)

    oa_v = mid_x(loads.source[1])
    d.via(oa_v, y_oa_p1, "met2", "met3", "wide")
    d.via(oa_v, top_n1 - 1.15, "met1", "met3", "tall")
    d.via(oa_v, y_oa, "met2", "met3", "wide")
    d.vwire("met3", oa_v, y_oa_p1, y_oa, 0.3)
    d.hwire("met2", y_oa, oa_left, oa_right)

    ob_v = oa_v + 1.335
    for y in (y_ob_p1, y_n1, y_ob):
        d.via(ob_v, y, "met2", "met3", "wide")
    d.vwire("met3", ob_v, y_ob_p1, y_ob, 0.3)
    d.hwire("met2", y_ob, ob_right, ob_v)

    ox_v = mid_x(limiter.drain[0]) + 0.7
    for y in (y_n1, y_ox, y_ox_p2):
        d.via(ox_v, y, "met2", "met3", "wide")
    d.vwire("met3", ox_v, y_n1, y_ox_p2, 0.3)
    d.hwire("met2", y_ox, ox_v, ox_right)

    vf_v = (mq_gate_x + vf_x) / 2
    d.via(vf_v, y_vf, "met2", "met3", "wide")
    d.via(vf_v, y_bar_p2, "met2", "met3", "wide")
    d.vwire("met3", vf_v, y_vf, y_bar_p2, 0.3)
    d.hwire("met2", y_vf, vf_v, vf_right)

    y_ring_p2 = (ring_p2_inner[3] + ring_p2[3]) / 2
    d.via(vctl_x, y_ring_p2, "met1", "met3", "wide")
    d.vwire("met3", vctl_x, top_n2 - 0.35, y_ring_p2, 0.3)

    op_v = (op_x + mop_gate_x) / 2
    d.hwire("met2", y_op, op_track[0], op_v)
    d.via(op_v, y_op, "met2", "met3", "wide")
    d.via(op_v, y_op_p2, "met2", "met3", "wide")
    d.vwire("met3", op_v, y_op, y_op_p2, 0.3)

    bottom = well_p2[1]
    d.hwire("met2", top_n2 - 0.16, out_x, out_v)
    d.via(out_v, top_n2 - 0.16, "met2", "met3", "wide")
    out_pin = d.vwire("met3", out_v, top_n2 - 0.16, bottom + 0.15, 0.3)

    ofs_v = out_v + 0.9
    d.hwire("met2", y_ofs, ofs_left, ofs_v)
    d.via(ofs_v, y_ofs, "met2", "met3", "tall")
    ofs_pin = d.vwire("met3", ofs_v, y_ofs, bottom + 0.15, 0.3)

    # XCGA beside the devices, clear of unrelated met3 by 1.34 um
    cap_w, cap_l = 20, 20
    cap_x = ofs_v + 0.185 + 1.5
    cap_top = well_p1[3] - 0.14
    top_plate, bottom_plate = kit.mim(cell, cap_x, cap_top - cap_l, cap_w, cap_l)
    d.hwire("met2", y_sense, sense_track[2], cap_x - 0.55)
    d.via(cap_x - 0.55, y_sense, "met2", "met3", "wide")
    d.box("met3", cap_x - 0.85, y_sense - 0.185, cap_x, y_sense + 0.185)
    d.via(ga_v, 2.2, "met3", "met4", "tall")
    d.box("met4", ga_v - 0.2, 2.0, top_plate[0] + 0.5, 2.4)

    # pins: met2 on the west edge but IB on met3, OUT and OFS on met3 at the south edge
    west = ring_n[0] - 0.125
    pins = {}
    pins["IN"] = ("met2", d.box("met2", west, in_track[1], in_track[0] + 0.2, in_track[3]))
    pins["SENSE"] = ("met2", d.box("met2", west, sense_track[1], sense_track[0] + 0.2,
                                   sense_track[3]))
    well_x = (ring_p1[0] + ring_p1_inner[0]) / 2
    d.via(well_x, 3.0)
    pins["WELL"] = ("met2", d.box("met2", west, 2.84, well_x, 3.16))
    vadj_pad = d.via(offset_sink.gate[0][0] + 0.33, centre(offset_sink.gate[0])[1], shape="wide")
    pins["VADJ"] = ("met2", d.box("met2", west, vadj_pad[1], vadj_pad[0] + 0.1, vadj_pad[3]))

    # IB leaves the first load finger on met3 and passes over the VADJ pin. It is raised
    # 0.75 um so that the top cell's escapes of the two pins keep their met2 apart.
    ib_x = loads.gate[0][0] + 0.33
    ib_y = centre(loads.gate[0])[1]
    d.via(ib_x, ib_y, "met1", "met3", "wide")
    d.vwire("met3", ib_x, ib_y, ib_y + 0.75, 0.3)
    pins["IB"] = ("met3", d.box("met3", west, ib_y + 0.6, ib_x + 0.15, ib_y + 0.9))
    gnd_x = (ring_n[0] + ring_n_inner[0]) / 2
    d.via(gnd_x, y_ox)
    pins["GND"] = ("met2", d.box("met2", west, y_ox - 0.16, gnd_x, y_ox + 0.16))
    vctl_pin_x = (ring_p2[0] + ring_p2_inner[0]) / 2
    y_vctl = (ring_p2_inner[1] + ring_p2_inner[3]) / 2
    d.via(vctl_pin_x, y_vctl)
    pins["VCTL"] = ("met2", d.box("met2", west, y_vctl - 0.16, vctl_pin_x, y_vctl + 0.16))
    pins["OUT"] = ("met3", out_pin)
    pins["OFS"] = ("met3", ofs_pin)

    # lower left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -kit.snap(x0), -kit.snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for name, (layer, rect) in pins.items():
        pins[name] = (layer, (kit.snap(rect[0] + dx), kit.snap(rect[1] + dy),
                              kit.snap(rect[2] + dx), kit.snap(rect[3] + dy)))
    return cell, pins
