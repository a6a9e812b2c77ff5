"""Draws the VCM follower as the GDS cell cusp_follower."""

import argparse
import tempfile
from pathlib import Path

import gdstk

from kit import (DNWELL, HVI, HVNTM, LI, LICON, M1, M2, M3, M4, MCON, NSDM, NWELL, PSDM, TAP, bounds, bounds_of, box,
                 capacitor, generate, label, resistor, ring, save, snap, transistor, vias)

NAME = "cusp_follower"
WIDTH = 36.6
GAP = 0.3           # device outline to the inner edge of its guard ring
PITCH = 0.6         # between devices of a group
HV_WELL = 2.0       # between n-wells on different nets
WELL_SIDE = 1.5     # n-well ring round the deep n-well
BAND = 12.0         # left-hand band kept free of met4 for the macro's supply straps


def variants():
    return {f"{NAME}_{key}": value for key, value in {
        "xmpo": transistor("p", 12, 0.5, 20), "xmpr": transistor("p", 12, 0.5, 2),
        "xmno": transistor("n", 8, 0.5, 4), "xmnr": transistor("n", 8, 0.5, 1),
        "reference": transistor("n", 5, 1, 1), "mirror": transistor("p", 10, 1, 1),
        "divider": transistor("p", 10, 0.5, 2), "pgoff": transistor("p", 1, 0.5, 1),
        "gateoff": transistor("n", 2, 0.5, 1), "string": resistor(0.69, 62.5, 6),
        "xcn": capacitor(12.3, 12.3), "xcp": capacitor(22.4, 22.4),
    }.items()}


# placed cells

class Placed:
    """A generated cell referenced with the lower-left corner of its outline at (x, y)."""

    def __init__(self, top, cell, x, y):
        x0, y0, x1, y1 = bounds(cell)
        self.dx, self.dy = snap(x - x0), snap(y - y0)
        top.add(gdstk.Reference(cell, (self.dx, self.dy)))
        self.cell = cell
        self.x0, self.y0, self.x1, self.y1 = x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy

    def shapes(self, layer):
        return [(a + self.dx, b + self.dy, c + self.dx, d + self.dy) for a, b, c, d in bounds_of(self.cell, layer)]

    def inner(self):
        return self.x0 - GAP, self.y0 - GAP, self.x1 + GAP, self.y1 + GAP


class Transistor(Placed):
    """Source and drain strips (x centre, bottom, top) from left to right, and the gate heads joined in met1."""

    def __init__(self, top, cell, x, y):
        super().__init__(top, cell, x, y)
        metal = self.shapes(M1)
        tall = sorted((m for m in metal if m[3] - m[1] > m[2] - m[0]), key=lambda m: m[0])
        heads = [m for m in metal if m[3] - m[1] <= m[2] - m[0]]
        self.strips = [((m[0] + m[2]) / 2, m[1], m[3]) for m in tall]
        self.gate = (min(h[0] for h in heads), min(h[1] for h in heads), max(h[2] for h in heads), max(h[3] for h in heads))
        box(top, M1, *self.gate)

    def x(self, n):
        return self.strips[n][0]


# drawing helpers

def strip_via(cell, x, y0, y1):
    """A column of via1 on a device strip, with the strip widened to hold it."""
    vias(cell, x - 0.16, y0, x + 0.16, y1, M1, M2)


