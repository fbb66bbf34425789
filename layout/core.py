#!/usr/bin/env python3
"""Draw the enkdoubler20 core (RF pair, quad and trim DAC) into build/gds/core.gds.

usage: python3 layout/core.py [pcells]
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PCELL_DIR = BUILD / "pcells"
OUT = BUILD / "gds" / "core.gds"
DAC_GDS = BUILD / "gds" / "trimdac.gds"
DAC_PINS = ("LOP", "LON", "T4", "T3", "T2", "T1", "T0", "IDAC", "VCC", "VEE")

# device sizes, as in spice/rfpair.spice
TAIL = dict(w=1100, l=1.0, ng=11)                # a half: two a side, w=2200u l=1u ng=22
CASCODE = dict(w=550, l=0.5, ng=5)               # a half: two a side, w=1100u l=0.5u ng=10
C_DRIVE = 15.0                                   # INP to BP, um square
C_GROUND = 8.0                                   # BP to VEE
C_TAIL = 31.6                                    # TP to TN and TN to TP, um square
R_BASE = dict(w=1.0, l=7.5)                      # VBRF to BP
R_DUMMY = dict(w=0.5, l=27.0)                    # VDUM to DUM, rhigh

PCELLS = {
    "tail": ("nmosHV", dict(w=f"{TAIL['w']}u", l=f"{TAIL['l']}u", ng=TAIL["ng"])),
    "cascode": ("nmosHV", dict(w=f"{CASCODE['w']}u", l=f"{CASCODE['l']}u", ng=CASCODE["ng"])),
    "cdrive": ("cmim", dict(w=f"{C_DRIVE}u", l=f"{C_DRIVE}u")),
    "cground": ("cmim", dict(w=f"{C_GROUND}u", l=f"{C_GROUND}u")),
    "ctail": ("cmim", dict(w=f"{C_TAIL}u", l=f"{C_TAIL}u")),
    "rbase": ("rppd", dict(w=f"{R_BASE['w']}u", l=f"{R_BASE['l']}u", b=0)),
    "rdummy": ("rhigh", dict(w=f"{R_DUMMY['w']}u", l=f"{R_DUMMY['l']}u", b=0)),
}

# layers
ACTIV, GATPOLY, CONT, TGO, MIM, POLYRES = (1, 0), (5, 0), (6, 0), (44, 0), (36, 0), (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25

# npn13G2 units: odd rows are flipped, so that two rows share each collector channel and each
# base channel and those tracks are half as many. Every row keeps its own two emitter tracks.
NPN_PX = 6.7
C_GAP, B_GAP = 10.2, 9.4                         # row centres across a collector, base channel
STUB_FROM = {"c": 1.02, "b": -1.01}
TRACK_W = 0.2
SPINE_W = 1.0
SPINE_GAP = 3.0
# channels whose P and N tracks trade places. Each emitter track then runs nearest TKP in one row
# and TKN in the other of its two rows beside collector channels, and likewise LOP and LON,
# because a one-sided X to TK coupling leaks f0 into the tank
SWAPPED = (("c", 1), ("b", 2))
DUMMY_LINE = 0.75                                # dummy C-B line from the unit's centre, clear of its emitter

# quad: thin Metal3 tracks onto Metal4 spines, one via a level. The emitters carry the whole
# RF current, so their tracks are 0.8 um wide with 2 x 2 cuts on every unit. They widen towards
# the row's middle, so that their outer edges, which face the collector and base channels, stay
# where the 0.2 um tracks had them. The emitter tracks reach only their own units and a TopMetal1
# spine over the array, in line with the RF collector strap, which keeps node X short
QUAD_STYLE = dict(
    row_gap={"c": C_GAP, "b": B_GAP},
    e_track={"a": 1.1, "b": -1.1},
    channel_low={("c", 1): 4.4, ("c", -1): -5.8, ("b", 1): -5.4, ("b", -1): 4.0},
    slot={"c": 1.4, "b": 1.4},
    track_w={"c": TRACK_W, "b": TRACK_W, "e": 0.8},
    track_levels=(3,), spine_levels=(4,), spine_w=1.0, spine_step=1.5, unit_vias=(1, 1), e_vias=2,
    feed={"e": dict(spine_levels=(6,), spine_w=1.64)}, centre_feed={"e": NPN_PX}, paired="e")

# RF array: each side's 2.2 mA runs through these tracks, so the emitter and base tracks are
# doubled on Metal4 and keep 1.4 um from their neighbours, fed from 3 um Metal5 spines. The
# collector tracks are node X, so they are single 0.6 um Metal5 lines, 2.6 um apart and clear of
# the emitter tracks below, on narrow stubs with 1 x 2 cuts. They are fed from a TopMetal1 strap
# over the middle of the array, about a sixth of the resistance of a feed from the row end.
RF_STYLE = dict(
    row_gap={"c": 11.0, "b": 11.0},
    e_track={"a": 1.6, "b": -1.6},
    channel_low={("c", 1): 3.9, ("c", -1): -7.1, ("b", 1): -6.8, ("b", -1): 4.2},
    slot={"c": 3.2, "b": 2.6},
    track_w={"c": 0.6, "b": 1.2, "e": 1.2},
    track_levels=(3, 4), spine_levels=(5,), spine_w=3.0, spine_step=4.0, unit_vias=(2, 3),
    feed={"c": dict(levels=(5,), spine_levels=(6,), spine_w=1.64)}, centre_feed={"c": NPN_PX}, paired="c",
    stubs={"c": (0.3, 0.75, (1, 2))})

top = None


def fail(message):
    sys.exit(f"core.py: {message}")


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def metal(level, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1)


def hline(level, y, x0, x1, width):
    metal(level, x0, y - width / 2, x1, y + width / 2)


def vline(level, x, y0, y1, width):
    metal(level, x - width / 2, y0, x + width / 2, y1)


def via(cut, x, y, count=1, along="x"):
    size, space = (0.42, 0.42) if cut == 5 else (0.19, 0.22)
    pitch = size + space
    for k in range(count):
        offset = (k - (count - 1) / 2) * pitch
        cx, cy = (x + offset, y) if along == "x" else (x, y + offset)
        rect(VIA[cut], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_fill(cut, x0, y0, x1, y1, margin=0.06, step=1):
    """An array of cuts inside a rectangle, `margin` from its edges; step > 1 keeps every step-th column."""
    size, space = (0.42, 0.42) if cut == 5 else (0.19, 0.22)
    pitch = size + space
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    nx = int((x1 - x0 - 2 * margin + space) // pitch)
    ny = int((y1 - y0 - 2 * margin + space) // pitch)
    # centres on the 5 nm grid, so that every cut keeps its drawn size
    for i in range(0, nx, step):
        for j in range(ny):
            cx = snap((x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch)
            cy = snap((y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch)
            rect(VIA[cut], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def pad_half(count):
    return 0.2 if count == 1 else (count - 1) * 0.205 + 0.15


def via_block(x, y, low, high, counts):
    """An nx by ny via array on every level from `low` to `high`, on pads."""
    hx, hy = (pad_half(count) for count in counts)
    for level in range(low, high + 1):
        metal(level, x - hx, y - hy, x + hx, y + hy)
    for cut in range(low, high):
        via_fill(cut, x - hx, y - hy, x + hx, y + hy, margin=0.05)


def tie(x, y, spine_w, track_w, low, high):
    """Cuts from a track on metal `low` up to a spine on metal `high` where the two cross."""
    for cut in range(low, high):
        if cut < 5:
            if cut > low:
                metal(cut, x - spine_w / 2, y - track_w / 2, x + spine_w / 2, y + track_w / 2)
            via_fill(cut, x - spine_w / 2, y - track_w / 2, x + spine_w / 2, y + track_w / 2)
            continue
        # two by two TopVia1 cuts, at 2.2 ohm each, on a Metal5 pad and a TopMetal1 pad that
        # widens the spine to keep 0.42 um round them
        metal(5, x - max(0.73, spine_w / 2), y - 0.73, x + max(0.73, spine_w / 2), y + 0.73)
        metal(6, x - 1.05, y - 1.05, x + 1.05, y + 1.05)
        for i in (-0.42, 0.42):
            for j in (-0.42, 0.42):
                rect(VIA[5], snap(x + i) - 0.21, y + j - 0.21, snap(x + i) + 0.21, y + j + 0.21)


def stack(x, y, low, high, count=1, along="x"):
    """Vias from metal `low` up to metal `high` at one point, with a landing pad on each metal."""
    for level in range(low, high + 1):
        half = 0.82 if level == 6 else 0.31 if level == 5 and high == 6 else 0.2
        pitch = 0.84 if level >= 5 and high == 6 else 0.41
        long = half + (count - 1) * pitch / 2
        hx, hy = (long, half) if along == "x" else (half, long)
        metal(level, x - hx, y - hy, x + hx, y + hy)
    for cut in range(low, high):
        via(cut, x, y, count, along)


def label(name, level, x, y):
    layer = METAL[level]
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=TEXT))
    pin = (layer[0], 2)
    top.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=pin[0], datatype=pin[1]))


def place(cell, x, y, rotation=0, x_reflection=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


# kit cells and PCells

def kit_cells(library):
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
    if not path.is_file():
        fail(f"the kit's cell library {path} is missing (is PDK_ROOT set?)")
    kit = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in kit.cells}
    found = {}
    for name in ("npn13G2", "ptap1"):
        if name not in cells:
            fail(f"the kit's {path.name} has no cell {name}")
        found[name] = cells[name]
        library.add(cells[name], *cells[name].dependencies(True))
    return found


def pcell(library, name):
    path = PCELL_DIR / f"{name}.gds"
    if not path.is_file():
        fail(f"PCell {name} ({PCELLS[name][0]}) is missing: {path} (run 'python3 layout/core.py pcells')")
    cells = gdstk.read_gds(str(path)).top_level()
    if len(cells) != 1 or cells[0].name != name:
        fail(f"{path} should hold one top cell {name}")
    cell = cells[0]
    drawn, wanted = drawn_size(cell, PCELLS[name][0]), wanted_size(name)
    if any(abs(a - b) > 0.001 for a, b in zip(drawn, wanted)):
        fail(f"PCell {name} in {path} is drawn at {drawn}, not {wanted} (run 'python3 layout/core.py pcells')")
    library.add(cell)
    return cell


def wanted_size(name):
    """(width, length, fingers) of a device as the constants above give it."""
    kind, params = PCELLS[name]
    w, l = (float(params[key].rstrip("u")) for key in ("w", "l"))
    fingers = int(params.get("ng", 1))
    return (w / fingers, l, fingers) if kind == "nmosHV" else (w, l, fingers)


def drawn_size(cell, kind):
    """The same three figures read back from the drawn device."""
    def extent(layer):
        boxes = polygons_on(cell, layer)
        if not boxes:
            fail(f"PCell {cell.name} has nothing on layer {layer[0]}/{layer[1]}")
        return boxes

    if kind == "nmosHV":
        gates = extent(GATPOLY)
        height = max(box[1][1] for box in extent(ACTIV)) - min(box[0][1] for box in extent(ACTIV))
        return (round(height, 3), round(gates[0][1][0] - gates[0][0][0], 3), len(gates))
    body = extent(MIM if kind == "cmim" else POLYRES)[0]
    width, length = body[1][0] - body[0][0], body[1][1] - body[0][1]
    return (round(width, 3), round(length, 3), 1)


def make_pcells():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        fail("PYTHON_EXE (a python with the klayout module) is not set")
    for name, (kind, params) in PCELLS.items():
        args = [python, str(ROOT / "layout" / "pcell.py"), str(PCELL_DIR / f"{name}.gds"), name, kind]
        args += [f"{key}={value}" for key, value in params.items()]
        if subprocess.run(args).returncode:
            fail(f"PCell {name} ({kind} {params}) was not written")


def polygons_on(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


# npn13G2 arrays

def npn_array(cells, x_centre, y_bottom, grid, nets, spine_pins, style, order="ecb", gap_after=None,
              swapped=(), full_span=""):
    """A grid of npn13G2 units; grid[row][column] is a (c, b, e) track choice or None for a dummy.

    nets[(terminal, side)] names the net of each track; side a runs to spines on the left, b on the right.
    style["feed"] gives a terminal its own track levels, spine levels and spine width, and
    style["stubs"] its own stub width, offset and cuts. The terminals in full_span get tracks
    across the whole row. Returns the spines (net: x, y0, y1), each dummy
    column's DUM line (x, y0, y1) and its emitter taps [(x, y)], and the array's bottom and top."""
    rows, columns = len(grid), len(grid[0])
    x_left = x_centre - columns * NPN_PX / 2
    x_right = x_centre + columns * NPN_PX / 2
    track_w, spine_step = style["track_w"], style["spine_step"]
    feed = {terminal: dict(levels=style["track_levels"], spine_levels=style["spine_levels"],
                           spine_w=style["spine_w"]) for terminal in "cbe"}
    for terminal, own in style.get("feed", {}).items():
        feed[terminal].update(own)
    vias = style["unit_vias"]
    thin = vias == (1, 1)
    pad = pad_half(vias[0])
    e_vias = style.get("e_vias", vias[0])
    e_pad = pad_half(e_vias)
    stub_w = 0.3 if thin else 0.6
    spine_x = {}
    offset = 0.0
    for terminal in order:
        if terminal in style["centre_feed"]:
            spine_x[(terminal, "a")] = x_centre - style["centre_feed"][terminal]
            spine_x[(terminal, "b")] = x_centre + style["centre_feed"][terminal]
            continue
        offset += spine_step
        spine_x[(terminal, "a")] = x_left - offset
        spine_x[(terminal, "b")] = x_right + offset
        if terminal == gap_after:
            offset += SPINE_GAP
    ptap = cells["ptap1"]

    row_y = [y_bottom]
    for row in range(1, rows):
        row_y.append(row_y[-1] + style["row_gap"]["c" if row % 2 else "b"])

    tracks = {}
    taps = {"a": [], "b": []}
    for row, y in enumerate(row_y):
        flip = -1 if row % 2 else 1
        for column in range(columns):
            x = x_left + (column + 0.5) * NPN_PX
            top.add(gdstk.Reference(cells["npn13G2"], (x, y), x_reflection=flip < 0))
            choice = grid[row][column]
            if choice is None:
                continue
            for terminal, side in zip("cbe", choice):
                level = feed[terminal]["levels"][0]
                if terminal == "e":
                    ty = y + style["e_track"][side]
                    via_block(x, y, 2, level, (e_vias, e_vias))
                    metal(level, x - e_pad, min(ty, y - e_pad), x + e_pad, max(ty, y + e_pad))
                    sx = x
                else:
                    # stubs of facing rows stand apart where they pass each other
                    channel = (terminal, row // 2 if terminal == "c" else (row + 1) // 2)
                    slots = style["slot"][terminal]
                    slot = slots if (side == "b") != (channel in swapped) else 0.0
                    ty = y + style["channel_low"][(terminal, flip)] + slot
                    width, offset, stub_vias = style.get("stubs", {}).get(terminal, (stub_w, 0.5, vias))
                    sx = x - offset * flip
                    metal(1, sx - width / 2, y + flip * STUB_FROM[terminal], sx + width / 2, ty)
                    via_block(sx, ty, 1, level, stub_vias)
                tracks.setdefault((terminal, side, round(ty, 3)), []).append(x if thin else sx)

        # dummy emitters to VEE through a ptap beyond each row end; a row of dummies joins its
        # emitters on the cells' own Metal2 plates and its collector and base bars on Metal1
        if any(choice is None for choice in grid[row]):
            for end, column in (("a", 0), ("b", columns - 1)):
                if grid[row][column] is not None:
                    continue
                x = x_left + (column + 0.5) * NPN_PX
                tap_x = x_left - 1.2 if end == "a" else x_right + 0.42
                hline(1, y, tap_x + 0.39 if end == "a" else x, x if end == "a" else tap_x + 0.39, 0.3)
                place(ptap, tap_x, y - 0.39)
                taps[end].append((tap_x + 0.39, y))
            if all(choice is None for choice in grid[row]):
                first, last = x_left + 0.5 * NPN_PX, x_right - 0.5 * NPN_PX
                hline(2, y, first, last, 0.6)
                metal(1, first - 0.925, y + flip * 1.01, last + 0.925, y + flip * 1.25)
                metal(1, first - 0.975, y - flip * 1.02, last + 0.975, y - flip * 1.26)

    # tracks out to the spines
    spine_span = {}
    for (terminal, side, ty), xs in tracks.items():
        sx = spine_x[(terminal, side)]
        width = track_w[terminal]
        levels, spine_levels, spine_w = (feed[terminal][key] for key in ("levels", "spine_levels", "spine_w"))
        if terminal in full_span:
            # every track spans the row, and the base tracks also cross the far collector
            # spine, so that TKP and TKN see the same LO tracks
            reach = spine_step + 1.0 if terminal in "be" else -0.5 * NPN_PX
            xs = [x_left - reach, x_right + reach]
        near = max(pad, e_pad if terminal == "e" else pad) + (0.1 if thin else 0.0)
        if terminal in style["centre_feed"]:
            x0, x1 = min(min(xs) - near, sx - spine_w / 2), max(max(xs) + near, sx + spine_w / 2)
        elif side == "a":
            x0, x1 = sx - spine_w / 2, max(xs) + near
        else:
            x0, x1 = min(xs) - near, sx + spine_w / 2
        for track_level in levels:
            hline(track_level, ty, x0, x1, width)
        if len(levels) > 1:
            # Metal3 and Metal4 stitched every 1.64 um
            via_fill(3, x0, ty - width / 2, x1, ty + width / 2, step=4)
        if len(levels) == 1 and width < 0.6:
            via(min(levels[0], 4), sx, ty, 2)
        else:
            tie(sx, ty, spine_w, width, levels[-1], spine_levels[0])
        spine_span.setdefault((terminal, side), []).append((ty, width))

    # a dummy column's collectors and bases on one Metal1 line beside the emitters, on the side
    # facing the array, so that the emitter's tap wire leaves on the other side
    dummy_lines = {}
    for end, column, sign in (("a", 0, 1), ("b", columns - 1, -1)):
        if all(grid[row][column] is None for row in range(rows)):
            x = x_left + (column + 0.5) * NPN_PX + sign * DUMMY_LINE
            y0, y1 = row_y[0] - 1.26, row_y[-1] + 1.26
            vline(1, x, y0, y1, 0.3)
            dummy_lines[end] = dict(line=(x, y0, y1), taps=taps[end])

    # the two spines of a terminal span the same rows, so that P and N carry the same metal
    spans = {}
    for (terminal, side), span in spine_span.items():
        levels, spine_levels, spine_w = (feed[terminal][key] for key in ("levels", "spine_levels", "spine_w"))
        reach = spine_pins.get(nets[(terminal, side)], ())
        # a TopMetal1 spine ends 0.42 um past its last TopVia1
        end = 1.1 if spine_levels[0] == 6 else 0.5
        if len(levels) == 1:
            centres = [ty for ty, _ in span] + list(reach)
            y0, y1 = min(centres) - end, max(centres) + end
        else:
            y0 = min(ty - width / 2 for ty, width in span) - end
            y1 = max([ty + width / 2 + end for ty, width in span] + [y + spine_w / 2 for y in reach])
        spans[(terminal, side)] = (y0, y1)
    for terminal in style.get("paired", ""):
        both = [spans[(terminal, side)] for side in "ab"]
        for side in "ab":
            spans[(terminal, side)] = (min(y0 for y0, _ in both), max(y1 for _, y1 in both))
    spines = {}
    for key, (y0, y1) in spans.items():
        spine_levels, spine_w = feed[key[0]]["spine_levels"], feed[key[0]]["spine_w"]
        for spine_level in spine_levels:
            vline(spine_level, spine_x[key], y0, y1, spine_w)
        spines[nets[key]] = (spine_x[key], y0, y1)
    bottom = row_y[0] + style["channel_low"][("b", 1)] - track_w["b"] / 2 - 0.4
    high = style["channel_low"][("c", 1)] + style["slot"]["c"] + track_w["c"] / 2 + 0.3
    return spines, dummy_lines, bottom, row_y[-1] + max(6.2, high)


# MOS rows

def snap(value):
    return round(value / 0.005) * 0.005


def mos_geometry(cell):
    strips = sorted(polygons_on(cell, METAL[1]), key=lambda box: box[0][0])
    polys = sorted(polygons_on(cell, GATPOLY), key=lambda box: box[0][0])
    actives = polygons_on(cell, ACTIV)
    height = max(box[1][1] for box in actives)
    width = max(box[1][0] for box in actives)
    return strips, polys, width, height


def mos_instance(cell, x0, y0):
    """Place one multi-finger nmosHV with its gate bar (M1), drain bar (M2) and source bar (M1)."""
    strips, polys, width, height = mos_geometry(cell)
    place(cell, x0, y0)
    top_y = y0 + height

    # gate
    rect(GATPOLY, x0 + polys[0][0][0], top_y + 0.18, x0 + polys[-1][1][0], top_y + 0.58)
    for box in polys:
        cx = x0 + (box[0][0] + box[1][0]) / 2
        rect(CONT, cx - 0.08, top_y + 0.3, cx + 0.08, top_y + 0.46)
    rect(TGO, x0 - 0.27, y0 - 0.52, x0 + width + 0.27, top_y + 0.92)
    metal(1, x0 + polys[0][0][0], top_y + 0.24, x0 + polys[-1][1][0], top_y + 0.52)

    # drains on odd strips, sources on even ones
    for k, box in enumerate(strips):
        cx = x0 + (box[0][0] + box[1][0]) / 2
        if k % 2:
            metal(1, cx - 0.13, y0, cx + 0.13, top_y)
            metal(2, cx - 0.13, y0 + 1.0, cx + 0.13, top_y + 1.4)
            for fraction in (0.2, 0.4, 0.6, 0.8):
                via(1, cx, y0 + height * fraction)
        else:
            metal(1, box[0][0] + x0, y0 - 1.1, box[1][0] + x0, y0)
    drains = [x0 + (box[0][0] + box[1][0]) / 2 for k, box in enumerate(strips) if k % 2]
    metal(2, drains[0] - 0.13, top_y + 0.9, drains[-1] + 0.13, top_y + 1.4)
    metal(1, x0 + strips[0][0][0], y0 - 1.1, x0 + strips[-1][1][0], y0 - 0.6)


def mos_block(devices, ptap, y_top):
    """Sinks and cascodes in one row of long fingers, each device as two halves mirrored about
    the axis, P and N interleaved, so that both sides share one centroid.

    Returns each side bus as [x, ys], the block's bottom and the y of its VEE pin."""
    gap, track_w = 4.0, 0.5
    half = [("cascode", "a"), ("cascode", "b"), ("tail", "a"), ("tail", "b")]
    slots = half + half[::-1]
    heights = {kind: mos_geometry(devices[kind])[3] for kind in ("tail", "cascode")}
    widths = [mos_geometry(devices[kind])[2] for kind, _ in slots]
    total = sum(widths) + gap * (len(slots) - 1)

    # buses clear of the row and of C_T's plates below it
    edge = snap(max(total / 2, C_TAIL / 2 + 1.0))
    buses = {"TSP": [-edge - 2.0, []], "TSN": [edge + 2.0, []],
             "TP": [-edge - 4.5, []], "TN": [edge + 4.5, []]}
    drain_net = {"tail": {"a": "TSP", "b": "TSN"}, "cascode": {"a": "TP", "b": "TN"}}
    # tops aligned, so the gate and drain tracks run straight over fingers of either height
    top_y = y_top - 7.5
    bottom = {kind: top_y - height for kind, height in heights.items()}
    y = min(bottom.values())
    # TP and TN side by side, so that both have the same neighbours
    drain_y = {"TSP": top_y + 2.6, "TP": top_y + 3.4, "TN": top_y + 4.2, "TSN": top_y + 5.0}
    source_y = {"TSP": y - 2.6, "TSN": y - 3.4}
    gate_y = {"NBC": top_y + 5.8, "NBT": top_y + 6.6}

    x0s = []
    x = -total / 2
    for (kind, side), width in zip(slots, widths):
        x0 = snap(x)
        x += width + gap
        x0s.append(x0)
        device = devices[kind]
        mos_instance(device, x0, bottom[kind])
        centres = [x0 + (box[0][0] + box[1][0]) / 2 for box in mos_geometry(device)[0]]

        # drain strips up to their net's track
        net = drain_net[kind][side]
        for sx in centres[1::2]:
            vline(2, sx, top_y + 0.9, drain_y[net] + 0.2, 0.4)
            stack(sx, drain_y[net], 2, 3)

        # cascode sources down to their tail's track, tail sources to VEE taps
        if kind == "cascode":
            net = drain_net["tail"][side]
            for sx in centres[0::2]:
                vline(1, sx, source_y[net] - 0.2, bottom[kind] - 0.6, 0.4)
                stack(sx, source_y[net], 1, 3)
            place(ptap, x0 + width / 2 - 0.39, top_y + 1.3)
        else:
            for k in range(int(width // 10) + 1):
                place(ptap, x0 + 1.0 + 10.0 * k, bottom[kind] - 1.75)

    for net, track_y in [*drain_y.items(), *source_y.items()]:
        row_bus(buses[net], track_y, edge, track_w)

    # gate bars joined across the gaps: the four sink halves in the middle, the cascode pairs at the ends
    right = [x0 + width for x0, width in zip(x0s, widths)]
    pickups = {"NBT": [0.0], "NBC": [x0s[1] - gap / 2, x0s[7] - gap / 2]}
    for first, last in ((0, 1), (2, 5), (6, 7)):
        metal(1, x0s[first] + 0.5, top_y + 0.24, right[last] - 0.5, top_y + 0.52)
    for gate, xs in pickups.items():
        for gx in xs:
            stack(gx, top_y + 0.38, 1, 2)
            vline(2, gx, top_y + 0.38, gate_y[gate] + 0.2, 0.4)
            stack(gx, gate_y[gate], 2, 3)
        hline(3, gate_y[gate], min(xs) - 0.2, max(xs) + 0.2, track_w)
        label(gate, 3, xs[0], gate_y[gate])

    # substrate ties up three gaps, mirrored about the axis: beside each cascode pair and between
    # the middle sink halves. Kit ptap1 cells 10 um apart on a Metal1 line that crosses the sinks'
    # VEE bar put every part of the row's Activ within 18 um of a tie (the kit's latch-up rule
    # LU.b allows 20 um); the ties along the sinks' foot reach only their lowest 20 um
    sink_y = bottom["tail"]
    tie_x = []
    for slot, low in ((1, y), (3, sink_y), (5, y)):
        tx = x0s[slot + 1] - gap / 2
        count = math.ceil((top_y - 0.78 - low) / 10.0) + 1
        for k in range(count):
            place(ptap, tx - 0.39, snap(low + k * (top_y - 0.78 - low) / (count - 1)))
        vline(1, tx, min(low, sink_y - 1.1), top_y - 0.2, 0.5)
        tie_x.append(tx)

    # sink sources joined under the middle of the row, to VEE and the outer ties
    metal(1, tie_x[0] - 0.25, sink_y - 1.1, tie_x[-1] + 0.25, sink_y - 0.6)
    stack(0.0, sink_y - 0.85, 1, 4)
    label("VEE", 4, 0.0, sink_y - 0.85)
    return buses, y - 4.5, sink_y - 0.85


def row_bus(bus, y, edge, width):
    """Metal3 from the row's far edge to its bus.

    Every track spans the row whichever halves it serves, so that TP and TN stay mirror images."""
    x, ys = bus
    if x < 0:
        hline(3, y, x - 0.5, edge, width)
    else:
        hline(3, y, -edge, x + 0.5, width)
    via(3, x, y, 2)
    ys.append(y)


def build():
    global top
    library = gdstk.Library("enkdoubler20", unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    cells = kit_cells(library)
    devices = {name: pcell(library, name) for name in PCELLS}
    ptap = cells["ptap1"]

    # RF pair: ABBA along rows, mirrored between rows, a dummy at each row end. Each row holds six
    # units a side placed symmetrically about the axis, so any number of rows keeps one centroid
    rf_rows, rf_active = 5, 12
    rf_grid = []
    for row in range(rf_rows):
        pattern = "ABBA" if row % 2 == 0 else "BAAB"
        units = [("a",) * 3 if pattern[k % 4] == "A" else ("b",) * 3 for k in range(rf_active)]
        rf_grid.append([None] + units + [None])
    rf_nets = {("c", "a"): "XPR", ("c", "b"): "XNR", ("b", "a"): "BP", ("b", "b"): "BN",
               ("e", "a"): "EP", ("e", "b"): "EN"}
    rf_bottom = 0.0
    rf_pitch = RF_STYLE["row_gap"]["c"]
    rf_spines, rf_dummies, rf_y0, rf_y1 = npn_array(cells, 0.0, rf_bottom, rf_grid, rf_nets, {}, RF_STYLE)
    rf_spine_w = RF_STYLE["spine_w"]

    # quad: each device's four units on the diagonals of a 4 x 4 array, a dummy ring
    order = ["1234", "2143", "3412", "4321"]
    tracks = {"1": ("a", "a", "a"), "2": ("b", "b", "a"), "3": ("a", "b", "b"), "4": ("b", "a", "b")}
    quad_grid = [[None] * 6]
    for line in order:
        quad_grid.append([None] + [tracks[d] for d in line] + [None])
    quad_grid.append([None] * 6)
    quad_nets = {("c", "a"): "TKP", ("c", "b"): "TKN", ("b", "a"): "LOP", ("b", "b"): "LON",
                 ("e", "a"): "XPQ", ("e", "b"): "XNQ"}
    quad_bottom = rf_y1 + 5.0
    # collector spines innermost and set apart, so that no LO spine runs beside only one of TKP
    # and TKN; a one-sided coupling there leaks f0 into the tank
    quad_spines, quad_dummies, _, quad_y1 = npn_array(
        cells, 0.0, quad_bottom, quad_grid, quad_nets, {"TKP": (quad_bottom - 1.0,), "TKN": (quad_bottom - 1.0,)},
        QUAD_STYLE, order="ceb", gap_after="c", swapped=SWAPPED, full_span="cb")

    # node X: each collector strap runs straight on into its quad emitter spine, and the two
    # meet end to end between the arrays, where the pins are
    meet_y = (rf_y1 + quad_bottom) / 2
    for rf_net, quad_net in (("XPR", "XPQ"), ("XNR", "XNQ")):
        x, _, strap_top = rf_spines[rf_net]
        qx, spine_bottom, _ = quad_spines[quad_net]
        if abs(qx - x) > 0.001:
            fail(f"{quad_net}'s spine is not in line with {rf_net}'s strap")
        vline(6, x, strap_top - 1.0, meet_y - 1.0, RF_STYLE["feed"]["c"]["spine_w"])
        vline(6, x, meet_y + 1.0, spine_bottom + 1.0, QUAD_STYLE["feed"]["e"]["spine_w"])
        label(rf_net, 6, x, meet_y - 1.5)
        label(quad_net, 6, x, meet_y + 1.5)

    # emitter pins at the middle row, so that each half of the spine carries half the rows
    for net in ("EP", "EN"):
        x, y0, y1 = rf_spines[net]
        middle = rf_bottom + (rf_rows - 1) / 2 * rf_pitch
        label(net, 5, x, middle + RF_STYLE["e_track"]["a" if net == "EP" else "b"])
    for net in ("TKP", "TKN"):
        x, y0, _ = quad_spines[net]
        label(net, 4, x, y0 + 0.5)

    # tail sinks and cascodes, P and N interleaved in rows
    buses, mos_bottom, mos_vee = mos_block(devices, ptap, rf_y0 - 8.0)
    tp_x, tn_x = buses["TP"][0], buses["TN"][0]

    # C_T below the sinks as two halves in antiparallel, so that each tail carries one top
    # plate and one bottom plate and the two see the same capacitance to the substrate
    mids = []
    for k, (top_net, bottom_net) in enumerate((("TP", "TN"), ("TN", "TP"))):
        ct_y = mos_bottom - 4.0 - (k + 1) * C_TAIL - 4.0 * k
        place(devices["ctail"], -C_TAIL / 2, ct_y)
        mid = ct_y + C_TAIL / 2
        top_x, bottom_x = buses[top_net][0], buses[bottom_net][0]
        if top_x < 0:
            metal(6, top_x - 1.0, mid - 1.5, -C_TAIL / 2 + 2.0, mid + 1.5)
            metal(5, C_TAIL / 2, mid - 1.5, bottom_x + 0.5, mid + 1.5)
        else:
            metal(6, C_TAIL / 2 - 2.0, mid - 1.5, top_x + 1.0, mid + 1.5)
            metal(5, bottom_x - 0.5, mid - 1.5, -C_TAIL / 2, mid + 1.5)
        stack(top_x, mid, 4, 6)
        via(4, bottom_x, mid, 2, along="y")
        buses["TP"][1].append(mid)
        buses["TN"][1].append(mid)
        mids.append(mid)
    ct_mid = mids[0]
    for x, span in buses.values():
        vline(4, x, min(span) - 0.5, max(span) + 0.5, SPINE_W)
    label("TP", 4, tp_x, ct_mid)
    label("TN", 4, tn_x, ct_mid)

    # drive divider and base resistors beside the RF array, mirrored
    vbrf_y = rf_y0 - 3.0
    straps = []
    for sign, base_net, in_net in ((-1, "BP", "INP"), (1, "BN", "INN")):
        spine = rf_spines[base_net][0]
        strap = spine + sign * (rf_spine_w / 2 + 2.0)
        edge = strap + sign * 1.1

        def origin(size):
            return edge + 0.6 if sign > 0 else edge - 0.6 - size

        # drive cap: bottom plate (BP) onto the strap at the middle base channel, so that the
        # spine feeds the rows above and below it; top plate out to the input pin
        cd_mid = rf_bottom + rf_pitch + RF_STYLE["channel_low"][("b", -1)]
        cd_x, cd_y = origin(C_DRIVE), cd_mid - C_DRIVE / 2
        place(devices["cdrive"], cd_x, cd_y)
        metal(5, strap, cd_mid - 1.5, edge + sign * 0.5, cd_mid + 1.5)
        hline(5, cd_mid, min(strap, spine) - 0.6, max(strap, spine) + 0.6, 3.0)
        label(base_net, 5, spine, cd_mid)
        pin_x = cd_x + C_DRIVE / 2 + sign * (C_DRIVE / 2 + 4.0)
        metal(6, cd_x + C_DRIVE / 2, cd_mid - 1.0, pin_x, cd_mid + 1.0)
        label(in_net, 6, pin_x - sign * 1.0, cd_mid)

        # ground cap above: top plate (BP) onto the strap, bottom plate to VEE taps
        cg_x, cg_y = origin(C_GROUND), cd_y + C_DRIVE + 8.0
        cg_mid = cg_y + C_GROUND / 2
        place(devices["cground"], cg_x, cg_y)
        # a wide strap and a row of TopVia1 there, because a single cut and a 1 um strap put
        # about 4 ohm in series with the ground cap
        metal(5, spine + sign * rf_spine_w / 2, cd_mid, strap + sign * 0.5, cg_mid + 1.0)
        metal(6, spine - sign * 1.0, cg_mid - 1.0, cg_x + C_GROUND / 2, cg_mid + 1.0)
        via_fill(5, spine - sign * 1.0, cg_mid - 1.0, strap + sign * 0.5, cg_mid + 1.0, margin=0.45)
        vee_x = cg_x + C_GROUND / 2 + sign * (C_GROUND / 2 + 3.0)
        metal(5, cg_x + C_GROUND / 2, cg_y + 2.0, vee_x + sign * 0.2, cg_y + 4.0)
        stack(vee_x, cg_y + 3.0, 1, 5)
        metal(1, vee_x - 0.35, cg_y + 1.0, vee_x + 0.35, cg_y + 5.0)
        for k in range(3):
            place(ptap, vee_x - 0.39, cg_y + 1.4 + 1.2 * k)
        # and by Metal2 to the VEE line on the RF array's dummy taps, so that the ground cap
        # returns to the sinks' VEE by metal rather than through the substrate under its taps
        tap_x = rf_dummies["a" if sign < 0 else "b"]["taps"][0][0]
        hline(2, cg_y + 3.0, min(tap_x, vee_x) - 0.5, max(tap_x, vee_x) + 0.2, 1.0)

        # base resistor below, from the strap to the VBRF line
        r_y = cd_y - R_BASE["l"] - 6.0
        place(devices["rbase"], strap - R_BASE["w"] / 2, r_y)
        head = r_y + R_BASE["l"] + 0.28
        stack(strap, head, 1, 5)
        vline(5, strap, head, cg_mid + 1.0, 1.0)
        stack(strap, r_y - 0.28, 1, 3)
        vline(3, strap, vbrf_y - TRACK_W / 2, r_y - 0.28, TRACK_W)
        straps.append(strap)
    hline(3, vbrf_y, straps[0] - TRACK_W / 2, straps[1] + TRACK_W / 2, TRACK_W)
    label("VBRF", 3, 0.0, vbrf_y)

    # dummy bias: every dummy npn13G2 is a diode on DUM (collector on base, emitter on VEE) and
    # carries about 1 uA from VDUM through R_DUMMY, since a unit with no current at all stops the
    # operating point. The RF array's dummy columns reach the quad's ring by mirrored links
    link_y = (rf_y1 + quad_bottom) / 2
    for end in ("a", "b"):
        rx, _, ry1 = rf_dummies[end]["line"]
        qx, qy0, _ = quad_dummies[end]["line"]
        vline(1, rx, ry1 - 0.5, link_y + 0.15, 0.3)
        hline(1, link_y, min(rx, qx) - 0.15, max(rx, qx) + 0.15, 0.3)
        vline(1, qx, link_y - 0.15, qy0 + 0.5, 0.3)

    # the dummies' emitters to the tail sinks' VEE by metal: Metal5 up the axis from the sinks'
    # VEE pin and out under the RF array, Metal2 up each side along the RF array's taps, then
    # over to a Metal1 line on the quad's taps. The dummies' current and the drive divider's
    # ground return there, not through the substrate
    vee_y = rf_y0 - 1.7
    hop_y = link_y + 1.6
    stack(0.0, mos_vee, 4, 5)
    vline(5, 0.0, mos_vee, vee_y + 0.5, 1.0)
    for end in ("a", "b"):
        rtaps, qtaps = rf_dummies[end]["taps"], quad_dummies[end]["taps"]
        tx, qtx = rtaps[0][0], qtaps[0][0]
        hline(5, vee_y, min(0.0, tx) - 0.5, max(0.0, tx) + 0.5, 1.0)
        stack(tx, vee_y, 2, 5)
        vline(2, tx, vee_y, hop_y + 0.3, 1.0)
        for x, y in rtaps:
            via(1, x, y)
        hline(2, hop_y, min(tx, qtx) - 0.3, max(tx, qtx) + 0.3, 0.6)
        via(1, qtx, hop_y)
        vline(1, qtx, hop_y - 0.2, qtaps[-1][1], 0.3)

    # trim DAC above the quad, its LOP and LON edge facing down
    dac_right, dac_bottom = place_dac(library, quad_spines, quad_y1)

    # R_DUMMY beside the DAC's VCC edge: its top head out to the VDUM pin on Metal5, at the core's
    # edge beside the DAC's pins, so that the bias block can switch the dummies' feed off; its
    # bottom head down to the quad ring's top bar
    r_x = dac_right + 3.75
    r_y = dac_bottom + 2.0
    place(devices["rdummy"], r_x - R_DUMMY["w"] / 2, r_y)
    head = r_y + R_DUMMY["l"] + 0.28
    stack(r_x, head, 1, 5)
    hline(5, head, r_x - 0.3, r_x + 2.5, 1.0)
    label("VDUM", 5, r_x + 2.0, head)
    qx, _, qy1 = quad_dummies["b"]["line"]
    vline(1, r_x, qy1 - 0.24, r_y - 0.15, 0.3)
    hline(1, qy1 - 0.12, qx, r_x + 0.15, 0.24)

    write(library)


def place_dac(library, quad_spines, quad_y1):
    if not DAC_GDS.is_file():
        fail(f"the trim DAC's layout {DAC_GDS} is missing (run python3 layout/trimdac.py)")
    tops = [cell for cell in gdstk.read_gds(str(DAC_GDS)).top_level() if cell.name == "trimdac"]
    if not tops:
        fail(f"{DAC_GDS} has no top cell trimdac")
    dac = tops[0]
    names = {cell.name for cell in library.cells}
    for cell in [dac] + dac.dependencies(True):
        if cell.name in names:
            fail(f"cell {cell.name} of the trim DAC clashes with a core cell")
        library.add(cell)

    level_of = {layer[0]: level for level, layer in METAL.items()}
    pins = {}
    for text in dac.labels:
        if text.layer in level_of:
            pins.setdefault(text.text, (text.origin, level_of[text.layer]))
    missing = [name for name in DAC_PINS if name not in pins]
    if missing:
        fail(f"the trim DAC's layout has no label on metal for {', '.join(missing)}")

    # a quarter turn brings its west edge (LOP, LON) to the bottom, centred over the quad
    def turned(point):
        return -point[1], point[0]

    (box_low, _) = dac.bounding_box()
    lop, lon = turned(pins["LOP"][0]), turned(pins["LON"][0])
    dx = -(lop[0] + lon[0]) / 2
    dy = quad_y1 + 12.0 - turned((box_low[0], box_low[1]))[1]
    dac_ref = gdstk.Reference(dac, (dx, dy), rotation=math.pi / 2)
    top.add(dac_ref)
    at = {name: (turned(origin)[0] + dx, turned(origin)[1] + dy, level)
          for name, (origin, level) in pins.items()}
    for name in DAC_PINS:
        x, y, level = at[name]
        top.add(gdstk.Label(name, (x, y), layer=METAL[level][0], texttype=TEXT))

    # LOP and LON: mirrored spines, then a short drop onto each pin
    join = quad_y1 + 6.0
    for net in ("LOP", "LON"):
        x, _, y1 = quad_spines[net]
        px, py, level = at[net]
        vline(4, x, y1 - 0.5, join + SPINE_W / 2, SPINE_W)
        hline(4, join, min(x, px) - 0.2, max(x, px) + 0.2, 0.4)
        stack(px, join, 3, 4)
        vline(3, px, join, py + 0.2, 0.3)
        if level != 3:
            fail(f"the trim DAC's {net} pin is on metal {level}, not Metal3")
        label(net, 4, x, join)

    # the VCC strap runs along the DAC's east edge in the core
    vcc_x, _, vcc_level = at["VCC"]
    if vcc_level != 5:
        fail(f"the trim DAC's VCC pin is on metal {vcc_level}, not Metal5")
    (low, high) = dac_ref.bounding_box()
    if not low[0] < vcc_x < high[0] or high[0] - vcc_x > 2.4:
        fail("the trim DAC's VCC pin is not on its east edge")
    return high[0], low[1]


def write(library):
    OUT.parent.mkdir(parents=True, exist_ok=True)
    partial = OUT.with_name("core.part.gds")
    library.write_gds(str(partial))
    partial.replace(OUT)


if __name__ == "__main__":
    if sys.argv[1:] == ["pcells"]:
        make_pcells()
    elif not sys.argv[1:]:
        build()
    else:
        fail(__doc__.strip())
