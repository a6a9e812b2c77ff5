"""Draws the bias block (reference, EN and mode level shifters, mode decode, VCM pre-charge) as the cell cusp_bias."""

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
HOP = 0.6           # via2 of a met3 lane to the edge of a met3 rail it passes under (m3.3c)
HVTP = (78, 44)

# channel tracks from the lower row of devices upwards; nets on one track keep apart along it
REFERENCE = [("IBIAS",), ("PDH",), ("ENH",), ("enl",), ("enb",), ("EN",), ("pdl",)]
MODES = [("FSHB",), ("fsl", "canl"), ("FSH",), ("fsk", "cank"), ("CANHB",), ("fs_on", "can_on"), ("CANH",),
         ("fs_b", "can_nb")]
DECODE = [("fs_b", "can_nb"), ("fs_on", "can_on"), ("enb", "can_b"), ("EN",), ("FS",), ("CAN",)]

# lanes down the left edge from the top pins and the decode to the reference's channel
LANES = {"IBIAS": 1.5, "enb": 2.15, "EN": 2.8}
TOP_PINS = {"IBIAS": 1.5, "EN": 2.8, "FS": 4.1, "CAN": 5.4}

# a mode shifter's devices and nets; the CAN one is the FS one mirrored
SHIFTERS = {
    "FS": {"on": "fs_on", "off": "fs_b", "low": "fsl", "keep": "fsk", "high": "FSH", "high_b": "FSHB",
           "N1": "XMFSN1", "N2": "XMFSN2", "NK": "XMFSNK", "B1N": "XMFSB1N", "B2N": "XMFSB2N",
           "P1": "XMFSP1", "P2": "XMFSP2", "PW": "XMFSPW", "B1P": "XMFSB1P", "B2P": "XMFSB2P"},
    "CAN": {"on": "can_on", "off": "can_nb", "low": "canl", "keep": "cank", "high": "CANH", "high_b": "CANHB",
            "N1": "XMCANN1", "N2": "XMCANN2", "NK": "XMCANNK", "B1N": "XMCANB1N", "B2N": "XMCANB2N",
            "P1": "XMCANP1", "P2": "XMCANP2", "PW": "XMCANPW", "B1P": "XMCANB1P", "B2P": "XMCANB2P"},
}
# drain strip of each device in the FS shifter, counted from the left
DRAINS = {"N1": 1, "N2": 0, "NK": 1, "B1N": 0, "B2N": 1, "P1": 1, "P2": 0, "PW": 0, "B1P": 1, "B2P": 1}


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
        "mode_p": transistor("p", 1, 0.5, 1),
        "mode_n": transistor("n", 0.5, 0.5, 1),
        "enable_p": transistor("p", 1, 0.15, 1, thin),
        "enable_n": transistor("n", 0.5, 0.15, 1, thin),
        "decode_p": transistor("p", 0.42, 0.15, 1, f"{thin}_hvt"),
        "decode_n": transistor("n", 0.42, 0.15, 1, thin),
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


def head_reach(cell):
    """Height from the bottom of a cell to the top of its gate head, as placed unflipped."""
    return max(b[3] for b in bounds_of(cell, M1) if b[2] - b[0] > b[3] - b[1]) - bounds(cell)[1]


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


def drain(top, d, strip):
    """A via stack at the head end of a strip, for a riser; returns its centre."""
    y = d.inner_end(strip) + (0.16 if d.flip else -0.16)
    stack(top, d.x(strip), y)
    return d.x(strip), y