def tap_contacts(cell, x0, y0, x1, y1):
    """A row of mcon along a tap strip (given by its box) with met1 over it."""
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.17) / 0.36) + 1
    start = snap(((x0 + x1) if horizontal else (y0 + y1)) / 2 - (count - 1) * 0.18)
    across = ((y0 + y1) if horizontal else (x0 + x1)) / 2
    for k in range(count):
        along = snap(start + k * 0.36)
        cx, cy = (along, across) if horizontal else (across, along)
        box(cell, MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    if horizontal:
        box(cell, M1, start - 0.145, across - 0.145, start + (count - 1) * 0.36 + 0.145, across + 0.145)
    else:
        box(cell, M1, across - 0.145, start - 0.145, across + 0.145, start + (count - 1) * 0.36 + 0.145)


def tap_strip(cell, implant, x0, y0, x1, y1):
    """A vertical tap strip with its implant, local interconnect, contacts and met1."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, LI, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    steps = int((y1 - y0 - 0.8) / 0.34)
    first = snap((y0 + y1) / 2 - steps * 0.17)
    cx = (x0 + x1) / 2
    for k in range(steps + 1):
        cy = snap(first + k * 0.34)
        box(cell, LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    tap_contacts(cell, x0, y0 + 0.3, x1, y1 - 0.3)


def guard(cell, polarity, device_box):
    """A guard ring round a device box; returns the four tap strips (bottom, top, left, right) and the outer box."""
    x0, y0, x1, y1 = device_box
    _, outer = ring(cell, polarity, snap(x0), snap(y0), snap(x1), snap(y1))
    sides = [(x0 - 0.29, y0 - 0.29, x1 + 0.29, y0), (x0 - 0.29, y1, x1 + 0.29, y1 + 0.29),
             (x0 - 0.29, y0, x0, y1), (x1, y0, x1 + 0.29, y1)]
    return sides, outer


def height(cell):
    (_, y0), (_, y1) = cell.bounding_box()
    return y1 - y0


def implants(cell, devices, layers):
    """One implant box over a group, so that the devices' own boxes leave no narrow gaps."""
    for layer in layers:
        found = [b for device in devices for b in device.shapes(layer)]
        box(cell, layer, min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


def draw(cells, top):
    def cell(key):
        return cells[f"{NAME}_{key}"]

    # rails, VCM plate and pads
    vcm_plate = (0, 0, 35.2, 14.7)
    vss_low, vdda, vss_high = (0, 15.1, WIDTH, 17.3), (0, 24.2, WIDTH, 28.9), (0, 64.55, WIDTH, 66.75)
    pad_y0, pad_y1 = vss_high[3] + 0.3, vss_high[3] + 1.3
    for rail in (vcm_plate, vss_low, vdda, vss_high):
        box(top, M3, *rail)

    # output row
    xmpr = Transistor(top, cell("xmpr"), 11.42, 1.12)
    xmpr_taps, xmpr_well = guard(top, "p", xmpr.inner())
    xmpo = Transistor(top, cell("xmpo"), xmpr_well[2] + HV_WELL + 0.92, 1.12)
    xmpo_taps, xmpo_well = guard(top, "p", xmpo.inner())

    # p-channel group on VDDA
    # Its n-well merges with the ring of the deep n-well. That ring reaches 0.4 beyond the deep n-well,
    # which must keep 4.5 from the output row's wells.
    row_y = snap(xmpo_well[3] + 4.5 - 0.4 + 0.01) + 0.92
    xmdiv = Transistor(top, cell("divider"), 11.42, row_y)
    xmpgoff = Transistor(top, cell("pgoff"), xmdiv.x1 + PITCH, xmdiv.y1 - height(cell("pgoff")))
    xmp1 = Transistor(top, cell("mirror"), xmpgoff.x1 + PITCH, row_y)
    xmp2 = Transistor(top, cell("mirror"), xmp1.x1 + PITCH, row_y)
    implants(top, [xmdiv, xmpgoff, xmp1, xmp2], [PSDM])
    pfet_taps, pfet_well = guard(top, "p", (xmdiv.x0 - GAP, xmdiv.y0 - GAP, xmp2.x1 + GAP, xmp2.y1 + GAP))

    # deep n-well, split into two isolated p-wells
    dnw_x0, dnw_y0 = pfet_well[2] - 0.4, pfet_well[1]
    hole_y0 = dnw_y0 + WELL_SIDE
    xmnr = Transistor(top, cell("xmnr"), dnw_x0 + WELL_SIDE + 0.13 + 0.29 + GAP, hole_y0 + 0.13 + 0.29 + GAP)
    xmnr_taps, xmnr_ring = guard(top, "n", xmnr.inner())
    strip_x0 = xmnr_ring[2] - 0.185 + 0.13
    xmno = Transistor(top, cell("xmno"), strip_x0 + 1.0 + 0.13 + 0.29 + GAP, xmnr.y0)
    xmno_taps, xmno_ring = guard(top, "n", xmno.inner())
    hole_y1 = xmno_ring[3] - 0.185 + 0.13
    dnw_y1 = hole_y1 + WELL_SIDE
    dnw_x1 = xmno_ring[2] - 0.185 + 0.13 + WELL_SIDE
    for well in [(dnw_x0, dnw_y0, dnw_x1, hole_y0), (dnw_x0, hole_y1, dnw_x1, dnw_y1),
                 (dnw_x0, dnw_y0, dnw_x0 + WELL_SIDE, dnw_y1), (dnw_x1 - WELL_SIDE, dnw_y0, dnw_x1, dnw_y1),
                 (strip_x0, dnw_y0, strip_x0 + 1.0, dnw_y1)]:
        box(top, NWELL, *well)
    box(top, DNWELL, dnw_x0 + 0.4, dnw_y0 + 0.4, dnw_x1 - 0.4, dnw_y1 - 0.4)
    box(top, HVI, dnw_x0, dnw_y0, dnw_x1, dnw_y1)
    # n+ tap for the ring, 0.76 from the p+ taps inside
    well_tap = (snap(xmno_ring[2] - 0.185 + 0.85), xmno.y0 + 0.3, snap(xmno_ring[2] - 0.185 + 1.14), xmno.y1 - 0.3)
    tap_strip(top, NSDM, *well_tap)

    # capacitors
    # The bottom plates are joined into one VSS plate, which the upper rail crosses.
    gp_low = (30.0, vdda[3] + 0.4, 34.5, vdda[3] + 1.15)
    xcp = Placed(top, cell("xcp"), BAND + 0.3, gp_low[3] + 1.34 - 0.2)
    (x0, _), (x1, _) = cell("xcn").bounding_box()
    xcn = Placed(top, cell("xcn"), xcp.x1 - (x1 - x0), xcp.y1 + 0.46)
    # KLayout flags any bare gap between two bottom plates (capm.2b), so the fill reaches past the corner of XCN
    box(top, M3, xcn.x0 - 1.1, xcp.y1, xcp.x1, xcn.y0 + 0.2)

    # n-channel group beside XCN
    unit_y = xcp.y1 + 0.96
    xmgpoff = Transistor(top, cell("gateoff"), 12.075, unit_y)
    xmn2 = Transistor(top, cell("reference"), xmgpoff.x1 + PITCH, unit_y)
    xmn1 = Transistor(top, cell("reference"), xmn2.x1 + PITCH, unit_y)
    xmgnoff = Transistor(top, cell("gateoff"), xmn1.x1 + PITCH, unit_y)
    implants(top, [xmgpoff, xmn2, xmn1, xmgnoff], [NSDM, HVNTM])
    nfet_taps, nfet_ring = guard(top, "n", (xmgpoff.x0 - GAP, xmn2.y0 - GAP, xmgnoff.x1 + GAP, xmn2.y1 + GAP))
    drains = (unit_y + 0.3, unit_y + 1.1)          # met2 level over the drains, under the capacitor tabs
    sources = (unit_y + 3.0, unit_y + 5.1)         # met2 level over the reference sources
    nbias_y, pdh_y = xmn2.y1 + 0.35, xmn2.y1 + 1.35

    # divider string, XR4 to XR1 between two dummies
    string = Placed(top, cell("string"), 0.5, 0.3)
    heads = sorted(string.shapes(M1), key=lambda b: (b[1] > (string.y0 + string.y1) / 2, b[0]))
    low, high = heads[:6], heads[6:]
    low_y, high_y = low[0][1], high[0][3]

    # VCM
    for n in range(0, len(xmpo.strips), 2):
        strip_via(top, xmpo.x(n), 1.55, 6.9)
    tap_contacts(top, xmpo.x(0) - 0.16, xmpo_taps[0][1], xmpo.x(20) + 0.16, xmpo_taps[0][3])
    vias(top, xmpo.x(0) - 0.16, xmpo_taps[0][1] - 0.03, xmpo.x(20) + 0.16, xmpo_taps[0][3] + 0.03, M1, M2)
    box(top, M2, xmpo.x(0) - 0.16, 0.45, xmpo.x(20) + 0.16, 7.0)
    vias(top, xmpo.x(0) - 0.16, 0.6, xmpo.x(20) + 0.16, 6.9, M2, M3)
    for n in (0, 2, 4):
        strip_via(top, xmno.x(n), xmno.strips[0][1] + 0.1, vdda[1] - 0.5)
    strap = (xmno.x(0) - 0.16, 13.8, xmno.x(4) + 0.16, vdda[1] - 0.4)
    box(top, M2, *strap)
    tap_contacts(top, strap[0], xmno_taps[0][1], strap[2], xmno_taps[0][3])
    vias(top, strap[0], xmno_taps[0][1] - 0.03, strap[2], xmno_taps[0][3] + 0.03, M1, M2)
    foot = (strap[0] - 1.2, strap[1], strap[2] + 2.1, dnw_y0 - 0.4)
    box(top, M2, *foot)
    vias(top, foot[0], foot[1], foot[2], vcm_plate[3], M2, M3)
    # the column up to the top pad drops to met2 under each rail
    column = (8.0, 9.5)
    for y0, y1 in ((14.3, 17.95), (vdda[1] - 0.8, vdda[3] + 0.8), (vss_high[1] - 0.7, pad_y1 - 0.1)):
        box(top, M2, column[0], y0, column[1], y1)
    for y0, y1 in ((17.6, vdda[1] - 0.4), (vdda[3] + 0.4, vss_high[1] - 0.3)):
        box(top, M3, column[0], y0, column[1], y1)
    for y0 in (14.3, 17.6, vdda[1] - 0.8, vdda[3] + 0.4, vss_high[1] - 0.7, pad_y0 + 0.1):
        vias(top, column[0], y0, column[1], y0 + 0.4, M2, M3)
    box(top, M3, column[0] - 0.1, pad_y0, column[1] + 0.1, pad_y1)

    # VSS
    for n in range(1, len(xmpo.strips), 2):
        strip_via(top, xmpo.x(n), 7.5, 13.35)
    box(top, M2, xmpo.x(1) - 0.16, 7.4, xmpo.x(19) + 0.16, 13.45)
    box(top, M2, xmpo.x(1) - 0.16, 13.45, 26.0, 16.85)
    vias(top, xmpo.x(1) - 0.16, 15.2, 26.0, 16.85, M2, M3)
    # string ends, and a met1 link between the rails
    box(top, M1, 0.1, low_y + 0.1, low[1][2], low_y + 0.6)
    box(top, M1, 0.1, low_y + 0.1, 0.45, high_y - 0.6)
    box(top, M1, 0.1, high_y - 1.0, high[0][2], high_y - 0.6)
    vias(top, 0.05, 15.3, 0.55, 17.1, M1, M3)
    for head in (high[0], high[5]):
        vias(top, head[0], vss_high[1] + 0.1, head[2], high_y - 0.1, M1, M3)
    vias(top, low[5][0], low_y + 1.4, low[5][2], low_y + 2.0, M1, M2)
    dummy = (low[5][0] + low[5][2]) / 2
    box(top, M2, dummy - 0.2, low_y + 1.4, dummy + 0.2, 16.85)
    vias(top, dummy - 0.2, 15.2, dummy + 0.2, 16.85, M2, M3)
    # n-channel sources and ring
    left, right = nfet_taps[2], nfet_taps[3]
    tap_contacts(top, *left)
    tap_contacts(top, *right)
    box(top, M1, right[0], right[1] - 0.1, right[2], right[3])
    box(top, M1, left[0], drains[1] + 0.2, xmgpoff.x(0) + 0.115, drains[1] + 0.6)
    box(top, M1, xmgnoff.x(1) - 0.115, drains[1] + 0.2, right[2], drains[1] + 0.6)
    strip_via(top, xmn2.x(1), sources[0] + 0.1, sources[1] - 0.1)
    strip_via(top, xmn1.x(0), sources[0] + 0.1, sources[1] - 0.1)
    box(top, M2, left[0], sources[0], right[2], sources[1])
    vias(top, left[0], sources[0], left[2], sources[1], M1, M2)
    vias(top, right[0], sources[0], right[2], sources[1], M1, M2)
    box(top, M1, left[0], left[1], left[2], vss_high[1] + 0.85)
    vias(top, left[0] - 0.1, vss_high[1] + 0.1, left[2] + 0.1, vss_high[1] + 0.85, M1, M3)

    # VDDA
    for device, n in ((xmdiv, 0), (xmdiv, 2), (xmp1, 1), (xmp2, 0)):
        strip_via(top, device.x(n), vdda[1] + 0.2, vdda[3] - 0.15)
    pfet_left = pfet_taps[2]
    tap_contacts(top, pfet_left[0], vdda[1] + 0.1, pfet_left[2], vdda[3] - 0.1)
    vias(top, pfet_left[0] - 0.03, vdda[1] + 0.1, pfet_left[2] + 0.03, vdda[3] - 0.1, M1, M2)
    box(top, M2, pfet_left[0] - 0.03, vdda[1] + 0.1, xmp2.x(0) + 0.16, vdda[3] - 0.1)
    vias(top, pfet_left[0] - 0.03, vdda[1] + 0.1, xmp2.x(0) + 0.16, vdda[3] - 0.1, M2, M3)
    # XMPGOFF's source sits above the rail, on a met2 tongue of the bar
    strip_via(top, xmpgoff.x(0), xmpgoff.strips[0][1] + 0.1, xmpgoff.strips[0][2] - 0.15)
    box(top, M2, xmpgoff.x(0) - 0.16, vdda[3] - 0.2, xmpgoff.x(0) + 0.16, xmpgoff.strips[0][2] - 0.15)
    for n in (1, 3):
        strip_via(top, xmno.x(n), vdda[1] + 0.2, vdda[3] - 0.2)
    box(top, M2, xmno.x(1) - 0.16, vdda[1] + 0.1, well_tap[2] + 0.03, vdda[3] - 0.1)
    vias(top, well_tap[0] - 0.03, vdda[1] + 0.2, well_tap[2] + 0.03, vdda[3] - 0.2, M1, M2)
    vias(top, xmno.x(1) - 0.16, vdda[1] + 0.1, xmno.x(3) + 0.16, vdda[3] - 0.1, M2, M3)

    # mid
    box(top, M1, low[2][0], low_y + 0.1, low[3][2], low_y + 0.8)
    vias(top, low[2][0], low_y + 0.1, low[3][2], low_y + 0.8, M1, M2)
    box(top, M2, low[2][0], low_y + 0.2, xmpr.x(2) + 0.16, low_y + 0.7)
    for n in (0, 2):
        strip_via(top, xmpr.x(n), 1.55, 13.3)
    box(top, M2, xmpr.x(0) - 0.16, 0.45, xmpr.x(2) + 0.16, 13.4)
    tap_contacts(top, xmpr.x(0) - 0.16, xmpr_taps[0][1], xmpr.x(2) + 0.16, xmpr_taps[0][3])
    vias(top, xmpr.x(0) - 0.16, xmpr_taps[0][1] - 0.03, xmpr.x(2) + 0.16, xmpr_taps[0][3] + 0.03, M1, M2)
    box(top, M2, xmpr.x(2) - 0.25, 13.4, xmpr.x(2) + 0.16, 17.7)
    box(top, M2, xmpr.x(2) - 0.25, 17.2, xmnr.x(1) + 0.16, 17.7)
    box(top, M2, xmnr.x(1) - 0.16, 17.2, xmnr.x(1) + 0.16, xmnr.strips[1][1] + 0.8)
    strip_via(top, xmnr.x(1), xmnr.strips[1][1] + 0.1, xmnr.strips[1][1] + 0.7)
    body = (xmnr.x(1) - 0.27, xmnr_taps[0][1], xmnr.x(1) + 0.27, xmnr_taps[0][3])
    tap_contacts(top, *body)
    vias(top, body[0], body[1] - 0.03, body[2], body[3] + 0.03, M1, M2)

    # top
    vias(top, low[4][0], low_y + 1.4, low[4][2], low_y + 2.0, M1, M2)
    riser = (low[4][0] + low[4][2]) / 2
    box(top, M2, riser - 0.2, low_y + 1.4, riser + 0.2, 18.55)
    box(top, M2, riser - 0.2, 18.15, xmdiv.x(1) + 0.16, 18.55)
    box(top, M2, xmdiv.x(1) - 0.16, 18.15, xmdiv.x(1) + 0.16, xmdiv.strips[1][1] + 1.1)
    strip_via(top, xmdiv.x(1), xmdiv.strips[1][1] + 0.1, xmdiv.strips[1][1] + 1.1)

    # r1 and r3
    box(top, M1, high[1][0], high_y - 1.9, high[2][2], high_y - 1.4)
    box(top, M1, high[3][0], high_y - 1.9, high[4][2], high_y - 1.4)

    # gn
    x, _, end = xmnr.strips[0]
    box(top, M1, x - 0.115, end - 0.1, x + 0.115, xmnr.gate[3])
    box(top, M1, x - 0.115, xmnr.gate[1], xmnr.gate[2], xmnr.gate[3])
    box(top, M1, xmnr.gate[0], xmno.gate[1], xmno.gate[2], xmno.gate[3])
    level = (xmnr.strips[0][1] + 1.1, xmnr.strips[0][1] + 1.9)
    strip_via(top, xmp2.x(1), *level)
    strip_via(top, xmnr.x(0), *level)
    box(top, M2, xmp2.x(1) - 0.16, level[0], xmnr.x(0) + 0.16, level[1])
    gn = (xmnr.gate[0] + xmnr.gate[2]) / 2
    box(top, M1, gn - 0.16, xmnr.gate[1], gn + 0.16, xmnr.gate[3] + 0.7)
    vias(top, gn - 0.16, xmnr.gate[3] + 0.3, gn + 0.16, xmnr.gate[3] + 0.7, M1, M2)
    box(top, M2, gn - 0.16, xmnr.gate[3] + 0.3, gn + 0.16, drains[1])
    landing = (xcn.x0 - 2.9, drains[0], xcn.x0 - 1.2, drains[1])
    box(top, M2, xmgnoff.x(0) - 0.16, landing[1], gn + 0.16, landing[3])
    vias(top, *landing, M2, M4)
    box(top, M4, landing[0], landing[1], xcn.x0 + 0.8, landing[3])
    strip_via(top, xmgnoff.x(0), drains[0] + 0.1, drains[1])

    # gp
    # XCP's top plate carries gp from its lower tab, fed up the right edge, to its upper tab over the switches.
    x, _, end = xmpr.strips[1]
    box(top, M1, x - 0.115, end - 0.1, x + 0.115, xmpr.gate[3])
    edge = (WIDTH - 0.65, WIDTH - 0.05)
    box(top, M1, xmpr.gate[0], xmpo.gate[1], edge[1], xmpo.gate[3])
    vias(top, edge[0], xmpo.gate[1] - 0.08, edge[1], xmpo.gate[3] + 0.08, M1, M2)
    box(top, M2, edge[0], xmpo.gate[1] - 0.08, edge[1], gp_low[3])
    box(top, M2, gp_low[0], gp_low[1], edge[1], gp_low[3])
    vias(top, *gp_low, M2, M4)
    box(top, M4, gp_low[0], gp_low[1], gp_low[2], xcp.y0 + 0.6)
    landing = (xcp.x0 + 0.4, drains[0], xmn2.x(0) + 0.165, drains[1])
    box(top, M2, *landing)
    vias(top, *landing, M2, M4)
    box(top, M4, landing[0], xcp.y1 - 0.6, landing[2], landing[3])
    strip_via(top, xmgpoff.x(1), drains[0] + 0.1, drains[1])
    strip_via(top, xmn2.x(0), drains[0] + 0.1, drains[1])

    # pg
    x, _, end = xmp1.strips[0]
    box(top, M1, x - 0.115, end - 0.1, x + 0.115, xmp1.gate[3])
    box(top, M1, x - 0.115, xmp1.gate[1], xmp1.gate[2], xmp1.gate[3])
    box(top, M1, xmp1.gate[0], xmp1.gate[1], xmp2.gate[2], xmp1.gate[3])
    box(top, M1, xmpgoff.x(1) - 0.115, xmpgoff.gate[1] - 1.05, x + 0.115, xmpgoff.gate[1] - 0.75)
    pg = xmn1.x(1)
    box(top, M1, pg - 0.16, xmp1.gate[1], pg + 0.16, xmp1.gate[3] + 0.4)
    vias(top, pg - 0.16, xmp1.gate[3], pg + 0.16, xmp1.gate[3] + 0.4, M1, M2)
    box(top, M2, pg - 0.16, xmp1.gate[3], pg + 0.16, drains[1] + 0.5)
    strip_via(top, pg, drains[0] + 0.1, drains[1] + 0.4)

    # ENH, PDH and NBIAS
    pads = {"NBIAS": (1.75, 2.75), "PDH": (3.05, 4.05), "ENH": (4.35, 5.35)}
    for x0, x1 in pads.values():
        box(top, M3, x0, pad_y0, x1, pad_y1)
        vias(top, x0 + 0.25, pad_y0 + 0.1, x1 - 0.25, pad_y1 - 0.1, M2, M3)
    stops = {"ENH": [(31.8, xmpgoff)], "PDH": [(32.6, xmdiv), (pdh_y, xmgpoff), (pdh_y, xmgnoff)]}
    for name, found in stops.items():
        x0, x1 = pads[name][0] + 0.25, pads[name][1] - 0.25
        box(top, M2, x0, vss_high[1] - 0.7, x1, pad_y1 - 0.1)
        vias(top, x0, vss_high[1] - 0.7, x1, vss_high[1] - 0.3, M2, M3)
        box(top, M3, x0, found[0][0] - 0.1, x1, vss_high[1] - 0.3)
        for y0, device in found:
            gate = (device.gate[0] + device.gate[2]) / 2
            vias(top, x0, y0, x1, y0 + 0.4, M2, M3)
            box(top, M2, x0, y0, gate + 0.16, y0 + 0.4)
            box(top, M1, gate - 0.16, device.gate[1], gate + 0.16, y0 + 0.4)
            vias(top, gate - 0.16, y0, gate + 0.16, y0 + 0.4, M1, M2)
    x0, x1 = pads["NBIAS"][0] + 0.3, pads["NBIAS"][1] - 0.3
    nbias = snap((xmn2.gate[2] + xmn1.gate[0]) / 2)
    box(top, M2, x0, nbias_y, x1, pad_y1 - 0.1)
    box(top, M2, x0, nbias_y, nbias + 0.16, nbias_y + 0.4)
    box(top, M1, xmn2.gate[0], xmn2.gate[1], xmn1.gate[2], xmn2.gate[3])
    box(top, M1, nbias - 0.16, xmn2.gate[1], nbias + 0.16, nbias_y + 0.4)
    vias(top, nbias - 0.16, nbias_y, nbias + 0.16, nbias_y + 0.4, M1, M2)

    # port labels
    label(top, M3, "VCM", 0.6, 1.0)
    label(top, M3, "VCM", (column[0] + column[1]) / 2, (pad_y0 + pad_y1) / 2)
    for name, (x0, x1) in pads.items():
        label(top, M3, name, (x0 + x1) / 2, (pad_y0 + pad_y1) / 2)
    label(top, M3, "VDDA", 0.6, (vdda[1] + vdda[3]) / 2)
    for rail in (vss_low, vss_high):
        label(top, M3, "VSS", 0.6, (rail[1] + rail[3]) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default=f"build/layout/{NAME}.gds")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        cells = generate(variants(), Path(folder))
        top = gdstk.Cell(NAME)
        draw(cells, top)
    save(top, args.output)


if __name__ == "__main__":
    main()
