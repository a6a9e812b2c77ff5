"""Shared drawing calls for the receiver's cells: the PDK's Magic device generators, guard rings and via stacks."""

import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

GRID = 0.005
TAP, LICON, LI, MCON = (65, 44), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4, VIA4, M5 = (70, 44), (71, 20), (71, 44), (72, 20)
NWELL, NSDM, PSDM, HVI, HVNTM = (64, 20), (93, 44), (94, 20), (75, 20), (125, 20)
DNWELL = (64, 18)
LABELS = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def bounds(cell, layer=None):
    shapes = [p for p in cell.get_polygons() if layer is None or (p.layer, p.datatype) == layer]
    if not shapes:
        return None
    corners = [p.bounding_box() for p in shapes]
    return (min(c[0][0] for c in corners), min(c[0][1] for c in corners),
            max(c[1][0] for c in corners), max(c[1][1] for c in corners))


def bounds_of(cell, layer):
    return [(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == layer]


# device variants for the generators

def resistor(width, length, units):
    kind = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[width]
    return f"sky130_fd_pr__res_high_po_{kind}", f"l {length} nx {units} guard 0"


def transistor(polarity, width, length, fingers, oxide="g5v0d10v5"):
    return f"sky130_fd_pr__{polarity}fet_{oxide}", f"w {width} l {length} nf {fingers} guard 0 topc 1 botc 0"


def capacitor(width, length):
    return "sky130_fd_pr__cap_mim_m3_1", f"w {width} l {length} nx 1 ny 1"


def generate(variants, folder):
    """Each variant {name: (device, parameters)} drawn by Magic and read back as one flat gdstk cell."""
    lines = ["proc make {name device params} {",
             "    load $name -silent",
             "    box values 0 0 0 0",
             "    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]",
             "    gds write $name.gds",
             "}"]
    lines += [f"make {name} {device} {{{params}}}" for name, (device, params) in variants.items()]
    lines.append("quit -noprompt")
    folder = Path(folder)
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(kit_root()) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
    cells = {}
    for name in variants:
        path = folder / f"{name}.gds"
        if not path.exists():
            sys.exit(f"magic wrote no {path.name}; see {folder}/devices.tcl")
        top = gdstk.read_gds(str(path)).top_level()
        if len(top) != 1 or top[0].references:
            sys.exit(f"{path.name} is not one flat cell")
        cells[name] = top[0]
    return cells


def save(top, output, cells=()):
    """Writes top with its subcells (and any more cells) to a GDS file and prints its size.

    The fixed timestamp keeps the file the same from run to run.
    """
    library = gdstk.Library("cusp", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True), *cells)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output), timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not (Path(root) / "sky130A").is_dir():
        sys.exit(f"PDK_ROOT={root} holds no sky130A")
    return root


# guard rings

def ring(cell, polarity, x0, y0, x1, y1, tap=0.29, hv=True):
    """A tap ring whose inner edge is the given box: p+ for polarity "n", n+ in an n-well for "p".

    Returns the centres of the two met1 contacts at the lower corners and the ring's outer box.
    """
    implant = PSDM if polarity == "n" else NSDM
    sides = ((x0 - tap, y0 - tap, x1 + tap, y0), (x0 - tap, y1, x1 + tap, y1 + tap), (x0 - tap, y0, x0, y1), (x1, y0, x1 + tap, y1))
    for n, (a0, b0, a1, b1) in enumerate(sides):
        box(cell, TAP, a0, b0, a1, b1)
        box(cell, implant, a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        horizontal = n < 2
        if horizontal:
            box(cell, LI, a0 + 0.06, b0 + 0.06, a1 - 0.06, b1 - 0.06)
        else:
            box(cell, LI, a0 + 0.06, b0 - tap + 0.06, a1 - 0.06, b1 + tap - 0.06)
        start, stop = (a0, a1) if horizontal else (b0, b1)
        across = (b0 + b1) / 2 if horizontal else (a0 + a1) / 2
        steps = int((stop - start - 0.8) / 0.34)
        first = snap((start + stop) / 2 - steps * 0.17)
        for k in range(steps + 1):
            along = snap(first + k * 0.34)
            if horizontal:
                box(cell, LICON, along - 0.085, across - 0.085, along + 0.085, across + 0.085)
            else:
                box(cell, LICON, across - 0.085, along - 0.085, across + 0.085, along + 0.085)
    contacts = []
    for cx in (x0 - tap / 2, x1 + tap / 2):
        cy = y0 - tap / 2
        box(cell, MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box(cell, M1, cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
        contacts.append((cx, cy))
    outer = (x0 - tap - 0.185, y0 - tap - 0.185, x1 + tap + 0.185, y1 + tap + 0.185)
    if polarity == "p":
        outer = (x0 - tap - 0.33, y0 - tap - 0.33, x1 + tap + 0.33, y1 + tap + 0.33)
        box(cell, NWELL, *outer)
    if hv:
        box(cell, HVI, *outer)
    return contacts, outer


# via stacks

# cut size, cut pitch and the enclosure of the cut by the metal below and above, per via layer
VIAS = {VIA1: (0.15, 0.32, 0.085, 0.085), VIA2: (0.2, 0.4, 0.085, 0.065),
        VIA3: (0.2, 0.4, 0.09, 0.065), VIA4: (0.8, 1.6, 0.19, 0.31)}
STACK = [(M1, VIA1, M2), (M2, VIA2, M3), (M3, VIA3, M4), (M4, VIA4, M5)]


def vias(cell, x0, y0, x1, y1, bottom, top):
    """An array of cuts filling a box on every via layer from metal bottom up to metal top, with the metals padded round them."""
    layers = [metal for metal, _, _ in STACK] + [M5]
    first, last = layers.index(bottom), layers.index(top)
    for lower, cut, upper in STACK[first:last]:
        size, pitch, below, above = VIAS[cut]
        margin = max(below, above)
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        # the first cut is snapped, so that every pitch stays exact
        cx0 = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
        cy0 = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
        for i in range(columns):
            for j in range(rows):
                cx, cy = round(cx0 + i * pitch, 3), round(cy0 + j * pitch, 3)
                box(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        span = (cx0 - size / 2, cy0 - size / 2, cx0 + (columns - 1) * pitch + size / 2, cy0 + (rows - 1) * pitch + size / 2)
        box(cell, lower, min(x0, span[0] - below), min(y0, span[1] - below), max(x1, span[2] + below), max(y1, span[3] + below))
        box(cell, upper, min(x0, span[0] - above), min(y0, span[1] - above), max(x1, span[2] + above), max(y1, span[3] + above))
