#!/usr/bin/env python3
"""Trim DAC cell: unit array, cascodes, steering pairs, switch drivers and gate line follower.

usage: python3 layout/trimdac.py [OUT.gds]   (default build/gds/trimdac.gds)
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "trimdac.gds"
DEVICES = ROOT / "build" / "trimdac"

# layers
ACTIV, POLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
MIM, POLYRES = (36, 0), (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# source and drain strip centres, in x from the Activ's left edge
STRIP = {"unit": (0.15, 50.53), "cas": (0.15, 1.53), "nsw": (0.15, 0.98), "ndrv": (0.15, 0.98),
         "pdrv": (0.15, 0.98), "fol": (0.15, 1.03)}

# unit array, west column from the bottom, with the east column its point mirror
# (R reference, 0 to 4 bits, and a dummy in bit 0's mirror slot)
WEST = "43424R4310434R4243"
ROW = 5.0
XW, XE = 3.5, 64.38
UNIT_GATE = {"west": 49.8, "east": 0.88}

# substrate tie rows across both columns, each in a gap widened from 1 to 3 um below the
# array row named here: 1 um is too narrow for a tie, whose pSD keeps 0.4 um from a thick-oxide
# gate. Four rows, point-symmetric about the array's centre like the units, put every part of a
# unit's 50 um channel within 15 um of a tie (the kit's latch-up rule LU.b allows 20 um)
TIE_ROWS = (3, 8, 12, 17)
TIE_GAP = 2.0


def row_y(row):
    """The bottom of an array row's Activ, in y from the bottom row's."""
    return ROW * row + TIE_GAP * sum(row >= tied for tied in TIE_ROWS)


# channel buses on Metal4, west to east: the gate line (bias) and the reference drains (refd)
# in the middle, the same bus serving both halves
CHANNEL = ["drain4", "drain3", "drain2", "drain1", "drain0", "bias", "refd",
           "drain1", "drain2", "drain3", "drain4"]
CHANNEL_X0, PITCH = 54.78, 0.9

# cascode row, west to east, one finger each
CASCODES = "44444444333322" + "1RR0RR1" + "22333344444444"
CASCODE_X0, CASCODE_PITCH = 13.8, 2.6

# rows of the south part, in y from the array's bottom row
PTAP_Y = -8.5
CASCODE_Y = -11.0
SWITCH_Y = -31.5
LOP_Y, LON_Y = SWITCH_Y - 1.75, SWITCH_Y - 3.75
MIRROR_Y = LON_Y - 2.75
RAIL_Y = -38.5
BOTTOM = -55.5
WIDTH = 119.0
IDAC_X = 60.14
TAP_TOP = row_y(len(WEST) + 1) + 4.9
TAP_BOTTOM = MIRROR_Y - 2.5

# horizontal Metal3 buses: first bus's y and nets, top to bottom at BUS_PITCH, with a
# VEE shield beside every steer bus in the steering bands. Unshielded, a driver edge of
# one bit kicked the steering node of another by up to 0.37 V, which took 8 ns to recover.
# The clear buses run in reverse order and the LON row's band sits 5 um lower, so that
# each LOP switch's gate runs beside its source for as long as the LON switch's gate
# does beside its own. The two gates swing 3.3 V in opposite directions, and any
# difference in those runs kicks the steering node at every code step.
BUS_PITCH = 1.1
SHIELDED = (1, 4)
BITS = range(4, -1, -1)
BANDS = [
    (-2.0, ["drain4", "drain3", "drain2", "drain1", "drain0", "bias", "refd"]),
    (-13.0, ["IDAC"] + [f"steer{k}" for k in BITS] + [f"clear{k}" for k in reversed(BITS)]
     + [f"set{k}" for k in BITS]),
    (LOP_Y, ["LOP"]),
    (LON_Y, ["LON"]),
    (MIRROR_Y - 6.5, [f"steer{k}" for k in BITS] + [f"set{k}" for k in BITS]),
    (-40.0, [f"T{k}" for k in BITS]),
]

# the LON row's own buses join the main ones here, on Metal2, with a VEE track between
# neighbours that drops onto the Metal1 rail at RAIL_Y
LINK_PITCH = 1.8
LINKS = {net: 13.0 + LINK_PITCH * index for index, net in enumerate(BANDS[4][1])}
LINK_SHIELD_TOP = -14.4  # below the bit 4 cascodes' drops onto the steer4 bus

# switches: PCell, x, y, gate contact x offset, then source, drain and gate as
# (net, side), with the LON steering row mirroring the LOP row about the bus pair
SWITCHES = []
for index, bit in enumerate(BITS):
    x = 2.6 + 2.0 * index
    SWITCHES += [
        ("nsw", x, SWITCH_Y, -0.45, (f"steer{bit}", "up"), ("LOP", "down"), (f"clear{bit}", "up")),
        ("nsw", x, MIRROR_Y, -0.45, (f"steer{bit}", "down"), ("LON", "up"), (f"set{bit}", "down")),
    ]
    for pcell, x, rail in (("ndrv", 33.0 + 5.2 * index, "VEE"), ("pdrv", 62.0 + 5.2 * index, "VCC")):
        SWITCHES += [
            (pcell, x, SWITCH_Y, 0.98, (rail, "down"), (f"clear{bit}", "up"), (f"T{bit}", "down")),
            (pcell, x + 2.6, SWITCH_Y, 0.15, (rail, "down"), (f"set{bit}", "up"), (f"clear{bit}", "up")),
        ]

# gate line follower (drain VCC, gate IDAC, source bias), its rppd sink and the loop's
# compensation cap, as in spice/trimdac.spice, in the free corner east of the drivers. The
# cap's Metal5 plate (VEE) lies under its TopMetal1 plate (IDAC), over the follower's
# corner, whose wires stay below Metal5
FOLLOWER_X, FOLLOWER_Y = 99.0, -25.6
SINK_X, SINK_Y = 110.0, -27.0
C_FOL = (26.0, 32.4)
CAP_X, CAP_Y = 116.0 - C_FOL[0], -51.8
CAP_TAP_X = 113.5
VCC_DROP_X = 87.8

# kit PCells: PCell, parameters, drawn body size (x, y): Activ for devices and taps upright,
# the resistor's body for rppd, the MIM for cmim
TAPS = {"ptap_west": TAP_TOP - TAP_BOTTOM, "ptap_east": TAP_TOP - PTAP_Y,
        "ptap_row": 113.9, "ptap_rail": 28.0, "ntap_rail": 25.0}
KIT = {
    "unit": ("nmosHV", {"w": "4u", "l": "50u", "ng": 1}, (50.68, 4.0)),
    "cas": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1}, (1.68, 1.0)),
    "nsw": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, (1.13, 1.0)),
    "ndrv": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, (1.13, 2.0)),
    "pdrv": ("pmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, (1.13, 4.0)),
    "fol": ("nmosHV", {"w": "80u", "l": "0.5u", "ng": 8}, (7.34, 10.0)),
    "rfol": ("rppd", {"w": "1u", "l": "16u", "b": 0}, (1.0, 16.0)),
    "cfol": ("cmim", {"w": f"{C_FOL[0]:g}u", "l": f"{C_FOL[1]:g}u"}, C_FOL),
}
BODY = {"rppd": POLYRES, "cmim": MIM}
for name, length in TAPS.items():
    KIT[name] = (name[:4] + "1", {"w": "1u", "l": f"{length:g}u"}, (1.0, length))


def stop(message):
    sys.exit(f"trimdac.py: {message}")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    for level in range(low, high):
        square(cell, METAL[level], x, y, 0.4)
        square(cell, VIA[level], x, y, 0.19)
        square(cell, METAL[level + 1], x, y, 0.4)


def hwire(cell, level, y, x0, x1, width):
    rect(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def vwire(cell, level, x, y0, y1, width):
    rect(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def kit_devices():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        stop("PYTHON_EXE is not set, so the kit's PCells can't be drawn")
    cells = {}
    for name, (pcell, params, (width, height)) in KIT.items():
        gds = DEVICES / f"{name}.gds"
        gds.unlink(missing_ok=True)
        args = [python, str(ROOT / "layout" / "pcell.py"), str(gds), f"trimdac_{name}", pcell]
        args += [f"{key}={value}" for key, value in params.items()]
        run = subprocess.run(args, capture_output=True, text=True)
        if run.returncode != 0 or not gds.exists():
            stop(f"PCell {pcell} {params} failed: {(run.stderr or run.stdout).strip()}")
        cell = gdstk.read_gds(str(gds)).cells[0]

        # Drop the PCells' own pin shapes and labels (the taps' sub! and well), so that
        # only the cell's pins name nets.
        cell.remove(*cell.labels)
        cell.remove(*[shape for shape in cell.polygons if shape.datatype == 2])
        body = BODY.get(pcell, ACTIV)
        boxes = [shape.bounding_box() for shape in cell.polygons
                 if (shape.layer, shape.datatype) == body]
        if not boxes:
            stop(f"PCell {pcell} {params} drew nothing on layer {body[0]}/{body[1]}")
        (x0, y0), (x1, y1) = max(boxes, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        if abs(x1 - x0 - width) > 0.005 or abs(y1 - y0 - height) > 0.005:
            stop(f"PCell {pcell} {params} drew a body of {x1 - x0:.3f} x {y1 - y0:.3f} um, "
                 f"not {width} x {height}")
        cells[name] = cell
    return cells


def bus_y(net, y=None, up=None):
    """The bus of net nearest to y on the given side (any bus when y is None)."""
    found = [top - BUS_PITCH * nets.index(net) for top, nets in BANDS if net in nets]
    if y is not None:
        found = sorted((bus for bus in found if (bus > y) == up), key=lambda bus: abs(bus - y))
    if not found:
        stop(f"net {net} has no bus {'above' if up else 'below'} y = {y}")
    return found[0]


def connect(top, ends, net, x, y, up):
    """Metal2 from a Via1 at (x, y) to the net's next bus up or down."""
    bus = bus_y(net, y, up)
    vwire(top, 2, x, y, bus, 0.3)
    stack(top, x, bus, 2, 3)
    ends.setdefault((net, bus), []).append(x)


