"""Draws the receiver core (network, preamp and comparator) as the GDS cell cusp_core.

The devices come from the PDK's Magic generators. The script places them in three bands, draws
the guard rings and wires every net in channels of met2 tracks that met3 risers join.
"""

import argparse
import json
import tempfile
from pathlib import Path

import gdstk

from kit import (HVNTM, LABELS, M1, M2, M3, NSDM, PSDM, VIA1, VIA2, bounds, bounds_of, box, generate, resistor, ring,
                 save, snap, transistor)

PITCH = 0.7         # met2 tracks
RISER_PITCH = 1.0   # met3 risers
MARGIN = 1.2        # band edge to first track
GAP = 3.0           # between items of a band
PORTS = "A B OUT OUTB VCM ENH PDH FSH FSHB CANH CANHB VDDA VSS".split()

# The network outputs carry millivolts at about 4.4k, so an edge coupled onto one of them comes
# back as a false input step. They and the preamp outputs leave the shared channels and run in
# pairs between VSS tracks, above the other tracks of the channel under the band they feed.
QUIET = ("INP", "INN", "OUTP", "OUTN")


# placed items

class Item:
    """A cell, its outline, its pins as (x, y, net, side) and, for an array, the head of each pin."""

    def __init__(self, cell, pins, heads=None):
        self.cell, self.pins, self.heads = cell, pins, heads or {}
        self.x0, self.y0, self.x1, self.y1 = bounds(cell)


