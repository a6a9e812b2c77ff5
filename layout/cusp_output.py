"""Draws the output stage (level shifter, keeper, latch preset, hold gate and RO driver) as the GDS cell cusp_output.

The thick-oxide pull-downs sit in one HVI ring at the bottom, over the OUT and OUTB pads. The thin pfets
of the latch, inverter and hold gate sit above them in one n-well ring, then the thin nfets in a p ring,
then the RO driver's pfets under the RO pad. The long keeper XMP9 stands on end at the right edge.
Wires run as met2 tracks in the gaps between the rings and as met1 lines across them.
"""

import argparse
import math
import tempfile
from pathlib import Path

import gdstk

from kit import (HVNTM, M1, M2, M3, MCON, NSDM, NWELL, PSDM, VIA1, VIA2, bounds, box, generate, label, ring, save,
                 snap, transistor)

CELL = "cusp_output"
HVTP = (78, 44)

# rails
VSS_RAIL = (2.75, 4.75)
VCCD_RAIL = (5.05, 7.05)

# met1 lines that cross the rings
RO_B_LINE, OUT_LINE, OUTB_LINE, HOLD_B_LINE, HOLD_LINE, LIVE_B_LINE, RO_LINE = -2.15, -1.7, 2.2, 2.65, 5.7, 6.55, -0.13


def variants():
    def thin(polarity, width, length=0.15):
        oxide = "01v8_hvt" if polarity == "p" else "01v8"
        return transistor(polarity, width, length, 1, oxide)

    names = {
        "thick_w05x2": transistor("n", 0.5, 0.5, 2), "thick_w2x2": transistor("n", 2, 0.5, 2),
        "thick_w042": transistor("n", 0.42, 0.5, 1),
        "p_w042_l1": thin("p", 0.42, 1), "p_w042_l20": thin("p", 0.42, 20),
        "p_w2": thin("p", 2), "p_w1": thin("p", 1), "p_w084": thin("p", 0.84),
        "n_w2": thin("n", 2), "n_w1": thin("n", 1), "n_w042": thin("n", 0.42),
    }
    return {f"{CELL}_{name}": params for name, params in names.items()}


# placed devices

