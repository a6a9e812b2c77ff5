"""Draws the bias block (reference, EN level shifter, enable buffers and VCM pre-charge) as the GDS cell cusp_bias."""

import argparse
import math
import tempfile
from pathlib import Path

import gdstk

from kit import (HVNTM, M1, M2, M3, M4, MCON, NSDM, PSDM, VIA1, VIA2, bounds, bounds_of, box, capacitor, generate,
                 label, ring, save, snap, transistor, vias)

NAME = "cusp_bias"
PITCH = 0.7         # channel tracks
GAP = 0.6           # between devices of a row
MARGIN = 0.3        # device to the inner edge of its ring
WELL = 0.29 + 0.33  # inner edge of a pfet ring to the edge of its n-well

# channel tracks from the nfet row upwards
TRACKS = ["PDH", "ENH", "enl", "enb", "EN", "pdl"]


def variants():
    thin = "01v8"
    return {f"{NAME}_{name}": device for name, device in {
        "mirror": transistor("n", 5, 1, 1),
        "shift_n": transistor("n", 4, 0.5, 1),
        "shift_p": transistor("p", 0.5, 2, 1),
        "pull": transistor("p", 0.5, 20, 1),
        "keeper": transistor("n", 0.5, 4, 1),
        "buffer_p": transistor("p", 4, 0.5, 1),
        "buffer_n": transistor("n", 2, 0.5, 1),
        "hold": transistor("n", 1, 0.5, 1),
        "precharge": transistor("n", 5, 0.5, 2),
        "enable_p": transistor("p", 1, 0.15, 1, thin),
        "enable_n": transistor("n", 0.5, 0.15, 1, thin),
        "lift": capacitor(4, 4),
    }.items()}


# placed devices

class Device:
    """A generator cell placed by the centre of its gate head; flip turns it upside down, mirror left to right."""

    def __init__(self, top, cell, x, head_y, flip=False, mirror=False):
        heads = [b for b in bounds_of(cell, M1) if b[2] - b[0] > b[3] - b[1]]
        head = (min(b[0] for b in heads), min(b[1] for b in heads), max(b[2] for b in heads), max(b[3] for b in heads))
        # head_y is the head edge that faces the channel
        origin_y = head_y + head[3] if flip else head_y - head[3]
        self.origin = (snap(x), snap(origin_y))
        self.flip, self.mirror = flip, mirror
        top.add(gdstk.Reference(cell, self.origin, rotation=math.pi if mirror else 0, x_reflection=flip != mirror))
        self.head = self.place(head)
        if len(heads) > 1:
            box(top, M1, *self.head)
        strips = [self.place(b) for b in bounds_of(cell, M1) if b[3] - b[1] > b[2] - b[0]]
        self.strips = sorted(strips, key=lambda b: b[0])
        self.outline = self.place(bounds(cell))
        self.cell = cell

    def place(self, b):
        x0, y0, x1, y1 = b
        if self.mirror:
            x0, x1 = -x1, -x0
        if self.flip:
            y0, y1 = -y1, -y0
        ox, oy = self.origin
        return (snap(x0 + ox), snap(y0 + oy), snap(x1 + ox), snap(y1 + oy))

    def x(self, n):
        return snap((self.strips[n][0] + self.strips[n][2]) / 2)

    @property
    def gate_x(self):
        return snap((self.head[0] + self.head[2]) / 2)

    def inner_end(self, n):
        """End of strip n nearest the head."""
        return self.strips[n][1] if self.flip else self.strips[n][3]

    def outer_end(self, n):
        return self.strips[n][3] if self.flip else self.strips[n][1]


# wiring primitives