def array(cell, nets):
    """A resistor array from the generator; nets gives each unit's (top, bottom) from left to right."""
    pads = sorted(bounds_of(cell, M1), key=lambda b: (b[1] > 0, b[0]))
    bottom, top = pads[:len(pads) // 2], pads[len(pads) // 2:]
    assert len(top) == len(nets), (cell.name, len(top), len(nets))
    pins, heads = [], {}
    for column, ((upper, lower), high, low) in enumerate(zip(nets, top, bottom)):
        heads[len(pins)] = (column, (high[1] + high[3]) / 2)
        pins.append(((high[0] + high[2]) / 2, high[3], upper, "up"))
        heads[len(pins)] = (column, (low[1] + low[3]) / 2)
        pins.append(((low[0] + low[2]) / 2, low[1], lower, "down"))
    return Item(cell, pins, heads)


def chain(nodes, top_first=True):
    """(top, bottom) of each unit of a series string that snakes between the two rows of heads."""
    return [(a, b) if (i % 2 == 0) == top_first else (b, a) for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def group(name, polarity, devices, cells, flip=False):
    """Transistors side by side in one guard ring: p+ taps to VSS for nfets, n+ taps in the n-well to VDDA for pfets.

    A flipped group has its gates below and its sources and drains above.
    """
    cell = gdstk.Cell(name)
    pins, x, placed = [], 0.0, []
    for variant, (drain, gate, source) in devices:
        device = cells[variant]
        x0, y0, x1, y1 = bounds(device)
        origin = (snap(x - x0), snap(-y0))
        cell.add(gdstk.Reference(device, origin))
        placed.append((device, origin))
        strips = sorted((b for b in bounds_of(device, M1) if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
        heads = [b for b in bounds_of(device, M1) if b[3] - b[1] <= b[2] - b[0]]
        for n, strip in enumerate(strips):
            pins.append((origin[0] + (strip[0] + strip[2]) / 2, origin[1] + strip[1], source if n % 2 == 0 else drain, "down"))
        gx0, gy0 = min(h[0] for h in heads), min(h[1] for h in heads)
        gx1, gy1 = max(h[2] for h in heads), max(h[3] for h in heads)
        box(cell, M1, origin[0] + gx0, origin[1] + gy0, origin[0] + gx1, origin[1] + gy1)
        pins.append((origin[0] + (gx0 + gx1) / 2, origin[1] + gy1, gate, "up"))
        x = origin[0] + x1 + 0.6

    # implants over the devices
    implants = [PSDM] if polarity == "p" else [NSDM, HVNTM]
    for layer in implants:
        outlines = [(b[0] + o[0], b[1] + o[1], b[2] + o[0], b[3] + o[1]) for d, o in placed for b in bounds_of(d, layer)]
        box(cell, layer, min(b[0] for b in outlines), min(b[1] for b in outlines),
            max(b[2] for b in outlines), max(b[3] for b in outlines))

    # guard ring
    x0, y0, x1, y1 = bounds(cell)
    net = "VSS" if polarity == "n" else "VDDA"
    contacts, _ = ring(cell, polarity, snap(x0 - 0.3), snap(y0 - 0.3), snap(x1 + 0.3), snap(y1 + 0.3))
    pins += [(cx, cy - 0.16, net, "down") for cx, cy in contacts]
    if not flip:
        return Item(cell, pins)
    mirror = gdstk.Cell(name + "_flipped")
    mirror.add(gdstk.Reference(cell, x_reflection=True))
    return Item(mirror, [(x, -y, net, "up" if side == "down" else "down") for x, y, net, side in pins])


def dummy(variant, polarity):
    rail = "VSS" if polarity == "n" else "VDDA"
    return variant, (rail, rail, rail)


def pair(unit, polarity, first, second):
    """Two transistors of two units each, common-centroid (d a b b a d), with a dummy at each end."""
    return [dummy(unit, polarity), (unit, first), (unit, second), (unit, second), (unit, first), dummy(unit, polarity)]


# the core

def variants():
    wide, long_wide = resistor(2.85, 51.4, 28), resistor(2.85, 51.4, 26)
    return {
        "rin_rup": wide, "rg_tee": long_wide, "arms": resistor(0.35, 59.8, 11),
        "loads1": resistor(2.85, 51.4, 8), "loads2": resistor(2.85, 51.4, 14), "load_tail1": resistor(2.85, 17, 4), "load_tail2": resistor(2.85, 25, 4),
        "replica": resistor(0.69, 48, 6), "modes": resistor(0.35, 59.8, 64),
        "n_m12": transistor("n", 12, 1.5, 3), "n_m34": transistor("n", 4, 1, 2),
        "n_mirror": transistor("n", 5, 1, 1), "n_tail": transistor("n", 5, 1, 4), "n_hold": transistor("n", 1, 0.5, 1),
        "n_bazes": transistor("n", 5, 0.5, 1), "p_bazes": transistor("p", 5, 0.5, 2),
        "n_w10": transistor("n", 5, 0.5, 2), "n_w20": transistor("n", 5, 0.5, 4),
        "p_w20": transistor("p", 5, 0.5, 4), "p_w40": transistor("p", 5, 0.5, 8),
        "n_w2": transistor("n", 2, 0.5, 1), "n_w1": transistor("n", 1, 0.5, 1), "p_w1": transistor("p", 1, 0.5, 1),
        "p_w2": transistor("p", 2, 0.5, 1), "p_w4": transistor("p", 4, 0.5, 1),
        "p_w6": transistor("p", 3, 0.5, 2), "p_w8": transistor("p", 4, 0.5, 2), "p_w12": transistor("p", 6, 0.5, 2),
        "n_w4": transistor("n", 4, 0.5, 1), "n_w6": transistor("n", 6, 0.5, 1),
    }


def bands(cells):
    rail = ("VSS", "VSS")
    # right of the VSS riser the network's channels give their inner tracks to the tee nodes and VCM,
    # so the dummies there are tied to VCM, which runs on both sides of the band
    tied = ("VCM", "VCM")

    def interleave(a, b, ends=(rail, rail)):
        return [ends[0], *(unit for both in zip(a, b) for unit in both), ends[1]]

    # network, a against b, with the bus pins at the bottom edge
    sides = (("a", "A", "INP"), ("b", "B", "INN"))
    rin = [chain([pin, *(f"r{s}{k}" for k in range(1, 9)), inp], False) for s, pin, inp in sides]
    rup = [chain([inp, f"u{s}3", f"u{s}2", f"u{s}1", f"up{s}"]) for s, _, inp in sides]
    rg = [chain([inp, f"g{s}1", "VCM"]) + chain([inp, f"g{s}3", f"g{s}4", f"xf{s}"])
          + chain([inp, f"g{s}6", f"g{s}7", f"g{s}8", f"xc{s}"]) for s, _, inp in sides]
    legs = [[(tee, "VCM")] * 3 for tee in ("teea", "teeb")]
    # a dummy keeps the tee arms' stubs away from the input arms' stubs
    arms = [chain(["OUT", "fa1", "teea", "fa3", "INP"]), chain(["OUTB", "fb1", "teeb", "fb3", "INN"])]
    arms = interleave(arms[0][:3], arms[1][:3])[:-1] + interleave(arms[0][3:], arms[1][3:])

    # mode legs and tee shunts, a side against b side
    # each unit sits beside the other side's unit in the same place of its string, with the switch
    # ends at the bottom left and the shunt nodes running on to the tee arms in rg_tee
    failsafe = [chain(["fsu", "fsu1", "fsu2", "fsu3", "xfa"], False),
                chain(["fsd", "fsd1", "fsd2", "fsd3", "xfb"], False)]
    iso = [[("xca", "cnd")], [("xcb", "cnu")]]
    shunts = [[("VCM", f"xf{s}")] * 19 + [(f"xc{s}", "VCM")] * 7 for s in "ab"]
    network = [array(cells["rin_rup"], interleave(rin[0] + rup[0], rin[1] + rup[1])),
               array(cells["arms"], arms),
               array(cells["modes"], interleave(iso[0] + failsafe[0] + shunts[0], iso[1] + failsafe[1] + shunts[1],
                                                (rail, tied))),
               array(cells["rg_tee"], interleave(rg[0] + legs[0], rg[1] + legs[1], (tied, tied)))]

    # preamp and comparator transistors
    transistors = [
        group("switches", "p", [("p_w4", ("upa", "PDH", "VDDA")), ("p_w2", ("rtop", "PDH", "VDDA")),
                                ("p_w4", ("upb", "PDH", "VDDA")), ("p_w12", ("cnu", "CANHB", "VDDA")),
                                ("p_w8", ("fsu", "FSHB", "VDDA"))], cells),
        group("mode_switches", "n", [("n_w6", ("cnd", "CANH", "VSS")), ("n_w4", ("fsd", "FSH", "VSS"))], cells),
        group("tails", "n", [("n_hold", ("NBP", "PDH", "VSS")), ("n_mirror", ("NBP", "NBP", "VSS")),
                             ("n_tail", ("T1", "NBP", "VSS")), ("n_tail", ("T2", "NBP", "VSS"))], cells, flip=True),
        group("stage1", "n", pair("n_m12", "n", ("D1P", "INP", "T1"), ("D1N", "INN", "T1")), cells, flip=True),
        group("stage2", "n", pair("n_m34", "n", ("OUTP", "D1P", "T2"), ("OUTN", "D1N", "T2")), cells, flip=True),
        group("bazes_n", "n", pair("n_bazes", "n", ("VB", "OUTP", "TN"), ("CO", "OUTN", "TN")), cells),
        group("bazes_p", "p", pair("p_bazes", "p", ("VB", "OUTP", "TP"), ("CO", "OUTN", "TP")), cells),
        group("logic_n", "n", [("n_w10", ("TN", "VB", "SN")), ("n_w20", ("SN", "ENH", "VSS")),
                               ("n_w2", ("CI1", "CO", "VSS")), ("n_w2", ("CI2", "CI1", "VSS")),
                               ("n_w2", ("OUTB", "CI2", "VSS")), ("n_w1", ("OUTB", "PDH", "VSS")),
                               ("n_w2", ("OUT", "OUTB", "VSS")), ("n_w1", ("OUT", "PDH", "VSS"))], cells),
        group("logic_p", "p", [("p_w20", ("TP", "VB", "SP")), ("p_w40", ("SP", "PDH", "VDDA")),
                               ("p_w1", ("VB", "ENH", "VDDA")), ("p_w1", ("CO", "ENH", "VDDA")),
                               ("p_w6", ("CI1", "CO", "VDDA")), ("p_w6", ("CI2", "CI1", "VDDA")),
                               ("p_w8", ("nb1", "PDH", "VDDA")), ("p_w8", ("OUTB", "CI2", "nb1")),
                               ("p_w8", ("no1", "PDH", "VDDA")), ("p_w8", ("OUT", "OUTB", "no1"))], cells),
    ]

    # preamp loads and replica over the pairs
    # the short units sit at the drain end of each string to keep the links off the fast nodes
    first = [list(reversed(chain(["VDDA", f"l1{s}", f"l2{s}", f"l3{s}"], False))) for s in "pn"]
    second = [list(reversed(chain(["VDDA", *(f"l{k}{s}" for k in range(5, 11))]))) for s in "pn"]
    resistors = [
        array(cells["replica"], [rail, *chain(["rtop", "rr1", "rr2", "rr3", "NBP"], False), rail]),
        array(cells["loads1"], interleave(*first)),
        array(cells["load_tail1"], interleave([("l3p", "D1P")], [("l3n", "D1N")])),
        array(cells["load_tail2"], interleave([("l10p", "OUTP")], [("l10n", "OUTN")])),
        array(cells["loads2"], interleave(*second)),
    ]
    return [(0.0, network), (0.0, transistors), (20.0, resistors)]


# wiring

def place(rows):
    """x of every item, each band's pins as (x, y from the band's bottom, net, side), and the straps.

    A net that only joins two heads on the same side of one array is a strap of met2 laid over the
    heads, on one of two lanes so that the a and b strings can cross.
    """
    placed, found = [], {}
    for band, (start, items) in enumerate(rows):
        x, pins, height = start, [], max(item.y1 - item.y0 for item in items)
        spots = []
        for number, item in enumerate(items):
            dx = snap(x - item.x0)
            spots.append((item, dx))
            for index, (px, py, net, side) in enumerate(item.pins):
                pins.append((px + dx, py - item.y0, net, side))
                head = item.heads.get(index)
                found.setdefault(net, []).append(head and (band, number, side, px + dx, head[1] - item.y0, head[0]))
            x = dx + item.x1 + GAP
        placed.append((spots, pins, height))
    straps = {net: heads for net, heads in found.items()
              if len(heads) == 2 and all(heads) and heads[0][:3] == heads[1][:3] and net not in PORTS}
    placed = [(spots, [pin for pin in pins if pin[2] not in straps], height) for spots, pins, height in placed]
    return placed, straps


# track plan
#
# A channel runs below (down) and above (up) each band, its track 0 next to the band. A net takes
# the track given in each channel that it enters, and nets that share a track leave a gap between
# them. A net in more than one channel climbs on one met3 riser at the x given and drops a via on
# its track in each. The straps over array heads are not listed.
CHANNELS = [(band, side) for band in range(3) for side in ("down", "up")]
PLAN = """
net      riser   network      transistors  loads
                 down  up     down  up     down  up

VSS      107     0     0      4     1      1     0
VDDA     132.5   -     -      0     1      0     1
A        -       1     -      -     -      -     -
B        -       1     -      -     -      -     -
VCM      164     0     0      -     -      -     -
PDH      24.5    -     -      6     0      -     -
ENH      -       -     -      -     3      -     -
FSH      -       -     -      -     1      -     -
FSHB     -       -     -      -     1      -     -
CANH     -       -     -      -     1      -     -
CANHB    -       -     -      -     1      -     -
OUT      97.5    -     1      1     -      -     -
OUTB     98.5    -     2      2     2      -     -

upa      84.5    -     1      1     -      -     -
upb      88.5    -     1      2     -      -     -
teea     -       -     1      -     -      -     -
teeb     -       -     2      -     -      -     -
INP      -       -     6      -     -      -     -
INN      -       -     8      -     -      -     -
xfa      -       1     -      -     -      -     -
xfb      -       2     -      -     -      -     -
xca      -       -     3      -     -      -     -
xcb      -       -     4      -     -      -     -

cnu      8.5     2     -      3     -      -     -
cnd      17.5    1     -      5     -      -     -
fsu      112.5   1     -      3     -      -     -
fsd      113.5   2     -      5     -      -     -

rtop     4.5     -     -      2     -      0     -
NBP      25.5    -     -      7     2      0     -
T1       -       -     -      -     2      -     -
T2       -       -     -      -     3      -     -
D1P      65.5    -     -      6     4      2     -
D1N      68.5    -     -      7     5      2     -
l3p      -       -     -      -     -      -     1
l3n      -       -     -      -     -      -     2
l10p     -       -     -      -     -      -     1
l10n     -       -     -      -     -      -     2
OUTP     -       -     -      -     8      -     -
OUTN     -       -     -      -     10     -     -

VB       166.5   -     -      5     1      -     -
CO       177.5   -     -      6     4      -     -
TN       -       -     -      3     -      -     -
TP       -       -     -      7     -      -     -
SN       -       -     -      8     -      -     -
SP       -       -     -      4     -      -     -
CI1      178.5   -     -      3     5      -     -
CI2      180.5   -     -      8     6      -     -
nb1      -       -     -      3     -      -     -
no1      -       -     -      2     -      -     -
"""

# vss tracks below, between and above the quiet nets
SHIELDS = {(0, "up"): (5, 7, 9), (1, "up"): (7, 9, 11)}

# the macro feeds VCM along its track under the network, so VCM is named there and not on its riser
NAMED_ON_TRACK = {"VCM": (0, "down")}


def plan():
    """{net: (x of its riser or None, {channel: track})} from the plan."""
    nets = {}
    for line in PLAN.strip().splitlines()[2:]:
        if line.strip():
            net, riser, *numbers = line.split()
            nets[net] = (None if riser == "-" else float(riser),
                         {key: int(number) for key, number in zip(CHANNELS, numbers) if number != "-"})
    return nets


def channel(band, side, net):
    """The channel that a pin's stub runs to: quiet nets from the band above drop to the band below."""
    if net in QUIET and side == "down":
        return band - 1, "up"
    return band, side


def tracks(placed):
    """Each net's span on its track in each channel, the shields and the number of tracks a channel.

    A pin in a channel that the plan does not give its net is left open, and a plan that does not
    fit the pins is reported but still drawn, so that LVS judges a planted fault.
    """
    nets = plan()
    risers = {net: riser for net, (riser, _) in nets.items() if riser is not None}
    channels = {}
    for band, (_, pins, _) in enumerate(placed):
        for x, _, net, side in pins:
            key = channel(band, side, net)
            if key in nets.get(net, (None, {}))[1]:
                channels.setdefault(net, {}).setdefault(key, []).append(x)
            else:
                print(f"warning: the plan gives {net} no track in channel {key}; its pin at x {x:.2f} is left open")
    assigned = {}
    for net, (riser, numbers) in nets.items():
        found = channels.get(net, {})
        if set(found) != set(numbers) or (riser is None) != (len(numbers) == 1):
            print(f"warning: the plan gives {net} channels {sorted(numbers)} and riser {riser}; "
                  f"its pins reach {sorted(found)}")
        for key, xs in found.items():
            xs = xs + ([riser] if riser is not None else [])
            assigned[key, net] = (numbers[key], min(xs) - 0.4, max(xs) + 0.4)

    # the shields span the quiet nets and join vss at its riser
    shields = []
    for key, numbers in SHIELDS.items():
        spans = [assigned[key, net][1:] for net in QUIET if (key, net) in assigned]
        left = min(min(span[0] for span in spans) - 1.0, risers["VSS"] - 0.4)
        right = max(max(span[1] for span in spans) + 1.0, risers["VSS"] + 0.4)
        shields += [(key, number, left, right) for number in numbers]

    taken = {}
    for (key, net), (number, left, right) in assigned.items():
        taken.setdefault((key, number), []).append((left, right, net))
    for key, number, left, right in shields:
        taken.setdefault((key, number), []).append((left, right, "shield"))
    for (key, number), spans in taken.items():
        spans.sort()
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start <= end + 0.6:
                print(f"warning: {first} and {second} meet on track {number} of channel {key}")
    slots = sorted(risers.values())
    for a, b in zip(slots, slots[1:]):
        if b - a < RISER_PITCH:
            print(f"warning: the risers at x {a} and {b} are closer than their pitch")
    counts = {key: 1 + max(number for (k, number) in taken if k == key) for key in {k for k, _ in taken}}
    return channels, risers, assigned, shields, counts


def draw(rows, top):
    placed, straps = place(rows)
    channels, slots, assigned, shields, counts = tracks(placed)

    # band heights and track heights
    y, bottoms = 0.0, []
    for band, (_, _, height) in enumerate(placed):
        y += 2 * MARGIN + PITCH * max(counts.get((band, "down"), 0) - 1, 0)
        y = snap(y)
        bottoms.append(y)
        y += height + 2 * MARGIN + PITCH * max(counts.get((band, "up"), 0) - 1, 0)

    def track_y(band, side, number):
        if side == "down":
            return bottoms[band] - MARGIN - number * PITCH
        return bottoms[band] + placed[band][2] + MARGIN + number * PITCH

    # a VSS stub beside a quiet stub runs on to the first shield to screen it
    screens = {}
    for key, number, _, _ in shields:
        screens[key] = min(number, screens.get(key, number))
    quiet = {key: [x for net in QUIET for x in channels[net].get(key, [])] for key in screens}

    for band, (spots, pins, _) in enumerate(placed):
        for item, dx in spots:
            top.add(gdstk.Reference(item.cell, (dx, snap(bottoms[band] - item.y0))))
        for x, py, net, side in pins:
            key = channel(band, side, net)
            if (key, net) not in assigned:
                continue
            number = assigned[key, net][0]
            if net == "VSS" and key in screens and any(abs(x - other) < 1.0 for other in quiet[key]):
                number = screens[key]
            ty, py = track_y(*key, number), bottoms[band] + py
            inside = -0.1 if side == "up" else 0.1
            box(top, M1, x - 0.115, py + inside, x + 0.115, ty)
            box(top, M1, x - 0.16, ty - 0.16, x + 0.16, ty + 0.16)
            box(top, VIA1, x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)

    for net, ((band, _, _, x0, y0, column), (_, _, _, x1, _, _)) in straps.items():
        y = snap(bottoms[band] + y0 + (0.45 if column % 2 else -0.45))
        x0, x1 = snap(x0), snap(x1)
        box(top, M2, min(x0, x1) - 0.16, y - 0.16, max(x0, x1) + 0.16, y + 0.16)
        for x in (x0, x1):
            box(top, M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            box(top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    heights = {}
    for ((band, side), net), (number, left, right) in assigned.items():
        ty = track_y(band, side, number)
        box(top, M2, left + 0.2, ty - 0.16, right - 0.2, ty + 0.16)
        heights.setdefault(net, []).append(ty)
    for (band, side), number, left, right in shields:
        ty = track_y(band, side, number)
        box(top, M2, left + 0.2, ty - 0.16, right - 0.2, ty + 0.16)
        heights["VSS"].append(ty)
    for net, x in slots.items():
        ys = heights[net]
        box(top, M3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for ty in ys:
            box(top, VIA2, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    # a point on each net's wiring; the ports are labelled there
    points = {}
    for net, found in channels.items():
        if net in slots and net not in NAMED_ON_TRACK:
            points[net] = ("met3", slots[net], snap(min(heights[net])))
        else:
            band, side = NAMED_ON_TRACK.get(net) or next(iter(found))
            number, left, _ = assigned[(band, side), net]
            points[net] = ("met2", snap(left + 0.4), snap(track_y(band, side, number)))
    for net in PORTS:
        layer, x, y = points[net]
        metal = M3 if layer == "met3" else M2
        top.add(gdstk.Label(net, (x, y), layer=LABELS[metal][0], texttype=LABELS[metal][1]))
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/cusp_core.gds")
    parser.add_argument("--nets", help="also write a point on each net's wiring to this JSON file")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        cells = generate(variants(), Path(folder))
        top = gdstk.Cell("cusp_core")
        points = draw(bands(cells), top)
    save(top, args.output)
    if args.nets:
        Path(args.nets).write_text(json.dumps(points, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
