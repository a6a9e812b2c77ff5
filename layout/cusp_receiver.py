"""Draws the receiver macro cusp_receiver from the drawn core, follower, bias and output cells."""

import argparse
import json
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
FOLLOWER = (203.0, 1.0)   # 4 um right of the core, its VCM plane level with the core's VCM track
OUTPUT_Y = 181.0          # above the core and the supply bars between
STRAP = 3.0               # met4 strap width
WIDTH, HEIGHT = 240.0, 204.0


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
    """A cell placed at an offset, with its pads in the macro's coordinates."""

    def __init__(self, top, cell, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        self.x0, self.y0 = x, y
        (_, _), (self.x1, self.y1) = cell.bounding_box()
        self.x1, self.y1 = x + self.x1, y + self.y1
        self.pads = {net: [(metal, x0 + x, y0 + y, x1 + x, y1 + y) for metal, x0, y0, x1, y1 in boxes]
                     for net, boxes in ports(cell).items()}

    def pad(self, net, edge=None):
        """The pad of net, or of several the one nearest the named edge (left, right, bottom, top)."""
        boxes = self.pads[net]
        pick = {"left": lambda b: b[1], "right": lambda b: -b[3], "bottom": lambda b: b[2], "top": lambda b: -b[4]}
        return min(boxes, key=pick[edge]) if edge else boxes[0]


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


def draw(tops, top, points):
    core = Placed(top, tops["cusp_core"], *CORE)
    follower = Placed(top, tops["cusp_follower"], *FOLLOWER)
    output_x = snap(centre(core.pad("OUT"))[0] - centre(ports(tops["cusp_output"])["OUT"][0])[0])
    output = Placed(top, tops["cusp_output"], output_x, OUTPUT_Y)
    bias_pad = ports(tops["cusp_bias"])["ENH"]
    bias_y = snap(centre(output.pad("ENH"))[1] - centre(min(bias_pad, key=lambda b: b[1]))[1])
    bias = Placed(top, tops["cusp_bias"], FOLLOWER[0], bias_y)

    def rail(cell, net):
        return [box4 for _, *box4 in cell.pads[net]]

    # vcm: the follower's plane to the core's bottom track, on met3 under the core's edge, with
    # via2 cuts along the track
    _, track_x0, track_y0, track_x1, track_y1 = core.pad("VCM")
    plane = follower.pad("VCM", "bottom")
    bar_y0, bar_y1 = plane[2], track_y1 + 0.1
    box(top, M3, track_x0, bar_y0, plane[1] + 1.0, bar_y1)
    cuts = 0
    x = track_x0 + 0.5
    while x + 0.5 < track_x1:
        box(top, VIA2, x - 0.1, (track_y0 + track_y1) / 2 - 0.1, x + 0.1, (track_y0 + track_y1) / 2 + 0.1)
        cuts += 1
        x += 2.0
    squares = (plane[1] - track_x0) / (bar_y1 - bar_y0)
    resistance = squares * SHEET[M3] + VIA2_CUT / cuts

    # bus pins: the core's A and B heads run down to the macro's edge on met2
    for net in ("A", "B"):
        _, x0, y0, x1, y1 = core.pad(net)
        pin(top, M2, net, x0, 0, x1, y1)

    # out and outb: met4 from the core's risers up to the output cell's pads, which keep the core's
    # order. out runs 1.5 um further left, away from outb and the VSS strap, to keep its load low
    out_x, _ = centre(core.pad("OUT"))
    outb_x, _ = centre(core.pad("OUTB"))
    out_top = core.pad("OUT")[4] - 1.0
    outb_top = core.pad("OUTB")[4] - 0.5
    pad_out, pad_outb = centre(output.pad("OUT")), centre(output.pad("OUTB"))
    aside, turn = out_x - 1.5, OUTPUT_Y - 3.0
    via(top, out_x, out_top, M3, M4, 0.4)
    wire(top, M4, [(out_x, out_top), (aside, out_top), (aside, turn), (pad_out[0], turn), pad_out], 0.3)
    via(top, *pad_out, M3, M4, 0.4)
    via(top, outb_x, outb_top, M3, M4, 0.4)
    wire(top, M4, [(outb_x, outb_top), (outb_x, turn), (pad_outb[0], turn), pad_outb], 0.3)
    via(top, *pad_outb, M3, M4, 0.4)

    # enh: bias to the output cell on met3 along the output's bottom edge, and down on met4 to
    # the core's met2 track
    enh_bias = bias.pad("ENH", "left")
    enh_y = centre(output.pad("ENH"))[1]
    wire(top, M3, [(centre(output.pad("ENH"))[0], enh_y), (enh_bias[1] + 0.5, enh_y)], 0.5)
    _, x0, y0, x1, y1 = core.pad("ENH")
    enh_x = x0 + 2.5
    via(top, enh_x, (y0 + y1) / 2, M2, M4, 0.6)
    wire(top, M4, [(enh_x, (y0 + y1) / 2), (enh_x, enh_y)], 0.4)
    via(top, enh_x, enh_y, M3, M4, 0.5)

    # pdh: bias to the core's riser, on met3 under the output cell and met4 down
    pdh_bias = bias.pad("PDH", "left")
    pdh_y = centre(pdh_bias)[1]
    pdh_x, _ = centre(core.pad("PDH"))
    pdh_top = core.pad("PDH")[4] - 0.5
    wire(top, M3, [(pdh_x, pdh_y), (pdh_bias[1] + 0.5, pdh_y)], 0.5)
    via(top, pdh_x, pdh_top, M3, M4, 0.4)
    wire(top, M4, [(pdh_x, pdh_top), (pdh_x, pdh_y)], 0.4)
    via(top, pdh_x, pdh_y, M3, M4, 0.5)

    # bias to follower: met3 down from the bias, met2 across, met3 down to the follower's top edge,
    # each net on its own met2 level so that the crossing order of the two rows of pads is free
    for level, net in enumerate(("ENH", "PDH", "NBIAS", "VCM")):
        width = 1.0 if net == "VCM" else 0.5
        upper, lower = bias.pad(net, "bottom"), follower.pad(net, "top")
        upper = (centre(upper)[0], upper[2] + width / 2)
        lower = (centre(lower)[0], lower[4] - width / 2)
        across = 150.0 - 5.0 * level
        wire(top, M3, [upper, (upper[0], across)], width)
        wire(top, M2, [(upper[0], across), (lower[0], across)], width)
        wire(top, M3, [(lower[0], across), lower], width)
        via(top, upper[0], across, M2, M3, width)
        via(top, lower[0], across, M2, M3, width)

    # names for the probed nets
    for net, probe in PROBED.items():
        layer, x, y = points[net]
        name(top, {"met2": M2, "met3": M3}[layer], probe, x + core.x0, y + core.y0)
    name(top, M4, "OUT", aside, (out_top + turn) / 2)
    name(top, M4, "OUTB", outb_x, (outb_top + turn) / 2)
    name(top, M3, "VCM", (track_x0 + plane[1]) / 2, (bar_y0 + bar_y1) / 2)
    name(top, M3, "ENH", (enh_x + enh_bias[1]) / 2, enh_y)
    name(top, M3, "PDH", (pdh_x + pdh_bias[1]) / 2, pdh_y)
    name(top, M4, "ENH", enh_x, (y0 + y1) / 2 + 5.0)
    name(top, M4, "PDH", pdh_x, pdh_top + 5.0)

    # pins on the top edge
    for cell, net in ((output, "RO"), (output, "HOLD"), (bias, "EN"), (bias, "IBIAS")):
        _, x0, y0, x1, y1 = cell.pad(net, "top")
        pin(top, M3, net, x0, y0, x1, HEIGHT)

    # supply bars from the bias rails left to the straps over the core and the output
    vss = rail(bias, "VSS")[0]
    vdda = rail(bias, "VDDA")[0]
    vccd = rail(bias, "VCCD")[0]
    output_vccd = rail(output, "VCCD")[0]

    # straps: over the core's VSS and VDDA risers, beside the output cell, and down the left of
    # the follower and bias column. The VSS strap keeps 0.5 um clear of the out and outb met4;
    # where the core's VSS riser lies between them, the strap passes to their right and a tab
    # below their vias reaches the riser
    riser = core.pad("VSS")
    clear = max(out_x, outb_x, pad_out[0], pad_outb[0]) + 0.2 + 0.5
    vss_x = max(centre(riser)[0] - 0.3, clear)
    riser_top = riser[4] - 0.5
    if vss_x > riser[1] - 0.1:
        riser_top = min(out_top, outb_top) - 1.0
        box(top, M4, riser[1] - 0.1, riser[2] + 0.5, vss_x + 0.5, riser_top)
    vdda_x = centre(core.pad("VDDA"))[0] - STRAP / 2
    vccd_x = output.x1 + 0.5
    box(top, M3, vss_x, vss[1], vss[0] + 0.5, vss[3])
    box(top, M3, vdda_x, vdda[1], vdda[0] + 0.5, vdda[3])
    box(top, M3, vccd_x, vccd[1], vccd[0] + 0.5, vccd[3])
    box(top, M3, output_vccd[2] - 0.5, output_vccd[1], vccd_x + STRAP, output_vccd[3])

    vias(top, riser[1], riser[2] + 0.5, riser[3], riser_top, M3, M4)
    strap(top, "VSS", vss_x, [(vss_x, vss[1], vss_x + STRAP, vss[3])] + rail(output, "VSS"))
    _, x0, y0, x1, y1 = core.pad("VDDA")
    strap(top, "VDDA", vdda_x, [(x0, y0 + 0.5, x1, y1 - 0.5), (vdda_x, vdda[1], vdda_x + STRAP, vdda[3])])
    strap(top, "VCCD", vccd_x, [(vccd_x, vccd[1], vccd_x + STRAP, vccd[3]),
                                (vccd_x, output_vccd[1], vccd_x + STRAP, output_vccd[3])])
    column = FOLLOWER[0] + 1.5
    strap(top, "VSS", column, rail(follower, "VSS") + rail(bias, "VSS"))
    strap(top, "VDDA", column + STRAP + 0.5, rail(follower, "VDDA") + rail(bias, "VDDA"))
    strap(top, "VCCD", column + 2 * (STRAP + 0.5), rail(bias, "VCCD"))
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
    separate(top, M4)
    box(top, BOUNDARY, 0, 0, WIDTH, HEIGHT)
    (x0, y0), (x1, y1) = top.bounding_box()
    if x0 < 0 or y0 < 0 or x1 > WIDTH or y1 > HEIGHT:
        raise SystemExit(f"cusp_receiver spills out of {WIDTH} x {HEIGHT} um: {x0}, {y0}, {x1}, {y1}")
    save(top, args.output)
    print(f"area {WIDTH * HEIGHT:.0f} um2, vcm wire {resistance:.2f} ohm from the follower to the core")


if __name__ == "__main__":
    main()