class Device:
    """A generator cell placed with its centre at x; its source/drain strips from left to right and its gate pad."""

    def __init__(self, top, cell, x, edge, flip):
        x0, y0, x1, y1 = bounds(cell)
        # a plain device sits on its lower edge, a flipped one (gate below) hangs from its upper edge
        origin = (snap(x), snap(edge + y0) if flip else snap(edge - y0))
        reference = gdstk.Reference(cell, origin, x_reflection=flip)
        top.add(reference)
        metal = [p.bounding_box() for p in reference.get_polygons(layer=M1[0], datatype=M1[1])]
        metal = [(a[0], a[1], b[0], b[1]) for a, b in metal]
        self.strips = sorted((b for b in metal if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
        heads = [b for b in metal if b[3] - b[1] <= b[2] - b[0]]
        self.gate = (min(h[0] for h in heads), min(h[1] for h in heads), max(h[2] for h in heads), max(h[3] for h in heads))
        box(top, M1, *self.gate)
        self.reference, self.flip = reference, flip
        (self.x0, self.y0), (self.x1, self.y1) = reference.bounding_box()

    def strip(self, n):
        """Centre x and the far end (away from the gate) of strip n."""
        s = self.strips[n]
        return (s[0] + s[2]) / 2, s[3] if self.flip else s[1]

    def head(self):
        """Centre x of the gate pad and its outer edge."""
        g = self.gate
        return (g[0] + g[2]) / 2, g[1] if self.flip else g[3]


def implants(top, devices, layers):
    """One box of each implant over a row, so that no gaps open between the devices."""
    for layer in layers:
        found = [p.bounding_box() for d in devices for p in d.reference.get_polygons(layer=layer[0], datatype=layer[1])]
        box(top, layer, min(low[0] for low, _ in found), min(low[1] for low, _ in found),
            max(high[0] for _, high in found), max(high[1] for _, high in found))


# wiring primitives

def line(top, x, y0, y1, width=0.2):
    box(top, M1, x - width / 2, y0, x + width / 2, y1)


def track(top, y, x0, x1):
    box(top, M2, min(x0, x1) - 0.2, y - 0.15, max(x0, x1) + 0.2, y + 0.15)


def via1(top, x, y):
    box(top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(top, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(top, M2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(top, x, y):
    box(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(top, M2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    box(top, M3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(top, x, y):
    via1(top, x, y)
    via2(top, x, y)


def tap(top, x, y):
    """A met1 contact onto a guard ring's li."""
    box(top, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(top, M1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def stub(top, x, y0, y1):
    """A met1 line from a device's strip or gate pad to a track, with the via at the track."""
    line(top, x, min(y0, y1), max(y0, y1), 0.23)
    via1(top, x, y1)


def draw(cells, top):
    kind = {name[len(CELL) + 1:]: cell for name, cell in cells.items()}

    # thick pull-downs, gates down toward the OUT and OUTB pads
    thick_top = 4.145
    xmn2 = Device(top, kind["thick_w2x2"], -2.72, thick_top, True)
    xmn4 = Device(top, kind["thick_w042"], -0.775, thick_top, True)
    xmn3 = Device(top, kind["thick_w042"], 0.775, thick_top, True)
    xmn1 = Device(top, kind["thick_w05x2"], 2.72, thick_top, True)
    xmn9 = Device(top, kind["thick_w042"], 4.665, thick_top, True)
    thick = [xmn2, xmn4, xmn3, xmn1, xmn9]
    implants(top, thick, [NSDM, HVNTM])
    ring(top, "n", snap(xmn2.x0 - 0.25), 1.25, snap(xmn9.x1 + 0.25), thick_top + 0.25)
    thick_tap = thick_top + 0.25 + 0.145

    # latch, inverter and hold pfets, gates up
    pfet_bottom = 6.39
    xmp5 = Device(top, kind["p_w2"], -2.995, pfet_bottom, False)
    xmp2 = Device(top, kind["p_w2"], -0.96, pfet_bottom, False)
    xmp1 = Device(top, kind["p_w042_l1"], 0.96, pfet_bottom, False)
    xmp10 = Device(top, kind["p_w084"], 3.375, pfet_bottom, False)
    xmp6 = Device(top, kind["p_w084"], 4.865, pfet_bottom, False)
    pfets = [xmp5, xmp2, xmp1, xmp10, xmp6]
    implants(top, pfets, [PSDM, HVTP])
    pfet_top = max(d.y1 for d in pfets)
    pfet_corners, pfet_outer = ring(top, "p", snap(xmp5.x0 - 0.2), pfet_bottom - 0.2, snap(xmp6.x1 + 0.2),
                                    snap(pfet_top + 0.2), hv=False)

    # thin nfets, gates down
    nfet_top = 14.88
    xmn5 = Device(top, kind["n_w1"], -2.995, nfet_top, True)
    xmn8 = Device(top, kind["n_w2"], -1.5, nfet_top, True)
    xmn7 = Device(top, kind["n_w2"], -0.35, nfet_top, True)
    xmn11 = Device(top, kind["n_w042"], 0.96, nfet_top, True)
    xmn10 = Device(top, kind["n_w042"], 3.375, nfet_top, True)
    xmn6 = Device(top, kind["n_w042"], 4.865, nfet_top, True)
    nfets = [xmn5, xmn8, xmn7, xmn11, xmn10, xmn6]
    implants(top, nfets, [NSDM])
    nfet_bottom = min(d.y0 for d in nfets)
    ring(top, "n", snap(xmn5.x0 - 0.2), snap(nfet_bottom - 0.2), snap(HOLD_LINE + 0.3), nfet_top + 0.2, hv=False)
    nfet_tap = nfet_top + 0.2 + 0.145

    # RO driver pfets under the RO pad, gates down
    driver_bottom = 16.905
    xmp7 = Device(top, kind["p_w2"], -0.975, driver_bottom + 2.815, True)
    xmp8 = Device(top, kind["p_w1"], 0.715, driver_bottom + 2.815, True)
    implants(top, [xmp7, xmp8], [PSDM, HVTP])
    driver_top = max(d.y1 for d in (xmp7, xmp8))
    ring(top, "p", snap(xmp7.x0 - 0.2), driver_bottom - 0.2, snap(xmp8.x1 + 0.2), snap(driver_top + 0.2), hv=False)
    driver_tap = driver_top + 0.2 + 0.145

    # long keeper on end at the right edge, gate strip on its left
    x9, y9 = 8.17, 11.29
    top.add(gdstk.Reference(kind["p_w042_l20"], (x9, y9), rotation=math.pi / 2))
    _, keeper_outer = ring(top, "p", x9 - 0.535 - 0.2, y9 - 10.47 - 0.2, x9 + 0.7 + 0.2, y9 + 10.47 + 0.2, hv=False)
    keeper_gate = x9 - 0.35
    right, height = keeper_outer[2], keeper_outer[3]

    # the latch's n-well reaches across to the keeper's so that the two need no spacing
    box(top, NWELL, pfet_outer[2], pfet_outer[1], keeper_outer[0], pfet_outer[3])

    # ENH, OUT and OUTB under the thick ring
    enh_y, out_y, outb_y = 0.45, 0.95, 1.45
    for device, y in ((xmn2, outb_y), (xmn4, out_y), (xmn3, outb_y), (xmn1, out_y), (xmn9, enh_y)):
        x, edge = device.head()
        stub(top, x, edge + 0.1, y)
    track(top, enh_y, xmn9.head()[0], right - 0.45)

    # VSS: thick sources, tied to the ring on the way up to the rail
    for device, n in ((xmn2, 0), (xmn2, 2), (xmn1, 0), (xmn1, 2), (xmn9, 0)):
        x, end = device.strip(n)
        line(top, x, end - 0.1, thick_tap + 0.145, 0.23)
        tap(top, x, thick_tap)
        stack(top, x, 4.3)

    # out_vccd and outb_vccd between the rings, one track each side of the axis
    latch_y = 5.25
    for device, n in ((xmn2, 1), (xmn4, 0), (xmn3, 1), (xmn1, 1), (xmp1, 1)):
        x, end = device.strip(n)
        stub(top, x, end, latch_y)
    # xmp2's drain lands on xmn4's via, 10 nm to one side
    x, end = xmp2.strip(0)
    line(top, x, latch_y, end, 0.23)
    track(top, latch_y, xmn2.strip(1)[0], xmn4.strip(0)[0])
    track(top, latch_y, xmn3.strip(1)[0], xmn1.strip(1)[0])

    # VCCD: drains of xmn3 and xmn4 up the axis to the latch pfet sources
    bridge = thick_top - 0.3
    for device, n in ((xmn4, 1), (xmn3, 0)):
        x, end = device.strip(n)
        line(top, x, end - 0.1, bridge + 0.115, 0.23)
    box(top, M1, xmn4.strip(1)[0] - 0.115, bridge - 0.115, xmn3.strip(0)[0] + 0.115, bridge + 0.115)
    source_bar = pfet_bottom + 0.06
    line(top, 0, bridge, source_bar, 0.23)
    for device, n in ((xmp2, 1), (xmp1, 0)):
        x, end = device.strip(n)
        line(top, x, source_bar - 0.115, end + 0.1, 0.23)
    box(top, M1, xmp2.strip(1)[0] - 0.115, source_bar - 0.16, xmp1.strip(0)[0] + 0.115, source_bar + 0.16)
    stack(top, 0, source_bar)

    # VCCD: other pfet sources and the ring to the rail
    for device, n in ((xmp5, 0), (xmp6, 1)):
        x, end = device.strip(n)
        stack(top, x, 6.85)
    for x, y in pfet_corners:
        stack(top, x, y)

    # ro_b, hold_b and hold_m from the pfet drains, under the devices
    jog = pfet_bottom + 0.02
    for device, n, x in ((xmp5, 1, RO_B_LINE), (xmp10, 0, HOLD_B_LINE), (xmp10, 1, xmp6.strip(0)[0])):
        start, end = device.strip(n)
        line(top, start, jog - 0.1, end + 0.1, 0.23)
        box(top, M1, min(start, x) - 0.1, jog - 0.1, max(start, x) + 0.1, jog + 0.1)
    line(top, xmp6.strip(0)[0], jog - 0.1, xmp6.strip(0)[1] + 0.1, 0.23)

    # live_b: xmn9's drain and the keeper's drain to the line up the right side
    out_row, outb_row, hold_b_row, live_row = 9.95, 10.45, 10.95, 11.45
    live_end = y9 - 10.35
    x, end = xmn9.strip(1)
    line(top, x, end - 0.1, bridge + 0.1, 0.23)
    box(top, M1, x - 0.115, bridge - 0.1, LIVE_B_LINE + 0.1, bridge + 0.1)
    box(top, M1, x9 - 0.03, live_end - 0.1, x9 + 0.39, y9 - 10.03)
    box(top, M1, LIVE_B_LINE - 0.1, live_end - 0.1, x9 + 0.39, live_end + 0.1)
    line(top, LIVE_B_LINE, live_end - 0.1, live_row)

    # gates between the pfets and the nfets: four tracks, two nets on the first and the last
    hold_row, ro_b_row = out_row, live_row
    columns = []
    for pfet, nfet in ((xmp5, xmn5), (xmp10, xmn10), (xmp6, xmn6)):
        x, edge = pfet.head()
        line(top, x, edge - 0.1, nfet.head()[1] + 0.1, 0.23)
        columns.append(x)
    inverter, nor_live, nor_hold = columns
    via1(top, inverter, out_row)
    via1(top, nor_live, live_row)
    via1(top, nor_hold, hold_row)
    for device, y in ((xmp1, out_row), (xmp2, outb_row)):
        x, edge = device.head()
        stub(top, x, edge - 0.1, y)
    for device, y in ((xmn8, hold_b_row), (xmn7, ro_b_row), (xmn11, live_row)):
        x, edge = device.head()
        stub(top, x, edge + 0.1, y)
    track(top, out_row, inverter, xmp1.head()[0])
    track(top, hold_row, nor_hold, HOLD_LINE)
    track(top, outb_row, xmp2.head()[0], OUTB_LINE)
    track(top, hold_b_row, xmn8.head()[0], HOLD_B_LINE)
    track(top, live_row, xmn11.head()[0], LIVE_B_LINE)
    track(top, ro_b_row, RO_B_LINE, xmn7.head()[0])
    via1(top, LIVE_B_LINE, live_row)

    # VSS: nfet sources, tied to the ring on the way up to their track
    vss_y, upper_y = 15.6, 16.1
    for device, n in ((xmn5, 0), (xmn8, 0), (xmn11, 0), (xmn10, 1), (xmn6, 1)):
        x, end = device.strip(n)
        stub(top, x, end - 0.1, vss_y)
        tap(top, x, nfet_tap)
    track(top, vss_y, xmn5.strip(0)[0], keeper_gate)

    # ro_b and hold_b up to the RO driver's gates
    for device, n in ((xmn5, 1), (xmn10, 0), (xmn6, 0)):
        x, end = device.strip(n)
        stub(top, x, end - 0.1, upper_y)
    for device in (xmp7, xmp8):
        x, edge = device.head()
        stub(top, x, edge + 0.1, upper_y)
    track(top, upper_y, xmn5.strip(1)[0], xmp7.head()[0])
    track(top, upper_y, xmp8.head()[0], xmn6.strip(0)[0])

    # nand_mid and the outb_vccd jog over the nfet tops
    nfet_jog = nfet_top - 0.02
    for device, n in ((xmn8, 1), (xmn7, 0), (xmn11, 1)):
        x, end = device.strip(n)
        line(top, x, end - 0.1, nfet_jog + 0.1, 0.23)
    box(top, M1, xmn8.strip(1)[0] - 0.115, nfet_jog - 0.1, xmn7.strip(0)[0] + 0.115, nfet_jog + 0.1)
    box(top, M1, xmn11.strip(1)[0] - 0.115, nfet_jog - 0.1, OUTB_LINE + 0.1, nfet_jog + 0.1)

    # lines across the rings
    line(top, OUT_LINE, latch_y, out_row)
    via1(top, OUT_LINE, latch_y)
    via1(top, OUT_LINE, out_row)
    line(top, OUTB_LINE, latch_y, nfet_jog + 0.1)
    via1(top, OUTB_LINE, latch_y)
    via1(top, OUTB_LINE, outb_row)
    line(top, RO_B_LINE, jog - 0.1, upper_y)
    via1(top, RO_B_LINE, ro_b_row)
    via1(top, RO_B_LINE, upper_y)
    line(top, HOLD_B_LINE, jog - 0.1, upper_y)
    via1(top, HOLD_B_LINE, hold_b_row)
    via1(top, HOLD_B_LINE, upper_y)

    # keeper gate to VSS with a met2 strap over it, source and ring to VCCD
    box(top, M1, keeper_gate - 0.13, 3.55, keeper_gate + 0.13, 3.95)
    stack(top, keeper_gate, 3.75)
    via1(top, keeper_gate, vss_y)
    box(top, M2, keeper_gate - 0.15, 3.75, keeper_gate + 0.15, vss_y)
    source = y9 + 10.145
    box(top, M1, x9 - 0.03, source - 0.16, x9 + 0.39, source + 0.16)
    via1(top, x9 + 0.18, source)
    box(top, M2, x9 + 0.03, 6.05, x9 + 0.33, source)
    via2(top, x9 + 0.18, 6.05)
    ring_side = right - 0.33 - 0.145
    tap(top, ring_side, 6.05)
    stack(top, ring_side, 6.05)

    # RO driver: drains joined over the top, sources to the keeper's VCCD strap
    driver_jog = driver_top - 0.02
    for device, n in ((xmp7, 1), (xmp8, 0)):
        x, end = device.strip(n)
        line(top, x, end - 0.1, driver_jog + 0.1, 0.23)
    box(top, M1, xmp7.strip(1)[0] - 0.115, driver_jog - 0.1, xmp8.strip(0)[0] + 0.115, driver_jog + 0.1)
    pad_y = 21.5
    line(top, RO_LINE, xmn7.strip(1)[1] - 0.1, pad_y)
    supply_y = 20.7
    for device, n in ((xmp7, 0), (xmp8, 1)):
        x, end = device.strip(n)
        stub(top, x, end - 0.1, supply_y)
        tap(top, x, driver_tap)
    track(top, supply_y, xmp7.strip(0)[0], x9 + 0.18)

    # HOLD down the right side of the nfet ring to the hold gate
    line(top, HOLD_LINE, hold_row, pad_y)
    via1(top, HOLD_LINE, hold_row)

    # pads and rails; OUT and OUTB straddle the middle of the cell in the core's order, OUT on the left
    left = bounds(top)[0]
    middle = snap((left + right) / 2)
    out_x, outb_x = middle - 0.575, middle + 0.575
    track(top, out_y, xmn4.head()[0], max(out_x, xmn1.head()[0]))
    track(top, outb_y, xmn2.head()[0], outb_x)
    stack(top, RO_LINE, pad_y)
    stack(top, HOLD_LINE, pad_y)
    via2(top, outb_x, outb_y)
    via2(top, out_x, out_y)
    via2(top, right - 0.45, enh_y)
    pads = {"RO": (RO_LINE - 0.45, height - 1.3, RO_LINE + 0.45, height),
            "HOLD": (HOLD_LINE - 0.45, height - 1.3, HOLD_LINE + 0.45, height),
            "OUTB": (outb_x - 0.425, 0, outb_x + 0.425, outb_y + 0.2),
            "OUT": (out_x - 0.425, 0, out_x + 0.425, out_y + 0.2),
            "ENH": (right - 0.9, 0, right, 0.9),
            "VSS": (left, VSS_RAIL[0], right, VSS_RAIL[1]),
            "VCCD": (left, VCCD_RAIL[0], right, VCCD_RAIL[1])}
    for net, (x0, y0, x1, y1) in pads.items():
        box(top, M3, x0, y0, x1, y1)
        label(top, M3, net, (x0 + x1) / 2, (y0 + y1) / 2)
    return left


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default=f"build/layout/{CELL}.gds")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        cells = generate(variants(), Path(folder))
        top = gdstk.Cell(CELL)
        left = draw(cells, top)

    # lower-left corner to the origin
    shift = (snap(-left), 0)
    for shape in top.polygons:
        shape.translate(shift)
    for text in top.labels:
        text.origin = (snap(text.origin[0] + shift[0]), snap(text.origin[1]))
    for reference in top.references:
        reference.origin = (snap(reference.origin[0] + shift[0]), snap(reference.origin[1]))
    save(top, args.output)


if __name__ == "__main__":
    main()
