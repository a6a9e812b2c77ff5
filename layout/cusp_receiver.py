"""Draws the receiver macro cusp_receiver from the drawn core, follower, bias and output cells."""

import argparse
import json
import math
from pathlib import Path

import gdstk

from kit import LABELS, M2, M3, M4, VIA2, box, save, snap, vias

CELLS = ("cusp_core", "cusp_follower", "cusp_bias", "cusp_output")

# inner nets of the core that the benches probe, by their names in the flattened macro; under a
# planted layout fault the extraction names only the nets labelled in the top cell
PROBED = {"INP": "xcore_inp", "INN": "xcore_inn", "OUTP": "xcore_outp", "OUTN": "xcore_outn",
          "D1P": "xcore_xpreamp_d1p", "D1N": "xcore_xpreamp_d1n", "CO": "xcore_xcomparator_co",
          "SP": "xcore_xcomparator_sp"}
PINS = {M2: (69, 16), M3: (70, 16), M4: (71, 16)}
BOUNDARY = (235, 4)

# sheet resistance in ohm a square, and one via2 cut in ohm
SHEET = {M2: 0.125, M3: 0.047}
VIA2_CUT = 4.5

# placement
CORE = (1.0, 2.96)        # the core's bottom tracks 4 um above the macro's edge
FOLLOWER_GAP = 4.0        # core to follower, whose VCM plane is level with the core's VCM track
FOLLOWER_Y = 1.0
BUS_STEP = 1.5            # A and B pins left of the core's heads
OUTPUT_Y = 109.5          # in the core's empty top-right corner, 1.9 um above the comparator's tracks
BIAS_Y = 125.0            # above the follower, its left pins just above the output cell
STRAP = 3.0               # met4 strap width
TRACK = 0.6               # pitch of the met2 channel above the core
RISERS = 147.0            # first met3 riser to the channel, right of the core's loads
WIDTH, HEIGHT = 302.7, 178.0


def load(folder):
    """The four cells by name, read from their GDS files; no two files may share a cell name."""
    tops, taken = {}, set()
    for name in CELLS:
        cells = gdstk.read_gds(str(Path(folder) / f"{name}.gds")).cells
        clash = taken & {cell.name for cell in cells}
        if clash:
            raise SystemExit(f"{name}.gds repeats the cell names {sorted(clash)}")
        taken |= {cell.name for cell in cells}
        tops[name] = next(cell for cell in cells if cell.name == name)
    return tops