def lane(top, x, y0, y1, rails, ends=(M2, M2)):
    """A met3 wire from y0 up to y1 that passes under every met3 rail on the way on met2.

    ends are the metals it meets at y0 and y1; a met2 stretch that comes near an end runs on to it.
    """
    hops = []
    for low, high in sorted(rails):
        if low < y1 and high > y0:
            start, stop = max(snap(low - HOP), y0), min(snap(high + HOP), y1)
            if start - y0 < 0.9:
                start = y0
            if y1 - stop < 0.9:
                stop = y1
            if hops and start <= hops[-1][1] + 0.9:
                hops[-1] = (hops[-1][0], stop)
            else:
                hops.append((start, stop))
    pieces, y = [], y0
    for start, stop in hops:
        if start > y:
            pieces.append((y, start, M3))
        pieces.append((start, stop, M2))
        y = stop
    if y < y1:
        pieces.append((y, y1, M3))
    for k, (a, b, metal) in enumerate(pieces):
        line(top, metal, x, a, x, b, 0.3)
        if k + 1 < len(pieces):
            via2(top, x, b)
    if pieces[0][2] != ends[0]:
        via2(top, x, y0)
    if pieces[-1][2] != ends[1]:
        via2(top, x, y1)


class Channel:
    """The met2 tracks between a lower row of devices and an upper one."""

    def __init__(self, top, bottom, rows):
        self.top = top
        self.y = {net: snap(bottom + PITCH * k) for k, nets in enumerate(rows) for net in nets}
        self.upper = snap(bottom + PITCH * (len(rows) - 1) + 0.45)
        self.reach = {net: [] for net in self.y}

    def gate(self, d, net, x=None):
        x, edge = x or d.gate_x, d.head[1] if d.flip else d.head[3]
        inside = 0.1 if d.flip else -0.1
        line(self.top, M1, x, edge + inside, x, self.y[net], 0.23)
        via1(self.top, x, self.y[net])
        self.reach[net].append(x)

    def tap(self, net, x):
        via2(self.top, x, self.y[net])
        self.reach[net].append(x)

    def join(self, net, x):
        """A wire that ends on the track on its own metal."""
        self.reach[net].append(x)

    def riser(self, x, y0, y1, net=None):
        line(self.top, M3, x, y0, x, y1, 0.3)
        if net:
            self.tap(net, x)

    def draw(self):
        for net, xs in self.reach.items():
            if len(xs) > 1:
                line(self.top, M2, min(xs), self.y[net], max(xs), self.y[net], 0.3)


# the block