def array_slots():
    slots = []
    for row, kind in enumerate(WEST):
        slots.append(("west", row + 1, kind))
        slots.append(("east", len(WEST) - row, "D" if kind == "0" else kind))
    for row in (0, len(WEST) + 1):
        slots += [("west", row, "D"), ("east", row, "D")]
    return slots


def draw_array(top, cells, ends):
    channel_x = [CHANNEL_X0 + PITCH * index for index in range(len(CHANNEL))]
    bias = channel_x[CHANNEL.index("bias")]
    reach = {}
    for side, row, kind in array_slots():
        x0 = XW if side == "west" else XE
        y0 = row_y(row)
        top.add(gdstk.Reference(cells["unit"], (x0, y0)))
        outer, inner = STRIP["unit"] if side == "west" else STRIP["unit"][::-1]
        gate = x0 + UNIT_GATE[side]
        rail = 1.0 if side == "west" else 117.5
        rect(top, METAL[1], rail, y0 + 0.2, x0 + outer, y0 + 3.8)
        rect(top, POLY, gate - 0.15, y0 + 4.0, gate + 0.15, y0 + 4.37)
        square(top, CONT, gate, y0 + 4.22, 0.16)

        # dummy with its gate and both ends on one Metal1 comb, so LVS drops it
        if kind == "D":
            rect(top, METAL[1], gate - 0.2, y0 + 4.02, gate + 0.2, y0 + 4.75)
            for strip in (outer, inner):
                rect(top, METAL[1], x0 + strip - 0.08, y0 + 3.9, x0 + strip + 0.08, y0 + 4.75)
            rect(top, METAL[1], x0 + 0.07, y0 + 4.45, x0 + 50.61, y0 + 4.75)
            continue

        # drain and gate stubs into the channel
        net = "refd" if kind == "R" else f"drain{kind}"
        half = range(0, 7) if side == "west" else range(5, 11)
        bus = next(channel_x[i] for i in half if CHANNEL[i] == net)
        for x, y, end in ((x0 + inner, y0 + 2.0, bus), (gate, y0 + 4.22, bias)):
            stack(top, x, y, 1, 2)
            hwire(top, 2, y, x, end, 0.3)
            stack(top, end, y, 2, 4)
            reach[end] = max(reach.get(end, y), y)

    # channel buses down to their Metal3 bus
    for x, net in zip(channel_x, CHANNEL):
        if x in reach:
            bus = bus_y(net)
            vwire(top, 4, x, bus - 0.2, reach[x] + 0.2, 0.4)
            stack(top, x, bus, 3, 4)
            ends.setdefault((net, bus), []).append(x)