def line(top, layer, x0, y0, x1, y1, width):
    """A straight wire of the given width from (x0, y0) to (x1, y1)."""
    half = width / 2
    if abs(x0 - x1) < 1e-6:
        box(top, layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    else:
        box(top, layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)


def via1(top, x, y):
    box(top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(top, M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(top, M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(top, x, y):
    box(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(top, M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(top, M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(top, x, y):
    via1(top, x, y)
    via2(top, x, y)


def tie(top, x, y):
    """A contact from a ring's local interconnect up to met1."""
    box(top, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(top, M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def implants(top, devices, layers):
    for layer in layers:
        shapes = [d.place(b) for d in devices for b in bounds_of(d.cell, layer)]
        box(top, layer, min(b[0] for b in shapes), min(b[1] for b in shapes),
            max(b[2] for b in shapes), max(b[3] for b in shapes))


def pad(top, net, x0, y0, x1, y1):
    box(top, M3, x0, y0, x1, y1)
    label(top, M3, net, (x0 + x1) / 2, (y0 + y1) / 2)


# the block

def draw(top, cells):
    cell = {name[len(NAME) + 1:]: c for name, c in cells.items()}

    # heights of the nfet heads, the channel tracks and the pfet heads
    vss_rail = (1.3, 3.5)
    nring_bottom = 2.0
    reference = bounds(cell["mirror"])
    head_n = snap(nring_bottom + MARGIN + max(b[3] for b in bounds_of(cell["mirror"], M1)) - reference[1])
    track = {net: snap(head_n + 0.45 + PITCH * k) for k, net in enumerate(TRACKS)}
    head_p = snap(track[TRACKS[-1]] + 0.45)

    def inner(devices):
        return (snap(min(d.outline[0] for d in devices) - MARGIN), snap(min(d.outline[1] for d in devices) - MARGIN),
                snap(max(d.outline[2] for d in devices) + MARGIN), snap(max(d.outline[3] for d in devices) + MARGIN))

    # 1.8 V inverter at the left, each device in its own ring
    thin_x = 1.5
    enable_n = Device(top, cell["enable_n"], thin_x, head_n)
    enable_p = Device(top, cell["enable_p"], thin_x, head_p, flip=True)
    tn_ring = inner([enable_n])
    tp_ring = inner([enable_p])
    ring(top, "n", *tn_ring, hv=False)
    _, tp_outer = ring(top, "p", *tp_ring, hv=False)

    # thick nfet row
    left = 3.9
    x, n = left + MARGIN, {}
    for name, variant in (("XMLNK", "keeper"), ("XMLN1", "shift_n"), ("XMLN2", "shift_n"), ("XMBN1", "buffer_n"),
                          ("XMBN2", "buffer_n"), ("XMREF", "mirror"), ("XMSW", "buffer_n"), ("XMREFPD", "hold"),
                          ("XMPRE", "precharge")):
        outline = bounds(cell[variant])
        n[name] = Device(top, cell[variant], x - outline[0], head_n, mirror=name == "XMLN2")
        x = n[name].outline[2] + GAP
    axis = (n["XMLN1"].gate_x + n["XMLN2"].gate_x) / 2

    # thick pfets: the shifter pair drains line up with the nfet pair drains
    p = {}
    strip = max(b[0] + b[2] for b in bounds_of(cell["shift_p"], M1) if b[3] - b[1] > b[2] - b[0]) / 2
    p["XMLP1"] = Device(top, cell["shift_p"], n["XMLN1"].x(1) - strip, head_p, flip=True)
    p["XMLP2"] = Device(top, cell["shift_p"], 2 * axis - p["XMLP1"].origin[0], head_p, flip=True, mirror=True)
    buffer = bounds(cell["buffer_p"])
    p["XMBP1"] = Device(top, cell["buffer_p"], p["XMLP2"].outline[2] + GAP - buffer[0], head_p, flip=True)
    p["XMBP2"] = Device(top, cell["buffer_p"], p["XMBP1"].origin[0] + n["XMBN2"].gate_x - n["XMBN1"].gate_x,
                        head_p, flip=True)
    # the thin pfet's well keeps 2 um from the thick one's (nwell.7)
    pull = bounds(cell["pull"])
    pull_head = max(b[3] for b in bounds_of(cell["pull"], M1))
    lower_top = max(d.outline[3] for d in p.values())
    pull_left = snap(tp_outer[2] + 2.0 + WELL + MARGIN + 0.01)
    p["XMLPW"] = Device(top, cell["pull"], pull_left - pull[0], lower_top + GAP + pull_head - pull[1])

    # thick rings
    nring = inner(n.values())
    assert abs(nring[0] - left) < 0.01 and abs(nring[1] - nring_bottom) < 0.01
    pring = inner(p.values())
    ncorners, _ = ring(top, "n", *nring)
    _, pouter = ring(top, "p", *pring)
    assert pouter[0] - tp_outer[2] >= 2.0, (pouter, tp_outer)
    implants(top, n.values(), [NSDM, HVNTM])
    implants(top, p.values(), [PSDM])

    # rails and cell outline
    width = snap(max(pouter[2], nring[2] + 0.29 + 0.185))
    source_p = p["XMBP1"].strips[1][3] - 0.16
    pull_strip = (p["XMLPW"].strips[0][1] + p["XMLPW"].strips[0][3]) / 2
    vdda_rail = (snap(source_p - 0.35), snap(max(pull_strip + 0.35, source_p - 0.35 + 2.0)))
    vccd_rail = (snap(vdda_rail[1] + 0.3), snap(vdda_rail[1] + 2.3))
    pads_top = (snap(vccd_rail[1] + 0.3), snap(vccd_rail[1] + 1.3))
    for net, (y0, y1) in (("VSS", vss_rail), ("VDDA", vdda_rail), ("VCCD", vccd_rail)):
        box(top, M3, 0, y0, width, y1)
        label(top, M3, net, 1.0, (y0 + y1) / 2)
    y_vss = snap(n["XMREF"].strips[0][1] + 0.16)
    assert vss_rail[0] + 0.2 < y_vss < vss_rail[1] - 0.2

    # lift capacitor at the right, under the VDDA rail
    lift = cell["lift"]
    plate = bounds_of(lift, M3)[0]
    pdl_x = p["XMLPW"].x(1)
    # a MIM keeps 1.2 um from unrelated met3 (capm.2b, capm.11)
    cap_origin = (snap(pdl_x + 1.2 - plate[2]), snap(vdda_rail[0] - 1.2 - plate[3]))
    top.add(gdstk.Reference(lift, cap_origin))
    plate = (plate[0] + cap_origin[0], plate[1] + cap_origin[1], plate[2] + cap_origin[0], plate[3] + cap_origin[1])
    assert plate[1] + 0.2 < track["pdl"] and plate[2] <= width + 1e-6
    top_plate = max(bounds_of(lift, M4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top_plate = (top_plate[0] + cap_origin[0], top_plate[1] + cap_origin[1],
                 top_plate[2] + cap_origin[0], top_plate[3] + cap_origin[1])
    # the top plate reaches VDDA through a met4 tab over the rail
    box(top, M4, top_plate[0], top_plate[3] - 0.3, top_plate[2], vdda_rail[0] + 1.2)
    vias(top, top_plate[0], vdda_rail[0] + 0.1, top_plate[2], vdda_rail[0] + 1.2, M3, M4)

    # VSS: sources, ring ties
    for name, strip in (("XMLNK", 0), ("XMLN1", 0), ("XMLN2", 1), ("XMBN1", 1), ("XMBN2", 1), ("XMREF", 0),
                        ("XMREFPD", 1), ("XMPRE", 0), ("XMPRE", 2)):
        d = n[name]
        line(top, M1, d.x(strip), d.outer_end(strip), d.x(strip), y_vss, 0.23)
        stack(top, d.x(strip), y_vss)
    thin_source = enable_n.x(0)
    line(top, M1, thin_source, enable_n.outer_end(0), thin_source, y_vss, 0.23)
    stack(top, thin_source, y_vss)
    tie(top, thin_source, tn_ring[1] - 0.145)
    bottom_pads = {"ENH": (n["XMBN1"], 0), "PDH": (n["XMBN2"], 0), "NBIAS": (n["XMREF"], 1), "VCM": (n["XMPRE"], 1)}
    tie_y = nring[1] - 0.145
    for cx, cy in ncorners:
        stack(top, cx, cy)
    spots = [s / 2 for s in range(int(nring[0] * 2) + 2, int(nring[2] * 2) - 1)]
    taken = []
    for spot in spots:
        clear = all(abs(spot - d.x(strip)) > 1.0 for d, strip in bottom_pads.values())
        if clear and all(abs(spot - t) > 2.0 for t in taken):
            tie(top, spot, tie_y)
            stack(top, spot, tie_y)
            taken.append(spot)

    # VDDA: sources, ring ties
    for name, strip in (("XMLP1", 0), ("XMLP2", 1), ("XMBP1", 1), ("XMBP2", 1)):
        d = p[name]
        line(top, M1, d.x(strip), d.outer_end(strip), d.x(strip), source_p, 0.23)
        stack(top, d.x(strip), source_p)
    stack(top, p["XMLPW"].x(0), pull_strip)
    for x in (pring[0] - 0.145, pring[2] + 0.145):
        y = (vdda_rail[0] + vdda_rail[1]) / 2
        tie(top, x, y)
        stack(top, x, y)

    # VCCD: thin pfet source and ring, and the gate of the VCCD pull
    vccd_y = snap((vccd_rail[0] + vccd_rail[1]) / 2)
    x = enable_p.x(0)
    source_y = enable_p.outer_end(0) - 0.16
    line(top, M2, x, source_y, x, vccd_y, 0.3)
    via1(top, x, source_y)
    via2(top, x, vccd_y)
    tie(top, x, tp_ring[3] + 0.145)
    via1(top, x, tp_ring[3] + 0.145)

    # bottom pads, straight down from the drains
    for net, (d, strip) in bottom_pads.items():
        x = d.x(strip)
        half = 0.8 if net == "VCM" else 0.5
        pad(top, net, x - half, 0, x + half, 1.0)
        if net == "VCM":
            # wide, for the pre-charge current
            box(top, M1, x - 0.4, 0.3, x + 0.4, d.outer_end(strip))
            vias(top, x - 0.6, 0.1, x + 0.6, 0.9, M1, M3)
        else:
            line(top, M1, x, d.outer_end(strip), x, 0.5, 0.23)
            stack(top, x, 0.5)

    # left pads for ENH and PDH
    pad(top, "PDH", 0, track["PDH"] - 0.835, 1.0, track["PDH"] + 0.165)
    pad(top, "ENH", 0, track["ENH"] - 0.165, 1.0, track["ENH"] + 0.835)
    via2(top, 0.5, track["PDH"])
    via2(top, 0.5, track["ENH"])

    # channel
    reach = {net: [] for net in TRACKS}
    reach["PDH"].append(0.5)
    reach["ENH"].append(0.5)

    def gate(d, net, x=None):
        x, edge = x or d.gate_x, d.head[1] if d.flip else d.head[3]
        inside = 0.1 if d.flip else -0.1
        line(top, M1, x, edge + inside, x, track[net], 0.23)
        via1(top, x, track[net])
        reach[net].append(x)

    def drain(d, strip):
        y = d.inner_end(strip) + (0.16 if d.flip else -0.16)
        stack(top, d.x(strip), y)
        return d.x(strip), y

    def riser(x, y0, y1, net=None):
        line(top, M3, x, y0, x, y1, 0.3)
        if net:
            via2(top, x, track[net])
            reach[net].append(x)

    for d, net in ((enable_n, "EN"), (enable_p, "EN"), (n["XMLN1"], "EN"), (n["XMLN2"], "enb"),
                   (p["XMLP1"], "enl"), (p["XMLP2"], "pdl"), (n["XMBN1"], "pdl"), (p["XMBP1"], "pdl"),
                   (n["XMBN2"], "ENH"), (p["XMBP2"], "ENH"), (n["XMSW"], "ENH"), (n["XMREFPD"], "PDH"),
                   (n["XMPRE"], "PDH")):
        gate(d, net)
    # the keeper's stub stays clear of the pfet ring's corner contact
    gate(n["XMLNK"], "pdl", snap(n["XMLNK"].head[2] - 1.5))
    for lower, upper, net in ((drain(enable_n, 1), drain(enable_p, 1), "enb"),
                              (drain(n["XMLN1"], 1), drain(p["XMLP1"], 1), "pdl"),
                              (drain(n["XMLN2"], 0), drain(p["XMLP2"], 0), "enl")):
        riser(lower[0], lower[1], upper[1], net)
    for d, strip, net in ((n["XMLNK"], 1, "enl"), (n["XMBN1"], 0, "ENH"), (n["XMBN2"], 0, "PDH")):
        x, y = drain(d, strip)
        riser(x, y, track[net], net)
    for d, strip, net in ((p["XMBP1"], 0, "ENH"), (p["XMBP2"], 0, "PDH")):
        x, y = drain(d, strip)
        riser(x, track[net], y, net)

    # pdl to the lift capacitor, from the channel and from the VCCD pull
    via2(top, pdl_x, track["pdl"])
    reach["pdl"].append(pdl_x)
    plate_via = snap(plate[3] - 0.2)
    via1(top, pdl_x, pull_strip)
    line(top, M2, pdl_x, pull_strip, pdl_x, plate_via, 0.3)
    via2(top, pdl_x, plate_via)

    for net, xs in reach.items():
        line(top, M2, min(xs), track[net], max(xs), track[net], 0.3)

    # EN from the top edge
    en_x = snap((tp_outer[2] + pouter[0]) / 2)
    pad(top, "EN", en_x - 0.5, pads_top[0], en_x + 0.5, pads_top[1])
    en_y = snap((pads_top[0] + pads_top[1]) / 2)
    via2(top, en_x, en_y)
    line(top, M2, en_x, en_y, en_x, track["EN"], 0.3)

    # IBIAS from the top edge down to the series switch
    start, y = drain(n["XMSW"], 0)
    x = snap(plate[0] - 1.2 - 0.15 - 0.1)
    assert p["XMBP2"].outline[2] + 0.5 < x <= start
    box(top, M3, x - 0.15, y - 0.165, start, y + 0.165)
    turn = snap(vdda_rail[0] - 0.5)
    riser(x, y, turn)
    via2(top, x, turn)
    pad(top, "IBIAS", x - 0.5, pads_top[0], x + 0.5, pads_top[1])
    via2(top, x, en_y)
    line(top, M2, x, turn, x, en_y, 0.3)
    ibias_x = x

    # NBIAS: mirror gate, mirror drain, switch source and hold drain
    comb = snap(head_n - 1.25)
    points = [n["XMREF"].x(1), n["XMSW"].x(1), n["XMREFPD"].x(0)]
    for x in points:
        via1(top, x, comb)
    gate_y = snap(head_n - 0.115)
    via1(top, n["XMREF"].gate_x, gate_y)
    line(top, M2, n["XMREF"].gate_x, gate_y, n["XMREF"].gate_x, comb, 0.3)
    line(top, M2, n["XMREF"].gate_x, comb, max(points), comb, 0.3)

    # VCCD to the pull gate, clear of the met2 that crosses the rails
    head_y = snap((p["XMLPW"].head[1] + p["XMLPW"].head[3]) / 2)
    via_y = snap(vccd_rail[0] + 0.25)
    gate_x = p["XMLPW"].gate_x
    for k in range(-2, 3):
        x = snap(gate_x + 4 * k)
        if abs(x - ibias_x) < 1.0 or abs(x - pdl_x) < 1.0:
            x = snap(x - 1.5)
        via1(top, x, head_y)
        line(top, M2, x, head_y, x, via_y, 0.3)
        via2(top, x, via_y)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default=f"build/layout/{NAME}.gds")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        cells = generate(variants(), Path(folder))
        top = gdstk.Cell(NAME)
        draw(top, cells)
    save(top, args.output)


if __name__ == "__main__":
    main()