def draw(top, cells):
    cell = {name[len(NAME) + 1:]: c for name, c in cells.items()}

    def inner(devices):
        return (snap(min(d.outline[0] for d in devices) - MARGIN), snap(min(d.outline[1] for d in devices) - MARGIN),
                snap(max(d.outline[2] for d in devices) + MARGIN), snap(max(d.outline[3] for d in devices) + MARGIN))

    # heights of the reference's nfet heads, its channel and its pfet heads
    vss_rail = (1.3, 3.5)
    nring_bottom = 2.0
    reference = bounds(cell["mirror"])
    head_n = snap(nring_bottom + MARGIN + max(b[3] for b in bounds_of(cell["mirror"], M1)) - reference[1])
    low = Channel(top, head_n + 0.45, REFERENCE)
    head_p = low.upper

    # reference nfet row
    left = 3.9
    x, n = left + MARGIN, {}
    for name, variant in (("XMLNK", "keeper"), ("XMLN1", "shift_n"), ("XMLN2", "shift_n"), ("XMBN1", "buffer_n"),
                          ("XMBN2", "buffer_n"), ("XMREF", "mirror"), ("XMSW", "buffer_n"), ("XMREFPD", "hold"),
                          ("XMPRE", "precharge")):
        outline = bounds(cell[variant])
        n[name] = Device(top, cell[variant], x - outline[0], head_n, mirror=name == "XMLN2")
        x = n[name].outline[2] + GAP
    axis = (n["XMLN1"].gate_x + n["XMLN2"].gate_x) / 2

    # reference pfets: the shifter pair drains line up with the nfet pair drains
    p = {}
    drain_offset = max(b[0] + b[2] for b in bounds_of(cell["shift_p"], M1) if b[3] - b[1] > b[2] - b[0]) / 2
    p["XMLP1"] = Device(top, cell["shift_p"], n["XMLN1"].x(1) - drain_offset, head_p, flip=True)
    p["XMLP2"] = Device(top, cell["shift_p"], 2 * axis - p["XMLP1"].origin[0], head_p, flip=True, mirror=True)
    buffer = bounds(cell["buffer_p"])
    p["XMBP1"] = Device(top, cell["buffer_p"], p["XMLP2"].outline[2] + GAP - buffer[0], head_p, flip=True)
    p["XMBP2"] = Device(top, cell["buffer_p"], p["XMBP1"].origin[0] + n["XMBN2"].gate_x - n["XMBN1"].gate_x,
                        head_p, flip=True)

    # the three VCCD pulls stacked over the reference pfets, each a row of its own
    pull = bounds(cell["pull"])
    pull_reach = head_reach(cell["pull"])
    pull_strips = sorted((b[0] + b[2]) / 2 for b in bounds_of(cell["pull"], M1) if b[3] - b[1] > b[2] - b[0])
    lower_top = max(d.outline[3] for d in p.values())
    p["XMLPW"] = Device(top, cell["pull"], left + 2.0 - pull[0], lower_top + GAP + pull_reach)

    # mode shifters, FS on the left and CAN its mirror image, each with its pull's drain under its pair pfet's
    # drain; a trial placement at x = 0 gives the shift that keeps them clear of the left lanes
    head_p2 = snap(p["XMLPW"].outline[3] + 2 * (GAP + pull[3] - pull[1]) + GAP
                   + max(head_reach(cell[v]) for v in ("shift_p", "mode_p")))
    mid = Channel(top, head_p2 + 0.45, MODES)
    head_n2 = mid.upper

    def shifters(target, shift):
        devices = {mode: {} for mode in SHIFTERS}
        fs = devices["FS"]
        x = shift
        for role, variant in (("NK", "keeper"), ("N1", "shift_n"), ("N2", "shift_n"), ("B1N", "mode_n"),
                              ("B2N", "mode_n")):
            outline = bounds(cell[variant])
            fs[role] = Device(target, cell[variant], x - outline[0], head_n2, flip=True, mirror=role == "N2")
            x = fs[role].outline[2] + GAP
        middle = snap(fs["B2N"].outline[2] + GAP / 2)
        pair = (fs["N1"].gate_x + fs["N2"].gate_x) / 2
        fs["P1"] = Device(target, cell["shift_p"], fs["N1"].x(1) - drain_offset, head_p2)
        fs["P2"] = Device(target, cell["shift_p"], 2 * pair - fs["P1"].origin[0], head_p2, mirror=True)
        mode_p = bounds(cell["mode_p"])
        fs["B1P"] = Device(target, cell["mode_p"], fs["P1"].outline[0] - GAP - mode_p[2], head_p2)
        fs["B2P"] = Device(target, cell["mode_p"], fs["B1P"].outline[0] - GAP - mode_p[2], head_p2)
        # the CAN pull sits right above the reference's, the FS pull above that
        rows = {"CAN": p["XMLPW"].outline[3] + GAP + pull_reach}
        rows["FS"] = rows["CAN"] + pull[3] - pull[1] + GAP
        fs["PW"] = Device(target, cell["pull"], fs["P1"].x(1) - pull_strips[0], rows["FS"])
        can = devices["CAN"]
        for role, d in fs.items():
            head_y = rows["CAN"] if role == "PW" else (d.head[1] if d.flip else d.head[3])
            can[role] = Device(target, d.cell, 2 * middle - d.origin[0], head_y, flip=d.flip, mirror=not d.mirror)
        return devices

    def role_strip(mode, role, which):
        """Strip index of a device's drain or source, mirrored for the CAN shifter."""
        k = DRAINS[role] if which == "drain" else 1 - DRAINS[role]
        return k if mode == "FS" else 1 - k

    scratch = gdstk.Cell("scratch")
    trial = shifters(scratch, 0)
    lane_edge = max(LANES.values()) + 0.15 + 0.3
    edges = [trial[mode][role].x(role_strip(mode, role, "source")) - 0.185
             for mode, role in (("CAN", "PW"), ("FS", "NK"), ("FS", "B2P"))]
    modes = shifters(top, snap(lane_edge - min(edges)))

    for mode in SHIFTERS:
        for role, d in modes[mode].items():
            (n if role in ("N1", "N2", "NK", "B1N", "B2N") else p)[SHIFTERS[mode][role]] = d
    upper_n = {name: d for name, d in n.items() if d.flip}
    lower_n = {name: d for name, d in n.items() if not d.flip}

    # decode: 1.8 V devices in their own rings above the mode shifters, one column a gate input
    mode_ring = inner(upper_n.values())
    hvi_top = mode_ring[3] + 0.29 + 0.185
    # decode outputs come down over the keepers' source ends, clear of the buffer pfets' drain risers
    lanes_fs = sorted(modes["FS"]["NK"].gate_x + offset for offset in (-1.05, -0.35))
    decode_left = snap(max(lanes_fs) + 0.15 + 0.3 + 0.22 + 0.185)
    columns = [("enable", "EN"), ("decode", "CAN"), ("decode", "FS"), ("decode", "can_b"), ("decode", "EN"),
               ("decode", "fs_b"), ("decode", "CAN"), ("decode", "EN"), ("decode", "can_nb")]
    # the decode's tap ring keeps 0.85 um from the mode ring's HV marker
    thin_bottom = snap(hvi_top + 0.85 + 0.29 + MARGIN)
    head_tn = snap(thin_bottom + max(head_reach(cell[f"{v}_n"]) for v in ("enable", "decode")))
    high = Channel(top, head_tn + 0.45, DECODE)
    head_tp = high.upper
    thin_n, thin_p = [], []
    for k, (variant, _) in enumerate(columns):
        xc = snap(decode_left + 1.2 * k)
        thin_n.append(Device(top, cell[f"{variant}_n"], xc, head_tn))
        thin_p.append(Device(top, cell[f"{variant}_p"], xc, head_tp, flip=True))

    # thick rings: the reference nfets, the mode nfets, and one n-well for every thick pfet
    nring = inner(lower_n.values())
    assert abs(nring[0] - left) < 0.01 and abs(nring[1] - nring_bottom) < 0.01
    pring = inner(p.values())
    ncorners, _ = ring(top, "n", *nring)
    _, mode_outer = ring(top, "n", *mode_ring)
    _, pouter = ring(top, "p", *pring)
    implants(top, lower_n.values(), [NSDM, HVNTM])
    implants(top, upper_n.values(), [NSDM, HVNTM])
    implants(top, p.values(), [PSDM])

    # thin rings
    tn_ring = inner(thin_n)
    tp_ring = inner(thin_p)
    assert tn_ring[1] - 0.29 >= hvi_top + 0.85 - 1e-6
    ring(top, "n", *tn_ring, hv=False)
    _, tp_outer = ring(top, "p", *tp_ring, hv=False)
    implants(top, thin_n, [NSDM])
    implants(top, thin_p, [PSDM])
    # hvt marker over the decode pfets only, not the enable pfet
    implants(top, thin_p[1:], [HVTP])

    # rails and cell outline
    width = snap(max(pouter[2], mode_outer[2], nring[2] + 0.29 + 0.185))
    pull_strip = {d: snap((d.strips[0][1] + d.strips[0][3]) / 2) for d in (p["XMLPW"], p["XMFSPW"], p["XMCANPW"])}
    pull_head = {d: snap((d.head[1] + d.head[3]) / 2) for d in pull_strip}
    source_p = p["XMBP1"].strips[1][3] - 0.16
    # the mode pfets' sources meet below their strips, clear of the drain vias at the head ends
    source_modes = snap(min(p[SHIFTERS["FS"][r]].outer_end(0) for r in ("P1", "B1P")) - 0.3)
    vss_modes = snap(max(d.outer_end(0) for d in upper_n.values()) - 0.16)
    # the decode's sources meet below its strips, 0.4 um from the drain vias at the head ends (m3.3c)
    vss_decode = snap(min(d.outer_end(0) for d in thin_n) - 0.5)
    vccd_decode = snap(max(d.outer_end(0) for d in thin_p) + 0.35)
    rails = {}
    rails["VSS"] = [vss_rail, (snap(vss_modes - 0.35), snap(vss_decode + 0.2))]
    vdda = (snap(source_p - 0.35), snap(max(pull_strip[p["XMLPW"]] + 0.35, source_p - 0.35 + 2.0)))
    vccd = (snap(vdda[1] + 0.3), snap(max(vdda[1] + 2.3, pull_head[p["XMCANPW"]] + 0.3)))
    vdda2 = (snap(vccd[1] + 0.3), snap(source_modes + 0.2))
    assert vdda2[0] + 0.2 < pull_strip[p["XMFSPW"]] and vdda2[1] - vdda2[0] >= 1.0, vdda2
    rails["VDDA"] = [vdda, vdda2]
    rails["VCCD"] = [vccd, (snap(vccd_decode - 0.35), snap(max(vccd_decode + 1.65, tp_outer[3] + 0.3)))]
    pads_top = (snap(rails["VCCD"][1][1] + 0.3), snap(rails["VCCD"][1][1] + 1.3))
    for net, bands in rails.items():
        for y0, y1 in bands:
            box(top, M3, 0, y0, width, y1)
            label(top, M3, net, 1.0, (y0 + y1) / 2)
    metal_rails = [band for bands in rails.values() for band in bands]
    y_vss = snap(n["XMREF"].strips[0][1] + 0.16)
    assert vss_rail[0] + 0.2 < y_vss < vss_rail[1] - 0.2

    # lift capacitor at the right, under the VDDA rail
    lift = cell["lift"]
    plate = bounds_of(lift, M3)[0]
    pdl_x = p["XMLPW"].x(1)
    # a MIM keeps 1.2 um from unrelated met3 (capm.2b, capm.11)
    cap_origin = (snap(pdl_x + 1.2 - plate[2]), snap(vdda[0] - 1.2 - plate[3]))
    top.add(gdstk.Reference(lift, cap_origin))
    plate = (plate[0] + cap_origin[0], plate[1] + cap_origin[1], plate[2] + cap_origin[0], plate[3] + cap_origin[1])
    assert plate[1] + 0.2 < low.y["pdl"] and plate[2] <= width + 1e-6
    top_plate = max(bounds_of(lift, M4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top_plate = (top_plate[0] + cap_origin[0], top_plate[1] + cap_origin[1],
                 top_plate[2] + cap_origin[0], top_plate[3] + cap_origin[1])
    # the top plate reaches VDDA through a met4 tab over the rail
    box(top, M4, top_plate[0], top_plate[3] - 0.3, top_plate[2], vdda[0] + 1.2)
    vias(top, top_plate[0], vdda[0] + 0.1, top_plate[2], vdda[0] + 1.2, M3, M4)

    # VSS: reference sources and ring ties
    for name, strip in (("XMLNK", 0), ("XMLN1", 0), ("XMLN2", 1), ("XMBN1", 1), ("XMBN2", 1), ("XMREF", 0),
                          ("XMREFPD", 1), ("XMPRE", 0), ("XMPRE", 2)):
        d = n[name]
        line(top, M1, d.x(strip), d.outer_end(strip), d.x(strip), y_vss, 0.23)
        stack(top, d.x(strip), y_vss)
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

    # VSS: mode and decode sources, ring ties under the upper rail
    for mode in SHIFTERS:
        for role in ("NK", "N1", "N2", "B1N", "B2N"):
            d = modes[mode][role]
            k = role_strip(mode, role, "source")
            line(top, M1, d.x(k), d.outer_end(k), d.x(k), vss_modes, 0.23)
            stack(top, d.x(k), vss_modes)
    lanes_can = sorted(modes["CAN"]["NK"].gate_x + offset for offset in (0.35, 1.05))
    keep_clear = lanes_fs + lanes_can + [d.x(k) for d in upper_n.values() for k in (0, 1)]
    mode_tie_y = mode_ring[3] + 0.145
    taken = []
    for spot in [s / 2 for s in range(int(mode_ring[0] * 2) + 2, int(mode_ring[2] * 2) - 1)]:
        if all(abs(spot - c) > 0.8 for c in keep_clear) and all(abs(spot - t) > 2.0 for t in taken):
            tie(top, spot, mode_tie_y)
            stack(top, spot, mode_tie_y)
            taken.append(spot)
    thin_sources = {0: 0, 1: 0, 4: 1, 5: 0, 7: 1, 8: 0}
    for column, k in thin_sources.items():
        d = thin_n[column]
        line(top, M1, d.x(k), d.outer_end(k), d.x(k), vss_decode, 0.23)
        stack(top, d.x(k), vss_decode)
    for column in (0, 5, 8):
        x = thin_n[column].x(thin_sources[column])
        tie(top, x, tn_ring[1] - 0.145)
        box(top, M1, x - 0.16, tn_ring[1] - 0.145, x + 0.16, vss_decode)

    # VDDA: pfet sources, pull sources, ring ties
    for name, strip in (("XMLP1", 0), ("XMLP2", 1), ("XMBP1", 1), ("XMBP2", 1)):
        d = p[name]
        line(top, M1, d.x(strip), d.outer_end(strip), d.x(strip), source_p, 0.23)
        stack(top, d.x(strip), source_p)
    for mode in SHIFTERS:
        for role in ("P1", "P2", "B1P", "B2P"):
            d = modes[mode][role]
            k = role_strip(mode, role, "source")
            line(top, M1, d.x(k), d.outer_end(k), d.x(k), source_modes, 0.23)
            stack(top, d.x(k), source_modes)
    stack(top, p["XMLPW"].x(0), pull_strip[p["XMLPW"]])
    fs_pull, can_pull = p["XMFSPW"], p["XMCANPW"]
    stack(top, fs_pull.x(role_strip("FS", "PW", "source")), pull_strip[fs_pull])
    # the CAN pull sits under VCCD, so its source drops to the lower VDDA rail
    x = can_pull.x(role_strip("CAN", "PW", "source"))
    via1(top, x, pull_strip[can_pull])
    line(top, M2, x, pull_strip[can_pull], x, vdda[1] - 0.25, 0.3)
    via2(top, x, vdda[1] - 0.25)
    for y0, y1 in (vdda, vdda2):
        x, y = pring[2] + 0.145, (y0 + y1) / 2
        tie(top, x, y)
        stack(top, x, y)

    # VCCD: thin pfet sources and ring, and the gates of the three pulls
    for column, d in enumerate(thin_p):
        k = 0 if column in (0, 1, 5, 8) else 1
        line(top, M1, d.x(k), d.outer_end(k), d.x(k), vccd_decode, 0.23)
        stack(top, d.x(k), vccd_decode)
    for column in (0, 5, 8):
        x = thin_p[column].x(0)
        tie(top, x, tp_ring[3] + 0.145)
        box(top, M1, x - 0.16, vccd_decode, x + 0.16, tp_ring[3] + 0.145)
    reference_pull = p["XMLPW"]
    head_y = pull_head[reference_pull]
    via_y = snap(vccd[0] + 0.25)
    for k in range(-2, 3):
        x = snap(reference_pull.gate_x + 4 * k)
        if abs(x - pdl_x) < 1.0:
            x = snap(x - 1.5)
        via1(top, x, head_y)
        line(top, M2, x, head_y, x, via_y, 0.3)
        via2(top, x, via_y)
    # the FS pull's gate drops onto the CAN pull's, which sits under the rail
    overlap = (max(fs_pull.head[0], can_pull.head[0]) + 1.0, min(fs_pull.head[2], can_pull.head[2]) - 1.0)
    risers = [fs_pull.x(role_strip("FS", "PW", "drain")), can_pull.x(role_strip("CAN", "PW", "drain"))]
    spots = [snap(overlap[0] + (overlap[1] - overlap[0]) * k / 4) for k in range(5)]
    for x in spots:
        if any(abs(x - r) < 1.0 for r in risers):
            x = snap(x + 1.5)
        via1(top, x, pull_head[fs_pull])
        line(top, M2, x, pull_head[fs_pull], x, pull_head[can_pull], 0.3)
        stack(top, x, pull_head[can_pull])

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

    # left pads: the enable buffers' outputs at the reference channel, the mode outputs at the mode channel
    pad(top, "PDH", 0, low.y["PDH"] - 0.835, 1.0, low.y["PDH"] + 0.165)
    pad(top, "ENH", 0, low.y["ENH"] - 0.165, 1.0, low.y["ENH"] + 0.835)
    low.tap("PDH", 0.5)
    low.tap("ENH", 0.5)
    for net in ("FSHB", "FSH", "CANHB", "CANH"):
        pad(top, net, 0, mid.y[net] - 0.5, 1.0, mid.y[net] + 0.5)
        mid.tap(net, 0.5)

    # reference channel
    for d, net in ((n["XMLN1"], "EN"), (n["XMLN2"], "enb"), (p["XMLP1"], "enl"), (p["XMLP2"], "pdl"),
                   (n["XMBN1"], "pdl"), (p["XMBP1"], "pdl"), (n["XMBN2"], "ENH"), (p["XMBP2"], "ENH"),
                   (n["XMSW"], "ENH"), (n["XMREFPD"], "PDH"), (n["XMPRE"], "PDH")):
        low.gate(d, net)
    # the keeper's stub stays clear of the pfet ring's corner contact
    low.gate(n["XMLNK"], "pdl", snap(n["XMLNK"].head[2] - 1.5))
    for lower, upper, net in ((drain(top, n["XMLN1"], 1), drain(top, p["XMLP1"], 1), "pdl"),
                              (drain(top, n["XMLN2"], 0), drain(top, p["XMLP2"], 0), "enl")):
        low.riser(lower[0], lower[1], upper[1], net)
    for d, strip, net in ((n["XMLNK"], 1, "enl"), (n["XMBN1"], 0, "ENH"), (n["XMBN2"], 0, "PDH"),
                            (n["XMSW"], 0, "IBIAS")):
        x, y = drain(top, d, strip)
        low.riser(x, y, low.y[net], net)
    for d, strip, net in ((p["XMBP1"], 0, "ENH"), (p["XMBP2"], 0, "PDH")):
        x, y = drain(top, d, strip)
        low.riser(x, low.y[net], y, net)

    # pdl to the lift capacitor, from the channel and from the reference pull
    low.tap("pdl", pdl_x)
    plate_via = snap(plate[3] - 0.2)
    via1(top, pdl_x, pull_strip[reference_pull])
    line(top, M2, pdl_x, pull_strip[reference_pull], pdl_x, plate_via, 0.3)
    via2(top, pdl_x, plate_via)

    # NBIAS: mirror gate, mirror drain, switch source and hold drain
    comb = snap(head_n - 1.25)
    points = [n["XMREF"].x(1), n["XMSW"].x(1), n["XMREFPD"].x(0)]
    for x in points:
        via1(top, x, comb)
    gate_y = snap(head_n - 0.115)
    via1(top, n["XMREF"].gate_x, gate_y)
    line(top, M2, n["XMREF"].gate_x, gate_y, n["XMREF"].gate_x, comb, 0.3)
    line(top, M2, n["XMREF"].gate_x, comb, max(points), comb, 0.3)

    # mode channel, each shifter wired alike
    pair_drain = {}
    for mode, nets in SHIFTERS.items():
        d = modes[mode]
        keeper_stub = d["NK"].gate_x + (1.3 if mode == "FS" else -1.3)
        for role, net, x in (("N1", "on", None), ("N2", "off", None), ("NK", "low", keeper_stub),
                             ("B1N", "low", None), ("B2N", "high", None), ("P1", "keep", None),
                             ("P2", "low", None), ("B1P", "low", None), ("B2P", "high", None)):
            mid.gate(d[role], nets[net], x and snap(x))
        for lower, upper, net in (("P1", "N1", "low"), ("P2", "N2", "keep")):
            bottom = drain(top, d[lower], role_strip(mode, lower, "drain"))
            upper_end = drain(top, d[upper], role_strip(mode, upper, "drain"))
            assert abs(bottom[0] - upper_end[0]) < 1e-6
            mid.riser(bottom[0], bottom[1], upper_end[1], nets[net])
            if lower == "P1":
                pair_drain[mode] = bottom
        for role, net in (("NK", "keep"), ("B1N", "high"), ("B2N", "high_b")):
            x, y = drain(top, d[role], role_strip(mode, role, "drain"))
            mid.riser(x, mid.y[nets[net]], y, nets[net])
        for role, net in (("B1P", "high"), ("B2P", "high_b")):
            x, y = drain(top, d[role], role_strip(mode, role, "drain"))
            mid.riser(x, y, mid.y[nets[net]], nets[net])

        # the pull's drain rises straight to the pair pfet's drain
        pw = d["PW"]
        x = pw.x(role_strip(mode, "PW", "drain"))
        assert abs(x - pair_drain[mode][0]) < 1e-6
        via1(top, x, pull_strip[pw])
        line(top, M2, x, pull_strip[pw], x, pair_drain[mode][1], 0.3)

    # decode channel: inverters, then the FS NAND3 and its inverter, then the CAN NAND2 and its inverter
    for column, (_, net) in enumerate(columns):
        high.gate(thin_n[column], net)
        high.gate(thin_p[column], net)
    # drains with both an nfet and a pfet rise across the channel, the others from one side
    for column, k, net in ((0, 1, "enb"), (1, 1, "can_b"), (2, 0, "fs_b"), (5, 1, "fs_on"), (6, 0, "can_nb"),
                           (8, 1, "can_on")):
        lower, upper = drain(top, thin_n[column], k), drain(top, thin_p[column], k)
        high.riser(lower[0], lower[1], upper[1], net)
    for column, net in ((3, "fs_b"), (4, "fs_b"), (7, "can_nb")):
        x, y = drain(top, thin_p[column], 0)
        high.riser(x, high.y[net], y, net)
    # fsn1, fsn2 and cann1, the NAND stacks' series nodes, joined at the far ends of the strips
    for left_column in (2, 3, 6):
        a, b = thin_n[left_column], thin_n[left_column + 1]
        y = a.outer_end(1)
        box(top, M1, a.strips[1][0], y, b.strips[0][2], y + 0.23)

    # decode outputs down to the mode channel over the keepers, under the upper VSS rail
    for net, x in list(zip(("fs_b", "fs_on"), lanes_fs)) + list(zip(("can_on", "can_nb"), lanes_can)):
        lane(top, x, mid.y[net], high.y[net], metal_rails)
        mid.join(net, x)
        high.join(net, x)

    # top pins, and the left lanes down to the reference channel
    pin_y = snap((pads_top[0] + pads_top[1]) / 2)
    for net, x in TOP_PINS.items():
        pad(top, net, x - 0.5, pads_top[0], x + 0.5, pads_top[1])
    for net in ("FS", "CAN"):
        x = TOP_PINS[net]
        via2(top, x, pin_y)
        line(top, M2, x, pin_y, x, high.y[net], 0.3)
        high.join(net, x)
    lane(top, LANES["IBIAS"], low.y["IBIAS"], pin_y, metal_rails, (M2, M3))
    low.join("IBIAS", LANES["IBIAS"])
    lane(top, LANES["EN"], low.y["EN"], pin_y, metal_rails, (M2, M3))
    low.join("EN", LANES["EN"])
    high.tap("EN", LANES["EN"])
    lane(top, LANES["enb"], low.y["enb"], high.y["enb"], metal_rails)
    low.join("enb", LANES["enb"])
    high.join("enb", LANES["enb"])

    for channel in (low, mid, high):
        channel.draw()

    # the two VCCD rails meet on met4 at the right edge, clear of the capacitor's tab
    strap = (snap(width - 1.6), snap(width - 0.1))
    assert strap[0] > top_plate[2] + 0.3 or rails["VCCD"][0][0] > vdda[0] + 1.5
    for y0, y1 in rails["VCCD"]:
        vias(top, strap[0], y0 + 0.1, strap[1], y1 - 0.1, M3, M4)
    box(top, M4, strap[0], rails["VCCD"][0][0] + 0.1, strap[1], rails["VCCD"][1][1] - 0.1)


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