def draw_cascodes(top, cells, ends):
    xs = [CASCODE_X0 + CASCODE_PITCH * index for index in range(len(CASCODES))]
    for x, kind in zip(xs, CASCODES):
        top.add(gdstk.Reference(cells["cas"], (x, CASCODE_Y)))
        rect(top, POLY, x + 0.34, CASCODE_Y - 0.4, x + 1.34, CASCODE_Y)
        source = "refd" if kind == "R" else f"drain{kind}"
        drain = "IDAC" if kind == "R" else f"steer{kind}"
        left, right = STRIP["cas"]
        stack(top, x + left, CASCODE_Y + 0.75, 1, 2)
        connect(top, ends, source, x + left, CASCODE_Y + 0.75, True)
        stack(top, x + right, CASCODE_Y + 0.25, 1, 2)
        connect(top, ends, drain, x + right, CASCODE_Y + 0.25, False)

    # common gate bar, contacted at both ends
    bar = CASCODE_Y - 0.45
    rect(top, POLY, xs[0] - 0.8, bar - 0.2, xs[-1] + 2.48, bar + 0.2)
    for x in (xs[0] - 0.5, xs[-1] + 2.18):
        square(top, CONT, x, bar, 0.16)
        stack(top, x, bar, 1, 2)
        connect(top, ends, "IDAC", x, bar, False)


