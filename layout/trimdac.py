#!/usr/bin/env python3
"""Trim DAC cell: unit array, cascodes, steering pairs and switch drivers.

usage: python3 layout/trimdac.py [OUT.gds]   (default build/gds/trimdac.gds)
"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "trimdac.gds"
DEVICES = ROOT / "build" / "trimdac"

# layers
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# kit PCells: name, PCell, parameters, drawn Activ size (x, y)
KIT = {
    "unit": ("nmosHV", {"w": "4u", "l": "50u", "ng": 1}, (50.68, 4.0)),
    "cas": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1}, (1.68, 1.0)),
    "nsw": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, (1.13, 1.0)),
    "psw": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, (1.13, 1.0)),
    "ptap_west": ("ptap1", {"w": "1u", "l": "141u"}, (1.0, 141.0)),
    "ptap_east": ("ptap1", {"w": "1u", "l": "116u"}, (1.0, 116.0)),
    "ptap_row": ("ptap1", {"w": "1u", "l": "114.5u"}, (1.0, 114.5)),
    "ptap_rail": ("ptap1", {"w": "1u", "l": "56.5u"}, (1.0, 56.5)),
    "ntap_rail": ("ntap1", {"w": "1u", "l": "25u"}, (1.0, 25.0)),
}

# source and drain strip centres, in x from the Activ's left edge
STRIP = {"unit": (0.15, 50.53), "cas": (0.15, 1.53), "nsw": (0.15, 0.98), "psw": (0.15, 0.98)}

# unit array: west column from the bottom, east column is its point mirror
# R reference, 0-4 bits, D dummy (the one spare slot beside bit 0)
WEST = "43424R4310434R4243"
ROW = 5.4
XW, XE = 3.5, 64.38
UNIT_GATE = {"west": 49.8, "east": 0.88}

# channel buses (Metal4), west to east, and the one side each unit uses
CHANNEL = ["drain4", "drain3", "drain2", "drain1", "drain0", "bias", "drain1", "drain2", "drain3", "drain4"]
CHANNEL_X0, BUS_PITCH = 55.23, 0.9

# cascode row, west to east, one finger each
CASCODES = "44444444333322" + "1RR0RR1" + "22333344444444"
CASCODE_X0, CASCODE_PITCH = 13.8, 2.6

# horizontal Metal3 bus bands, top to bottom, with the first bus's y
BANDS = [
    (-2.0, ["drain4", "drain3", "drain2", "drain1", "drain0", "bias"]),
    (-13.0, ["IDAC"] + [f"steer{k}" for k in range(4, -1, -1)]
     + [f"clear{k}" for k in range(4, -1, -1)] + [f"set{k}" for k in range(4, -1, -1)]),
    (-30.5, ["LOP", "LON"]),
    (-35.0, ["T4", "T3", "T2", "T1", "T0"]),
]

# rows in the south part
PTAP_Y = -8.5
CASCODE_Y = -11.0
SWITCH_Y = -29.0
RAIL_Y = -33.5
BOTTOM = -42.0
WIDTH = 119.0
IDAC_X = 60.14

# switch row: (PCell, x, source, drain, gate, gate side)
SWITCHES = []
for position, bit in enumerate(range(4, -1, -1)):
    x = 4.0 + 5.2 * position
    SWITCHES += [("nsw", x, f"steer{bit}", "LOP", f"clear{bit}", "up"),
                 ("nsw", x + 2.6, f"steer{bit}", "LON", f"set{bit}", "up")]
    x = 33.0 + 5.2 * position
    SWITCHES += [("nsw", x, "VEE", f"clear{bit}", f"T{bit}", "down"),
                 ("nsw", x + 2.6, "VEE", f"set{bit}", f"clear{bit}", "up")]
    x = 62.0 + 5.2 * position
    SWITCHES += [("psw", x, "VCC", f"clear{bit}", f"T{bit}", "down"),
                 ("psw", x + 2.6, "VCC", f"set{bit}", f"clear{bit}", "up")]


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
        args = [python, str(ROOT / "layout" / "pcell.py"), str(gds), f"trimdac_{name}", pcell]
        args += [f"{key}={value}" for key, value in params.items()]
        run = subprocess.run(args, capture_output=True, text=True)
        if run.returncode != 0 or not gds.exists():
            stop(f"PCell {pcell} {params} failed: {run.stderr.strip() or run.stdout.strip()}")
        cell = gdstk.read_gds(str(gds)).cells[0]

        # The PCells carry their own pin shapes and labels, which would name nets.
        cell.remove(*cell.labels)
        cell.remove(*[p for p in cell.polygons if p.datatype == 2])
        activ = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        drawn = max(activ, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        size = (drawn[1][0] - drawn[0][0], drawn[1][1] - drawn[0][1])
        if abs(size[0] - width) > 0.005 or abs(size[1] - height) > 0.005:
            stop(f"PCell {pcell} {params} drew Activ {size[0]:.3f} x {size[1]:.3f} um, "
                 f"not {width} x {height}")
        cells[name] = cell
    return cells


def bus_y(net):
    for top, nets in BANDS:
        if net in nets:
            return top - 0.9 * nets.index(net)
    stop(f"net {net} has no bus")


def draw_buses(top, ends):
    for net, xs in ends.items():
        hwire(top, 3, bus_y(net), min(xs) - 0.2, max(xs) + 0.2, 0.4)


def array_slots():
    slots = []
    for row, kind in enumerate(WEST):
        slots.append(("west", row + 1, kind))
        slots.append(("east", len(WEST) - row, "D" if kind == "0" else kind))
    for row in (0, len(WEST) + 1):
        slots += [("west", row, "D"), ("east", row, "D")]
    return slots


def draw_array(top, cells, ends):
    channel_x = [CHANNEL_X0 + BUS_PITCH * index for index in range(len(CHANNEL))]
    reach = {}
    for side, row, kind in array_slots():
        x0 = XW if side == "west" else XE
        y0 = ROW * row
        top.add(gdstk.Reference(cells["unit"], (x0, y0)))
        outer, inner = STRIP["unit"] if side == "west" else STRIP["unit"][::-1]
        gate = x0 + UNIT_GATE[side]

        # source to the outer VEE rail
        rail = 1.0 if side == "west" else 117.5
        rect(top, METAL[1], rail, y0 + 0.2, x0 + outer, y0 + 3.8)

        if kind == "D":
            # every terminal on one Metal1 comb, so LVS drops the dummy
            rect(top, POLY, gate - 0.15, y0 + 4.0, gate + 0.15, y0 + 4.37)
            square(top, CONT, gate, y0 + 4.22, 0.16)
            rect(top, METAL[1], gate - 0.2, y0 + 4.02, gate + 0.2, y0 + 4.85)
            for strip in (outer, inner):
                rect(top, METAL[1], x0 + strip - 0.08, y0 + 3.9, x0 + strip + 0.08, y0 + 4.85)
            rect(top, METAL[1], x0 + 0.07, y0 + 4.55, x0 + 50.61, y0 + 4.85)
            continue

        # drain and gate stubs into the channel
        net = "bias" if kind == "R" else f"drain{kind}"
        half = range(0, 6) if side == "west" else range(5, 10)
        bus = [channel_x[i] for i in half if CHANNEL[i] == net][0]
        bias = channel_x[CHANNEL.index("bias")]
        stack(top, x0 + inner, y0 + 2.0, 1, 2)
        hwire(top, 2, y0 + 2.0, x0 + inner, bus, 0.3)
        stack(top, bus, y0 + 2.0, 2, 4)
        rect(top, POLY, gate - 0.15, y0 + 4.0, gate + 0.15, y0 + 4.37)
        square(top, CONT, gate, y0 + 4.22, 0.16)
        stack(top, gate, y0 + 4.22, 1, 2)
        hwire(top, 2, y0 + 4.22, gate, bias, 0.3)
        stack(top, bias, y0 + 4.22, 2, 4)
        for x, y in ((bus, y0 + 2.0), (bias, y0 + 4.22)):
            reach[x] = max(reach.get(x, y), y)

    # channel buses down to their Metal3 bus
    for x, net in zip(channel_x, CHANNEL):
        if x in reach:
            vwire(top, 4, x, bus_y(net) - 0.2, reach[x] + 0.2, 0.4)
            stack(top, x, bus_y(net), 3, 4)
            ends.setdefault(net, []).append(x)


def draw_cascodes(top, cells, ends):
    xs = [CASCODE_X0 + CASCODE_PITCH * index for index in range(len(CASCODES))]
    for x, kind in zip(xs, CASCODES):
        top.add(gdstk.Reference(cells["cas"], (x, CASCODE_Y)))
        source = "bias" if kind == "R" else f"drain{kind}"
        drain = "IDAC" if kind == "R" else f"steer{kind}"
        rect(top, POLY, x + 0.34, CASCODE_Y - 0.4, x + 1.34, CASCODE_Y)
        for strip, net, via_y in ((STRIP["cas"][0], source, 0.75), (STRIP["cas"][1], drain, 0.25)):
            stack(top, x + strip, CASCODE_Y + via_y, 1, 2)
            vwire(top, 2, x + strip, CASCODE_Y + via_y, bus_y(net), 0.3)
            stack(top, x + strip, bus_y(net), 2, 3)
            ends.setdefault(net, []).append(x + strip)

    # common gate bar, contacted at both ends
    bar = CASCODE_Y - 0.45
    rect(top, POLY, xs[0] - 0.8, bar - 0.2, xs[-1] + 2.48, bar + 0.2)
    for x in (xs[0] - 0.5, xs[-1] + 2.18):
        square(top, CONT, x, bar, 0.16)
        stack(top, x, bar, 1, 2)
        vwire(top, 2, x, bus_y("IDAC"), bar, 0.3)
        stack(top, x, bus_y("IDAC"), 2, 3)
        ends.setdefault("IDAC", []).append(x)


def draw_switches(top, cells, ends):
    for pcell, x, source, drain, gate, side in SWITCHES:
        y = SWITCH_Y
        top.add(gdstk.Reference(cells[pcell], (x, y)))
        left, right = STRIP[pcell]

        # gate contact beyond the Activ, over the strip that leaves the other way
        if side == "up":
            gate_x = x + (right if drain == "LOP" or drain == "LON" else left)
            gate_y = y + 1.435
            rect(top, POLY, x + 0.34, y + 1.0, x + 0.79, gate_y)
        else:
            gate_x = x + right
            gate_y = y - 0.435
            rect(top, POLY, x + 0.34, gate_y, x + 0.79, y)
        rect(top, POLY, min(gate_x - 0.15, x + 0.34), gate_y - 0.15,
             max(gate_x + 0.15, x + 0.79), gate_y + 0.15)
        square(top, CONT, gate_x, gate_y, 0.16)
        stack(top, gate_x, gate_y, 1, 2)
        vwire(top, 2, gate_x, gate_y, bus_y(gate), 0.3)
        stack(top, gate_x, bus_y(gate), 2, 3)
        ends.setdefault(gate, []).append(gate_x)

        # drain to its bus, source to its bus or its rail
        terminals = [(right, drain)]
        if source in ("VEE", "VCC"):
            rect(top, METAL[1], x + left - 0.15, RAIL_Y + 0.5, x + left + 0.15, y + 0.3)
        else:
            terminals.append((left, source))
        for strip, net in terminals:
            via_y = y + (0.75 if bus_y(net) > y else 0.25)
            stack(top, x + strip, via_y, 1, 2)
            vwire(top, 2, x + strip, via_y, bus_y(net), 0.3)
            stack(top, x + strip, bus_y(net), 2, 3)
            ends.setdefault(net, []).append(x + strip)


def draw_supplies(top, cells, height):
    quarter = 1.5707963267948966

    # VEE: outer rails, tap rows and the north strap
    top.add(gdstk.Reference(cells["ptap_west"], (0.5, RAIL_Y)))
    top.add(gdstk.Reference(cells["ptap_east"], (117.0, PTAP_Y)))
    top.add(gdstk.Reference(cells["ptap_row"], (116.5, PTAP_Y), rotation=quarter))
    top.add(gdstk.Reference(cells["ptap_rail"], (58.5, RAIL_Y), rotation=quarter))
    rect(top, METAL[1], 0.4, RAIL_Y - 0.1, 1.6, height)
    rect(top, METAL[1], 116.9, PTAP_Y - 0.1, 118.1, height)
    rect(top, METAL[1], 0.4, PTAP_Y - 0.1, 118.1, PTAP_Y + 1.1)
    rect(top, METAL[1], 0.4, RAIL_Y - 0.1, 58.8, RAIL_Y + 1.1)
    rect(top, METAL[5], 0, height - 2.4, WIDTH, height)
    for x in (1.0, 117.5):
        stack(top, x, height - 1.2, 1, 5)

    # VCC: NWell with its tap row, and the south strap
    top.add(gdstk.Reference(cells["ntap_rail"], (87.0, RAIL_Y), rotation=quarter))
    rect(top, NWELL, 60.5, RAIL_Y - 1.0, 89.0, SWITCH_Y + 2.62)
    rect(top, METAL[1], 60.8, RAIL_Y - 0.1, 88.2, RAIL_Y + 1.1)
    for x in (61.2, 87.8):
        stack(top, x, RAIL_Y + 0.5, 1, 5)
        rect(top, METAL[5], x - 0.3, BOTTOM, x + 0.3, RAIL_Y + 0.7)
    rect(top, METAL[5], 0, BOTTOM, WIDTH, BOTTOM + 2.4)


def pin(top, level, name, x0, y0, x1, y1):
    rect(top, PIN[level], x0, y0, x1, y1)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=PIN[level][0],
                        texttype=PIN[level][1]))


def build():
    cells = kit_devices()
    top = gdstk.Cell("trimdac")
    height = ROW * (len(WEST) + 2) + 2.9
    ends = {}

    draw_array(top, cells, ends)
    draw_cascodes(top, cells, ends)
    draw_switches(top, cells, ends)

    # code and reference pins reach the south edge on Metal2
    for net in ("T4", "T3", "T2", "T1", "T0"):
        x = min(ends[net])
        vwire(top, 2, x, BOTTOM, bus_y(net), 0.3)
        pin(top, 2, net, x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.5)
    vwire(top, 2, IDAC_X, BOTTOM, bus_y("IDAC"), 0.3)
    stack(top, IDAC_X, bus_y("IDAC"), 2, 3)
    ends["IDAC"].append(IDAC_X)
    pin(top, 2, "IDAC", IDAC_X - 0.15, BOTTOM, IDAC_X + 0.15, BOTTOM + 0.5)

    # LOP and LON run west as a pair
    ends["LOP"].append(0.2)
    ends["LON"].append(0.2)
    draw_buses(top, ends)
    for net in ("LOP", "LON"):
        y = bus_y(net)
        rect(top, METAL[3], 0, y - 0.2, 0.5, y + 0.2)
        pin(top, 3, net, 0, y - 0.2, 0.5, y + 0.2)

    draw_supplies(top, cells, height)
    pin(top, 5, "VEE", 0, height - 2.4, WIDTH, height)
    pin(top, 5, "VCC", 0, BOTTOM, WIDTH, BOTTOM + 2.4)

    # one thick-oxide region over every device
    rect(top, TGO, 0, BOTTOM + 3.0, WIDTH, height - 3.0)
    return top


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