def ports(cell):
    """Each labelled pad of a cell: the box of the metal shape of its own layer under the label."""
    layers = {text: metal for metal, text in LABELS.items()}
    found = {}
    for text in cell.labels:
        metal = layers[(text.layer, text.texttype)]
        x, y = text.origin
        under = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == metal
                 and p.contain(text.origin)]
        if not under:
            raise SystemExit(f"{cell.name}: label {text.text} at ({x}, {y}) is on no {metal} shape")
        (x0, y0), (x1, y1) = max(under, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        found.setdefault(text.text, []).append((metal, x0, y0, x1, y1))
    return found


class Placed:
    """A cell placed at an offset, or mirrored left to right in the same outline, with its pads in
    the macro's coordinates."""

    def __init__(self, top, cell, x, y, mirror=False):
        (left, bottom), (right, upper) = cell.bounding_box()
        self.cell, self.mirror = cell, mirror
        self.origin = (x + left + right, y) if mirror else (x, y)
        if mirror:
            top.add(gdstk.Reference(cell, self.origin, rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, self.origin))
        self.left, self.bottom = x + left, y + bottom
        self.right, self.upper = x + right, y + upper
        self.pads = {net: [self.place(b) for b in boxes] for net, boxes in ports(cell).items()}

    def place(self, shape):
        metal, x0, y0, x1, y1 = shape
        ox, oy = self.origin
        if self.mirror:
            return metal, ox - x1, oy + y0, ox - x0, oy + y1
        return metal, ox + x0, oy + y0, ox + x1, oy + y1

    def pad(self, net, edge=None):
        """The pad of net, or of several the one nearest the named edge (left, right, bottom, top)."""
        boxes = self.pads[net]
        pick = {"left": lambda b: b[1], "right": lambda b: -b[3], "bottom": lambda b: b[2], "top": lambda b: -b[4]}
        return min(boxes, key=pick[edge]) if edge else boxes[0]

    def centres(self, layer):
        """The centre of each of the cell's own shapes on layer, in the macro's coordinates."""
        found = []
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                _, left, bottom, right, upper = self.place((layer, x0, y0, x1, y1))
                found.append(((left + right) / 2, (bottom + upper) / 2))
        return found

    def shape(self, layer, x, y):
        """The largest of the cell's own shapes on layer under the point (x, y) of the macro."""
        ox, oy = self.origin
        inner = (ox - x if self.mirror else x - ox, y - oy)
        under = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == layer and p.contain(inner)]
        if not under:
            raise SystemExit(f"{self.cell.name} has no {layer} shape at ({x}, {y})")
        (x0, y0), (x1, y1) = max(under, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        return self.place((layer, x0, y0, x1, y1))


def centre(pad):
    _, x0, y0, x1, y1 = pad
    return (x0 + x1) / 2, (y0 + y1) / 2


def wire(top, layer, points, width):
    """A wire through the given corners, each leg horizontal or vertical."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"leg {(x0, y0)} to {(x1, y1)} is neither horizontal nor vertical")
        box(top, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(top, x, y, bottom, upper, size=0.6):
    vias(top, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, upper)


def pin(top, layer, net, x0, y0, x1, y1):
    box(top, layer, x0, y0, x1, y1)
    box(top, PINS[layer], x0, y0, x1, y1)
    top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LABELS[layer][0],
                        texttype=LABELS[layer][1]))


def strap(top, net, x0, taps):
    """A met4 strap across the macro, with via3 arrays on the met3 boxes it crosses."""
    x1 = x0 + STRAP
    pin(top, M4, net, x0, 0, x1, HEIGHT)
    for left, bottom, right, upper in taps:
        vias(top, max(left, x0), bottom, min(right, x1), upper, M3, M4)


def name(top, layer, net, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def route(top, layer, net, points, width):
    """A wire of net, named at the middle of its first leg."""
    wire(top, layer, points, width)
    (x0, y0), (x1, y1) = points[:2]
    name(top, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def draw(tops, top, points):
    core = Placed(top, tops["cusp_core"], *CORE)
    follower = Placed(top, tops["cusp_follower"], snap(core.right + FOLLOWER_GAP), FOLLOWER_Y)
    bias = Placed(top, tops["cusp_bias"], follower.left, BIAS_Y)

    # the output cell is mirrored, so that OUTB's pad, then left of OUT's, sits over the end of the
    # core's upper OUTB track, and the OUT wire, which comes from lower down, needs no crossing
    riser = core.pad("OUTB")
    outb_track = core.shape(M2, centre(riser)[0], riser[4] - 0.16)
    riser = core.pad("OUT")
    out_track = core.shape(M2, centre(riser)[0], riser[4] - 0.16)
    outb_x = outb_track[3] - 0.2
    cell = tops["cusp_output"]
    (left, _), (right, _) = cell.bounding_box()
    output_x = snap(outb_x - (left + right - centre(ports(cell)["OUTB"][0])[0]))
    output = Placed(top, cell, output_x, OUTPUT_Y, mirror=True)

    def rail(cell, net):
        return [box4 for _, *box4 in cell.pads[net]]

    # vcm: the follower's plane to the core's bottom track, on met3 under the core's edge, with
    # via2 cuts along the track. A cut is left out beside the core's own cut under its VCM riser
    _, track_x0, track_y0, track_x1, track_y1 = core.pad("VCM")
    plane = follower.pad("VCM", "bottom")
    bar_y0, bar_y1 = plane[2], track_y1 + 0.1
    box(top, M3, track_x0, bar_y0, plane[1] + 1.0, bar_y1)
    track_y = (track_y0 + track_y1) / 2
    landed = [x for x, y in core.centres(VIA2) if track_x0 < x < track_x1 and abs(y - track_y) < 0.1]
    cuts = 0
    x = track_x0 + 0.5
    while x + 0.5 < track_x1:
        if all(abs(x - other) > 0.45 for other in landed):
            box(top, VIA2, x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)
            cuts += 1
        x += 2.0
    squares = (plane[1] - track_x0) / (bar_y1 - bar_y0)
    resistance = squares * SHEET[M3] + VIA2_CUT / cuts
    name(top, M3, "VCM", (track_x0 + plane[1]) / 2, (bar_y0 + bar_y1) / 2)

    # bus pins: the core's A and B heads step left and run down to the macro's edge on met2. The
    # step keeps B off the ISO 11898 leg's track, which passes under its head; A steps alike, so
    # that the two pins load the bus the same
    for net in ("A", "B"):
        _, x0, y0, x1, y1 = core.pad(net)
        wire(top, M2, [(x0 - BUS_STEP, (y0 + y1) / 2), (x1, (y0 + y1) / 2)], y1 - y0)
        pin(top, M2, net, x0 - BUS_STEP, 0, x1 - BUS_STEP, y1)

    # out and outb: met3 straight up from the ends of their core tracks into the output's pads,
    # clear of the quiet nets
    outb_y = (outb_track[2] + outb_track[4]) / 2
    via(top, outb_x, outb_y, M2, M3, 0.2)
    route(top, M3, "OUTB", [(outb_x, outb_y), (outb_x, output.bottom + 0.5)], 0.3)
    out_x, _ = centre(output.pad("OUT"))
    out_y = (out_track[2] + out_track[4]) / 2
    route(top, M2, "OUT", [(out_track[3] - 0.2, out_y), (out_x, out_y)], out_track[4] - out_track[2])
    via(top, out_x, out_y, M2, M3, 0.2)
    route(top, M3, "OUT", [(out_x, out_y), (out_x, output.bottom + 0.5)], 0.3)

    def leave(net):
        """A left pin of the bias, brought out on met3 to a via down to met2 beside the cell."""
        _, x0, y0, x1, y1 = bias.pad(net, "left")
        y = snap((y0 + y1) / 2)
        route(top, M3, net, [(x0 + 0.5, y), (x0 - 1.0, y)], 0.5)
        via(top, x0 - 1.0, y, M2, M3, 0.5)
        return x0 - 1.0, y

    # enh: bias to the output's pad, on met2 over the output and met3 down its left side, and on
    # to the core's track, dropping where the comparator's tracks don't run
    enh_track = core.pad("ENH")
    enh_pad = centre(output.pad("ENH"))
    drop_x = enh_track[1] + 2.5
    drop_y = (enh_track[2] + enh_track[4]) / 2
    under = output.bottom - 0.9
    aside = output.left - 2.0
    start = leave("ENH")
    route(top, M2, "ENH", [start, (aside, start[1])], 0.3)
    via(top, aside, start[1], M2, M3, 0.2)
    route(top, M3, "ENH", [(aside, start[1]), (aside, under)], 0.3)
    route(top, M3, "ENH", [(enh_pad[0], output.bottom + 0.45), (enh_pad[0], under), (drop_x, under), (drop_x, drop_y)], 0.3)
    via(top, drop_x, drop_y, M2, M3, 0.2)
    if start[1] - 0.15 < output.upper + 1.0:
        raise SystemExit("the bias's left pins run into the output cell; raise BIAS_Y")

    # pdh and the mode nets: met2 left from the bias under the output's pins, met3 up past the
    # core's top, a channel of met2 tracks over the loads, and met3 drops onto the core's pads. The
    # pdh drop steps left off the core's riser to keep clear of the preamp's tail bias beside it
    pdh = core.pad("PDH")
    pdh_y = pdh[4] - 0.2
    pdh_x = pdh[1] - 2.0
    route(top, M3, "PDH", [(centre(pdh)[0], pdh_y), (pdh_x, pdh_y)], 0.3)
    drops = {"PDH": (pdh_x, pdh_y)}
    for net in ("CANH", "FSH", "CANHB", "FSHB"):
        drops[net] = centre(core.pad(net))
    channel = snap(core.upper + 0.365)
    for k, (net, (x, y)) in enumerate(drops.items()):
        track_y = channel + k * TRACK
        up = RISERS + k * 1.0
        start = leave(net)
        route(top, M2, net, [start, (up, start[1])], 0.3)
        via(top, up, start[1], M2, M3, 0.2)
        route(top, M3, net, [(up, start[1]), (up, track_y)], 0.3)
        via(top, up, track_y, M2, M3, 0.2)
        route(top, M2, net, [(up, track_y), (x, track_y)], 0.3)
        via(top, x, track_y, M2, M3, 0.2)
        route(top, M3, net, [(x, track_y), (x, y)], 0.3)
        if net != "PDH":
            via(top, x, y, M2, M3, 0.2)

    # bias to follower: met3 down from the bias, met2 across, met3 down to the follower's top edge,
    # each net on its own met2 level so that the crossing order of the two rows of pads is free
    for level, net in enumerate(("ENH", "PDH", "NBIAS", "VCM")):
        width = 1.0 if net == "VCM" else 0.5
        upper, lower = bias.pad(net, "bottom"), follower.pad(net, "top")
        upper = (centre(upper)[0], upper[2] + width / 2)
        lower = (centre(lower)[0], lower[4] - width / 2)
        across = bias.bottom - 20.0 - 5.0 * level
        route(top, M3, net, [upper, (upper[0], across)], width)
        route(top, M2, net, [(upper[0], across), (lower[0], across)], width)
        route(top, M3, net, [(lower[0], across), lower], width)
        via(top, upper[0], across, M2, M3, width)
        via(top, lower[0], across, M2, M3, width)

    # names for the probed nets
    for net, probe in PROBED.items():
        layer, x, y = points[net]
        name(top, {"met2": M2, "met3": M3}[layer], probe, x + core.origin[0], y + core.origin[1])

    # pins on the top edge
    for cell, net in ((output, "RO"), (output, "HOLD"), (bias, "IBIAS"), (bias, "EN"), (bias, "FS"), (bias, "CAN")):
        _, x0, y0, x1, y1 = cell.pad(net, "top")
        pin(top, M3, net, x0, y0, x1, HEIGHT)

    # straps: over the core's VSS and VDDA risers, and down the follower and bias column. The
    # output's rails reach the column on met3 bars, so that no strap runs over the network's
    # outputs at the core's right end
    riser_vss = core.pad("VSS")
    vss_x = centre(riser_vss)[0] - STRAP / 2
    strap(top, "VSS", vss_x, [(riser_vss[1], riser_vss[2] + 0.5, riser_vss[3], riser_vss[4] - 0.5)])
    riser = core.pad("VDDA")
    vdda_x = centre(riser)[0] - STRAP / 2
    strap(top, "VDDA", vdda_x, [(riser[1], riser[2] + 0.5, riser[3], riser[4] - 0.5)])

    # the core's supplies meet the column on met2 bars from the follower's lower rails, across the
    # network's resistor bodies, where the core has no met2 and its mode-leg and VCM risers cross
    # on met3. VSS ends on the core's riser and VDDA, whose riser stops higher up, under its strap.
    # The cuts into the rails sit 0.9 um in, clear of the follower's own via stack at its VSS rail
    ends = {"VSS": (riser_vss[1], riser_vss[3], M3), "VDDA": (vdda_x, vdda_x + STRAP, M4)}
    for net, (left, right, metal) in ends.items():
        x0, y0, x1, y1 = min(rail(follower, net), key=lambda b: b[1])
        middle = (y0 + y1) / 2
        box(top, M2, left, middle - 1.0, x0 + 1.5, middle + 1.0)
        vias(top, left, middle - 1.0, right, middle + 1.0, M2, metal)
        vias(top, x0 + 0.9, middle - 1.0, x0 + 1.5, middle + 1.0, M2, M3)
        name(top, M2, net, (left + x0) / 2, middle)

    column = follower.left + 1.5
    bars = {}
    for net, x in (("VSS", column), ("VCCD", column + 2 * (STRAP + 0.5))):
        x0, y0, x1, y1 = rail(output, net)[0]
        bars[net] = (x1 - 0.5, y0, x + STRAP, y1)
        box(top, M3, *bars[net])
        name(top, M3, net, (x1 + x) / 2, (y0 + y1) / 2)
    strap(top, "VSS", column, rail(follower, "VSS") + rail(bias, "VSS") + [bars["VSS"]])
    strap(top, "VDDA", column + STRAP + 0.5, rail(follower, "VDDA") + rail(bias, "VDDA"))
    strap(top, "VCCD", column + 2 * (STRAP + 0.5), rail(bias, "VCCD") + [bars["VCCD"]])
    return resistance


def separate(top, layer):
    """Fails when one connected piece of the top cell's metal carries two nets' names."""
    pieces = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == layer], [], "or",
                           layer=layer[0], datatype=layer[1])
    found = {}
    for text in top.labels:
        if (text.layer, text.texttype) != LABELS[layer]:
            continue
        for index, piece in enumerate(pieces):
            if piece.contain(text.origin):
                found.setdefault(index, set()).add(text.text)
    for names in found.values():
        if len(names) > 1:
            raise SystemExit(f"{layer} joins the nets {sorted(names)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="build/layout", help="folder of the four cells' GDS")
    parser.add_argument("-o", "--output", default="build/layout/cusp_receiver.gds")
    args = parser.parse_args()
    tops = load(args.cells)
    points = json.loads((Path(args.cells) / "cusp_core.nets.json").read_text())
    top = gdstk.Cell("cusp_receiver")
    resistance = draw(tops, top, points)
    for layer in (M2, M3, M4):
        separate(top, layer)
    box(top, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    (x0, y0), (x1, y1) = top.bounding_box()
    if x0 < 0 or y0 < 0 or x1 > WIDTH or y1 > HEIGHT:
        raise SystemExit(f"cusp_receiver spills out of {WIDTH} x {HEIGHT} um: {x0}, {y0}, {x1}, {y1}")
    save(top, args.output)
    print(f"area {WIDTH * HEIGHT:.0f} um2, vcm wire {resistance:.2f} ohm from the follower to the core")


if __name__ == "__main__":
    main()