def draw_switches(top, cells, ends):
    for pcell, x, y, gate_dx, source, drain, gate in SWITCHES:
        top.add(gdstk.Reference(cells[pcell], (x, y)))
        left, right = STRIP[pcell]

        # gate contact beyond the Activ, clear of the strips that leave the same way
        net, side = gate
        height = KIT[pcell][2][1]
        gate_x = x + gate_dx
        gate_y = y + height + 0.435 if side == "up" else y - 0.435
        rect(top, POLY, x + 0.34, y + 0.5, x + 0.79, gate_y)
        rect(top, POLY, min(gate_x - 0.15, x + 0.34), gate_y - 0.15,
             max(gate_x + 0.15, x + 0.79), gate_y + 0.15)
        square(top, CONT, gate_x, gate_y, 0.16)
        stack(top, gate_x, gate_y, 1, 2)
        connect(top, ends, net, gate_x, gate_y, side == "up")

        # source and drain to their buses, or the source down to its rail
        for strip, (net, side) in ((left, source), (right, drain)):
            if net in ("VEE", "VCC"):
                rect(top, METAL[1], x + strip - 0.15, RAIL_Y + 0.5, x + strip + 0.15, y + 0.3)
                continue
            via_y = y + (0.75 if side == "up" else 0.25)
            stack(top, x + strip, via_y, 1, 2)
            connect(top, ends, net, x + strip, via_y, side == "up")

    # the LON row's buses join the main ones
    spans = []
    for net, x in LINKS.items():
        low = bus_y(net, SWITCH_Y, False)
        stack(top, x, low, 2, 3)
        connect(top, ends, net, x, low, True)
        ends[(net, low)].append(x)
        spans.append((x, low, bus_y(net, low, True)))
    for (x, low, high), (_, next_low, next_high) in zip(spans, spans[1:]):
        shield_x = x + LINK_PITCH / 2
        vwire(top, 2, shield_x, min(low, next_low) - 0.2, min(max(high, next_high), LINK_SHIELD_TOP), 0.3)
        stack(top, shield_x, RAIL_Y + 0.5, 1, 2)


def draw_follower(top, cells, ends):
    """Follower, its sink and the compensation cap, wired to IDAC, bias, VCC and VEE."""
    x0, y0 = FOLLOWER_X, FOLLOWER_Y
    width, height = KIT["fol"][2]
    top.add(gdstk.Reference(cells["fol"], (x0, y0)))
    strips = [x0 + STRIP["fol"][0] + 0.88 * k for k in range(9)]
    sources, drains = strips[0::2], strips[1::2]
    fingers = [x0 + 0.59 + 0.88 * k for k in range(8)]

    # gate bar over the finger tops, up to the IDAC bus
    top_y = y0 + height
    rect(top, POLY, fingers[0] - 0.25, top_y + 0.18, fingers[-1] + 0.25, top_y + 0.58)
    for x in fingers:
        square(top, CONT, x, top_y + 0.38, 0.16)
    rect(top, METAL[1], fingers[0] - 0.25, top_y + 0.24, fingers[-1] + 0.25, top_y + 0.52)
    gate_x = fingers[-1] + 0.05
    stack(top, gate_x, top_y + 0.38, 1, 2)
    connect(top, ends, "IDAC", gate_x, top_y + 0.38, True)

    # sources (bias) down to a Metal1 bar, then up to the bias bus east of the cascodes
    source_y = y0 - 0.85
    for x in sources:
        rect(top, METAL[1], x - 0.08, source_y - 0.25, x + 0.08, y0)
    rise_x = x0 + width + 1.15
    rect(top, METAL[1], sources[0] - 0.08, source_y - 0.25, rise_x + 0.2, source_y + 0.25)
    stack(top, rise_x, source_y, 1, 2)
    connect(top, ends, "bias", rise_x, source_y, True)

    # drains (VCC) on Metal2 down to a bar under the sources, west to the VCC strap
    drain_y = y0 - 1.75
    for x in drains:
        rect(top, METAL[1], x - 0.13, y0, x + 0.13, top_y)
        rect(top, METAL[2], x - 0.13, drain_y, x + 0.13, y0 + 0.8 * height + 0.3)
        for fraction in (0.2, 0.4, 0.6, 0.8):
            square(top, VIA[1], x, y0 + height * fraction, 0.19)
    hwire(top, 2, drain_y, VCC_DROP_X - 0.2, drains[-1] + 0.13, 0.5)
    stack(top, VCC_DROP_X, drain_y, 2, 5)
    rect(top, METAL[5], VCC_DROP_X - 0.3, RAIL_Y + 0.5, VCC_DROP_X + 0.3, drain_y + 0.25)

    # sink: top head to the rising bias wire, bottom head east to the VEE rail
    top.add(gdstk.Reference(cells["rfol"], (SINK_X, SINK_Y)))
    sink_x = SINK_X + 0.5
    head = SINK_Y + KIT["rfol"][2][1] + 0.28
    stack(top, sink_x, head, 1, 2)
    hwire(top, 2, head, rise_x - 0.15, sink_x, 0.3)
    foot = SINK_Y - 0.28
    hwire(top, 1, foot, sink_x, 118.1, 0.3)

    # cap: TopMetal1 plate up to a stack on the IDAC bus, Metal5 plate east to the VEE rail
    top.add(gdstk.Reference(cells["cfol"], (CAP_X, CAP_Y)))
    idac = bus_y("IDAC")
    stack(top, CAP_TAP_X, idac, 3, 5)
    ends[("IDAC", idac)].append(CAP_TAP_X)
    square(top, METAL[5], CAP_TAP_X, idac, 0.7)
    square(top, VIA[5], CAP_TAP_X, idac, 0.42)
    plate_top = CAP_Y + C_FOL[1] - 0.4
    vwire(top, 6, CAP_TAP_X, plate_top - 1.0, idac + 0.82, 1.64)
    vee_y = CAP_Y + C_FOL[1] / 2
    rect(top, METAL[5], CAP_X + C_FOL[0], vee_y - 2.0, 118.1, vee_y + 2.0)
    for dy in (-1.0, 1.0):
        stack(top, 117.5, vee_y + dy, 1, 5)


def draw_shields(top, ends):
    """VEE tracks beside every steer and IDAC bus of the steering bands, tied to the west rail.

    Two gate buses side by side need none, and a shield there would only slow the drivers.
    """
    for band in SHIELDED:
        first, nets = BANDS[band]
        reach = {net: max(ends[(net, first - BUS_PITCH * index)]) + 0.2
                 for index, net in enumerate(nets)}
        for index in range(len(nets) - 1):
            if not any(net.startswith(("steer", "IDAC")) for net in nets[index:index + 2]):
                continue
            y = first - BUS_PITCH * (index + 0.5)
            hwire(top, 3, y, 0.8, max(reach[nets[index]], reach[nets[index + 1]]), 0.2)
            stack(top, 1.0, y, 1, 3)


def draw_supplies(top, cells, height):
    quarter = math.pi / 2

    # VEE: outer rails, tap rows and the north strap
    top.add(gdstk.Reference(cells["ptap_west"], (0.5, TAP_BOTTOM)))
    top.add(gdstk.Reference(cells["ptap_east"], (117.0, PTAP_Y)))
    top.add(gdstk.Reference(cells["ptap_row"], (116.2, PTAP_Y), rotation=quarter))
    top.add(gdstk.Reference(cells["ptap_rail"], (58.5, RAIL_Y), rotation=quarter))
    rect(top, METAL[1], 0.4, BOTTOM + 1.0, 1.6, height)
    rect(top, METAL[1], 116.9, CAP_Y, 118.1, height)
    rect(top, METAL[1], 0.4, PTAP_Y - 0.1, 118.1, PTAP_Y + 1.1)
    rect(top, METAL[1], 12.3, RAIL_Y - 0.1, 58.8, RAIL_Y + 1.1)
    rect(top, METAL[1], 12.3, RAIL_Y, 12.8, PTAP_Y)
    # the tie rows across the array, in the middle of their gaps, on Metal1 from rail to rail
    # and clear of the dummies' combs and the units' gate contacts below them
    for row in TIE_ROWS:
        y = row_y(row) - (1.0 + TIE_GAP) / 2 - 0.5
        top.add(gdstk.Reference(cells["ptap_row"], (116.2, y), rotation=quarter))
        rect(top, METAL[1], 0.4, y + 0.08, 118.1, y + 0.92)
    rect(top, METAL[5], 0, height - 2.4, WIDTH, height)
    for x in (1.0, 117.5):
        stack(top, x, height - 1.2, 1, 5)

    # VCC: NWell with its tap row, and the south strap
    top.add(gdstk.Reference(cells["ntap_rail"], (87.0, RAIL_Y), rotation=quarter))
    rect(top, NWELL, 60.5, RAIL_Y - 1.0, 89.0, SWITCH_Y + KIT["pdrv"][2][1] + 1.62)
    rect(top, METAL[1], 60.8, RAIL_Y - 0.1, 88.2, RAIL_Y + 1.1)
    for x in (61.2, 87.8):
        stack(top, x, RAIL_Y + 0.5, 1, 5)
        rect(top, METAL[5], x - 0.3, BOTTOM, x + 0.3, RAIL_Y + 0.7)
    rect(top, METAL[5], 0, BOTTOM, WIDTH, BOTTOM + 2.4)


def pin(top, level, name, x0, y0, x1, y1):
    rect(top, PIN[level], x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                        layer=PIN[level][0], texttype=PIN[level][1]))


def build():
    cells = kit_devices()
    top = gdstk.Cell("trimdac")
    height = row_y(len(WEST) + 1) + ROW + 2.9
    ends = {}

    draw_array(top, cells, ends)
    draw_cascodes(top, cells, ends)
    draw_switches(top, cells, ends)
    draw_follower(top, cells, ends)

    # code and reference pins reach the south edge on Metal2
    for net in ("T4", "T3", "T2", "T1", "T0"):
        x = min(ends[(net, bus_y(net))])
        vwire(top, 2, x, BOTTOM, bus_y(net), 0.3)
        pin(top, 2, net, x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5)
    connect(top, ends, "IDAC", IDAC_X, BOTTOM, True)
    pin(top, 2, "IDAC", IDAC_X - 0.15, BOTTOM, IDAC_X + 0.15, BOTTOM + 0.5)

    # LOP and LON run west as a pair of equal length
    for net in ("LOP", "LON"):
        ends[(net, bus_y(net))].append(0.2)
    for (net, y), xs in ends.items():
        hwire(top, 3, y, min(xs) - 0.2, max(xs) + 0.2, 0.4)
    draw_shields(top, ends)
    for net in ("LOP", "LON"):
        y = bus_y(net)
        pin(top, 3, net, 0, y - 0.2, 0.5, y + 0.2)

    draw_supplies(top, cells, height)
    pin(top, 5, "VEE", 0, height - 2.4, WIDTH, height)
    pin(top, 5, "VCC", 0, BOTTOM, WIDTH, BOTTOM + 2.4)

    # one thick-oxide region over every device, clear of the outer tap rails
    rect(top, TGO, 1.8, BOTTOM + 3.0, 116.7, height - 3.0)

    # lower-left corner to the origin
    for shape in top.polygons:
        shape.translate(0, -BOTTOM)
    for item in top.references + top.labels:
        item.origin = (item.origin[0], item.origin[1] - BOTTOM)
    return top


def pins(path=OUT):
    """Each label of the written cell: name to (layer, datatype, x, y)."""
    cell = gdstk.read_gds(str(path)).cells
    top = next(c for c in cell if c.name == "trimdac")
    return {label.text: (label.layer, label.texttype, *label.origin) for label in top.labels}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    DEVICES.mkdir(parents=True, exist_ok=True)
    top = build()
    library = gdstk.Library("trimdac", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))

    # written beside, then moved, so a failed run leaves no GDS
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".part.gds")
    library.write_gds(str(partial))
    partial.replace(out)


if __name__ == "__main__":
    main(sys.argv)
